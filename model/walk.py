"""The calibration walk: the FSM's RTL in Icarus, the envelope and the detector in Python, one CLK_AON cycle a step.

Run by model.loop under cocotb. Before each rising edge of CLK_AON the amplitude advances over one period at the
code that the RTL drives, and the detector hands DET to the RTL.
"""

import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

from model.detector import Detector
from model.envelope import Core

HOLD_STATE = 3
RESET_CYCLES = 4
TRACE_EVERY = 20


@cocotb.test()
async def walk(dut):
    inputs = json.loads(Path(os.environ["WALK_INPUTS"]).read_text())
    core = Core.from_dict(inputs["core"])
    detector = Detector.from_dict(inputs["detector"])
    period = inputs["clock_period"]
    half = Timer(round(period / 2 * 1e9), unit="ns")

    # RST_N and EN low with the clock running, RST_N released first, then EN half a period before an edge
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.det.value = 0
    dut.clk.value = 0
    for index in range(RESET_CYCLES):
        await half
        dut.clk.value = 1
        await half
        dut.clk.value = 0
        if index == RESET_CYCLES // 2 - 1:
            dut.rst_n.value = 1
    dut.en.value = 1

    amplitude = inputs["start_vpp"]
    code = int(dut.code.value)
    result = {"ready_s": None, "hold_code": None, "exit": None, "hold_s": None, "codes": [[0.0, code]]}
    trace = []
    hold_left = None
    time = 0.0
    for cycle in range(inputs["limit_cycles"]):
        await half
        time += period
        if time > inputs["bias_settle"]:
            amplitude = core.step(code, amplitude, period)
        det = detector.update(amplitude, time)
        dut.det.value = int(det)
        dut.clk.value = 1
        await half
        dut.clk.value = 0

        # what the RTL drives after the edge
        previous = code
        code = int(dut.code.value)
        ready = int(dut.ready.value)
        if code != previous:
            result["codes"].append([time, code])
        if ready and result["ready_s"] is None:
            result["ready_s"] = time
        if hold_left is None and int(dut.state.value) == HOLD_STATE:
            result["hold_code"], result["hold_s"] = code, time
            result["exit"] = "release" if code > previous else "floor"
            hold_left = inputs["hold_cycles"]
        if cycle % TRACE_EVERY == 0 or code != previous:
            trace.append((time, amplitude, det, ready, code))
        if hold_left is not None:
            hold_left -= 1
            if hold_left <= 0:
                break

    result["cycles"] = cycle + 1
    result["final_vpp"] = amplitude
    np.save(Path(os.environ["WALK_TRACE"]), np.array(trace))
    Path(os.environ["WALK_RESULT"]).write_text(json.dumps(result))
    if not math.isfinite(amplitude):
        raise AssertionError(f"the envelope left the numbers: {amplitude}")
