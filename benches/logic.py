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

# Parameter overrides of each build. The rtl build keeps the RTL's own values.
BUILDS = {
    "rtl": {},
    "small": {"DWELL_CYCLES": 16, "BLANK_CYCLES": 8},
    "edge": {"DWELL_CYCLES": 2, "BLANK_CYCLES": 1, "FLOOR_CODE": 29},
    "top": {"DWELL_CYCLES": 3, "BLANK_CYCLES": 2, "FLOOR_CODE": 31},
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
    if len(edges) != expected:
        raise BenchError(f"the reset test read {len(edges)} edges, not {expected}")
    return sum(unknown_bits(code, CODE_BITS) + unknown_bits(ready, 1) for code, ready in edges)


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
    ran = expected_total = cycles = 0
    for build, overrides in BUILDS.items():
        values = defaults | overrides
        settings = {"build": build, "dwell": values["DWELL_CYCLES"], "blank": values["BLANK_CYCLES"],
                    "floor": values["FLOOR_CODE"], "results": str(folder / f"{build}_cases.jsonl")}
        Path(settings["results"]).unlink(missing_ok=True)
        simulate(build, overrides, folder, "fsm_cases", settings)

        expected = list(fsm_checks.cases(build, settings["dwell"], settings["blank"], settings["floor"]))
        records = [json.loads(line) for line in Path(settings["results"]).read_text().splitlines() if line.strip()]
        seen = {record["case"] for record in records}
        expected_total += len(expected)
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
                print(f"FAIL {build}/{record['case']} cycle {detail['cycle']} ({detail['where']}, {detail['phase']}): "
                      f"RTL code {detail['rtl_code']} ready {detail['rtl_ready']}, "
                      f"model code {detail['model_code']} ready {detail['model_ready']}")
            if record["mismatches"] > len(record["details"]):
                print(f"FAIL {build}/{record['case']}: {record['mismatches'] - len(record['details'])} more mismatches")
            for problem in record["problems"]:
                print(f"FAIL {build}/{record['case']} {problem}")
    print(f"ran {ran} of {expected_total} cases in {len(BUILDS)} builds, {cycles} clock cycles")
    return failures, ran, expected_total


def run_reset(folder, defaults):
    from benches import fsm_checks

    settings = {"build": "rtl", "dwell": defaults["DWELL_CYCLES"], "blank": defaults["BLANK_CYCLES"],
                "floor": defaults["FLOOR_CODE"], "results": str(folder / "reset.json")}
    Path(settings["results"]).unlink(missing_ok=True)
    simulate("rtl", {}, folder, "reset_outputs", settings)
    edges = json.loads(Path(settings["results"]).read_text())["edges"]
    unknown = count_unknown(edges, 2 * (defaults["BLANK_CYCLES"] + fsm_checks.RESET_CYCLES))
    print(f"reset test read code and ready at {len(edges)} clock edges after EN's release")
    return unknown


def main():
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        defaults = rtl_parameters(SOURCE.read_text())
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
