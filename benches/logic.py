"""FSM bench: xo_cal_fsm against its reference model, and the reset test, in Icarus under cocotb."""

import json
import os
import sys
from pathlib import Path

from model.loop import rtl_parameters

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl/xo_cal_fsm.sv"
TOP = "xo_cal_fsm"
CODE_BITS = 5

OUTPUT_BITS = (CODE_BITS, 1, 1, 1)

# Parameter overrides of each build. The rtl build keeps the RTL's own values.
BUILDS = {
    "rtl": {},
    "small": {"DWELL_CYCLES": 16, "BLANK_CYCLES": 8, "START_CODE": 20},
    "start_floor": {"DWELL_CYCLES": 16, "BLANK_CYCLES": 8, "FLOOR_CODE": 8, "START_CODE": 8},
    "start_top": {"DWELL_CYCLES": 16, "BLANK_CYCLES": 8, "FLOOR_CODE": 8, "START_CODE": 31},
    "edge": {"DWELL_CYCLES": 2, "BLANK_CYCLES": 1, "FLOOR_CODE": 29, "START_CODE": 30},
    "top": {"DWELL_CYCLES": 3, "BLANK_CYCLES": 2, "FLOOR_CODE": 31, "START_CODE": 31},
}


class BenchError(RuntimeError):
    pass


def unknown_bits(value, width):
    """X and Z bits in one value as the simulator prints it, for example '01x1z'."""
    if not isinstance(value, str) or len(value) != width:
        raise ValueError(f"expected {width} bits, got {value!r}")
    text = value.lower()
    if set(text) - set("01xz"):
        raise ValueError(f"not a logic value: {value!r}")
    return text.count("x") + text.count("z")


def count_unknown(edges, expected):
    """X and Z bits over every output (code, ready, settled, squarer_en) at every edge read."""
    if len(edges) != expected:
        raise BenchError(f"the reset test read {len(edges)} edges, not {expected}")
    total = 0
    for values in edges:
        if len(values) != len(OUTPUT_BITS):
            raise BenchError(f"an edge holds {len(values)} outputs, not {len(OUTPUT_BITS)}")
        total += sum(unknown_bits(value, width) for value, width in zip(values, OUTPUT_BITS))
    return total


def parameters(text):
    """The defaults of the FSM's parameters, START_CODE among them."""
    return rtl_parameters(text)


def build_settings(build, values, results):
    return {"build": build, "dwell": values["DWELL_CYCLES"], "blank": values["BLANK_CYCLES"],
            "floor": values["FLOOR_CODE"], "start": values["START_CODE"], "results": str(results)}


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build/logic"


def simulate(build, overrides, folder, testcase, settings):
    """Builds one parameter set and runs one cocotb test on it. Raises BenchError if anything fails to run."""
    from cocotb_tools.runner import get_results, get_runner

    # cocotb hands the simulator our sys.path as its PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    build_dir = folder / build
    build_dir.mkdir(parents=True, exist_ok=True)
    results_xml = folder / f"{build}_{testcase}.xml"
    try:
        runner = get_runner("icarus")
        runner.build(sources=[SOURCE], hdl_toplevel=TOP, build_dir=build_dir, parameters=overrides,
                     build_args=["-g2012"], always=True, log_file=folder / f"{build}_build.log")
        runner.test(test_module="benches.fsm_checks", hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                    testcase=testcase, extra_env={"LOGIC_SETTINGS": json.dumps(settings)},
                    results_xml=str(results_xml), log_file=folder / f"{build}_{testcase}.log")
        tests, failed = get_results(results_xml)
    except (RuntimeError, SystemExit, OSError) as error:
        raise BenchError(f"{build}: {testcase} did not run ({error}), see {folder}") from None
    if tests != 1 or failed:
        raise BenchError(f"{build}: cocotb reports {failed} of {tests} tests failed, see {folder / f'{build}_{testcase}.log'}")


def run_cases(folder, defaults):
    from benches import fsm_checks

    failures = 0
    ran = expected_total = directed = cycles = 0
    for build, overrides in BUILDS.items():
        settings = build_settings(build, defaults | overrides, folder / f"{build}_cases.jsonl")
        Path(settings["results"]).unlink(missing_ok=True)
        simulate(build, overrides, folder, "fsm_cases", settings)

        expected = list(fsm_checks.cases(build, settings["dwell"], settings["blank"], settings["floor"], settings["start"]))
        records = [json.loads(line) for line in Path(settings["results"]).read_text().splitlines() if line.strip()]
        seen = {record["case"] for record in records}
        expected_total += len(expected)
        directed += sum(not fsm_checks.is_random(name) for name in expected)
        for name in expected:
            if name not in seen:
                failures += 1
                print(f"FAIL {build}/{name}: case did not run")
        for record in records:
            if record["case"] not in expected:
                continue
            ran += 1
            cycles += record["cycles"]
            if record["compares"] == 0:
                failures += 1
                print(f"FAIL {build}/{record['case']}: nothing compared")
            failures += record["mismatches"] + len(record["problems"])
            for detail in record["details"]:
                rtl = " ".join(f"{name} {value}" for name, value in detail["rtl"].items())
                model = " ".join(f"{name} {value}" for name, value in detail["model"].items())
                print(f"FAIL {build}/{record['case']} cycle {detail['cycle']} ({detail['where']}, {detail['phase']}): "
                      f"RTL {rtl}, model {model}")
            if record["mismatches"] > len(record["details"]):
                print(f"FAIL {build}/{record['case']}: {record['mismatches'] - len(record['details'])} more mismatches")
            for problem in record["problems"]:
                print(f"FAIL {build}/{record['case']} {problem}")
    print(f"ran {ran} of {expected_total} cases ({directed} directed) in {len(BUILDS)} builds, {cycles} clock cycles")
    return failures, ran, expected_total


def run_reset(folder, defaults):
    from benches import fsm_checks

    settings = build_settings("rtl", defaults, folder / "reset.json")
    Path(settings["results"]).unlink(missing_ok=True)
    simulate("rtl", {}, folder, "reset_outputs", settings)
    edges = json.loads(Path(settings["results"]).read_text())["edges"]
    unknown = count_unknown(edges, 2 * (fsm_checks.POWER_CYCLES + defaults["BLANK_CYCLES"] + fsm_checks.RESET_CYCLES))
    print(f"reset test read every output at {len(edges)} clock edges from power-up with RST_N low")
    return unknown


def main():
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        defaults = parameters(SOURCE.read_text())
        failures, ran, expected = run_cases(folder, defaults)
        unknown = run_reset(folder, defaults)
    except (BenchError, ImportError, ValueError, KeyError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    if ran == 0 or expected == 0:
        print("logic bench: no case ran", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
