"""The calibration walk: the FSM's RTL in Icarus, the envelope and the detector in Python, one CLK_AON cycle a step.

Run by model.loop under cocotb. Before each rising edge of CLK_AON the amplitude advances over one period at the
code that the RTL drives, and the detector hands DET to the RTL. A run is a power-up reset followed by one or more
wakes, each from EN rising with the crystal back at its start amplitude, so that a warm wake sees the code that the
wake before it left retained.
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

RESET_CYCLES = 4
SLEEP_CYCLES = 8
TRACE_EVERY = 20


class Clock:
    def __init__(self, dut, period):
        self.dut, self.period = dut, period
        self.half = Timer(round(period / 2 * 1e9), unit="ns")

    async def cycles(self, count):
        for _ in range(count):
            await self.half
            self.dut.clk.value = 1
            await self.half
            self.dut.clk.value = 0


async def wake(dut, clock, core, inputs, offset, trace, index):
    """One wake from EN rising until HOLD and hold_cycles more. Returns what it did; times are from EN rising."""
    detector = Detector.from_dict(inputs["detector"])
    period = clock.period
    dut.en.value = 1

    amplitude = inputs["start_vpp"]
    code = int(dut.code.value)
    found = {"ready_s": None, "hold_code": None, "hold_s": None, "codes": [[0.0, code]],
             "dwelt": {}, "peaks": {}}
    hold_left = None
    time = 0.0
    for cycle in range(inputs["limit_cycles"]):
        # cycles spent at each code with the squarer off and running, up to HOLD, for the wake's charge
        if found["hold_s"] is None:
            key = f"{code}:{int(dut.squarer_en.value)}"
            found["dwelt"][key] = found["dwelt"].get(key, 0) + 1

        await clock.half
        time += period
        if time > inputs["bias_settle"]:
            amplitude = core.step(code, amplitude, period)
        peak = found["peaks"].get(code, 0.0)
        found["peaks"][code] = max(peak, amplitude)
        det = detector.update(amplitude, time)
        dut.det.value = int(det)
        dut.clk.value = 1
        await clock.half
        dut.clk.value = 0

        # what the RTL drives after the edge
        previous = code
        code = int(dut.code.value)
        ready = int(dut.ready.value)
        if code != previous:
            found["codes"].append([time, code])
        if ready and found["ready_s"] is None:
            found["ready_s"] = time
            # the jump is listed even where the start code is the top code itself
            if code == previous:
                found["codes"].append([time, code])
        settled = int(dut.settled.value)
        if hold_left is None and settled:
            found["hold_code"], found["hold_s"] = code, time
            hold_left = inputs["hold_cycles"]
        if cycle % TRACE_EVERY == 0 or code != previous:
            trace.append((offset + time, amplitude, det, ready, code, index, settled, int(dut.squarer_en.value)))
        if hold_left is not None:
            hold_left -= 1
            if hold_left <= 0:
                break

    found["cycles"] = cycle + 1
    found["final_vpp"] = amplitude
    found["max_vpp"] = max(found["peaks"].values())
    found["peaks"] = {str(key): value for key, value in found["peaks"].items()}
    if not math.isfinite(amplitude):
        raise AssertionError(f"the envelope left the numbers: {amplitude}")
    return found, offset + time


@cocotb.test()
async def walk(dut):
    inputs = json.loads(Path(os.environ["WALK_INPUTS"]).read_text())
    core = Core.from_dict(inputs["core"])
    clock = Clock(dut, inputs["clock_period"])

    # power-up: RST_N and EN low with the clock running, then RST_N released
    dut.en.value = 0
    dut.rst_n.value = 0
    dut.det.value = 0
    dut.clk.value = 0
    await clock.cycles(RESET_CYCLES)
    dut.rst_n.value = 1
    await clock.cycles(RESET_CYCLES)

    wakes, trace, time = [], [], 0.0
    for index, plan in enumerate(inputs["wakes"]):
        if index:
            # asleep: EN low long enough for both synchronisers to clear, the crystal back at its start
            dut.en.value = 0
            dut.det.value = 0
            await clock.cycles(SLEEP_CYCLES)
            time += SLEEP_CYCLES * clock.period
        if plan.get("retained") is not None:
            dut.kept.value = int(plan["retained"])
            dut.kept_valid.value = 1
            await clock.cycles(1)
            time += clock.period
        found, time = await wake(dut, clock, core, inputs, time, trace, index)
        found["kind"] = plan.get("kind", "warm" if index else "cold")
        wakes.append(found)

    np.save(Path(os.environ["WALK_TRACE"]), np.array(trace))
    Path(os.environ["WALK_RESULT"]).write_text(json.dumps({"wakes": wakes}))
