"""cocotb tests of xo_cal_fsm: every output compared with the reference model each half cycle, and the reset test."""

import json
import os
import random
import traceback
from dataclasses import dataclass

import cocotb
from cocotb.triggers import Timer

from benches.fsm_reference import TOP_CODE, CalibrationFsm

HALF = 500
QUARTER = 250
LEVELS = {"run": (1, 0), "high": (1, 1), "low": (0, 0)}
DETAILS_KEPT = 20
RESET_CYCLES = 64


@dataclass(frozen=True)
class Cycle:
    det: int = 0
    en: int = 1
    clock: str = "run"
    early: int | None = None


# Stimulus pieces

def power_up(cycles=3):
    for _ in range(cycles):
        yield Cycle(en=0)


def above(code):
    return lambda present: int(present > code)


def until(bench, done, detect, limit, what):
    for _ in range(limit):
        if done(bench.fsm):
            return
        yield Cycle(det=detect(bench.fsm.code))
    if not done(bench.fsm):
        bench.problem(f"never reached {what} within {limit} cycles")


def steady(bench, detect, cycles):
    for _ in range(cycles):
        yield Cycle(det=detect(bench.fsm.code))


def settle(bench, detect):
    limit = 8 + bench.blank + (TOP_CODE + 2) * (bench.dwell + 4)
    yield from until(bench, lambda fsm: fsm.phase == "hold", detect, limit, "hold")
    yield from steady(bench, detect, 6)


def in_phase(phase):
    return lambda fsm: fsm.phase == phase


def release_code(bench):
    return max(bench.floor, min(25, TOP_CODE - 1))


# Directed cases

def blank_window(extra, trips):
    def case(bench):
        # The release synchroniser holds DET's own pair in reset for two edges, so at
        # least two samples after EN rises are lost even with one cycle of blanking.
        ignored = max(bench.blank, 2)
        yield from power_up()
        for _ in range(ignored + extra):
            yield Cycle(det=1)
        yield from steady(bench, above(TOP_CODE), 40)
        bench.expect(bench.fsm.ready == trips, f"ready {bench.fsm.ready} after DET high for the blanking and {extra} more samples")
    return case


def short_pulses(bench):
    yield from power_up()
    yield from until(bench, in_phase("boost"), above(TOP_CODE), bench.blank + 8, "boost")
    for length in (1, 2, 3, 3, 2, 1, 3):
        for _ in range(length):
            yield Cycle(det=1)
        for _ in range(1 + length % 2):
            yield Cycle(det=0)
    yield from steady(bench, above(TOP_CODE), 6)
    bench.expect(bench.fsm.ready == 0 and bench.fsm.code == TOP_CODE, "pulses of three samples or fewer tripped the detector")
    for _ in range(4):
        yield Cycle(det=1)
    yield from steady(bench, above(TOP_CODE), 4)
    first = TOP_CODE - 1 if bench.floor < TOP_CODE else TOP_CODE
    bench.expect(bench.fsm.ready == 1 and bench.fsm.code == first, "four samples did not trip the detector")


def release_exit(code):
    def case(bench):
        yield from power_up()
        yield from settle(bench, above(code))

        # DET reaches the FSM three edges after the code changes, so a shorter dwell steps past the release
        if bench.dwell > 3:
            bench.expect(bench.fsm.code == min(code + 1, TOP_CODE) and bench.fsm.ready == 1, f"held at {bench.fsm.code}, not {code + 1}")
    return case


def floor_exit(bench):
    yield from power_up()
    yield from settle(bench, above(-1))
    bench.expect(bench.fsm.code == bench.floor and bench.fsm.ready == 1, f"held at {bench.fsm.code}, not the floor")

    # HOLD ignores DET
    toggles = random.Random(7)
    for _ in range(min(3 * bench.dwell + 8, 2000)):
        yield Cycle(det=toggles.randint(0, 1))
    bench.expect(bench.fsm.code == bench.floor and bench.fsm.phase == "hold", "left HOLD")


def en_fall(phase, style="mid", delay=lambda bench: 2):
    def case(bench):
        code = release_code(bench)
        detect = above(code)
        yield from power_up()
        yield Cycle(det=detect(bench.fsm.code))
        yield from until(bench, in_phase(phase), detect, 8 + bench.blank + (TOP_CODE + 2) * (bench.dwell + 4), phase)
        stay = delay(bench)
        if phase == "boost":
            # DET high for two samples as EN falls
            for _ in range(stay):
                yield Cycle(det=0)
            yield Cycle(det=1)
            yield Cycle(det=1)
        else:
            yield from steady(bench, detect, stay)
        bench.expect(bench.fsm.phase == phase, f"left {phase} before EN fell")

        if style == "glitch":
            yield Cycle(det=detect(bench.fsm.code), en=1, early=0)
        else:
            yield Cycle(det=detect(bench.fsm.code), en=0, early=0 if style == "early" else None)
            yield from power_up(2)
        bench.expect(bench.fsm.code == TOP_CODE and bench.fsm.ready == 0, "EN low left a code or ready")

        yield from settle(bench, detect)
        bench.expect(bench.fsm.code == code + 1, f"held at {bench.fsm.code} after the restart, not {code + 1}")
    return case


def clock_stop(phase, level):
    def case(bench):
        code = release_code(bench)
        detect = above(code)
        yield from power_up()
        yield from until(bench, in_phase(phase), detect, 8 + bench.blank + (TOP_CODE + 2) * (bench.dwell + 4), phase)
        yield from steady(bench, detect, 1)

        # a clock held high still gives one rising edge as it stops
        toggles = random.Random(11)
        yield Cycle(det=toggles.randint(0, 1), clock=level)
        before = (bench.fsm.code, bench.fsm.phase)
        for _ in range(2 * bench.dwell + 20):
            yield Cycle(det=toggles.randint(0, 1), clock=level)
        bench.expect((bench.fsm.code, bench.fsm.phase) == before, "the FSM moved without a clock")
        yield from settle(bench, detect)
        bench.expect(bench.fsm.code == code + 1, f"held at {bench.fsm.code}, not {code + 1}")
    return case


def reset_without_clock(level):
    def case(bench):
        detect = above(release_code(bench))
        yield from power_up()
        yield from until(bench, in_phase("dwell"), detect, 8 + bench.blank + 4 * bench.dwell, "dwell")
        yield Cycle(det=1, clock=level)
        yield Cycle(det=1, en=0, clock=level)
        for _ in range(3):
            yield Cycle(det=1, en=0, clock=level)
        for _ in range(5):
            yield Cycle(det=1, clock=level)
        bench.expect(bench.fsm.code == TOP_CODE and bench.fsm.phase == "reset", "EN low without a clock did not reset")
        yield from settle(bench, detect)
    return case


# Random cases

def release(rng, bench):
    if rng.random() < 0.25:
        return bench.floor - 1
    return rng.randint(bench.floor - 1, TOP_CODE - 1)


def random_walk(seed, cycles):
    def case(bench):
        rng = random.Random(seed)
        yield from power_up()
        threshold = release(rng, bench)
        flip = 0.0
        det = 0
        count = 0
        while count < cycles:
            # restart soon after HOLD, so that most of the time goes into walks
            roll = rng.random()
            if roll < 0.0015 or (bench.fsm.phase == "hold" and roll < 0.03):
                style = rng.choice(["mid", "early", "glitch"])
                if style == "glitch":
                    yield Cycle(det=det, early=0)
                    count += 1
                else:
                    length = rng.randint(1, 6)
                    yield Cycle(det=det, en=0, early=0 if style == "early" else None)
                    for _ in range(length - 1):
                        yield Cycle(det=det, en=0)
                    count += length
                threshold = release(rng, bench)
                continue
            if roll < 0.0045:
                level = rng.choice(["high", "low"])
                length = rng.randint(1, 3 * bench.dwell + 3)
                drop = rng.randrange(length) if rng.random() < 0.3 else -1
                for index in range(length):
                    en = 0 if drop >= 0 and index >= drop and index < drop + 2 else 1
                    yield Cycle(det=rng.randint(0, 1), en=en, clock=level)
                count += length
                continue
            if roll < 0.02:
                flip = rng.choice([0.0, 0.0, 0.05, 0.3, 0.6])
            if rng.random() < 0.002:
                threshold = release(rng, bench)
            det = int(bench.fsm.code > threshold)
            if rng.random() < flip:
                det ^= 1
            yield Cycle(det=det)
            count += 1
    return case


def cases(build, dwell, blank, floor):
    """Case names and stimuli of one build, in the order they run."""
    if build == "rtl":
        code = max(floor, min(25, TOP_CODE - 1))
        return {
            "blank_window_rtl": blank_window(3, 0),
            "blank_trip_rtl": blank_window(4, 1),
            f"walk_release_{code}_rtl": release_exit(code),
            "walk_floor_rtl": floor_exit,
        }
    table = {
        "blank_then_low": blank_window(0, 0),
        "blank_three_after": blank_window(3, 0),
        "blank_four_after": blank_window(4, 1),
        "short_pulses": short_pulses,
        "floor_exit": floor_exit,
    }
    for code in sorted({TOP_CODE - 1, (TOP_CODE + floor) // 2, floor}):
        if floor <= code < TOP_CODE:
            table[f"release_exit_{code}"] = release_exit(code)
    if build != "small":
        seeds = {f"random_{seed}": random_walk(seed, 2500) for seed in (101, 102, 103)}
        return table | seeds
    for phase in ("reset", "blank", "boost", "dwell", "hold"):
        table[f"en_fall_{phase}"] = en_fall(phase, delay=lambda bench, phase=phase: 1 if phase == "reset" else 2)
    table["en_fall_dwell_late"] = en_fall("dwell", delay=lambda bench: bench.dwell - 3)
    table["en_fall_dwell_clock_high"] = en_fall("dwell", style="early", delay=lambda bench: bench.dwell // 2)
    table["en_glitch_dwell"] = en_fall("dwell", style="glitch", delay=lambda bench: bench.dwell // 2)
    table["en_glitch_hold"] = en_fall("hold", style="glitch")
    for phase in ("blank", "boost", "dwell", "hold"):
        for level in ("high", "low"):
            table[f"clock_stop_{level}_{phase}"] = clock_stop(phase, level)
    for level in ("high", "low"):
        table[f"reset_without_clock_{level}"] = reset_without_clock(level)
    for seed in (1, 2, 3, 4):
        table[f"random_{seed}"] = random_walk(seed, 5000)
    return table


class Bench:
    def __init__(self, dut, dwell, blank, floor):
        self.dut = dut
        self.dwell, self.blank, self.floor = dwell, blank, floor
        self.clk = 0
        self.en = 0
        self.det = 0

    def clock(self, level):
        if level and not self.clk:
            self.fsm.step(self.en, self.det)
        self.clk = level
        self.dut.clk.value = level

    def enable(self, level):
        if self.en and not level:
            self.fsm.reset()
        self.en = level
        self.dut.en.value = level

    def expect(self, held, text):
        if not held:
            self.problem(text)

    def problem(self, text):
        self.problems.append(f"cycle {self.cycle}: {text}")

    def compare(self, where):
        self.compares += 1
        code = str(self.dut.code.value)
        ready = str(self.dut.ready.value)
        if code == format(self.fsm.code, "05b") and ready == str(self.fsm.ready):
            return
        self.mismatches += 1
        if len(self.details) < DETAILS_KEPT:
            shown = str(int(code, 2)) if set(code) <= {"0", "1"} else code
            self.details.append({"cycle": self.cycle, "where": where, "rtl_code": shown, "rtl_ready": ready,
                                 "model_code": self.fsm.code, "model_ready": self.fsm.ready, "phase": self.fsm.phase})

    async def start(self):
        self.cycle = 0
        self.compares = 0
        self.mismatches = 0
        self.details = []
        self.problems = []
        self.fsm = CalibrationFsm(self.dwell, self.blank, self.floor)
        self.en = 0
        self.det = 0
        self.dut.en.value = 0
        self.dut.det.value = 0
        await Timer(QUARTER, unit="ns")
        self.compare("start")

    async def run(self, cycle):
        first, second = LEVELS[cycle.clock]
        self.clock(first)
        if cycle.early is None:
            await Timer(HALF, unit="ns")
        else:
            await Timer(QUARTER, unit="ns")
            self.enable(cycle.early)
            await Timer(QUARTER, unit="ns")
        self.compare("first half")

        self.clock(second)
        fell = self.en and not cycle.en
        self.enable(cycle.en)
        self.det = cycle.det
        self.dut.det.value = cycle.det
        if fell:
            await Timer(1, unit="ns")
            self.compare("EN fall")
            await Timer(HALF - 1, unit="ns")
        else:
            await Timer(HALF, unit="ns")
        self.compare("second half")
        self.cycle += 1


def settings():
    return json.loads(os.environ["LOGIC_SETTINGS"])


@cocotb.test()
async def fsm_cases(dut):
    given = settings()
    bench = Bench(dut, given["dwell"], given["blank"], given["floor"])
    table = cases(given["build"], given["dwell"], given["blank"], given["floor"])
    with open(given["results"], "a") as results:
        for name, case in table.items():
            await bench.start()
            try:
                for cycle in case(bench):
                    await bench.run(cycle)
            except Exception:
                bench.problem("stimulus raised " + traceback.format_exc().strip().splitlines()[-1])
            results.write(json.dumps({"build": given["build"], "case": name, "cycles": bench.cycle,
                                      "compares": bench.compares,
                                      "mismatches": bench.mismatches, "details": bench.details,
                                      "problems": bench.problems}) + "\n")
            results.flush()


@cocotb.test()
async def reset_outputs(dut):
    """EN low from power-up, then every edge after its release is read."""
    given = settings()
    dut.en.value = 0
    dut.det.value = 0
    dut.clk.value = 0
    for _ in range(4):
        await Timer(HALF, unit="ns")
        dut.clk.value = 1
        await Timer(HALF, unit="ns")
        dut.clk.value = 0
    dut.en.value = 1

    # DET rises after blanking, so the walk starts too
    edges = []
    for index in range(2 * (given["blank"] + RESET_CYCLES)):
        await Timer(HALF, unit="ns")
        edges.append([str(dut.code.value), str(dut.ready.value)])
        rising = index % 2 == 0
        dut.clk.value = int(rising)
        if not rising:
            dut.det.value = int(index > 2 * given["blank"])
    with open(given["results"], "w") as results:
        json.dump({"edges": edges}, results)
