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
POWER_CYCLES = 4
RESET_CYCLES = 64
OUTPUTS = ("code", "ready", "settled", "squarer_en")


@dataclass(frozen=True)
class Cycle:
    det: int = 0
    en: int = 1
    rst_n: int = 1
    clock: str = "run"
    early: int | None = None
    early_reset: int | None = None


# Stimulus pieces

def power_up(cycles=3):
    for _ in range(cycles):
        yield Cycle(en=0, rst_n=0)


def sleep(cycles=3):
    for _ in range(cycles):
        yield Cycle(en=0)


def above(code):
    return lambda fsm: int(fsm.code > code)


def trip_then_low(fsm):
    return int(not fsm.ready)


def walk_limit(bench):
    return 8 + bench.blank + (TOP_CODE + 2) * (bench.dwell + 4)


def until(bench, done, detect, limit, what):
    for _ in range(limit):
        if done(bench.fsm):
            return
        yield Cycle(det=detect(bench.fsm))
    if not done(bench.fsm):
        bench.problem(f"never reached {what} within {limit} cycles")


def steady(bench, detect, cycles):
    for _ in range(cycles):
        yield Cycle(det=detect(bench.fsm))


def settle(bench, detect):
    yield from until(bench, in_phase("hold"), detect, walk_limit(bench), "hold")
    yield from steady(bench, detect, 6)


def trip(bench, detect):
    yield from until(bench, lambda fsm: fsm.ready, detect, walk_limit(bench), "ready")


def in_phase(phase):
    return lambda fsm: fsm.phase == phase


def release_code(bench):
    return max(bench.floor, min(25, TOP_CODE - 1))


def kept_code(bench):
    """A code to hold first, away from the start code and with room to walk either way, or None if the build has none."""
    middle = (bench.floor + TOP_CODE) // 2 + 1
    choices = [code for code in range(bench.floor + 2, TOP_CODE - 1) if code != bench.start_code]
    return min(choices, key=lambda code: abs(code - middle)) if choices else None


def down_then_up(start, release):
    return list(range(start, release - 1, -1)) + [release + 1]


def up_to(start, release):
    return list(range(start, release + 2))


def walked_as(bench, expected, what):
    # DET reaches the FSM three edges after the code changes, so a shorter dwell steps past the release
    if bench.dwell > 3:
        bench.expect(bench.walked == expected, f"{what} walked {bench.walked}, not {expected}")


# Directed cases: the trip and the blanking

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
    bench.expect(bench.fsm.squarer_en == 1, "DET high in BOOST left the squarer off")
    for _ in range(4):
        yield Cycle(det=1)
    yield from steady(bench, above(TOP_CODE), 4)
    bench.expect(bench.fsm.ready == 1 and bench.jump_code == bench.start_code, "four samples did not trip the detector")


def jump_cold(bench):
    detect = above(min(release_code(bench), TOP_CODE - 1))
    yield from power_up()
    yield from trip(bench, detect)
    bench.expect(bench.jump_code == bench.start_code, f"a cold wake jumped to {bench.jump_code}, not {bench.start_code}")
    bench.expect(bench.squarer_rise is not None and bench.ready_rise - bench.squarer_rise >= 3,
                 f"the squarer rose at cycle {bench.squarer_rise}, ready at {bench.ready_rise}")
    bench.expect(bench.fsm.squarer_en == 1 and bench.fsm.settled == 0, "the squarer or settled is wrong after the trip")
    yield from settle(bench, detect)
    bench.expect(bench.fsm.settled == 1 and bench.fsm.squarer_en == 1, "settled or the squarer is low in HOLD")


# Directed cases: the walk

def walk_down(release):
    def case(bench):
        yield from power_up()
        yield from settle(bench, above(release))
        walked_as(bench, down_then_up(bench.start_code, release), "a walk down")
    return case


def walk_floor(bench):
    yield from power_up()
    yield from settle(bench, above(-1))
    bench.expect(bench.fsm.code == bench.floor and bench.fsm.ready == 1, f"held at {bench.fsm.code}, not the floor")
    walked_as(bench, list(range(bench.start_code, bench.floor - 1, -1)), "a walk to the floor")

    # HOLD ignores DET
    toggles = random.Random(7)
    for _ in range(min(3 * bench.dwell + 8, 2000)):
        yield Cycle(det=toggles.randint(0, 1))
    bench.expect(bench.fsm.code == bench.floor and bench.fsm.phase == "hold", "left HOLD")


def walk_up(release):
    def case(bench):
        yield from power_up()
        yield from settle(bench, above(release))
        walked_as(bench, up_to(bench.start_code, release), "a walk up")
    return case


def walk_top(bench):
    yield from power_up()
    yield from settle(bench, trip_then_low)
    bench.expect(bench.fsm.settled == 1, "never settled")
    walked_as(bench, list(range(bench.start_code, TOP_CODE + 1)), "a walk to the top")


# Directed cases: warm wakes

def warm(side):
    def case(bench):
        kept = kept_code(bench)
        yield from power_up()
        yield from settle(bench, above(kept - 1))
        bench.expect(bench.fsm.code == kept, f"the first wake held {bench.fsm.code}, not {kept}")
        yield from sleep()
        bench.expect(bench.fsm.code == TOP_CODE and bench.fsm.settled == 0, "EN low left a code or settled")

        release = {"below": kept + 1, "at": kept - 1, "above": kept - 2}[side]
        yield from settle(bench, above(release))
        bench.expect(bench.jump_code == kept, f"a warm wake jumped to {bench.jump_code}, not {kept}")
        expected = up_to(kept, release) if side == "below" else down_then_up(kept, release)
        walked_as(bench, expected, f"a warm wake from {kept}")
    return case


# Directed cases: RST_N

def reset_low(phase, style="mid"):
    def case(bench):
        kept = kept_code(bench)
        detect = above(kept - 1)
        yield from power_up()
        yield from settle(bench, detect)
        yield from sleep()

        # back to the phase on a warm wake
        if phase == "sleep":
            yield from sleep(2)
        else:
            yield Cycle(det=detect(bench.fsm))
            yield from until(bench, in_phase(phase), detect, walk_limit(bench), phase)
            yield from steady(bench, detect, {"reset": 0, "blank": 1}.get(phase, 2))
            bench.expect(bench.fsm.phase == phase, f"left {phase} before RST_N fell")
        en = 0 if phase == "sleep" else 1

        if style == "glitch":
            yield Cycle(det=detect(bench.fsm), en=en, early_reset=0)
        else:
            yield Cycle(det=detect(bench.fsm), en=en, rst_n=0, early_reset=0 if style == "early" else None)
            yield Cycle(det=detect(bench.fsm), en=en, rst_n=0)
        bench.expect((bench.fsm.code, bench.fsm.ready, bench.fsm.settled, bench.fsm.squarer_en) == (TOP_CODE, 0, 0, 0),
                     "RST_N low left a code or an output high")
        if phase == "sleep":
            yield from sleep(2)

        yield from trip(bench, detect)
        bench.expect(bench.jump_code == bench.start_code, f"the wake after RST_N jumped to {bench.jump_code}, not {bench.start_code}")
        yield from settle(bench, detect)
        bench.expect(bench.fsm.code == kept, f"held at {bench.fsm.code} after RST_N, not {kept}")
    return case


def reset_without_clock(pin, level):
    def case(bench):
        kept = kept_code(bench)
        detect = above(kept - 1)
        yield from power_up()
        yield from settle(bench, detect)
        yield from sleep()
        yield Cycle(det=detect(bench.fsm))
        yield from until(bench, in_phase("dwell"), detect, walk_limit(bench), "dwell")
        low = {"en": 0} if pin == "en" else {"rst_n": 0}
        yield Cycle(det=1, clock=level)
        for _ in range(4):
            yield Cycle(det=1, clock=level, **low)
        for _ in range(5):
            yield Cycle(det=1, clock=level)
        bench.expect(bench.fsm.code == TOP_CODE and bench.fsm.phase == "reset", f"{pin} low without a clock did not reset")
        yield from trip(bench, detect)
        jump = kept if pin == "en" else bench.start_code
        bench.expect(bench.jump_code == jump, f"the wake after {pin} low jumped to {bench.jump_code}, not {jump}")
        yield from settle(bench, detect)
    return case


# Directed cases: EN low

def en_fall(phase, style="mid", delay=lambda bench: 2):
    def case(bench):
        code = release_code(bench)
        detect = above(code)
        yield from power_up()
        yield Cycle(det=detect(bench.fsm))
        yield from until(bench, in_phase(phase), detect, walk_limit(bench), phase)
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
            yield Cycle(det=detect(bench.fsm), en=1, early=0)
        else:
            yield Cycle(det=detect(bench.fsm), en=0, early=0 if style == "early" else None)
            yield from sleep(2)
        bench.expect((bench.fsm.code, bench.fsm.ready, bench.fsm.squarer_en) == (TOP_CODE, 0, 0), "EN low left a code or an output high")

        yield from settle(bench, detect)
        bench.expect(bench.fsm.code == code + 1, f"held at {bench.fsm.code} after the restart, not {code + 1}")
    return case


def walk_cut(warm_first):
    def case(bench):
        kept = kept_code(bench)
        yield from power_up()
        if warm_first:
            yield from settle(bench, above(kept - 1))
            yield from sleep()
            release, jump = min(kept + 3, TOP_CODE - 1), kept
        else:
            release, jump = kept - 1, bench.start_code

        # cut the walk after its first step
        yield from trip(bench, above(release))
        yield from until(bench, lambda fsm: fsm.code != bench.jump_code, above(release), 2 * bench.dwell + 8, "a step")
        yield from steady(bench, above(release), bench.dwell // 2)
        bench.expect(bench.fsm.phase == "dwell", "the walk ended before EN fell")
        yield from sleep()

        yield from trip(bench, above(release))
        bench.expect(bench.jump_code == jump, f"the wake after a cut walk jumped to {bench.jump_code}, not {jump}")
        yield from settle(bench, above(release))
        bench.expect(bench.fsm.code == release + 1, f"held at {bench.fsm.code}, not {release + 1}")
    return case


# Directed cases: CLK_AON stopped

def clock_stop(phase, level):
    def case(bench):
        code = release_code(bench)
        detect = above(code)
        yield from power_up()
        yield Cycle(det=detect(bench.fsm))
        yield from until(bench, in_phase(phase), detect, walk_limit(bench), phase)
        yield from steady(bench, detect, 0 if phase == "reset" else 1)

        # a clock held high still gives one rising edge as it stops
        toggles = random.Random(11)
        yield Cycle(det=toggles.randint(0, 1), clock=level)
        before = (bench.fsm.code, bench.fsm.phase, bench.fsm.squarer_en)
        for _ in range(2 * bench.dwell + 20):
            yield Cycle(det=toggles.randint(0, 1), clock=level)
        bench.expect((bench.fsm.code, bench.fsm.phase, bench.fsm.squarer_en) == before, "the FSM moved without a clock")
        yield from settle(bench, detect)
        bench.expect(bench.fsm.code == code + 1, f"held at {bench.fsm.code}, not {code + 1}")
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
            # restart soon after HOLD, so that most of the time goes into walks, and warm wakes are common
            roll = rng.random()
            if roll < 0.0015 or (bench.fsm.phase == "hold" and roll < 0.03):
                pin = "rst_n" if rng.random() < 0.2 else "en"
                style = rng.choice(["mid", "early", "glitch"])
                if style == "glitch":
                    yield Cycle(det=det, **{"early" if pin == "en" else "early_reset": 0})
                    count += 1
                else:
                    length = rng.randint(1, 6)
                    low = {"en": 0} if pin == "en" else {"rst_n": 0, "en": rng.randint(0, 1)}
                    yield Cycle(det=det, **low, **{"early" if pin == "en" else "early_reset": 0 if style == "early" else None})
                    for _ in range(length - 1):
                        yield Cycle(det=det, **low)
                    count += length
                threshold = release(rng, bench)
                continue
            if roll < 0.0045:
                level = rng.choice(["high", "low"])
                length = rng.randint(1, 3 * bench.dwell + 3)
                drop = rng.randrange(length) if rng.random() < 0.3 else -1
                pin = rng.choice(["en", "rst_n"])
                for index in range(length):
                    low = {pin: 0} if drop >= 0 and index >= drop and index < drop + 2 else {}
                    yield Cycle(det=rng.randint(0, 1), clock=level, **low)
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


SMALL_BUILDS = ("small", "start_floor", "start_top")


@dataclass(frozen=True)
class Settings:
    dwell: int
    blank: int
    floor: int
    start_code: int


def is_random(name):
    return name.startswith("random_")


def cases(build, dwell, blank, floor, start):
    """Case names and stimuli of one build, in the order they run."""
    kept = kept_code(Settings(dwell, blank, floor, start))
    if build == "rtl":
        table = {
            "blank_window_rtl": blank_window(3, 0),
            "blank_trip_rtl": blank_window(4, 1),
            "jump_cold_rtl": jump_cold,
            "walk_floor_rtl": walk_floor,
        }
        if start - 3 >= floor:
            table[f"walk_down_{start - 3}_rtl"] = walk_down(start - 3)
        if start + 3 < TOP_CODE:
            table[f"walk_up_{start + 3}_rtl"] = walk_up(start + 3)
        if kept is not None:
            table["warm_at_rtl"] = warm("at")
        return table

    table = {
        "blank_then_low": blank_window(0, 0),
        "blank_three_after": blank_window(3, 0),
        "blank_four_after": blank_window(4, 1),
        "short_pulses": short_pulses,
        "jump_cold": jump_cold,
        "walk_floor": walk_floor,
        "walk_top": walk_top,
    }
    for code in sorted({start - 1, (start + floor) // 2, floor}):
        if floor <= code < start:
            table[f"walk_down_{code}"] = walk_down(code)
    for code in sorted({start, (start + TOP_CODE) // 2, TOP_CODE - 1}):
        if start <= code < TOP_CODE:
            table[f"walk_up_{code}"] = walk_up(code)
    if build not in SMALL_BUILDS:
        seeds = {f"random_{seed}": random_walk(seed, 2500) for seed in (101, 102, 103)}
        return table | seeds

    if kept is not None:
        for side in ("below", "at", "above"):
            table[f"warm_{side}"] = warm(side)
        for phase in ("reset", "blank", "boost", "dwell", "hold", "sleep"):
            table[f"reset_low_{phase}"] = reset_low(phase)
        table["reset_low_dwell_clock_high"] = reset_low("dwell", style="early")
        table["reset_glitch_hold"] = reset_low("hold", style="glitch")
        table["reset_glitch_boost"] = reset_low("boost", style="glitch")
        for pin in ("en", "rst_n"):
            for level in ("high", "low"):
                table[f"{pin}_without_clock_{level}"] = reset_without_clock(pin, level)
        table["walk_cut_warm"] = walk_cut(True)
        table["walk_cut_cold"] = walk_cut(False)
    for phase in ("reset", "blank", "boost", "dwell", "hold"):
        table[f"en_fall_{phase}"] = en_fall(phase, delay=lambda bench, phase=phase: 1 if phase == "reset" else 2)
    table["en_fall_dwell_late"] = en_fall("dwell", delay=lambda bench: bench.dwell - 3)
    table["en_fall_dwell_clock_high"] = en_fall("dwell", style="early", delay=lambda bench: bench.dwell // 2)
    table["en_glitch_dwell"] = en_fall("dwell", style="glitch", delay=lambda bench: bench.dwell // 2)
    table["en_glitch_hold"] = en_fall("hold", style="glitch")
    for phase in ("reset", "blank", "boost", "dwell", "hold"):
        for level in ("high", "low"):
            table[f"clock_stop_{level}_{phase}"] = clock_stop(phase, level)
    for seed in (1, 2, 3, 4):
        table[f"random_{seed}"] = random_walk(seed, 5000)
    return table


class Bench:
    def __init__(self, dut, dwell, blank, floor, start):
        self.dut = dut
        self.dwell, self.blank, self.floor, self.start_code = dwell, blank, floor, start
        self.clk = 0

    def clock(self, level):
        if level and not self.clk:
            ready, squarer = self.fsm.ready, self.fsm.squarer_en
            self.fsm.step(self.en, self.det, self.rst_n)
            if self.fsm.squarer_en and not squarer:
                self.squarer_rise = self.cycle
            if self.fsm.ready and not ready:
                self.ready_rise = self.cycle
                self.jump_code = self.fsm.code
                self.walked = [self.fsm.code]
            elif self.fsm.ready and self.fsm.code != self.walked[-1]:
                self.walked.append(self.fsm.code)
        self.clk = level
        self.dut.clk.value = level

    def enable(self, level):
        if self.en and not level:
            self.fsm.reset()
        self.en = level
        self.dut.en.value = level

    def power(self, level):
        if self.rst_n and not level:
            self.fsm.power_reset()
        self.rst_n = level
        self.dut.rst_n.value = level

    def expect(self, held, text):
        if not held:
            self.problem(text)

    def problem(self, text):
        self.problems.append(f"cycle {self.cycle}: {text}")

    def compare(self, where):
        self.compares += 1
        seen = {name: str(getattr(self.dut, name).value) for name in OUTPUTS}
        wanted = {"code": format(self.fsm.code, "05b"), "ready": str(self.fsm.ready),
                  "settled": str(self.fsm.settled), "squarer_en": str(self.fsm.squarer_en)}
        if seen == wanted:
            return
        self.mismatches += 1
        if len(self.details) < DETAILS_KEPT:
            code = seen["code"]
            shown = str(int(code, 2)) if set(code) <= {"0", "1"} else code
            wanted["code"] = self.fsm.code
            self.details.append({"cycle": self.cycle, "where": where, "rtl": seen | {"code": shown}, "model": wanted,
                                 "phase": self.fsm.phase})

    async def start(self):
        self.cycle = 0
        self.compares = 0
        self.mismatches = 0
        self.details = []
        self.problems = []
        self.squarer_rise = self.ready_rise = self.jump_code = None
        self.walked = []
        self.fsm = CalibrationFsm(self.dwell, self.blank, self.floor, self.start_code)
        self.en = self.rst_n = self.det = 0
        self.dut.en.value = 0
        self.dut.rst_n.value = 0
        self.dut.det.value = 0
        await Timer(QUARTER, unit="ns")
        self.compare("start")

    async def run(self, cycle):
        first, second = LEVELS[cycle.clock]
        self.clock(first)
        if cycle.early is None and cycle.early_reset is None:
            await Timer(HALF, unit="ns")
        else:
            await Timer(QUARTER, unit="ns")
            if cycle.early is not None:
                self.enable(cycle.early)
            if cycle.early_reset is not None:
                self.power(cycle.early_reset)
            await Timer(QUARTER, unit="ns")
        self.compare("first half")

        self.clock(second)
        fell = (self.en and not cycle.en) or (self.rst_n and not cycle.rst_n)
        self.enable(cycle.en)
        self.power(cycle.rst_n)
        self.det = cycle.det
        self.dut.det.value = cycle.det
        if fell:
            await Timer(1, unit="ns")
            self.compare("reset fall")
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
    bench = Bench(dut, given["dwell"], given["blank"], given["floor"], given["start"])
    table = cases(given["build"], given["dwell"], given["blank"], given["floor"], given["start"])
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
    """RST_N and EN low from power-up, RST_N released, then EN: every output read at every clock edge."""
    given = settings()
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.det.value = 0
    dut.clk.value = 0

    # DET rises after blanking, so the trip and the walk are read too
    edges = []
    total = 2 * (POWER_CYCLES + given["blank"] + RESET_CYCLES)
    for index in range(total):
        await Timer(HALF, unit="ns")
        edges.append([str(getattr(dut, name).value) for name in OUTPUTS])
        rising = index % 2 == 0
        dut.clk.value = int(rising)
        if not rising:
            cycle = index // 2
            dut.rst_n.value = int(cycle >= POWER_CYCLES // 2)
            dut.en.value = int(cycle >= POWER_CYCLES)
            dut.det.value = int(cycle > POWER_CYCLES + given["blank"])
    with open(given["results"], "w") as results:
        json.dump({"edges": edges}, results)
