"""Builds the FSM's RTL for Icarus and runs the calibration walk under cocotb."""

import json
import os
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/xo_cal_fsm.sv"
CLOCK_PERIOD = 1e-6


class WalkError(RuntimeError):
    pass


def rtl_parameters(text=None):
    """The defaults of the FSM's parameters, from its source (the RTL file unless a text is given)."""
    text = RTL.read_text() if text is None else text
    found = {}
    for name in ("DWELL_CYCLES", "BLANK_CYCLES", "FLOOR_CODE", "START_CODE"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise ValueError(f"{RTL.name} has no parameter {name}")
        found[name] = int(match[1])
    return found


def run(core, detector, folder, start_vpp, bias_settle, hold_cycles, limit_cycles, wakes=({},), parameters=None,
        name="walk"):
    """Wakes from a power-up reset, each from EN rising. A wake's plan may give a retained code to preload. Returns
    each wake's result, with the CLK_AON cycles that it spent at each code with the squarer off and running up to HOLD
    ("code:0" and "code:1"), and the trace (time, Vpp, DET, READY, code, wake, SETTLED, the squarer's enable)."""
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = folder / f"{name}_inputs.json"
    result_file, trace_file = folder / f"{name}_result.json", folder / f"{name}_trace.npy"
    for stale in (result_file, trace_file):
        stale.unlink(missing_ok=True)
    inputs.write_text(json.dumps({"core": core.as_dict(), "detector": detector.as_dict(), "clock_period": CLOCK_PERIOD,
                                  "start_vpp": start_vpp, "bias_settle": bias_settle, "hold_cycles": int(hold_cycles),
                                  "limit_cycles": int(limit_cycles), "wakes": list(wakes)}))

    build = folder / f"{name}_build"
    runner = get_runner("icarus")
    log = folder / f"{name}.log"
    try:
        runner.build(sources=[RTL], hdl_toplevel="xo_cal_fsm", build_dir=build, build_args=["-g2012"],
                     parameters=parameters or {}, always=True, log_file=log)
        results = runner.test(test_module="model.walk", hdl_toplevel="xo_cal_fsm", build_dir=build, test_dir=folder,
                              results_xml=str(folder / f"{name}_results.xml"), log_file=folder / f"{name}_test.log",
                              extra_env={"WALK_INPUTS": str(inputs), "WALK_RESULT": str(result_file), "WALK_TRACE": str(trace_file),
                                         "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])})
    except Exception as error:
        raise WalkError(f"the walk did not run ({error}), see {folder}") from None
    tests, failed = get_results(results)
    if tests != 1 or failed or not result_file.is_file() or not trace_file.is_file():
        raise WalkError(f"the walk failed ({tests} run, {failed} failed), see {folder / (name + '_test.log')}")
    return json.loads(result_file.read_text())["wakes"], np.load(trace_file)


def charge(wake, supply, period=CLOCK_PERIOD):
    """Charge (C) that a wake drew from EN to HOLD, from its cycles at each code with the squarer off and running and
    the supply current (A) of each code in both states: {"quiet": {code: A}, "running": {code: A}}."""
    total = 0.0
    for key, cycles in wake["dwelt"].items():
        code, running = (int(part) for part in key.split(":"))
        table = supply["running" if running else "quiet"]
        if code not in table:
            raise ValueError(f"no supply current at code {code} with the squarer {'running' if running else 'off'}")
        total += table[code] * cycles * period
    return total
