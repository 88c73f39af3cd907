"""Known answers of the FSM's reference model, the X and Z count of the reset test, and the preloaded wrapper."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import fsm_checks, logic
from benches.fsm_reference import TOP_CODE, CalibrationFsm, settle

DWELL = 16
BLANK = 8
FLOOR = 8
START = 20
HOLD_TB = Path(__file__).parent / "cases" / "logic" / "fsm_hold_tb.sv"


def above(code):
    return lambda present: int(present > code)


def model(start=START, floor=FLOOR):
    return CalibrationFsm(DWELL, BLANK, floor, start)


def walk(fsm, detect, limit=5000):
    """Steps from EN low until HOLD and returns the codes from the trip on."""
    fsm.reset()
    codes = []
    for _ in range(limit):
        fsm.step(1, detect(fsm.code))
        if fsm.ready and (not codes or codes[-1] != fsm.code):
            codes.append(fsm.code)
        if fsm.phase == "hold":
            return codes
    raise AssertionError("the model never held")


# Cold wakes

@pytest.mark.parametrize("release", [START - 1, 12, FLOOR])
def test_walk_down_from_the_start_holds_one_code_above_the_release(release):
    assert walk(model(), above(release)) == list(range(START, release - 1, -1)) + [release + 1]


@pytest.mark.parametrize("release", [START, 25, TOP_CODE - 1])
def test_walk_up_from_the_start_holds_one_code_above_the_release(release):
    assert walk(model(), above(release)) == list(range(START, release + 2))


def test_walk_stops_at_the_floor():
    code, ready, cycles = settle(model(), lambda present: 1)
    assert (code, ready) == (FLOOR, 1)
    assert cycles > (START - FLOOR) * DWELL


def test_walk_stops_at_the_top():
    fsm = model()
    assert walk(fsm, lambda present: int(not fsm.ready)) == list(range(START, TOP_CODE + 1))
    assert fsm.settled == 1


@pytest.mark.parametrize("start", [FLOOR, TOP_CODE])
def test_start_at_either_limit(start):
    assert walk(model(start), lambda present: 1) == list(range(start, FLOOR - 1, -1))
    assert walk(model(start), above(25)) == (list(range(start, 27)) if start < 26 else list(range(start, 24, -1)) + [26])


def test_walk_at_the_rtl_parameters():
    values = logic.parameters(logic.SOURCE.read_text())
    fsm = CalibrationFsm(values["DWELL_CYCLES"], values["BLANK_CYCLES"], values["FLOOR_CODE"], values["START_CODE"])
    code, ready, _ = settle(fsm, above(27), limit=10 ** 6)
    assert (code, ready) == (28, 1)


def test_no_det_means_no_ready():
    code, ready, cycles = settle(model(), lambda present: 0, limit=5000)
    assert (code, ready, cycles) == (TOP_CODE, 0, 5000)


@pytest.mark.parametrize("start, floor", [(FLOOR - 1, FLOOR), (TOP_CODE + 1, FLOOR), (10, 12)])
def test_start_outside_the_floor_and_top_is_refused(start, floor):
    with pytest.raises(ValueError):
        CalibrationFsm(DWELL, BLANK, floor, start)


# Warm wakes

@pytest.mark.parametrize("release, expected", [(15, [14, 15, 16]), (13, [14, 13, 14]), (11, [14, 13, 12, 11, 12])])
def test_warm_wake_starts_from_the_held_code(release, expected):
    fsm = model()
    assert walk(fsm, above(13))[-1] == 14
    assert walk(fsm, above(release)) == expected


def test_rst_n_makes_the_next_wake_cold():
    fsm = model()
    walk(fsm, above(13))
    fsm.step(1, 1, rst_n=0)
    assert (fsm.code, fsm.ready, fsm.settled, fsm.squarer_en, fsm.retained) == (TOP_CODE, 0, 0, 0, None)
    assert walk(fsm, above(13))[0] == START


def test_en_low_keeps_the_held_code():
    fsm = model()
    walk(fsm, above(13))
    fsm.step(0, 1)
    assert (fsm.code, fsm.ready, fsm.settled, fsm.squarer_en, fsm.retained) == (TOP_CODE, 0, 0, 0, 14)


@pytest.mark.parametrize("first, expected", [(None, START), (13, 14)])
def test_walk_cut_by_en_keeps_the_earlier_code(first, expected):
    fsm = model()
    if first is not None:
        walk(fsm, above(first))
    fsm.reset()
    for _ in range(BLANK + 20 + 3 * DWELL):
        fsm.step(1, fsm.code > 25)
    assert fsm.phase == "dwell" and fsm.code not in (START, 14)
    assert walk(fsm, above(25))[0] == expected


# Trip, squarer and blanking

def pulses(fsm, high, low, repeats):
    for _ in range(repeats):
        for _ in range(high):
            fsm.step(1, 1)
        for _ in range(low):
            fsm.step(1, 0)


def test_three_sample_pulses_never_raise_ready():
    fsm = model()
    pulses(fsm, 0, BLANK + 4, 1)
    pulses(fsm, 3, 1, 200)
    assert (fsm.code, fsm.ready, fsm.phase, fsm.squarer_en) == (TOP_CODE, 0, "boost", 1)
    pulses(fsm, 4, 2, 1)
    assert (fsm.code, fsm.ready, fsm.phase) == (START, 1, "dwell")


def test_squarer_rises_three_cycles_before_ready():
    fsm = model()
    pulses(fsm, 0, BLANK + 4, 1)
    rises = {}
    for cycle in range(20):
        fsm.step(1, 1)
        for name in ("squarer_en", "ready"):
            if getattr(fsm, name) and name not in rises:
                rises[name] = cycle
    assert rises["ready"] - rises["squarer_en"] == 3


@pytest.mark.parametrize("extra, trips", [(0, 0), (3, 0), (4, 1)])
def test_det_is_ignored_through_the_blanking(extra, trips):
    fsm = model()
    pulses(fsm, BLANK + extra, 10, 1)
    assert fsm.ready == trips


def test_en_low_resets_at_once():
    fsm = model()
    pulses(fsm, BLANK + 4 + 3 * DWELL, 0, 1)
    assert fsm.code < TOP_CODE and fsm.ready
    fsm.reset()
    assert (fsm.code, fsm.ready) == (TOP_CODE, 0)
    fsm.step(1, 1)
    fsm.step(1, 1)
    assert fsm.phase == "blank"


# Reset test's count

def test_unknown_bits_are_counted():
    assert logic.unknown_bits("01101", 5) == 0
    assert logic.unknown_bits("01x1z", 5) == 2
    assert logic.unknown_bits("XXXXX", 5) == 5
    assert logic.unknown_bits("z", 1) == 1
    assert logic.count_unknown([["0111x", "0", "0", "0"], ["11111", "X", "0", "0"]], 2) == 2
    assert logic.count_unknown([["11111", "0", "x", "0"], ["11111", "0", "0", "z"]], 2) == 2


@pytest.mark.parametrize("value, width", [("01a01", 5), ("", 5), (None, 1), ("0110", 5), ("1 0", 3)])
def test_garbled_or_missing_values_fail(value, width):
    with pytest.raises(ValueError):
        logic.unknown_bits(value, width)


def test_missing_edges_or_outputs_fail():
    with pytest.raises(logic.BenchError):
        logic.count_unknown([], 4)
    with pytest.raises(logic.BenchError):
        logic.count_unknown([["11111", "0", "0"]], 1)


def test_start_code_comes_from_the_rtl():
    text = logic.SOURCE.read_text()
    assert logic.parameters(text)["START_CODE"] == int(re.search(r"START_CODE\s*=\s*(\d+)", text)[1])
    with pytest.raises(ValueError):
        logic.parameters(text.replace("START_CODE", "BEGIN_CODE"))


def test_every_build_has_its_cases():
    values = logic.parameters(logic.SOURCE.read_text())
    for build, overrides in logic.BUILDS.items():
        given = values | overrides
        names = list(fsm_checks.cases(build, given["DWELL_CYCLES"], given["BLANK_CYCLES"], given["FLOOR_CODE"],
                                      given["START_CODE"]))
        assert len(names) >= 3 and len(set(names)) == len(names)
        assert given["FLOOR_CODE"] <= given["START_CODE"] <= TOP_CODE


def test_reset_test_in_icarus(tmp_path):
    values = logic.parameters(logic.SOURCE.read_text())
    assert logic.run_reset(tmp_path, values) == 0


# Preloaded wrapper of the whole bench

def test_preloaded_wrapper_holds_then_wakes_warm_and_cold(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    start = logic.parameters(logic.SOURCE.read_text())["START_CODE"]
    hold = 11 if start != 11 else 12
    build = tmp_path / "hold.vvp"
    subprocess.run([iverilog, "-g2012", "-s", "fsm_hold_tb", f"-Pfsm_hold_tb.HOLD_CODE={hold}", "-o", str(build),
                    str(HOLD_TB), str(logic.ROOT / "benches/fsm_hold.sv"), str(logic.SOURCE)], check=True)
    text = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, check=True).stdout
    shown = {label: (int(flip, 2), int(ready), int(settled), int(squarer))
             for label, flip, ready, settled, squarer in
             re.findall(r"^(\w+) code_flip=([01]{5}) ready_n=([01]) settled_n=([01]) squarer_en_n=([01])$", text, re.M)}
    reset = (TOP_CODE ^ hold, 1, 1, 1)
    assert shown == {"start": (0, 0, 0, 0), "held": (0, 0, 0, 0), "asleep": reset, "warm": (0, 0, 1, 0),
                     "reset": reset, "cold": (start ^ hold, 0, 1, 0)}
