"""Known answers of the FSM's reference model, and the X and Z count of the reset test."""

import pytest

from benches import fsm_checks, logic
from benches.fsm_reference import TOP_CODE, CalibrationFsm, settle

DWELL = 16
BLANK = 8
FLOOR = 8


def above(code):
    return lambda present: int(present > code)


@pytest.mark.parametrize("release", [30, 20, 12, FLOOR])
def test_walk_holds_one_code_above_the_release(release):
    code, ready, _ = settle(DWELL, BLANK, FLOOR, above(release))
    assert (code, ready) == (release + 1, 1)


def test_walk_stops_at_the_floor():
    code, ready, cycles = settle(DWELL, BLANK, FLOOR, lambda present: 1)
    assert (code, ready) == (FLOOR, 1)
    assert cycles > (TOP_CODE - FLOOR) * DWELL


def test_walk_at_the_rtl_parameters():
    values = logic.rtl_parameters(logic.SOURCE.read_text())
    code, ready, _ = settle(values["DWELL_CYCLES"], values["BLANK_CYCLES"], values["FLOOR_CODE"], above(27))
    assert (code, ready) == (28, 1)


def test_no_det_means_no_ready():
    code, ready, cycles = settle(DWELL, BLANK, FLOOR, lambda present: 0, limit=5000)
    assert (code, ready, cycles) == (TOP_CODE, 0, 5000)


def pulses(fsm, high, low, repeats):
    for _ in range(repeats):
        for _ in range(high):
            fsm.step(1, 1)
        for _ in range(low):
            fsm.step(1, 0)


def test_three_sample_pulses_never_raise_ready():
    fsm = CalibrationFsm(DWELL, BLANK, FLOOR)
    pulses(fsm, 0, BLANK + 4, 1)
    pulses(fsm, 3, 1, 200)
    assert (fsm.code, fsm.ready, fsm.phase) == (TOP_CODE, 0, "boost")
    pulses(fsm, 4, 2, 1)
    assert (fsm.code, fsm.ready, fsm.phase) == (TOP_CODE - 1, 1, "dwell")


@pytest.mark.parametrize("extra, trips", [(0, 0), (3, 0), (4, 1)])
def test_det_is_ignored_through_the_blanking(extra, trips):
    fsm = CalibrationFsm(DWELL, BLANK, FLOOR)
    pulses(fsm, BLANK + extra, 10, 1)
    assert fsm.ready == trips


def test_en_low_resets_at_once():
    fsm = CalibrationFsm(DWELL, BLANK, FLOOR)
    pulses(fsm, BLANK + 4 + 3 * DWELL, 0, 1)
    assert fsm.code < TOP_CODE and fsm.ready
    fsm.reset()
    assert (fsm.code, fsm.ready) == (TOP_CODE, 0)
    fsm.step(1, 1)
    fsm.step(1, 1)
    assert fsm.phase == "blank"


def test_unknown_bits_are_counted():
    assert logic.unknown_bits("01101", 5) == 0
    assert logic.unknown_bits("01x1z", 5) == 2
    assert logic.unknown_bits("XXXXX", 5) == 5
    assert logic.unknown_bits("z", 1) == 1
    assert logic.count_unknown([["0111x", "0"], ["11111", "X"]], 2) == 2


@pytest.mark.parametrize("value, width", [("01a01", 5), ("", 5), (None, 1), ("0110", 5), ("1 0", 3)])
def test_garbled_or_missing_values_fail(value, width):
    with pytest.raises(ValueError):
        logic.unknown_bits(value, width)


def test_missing_edges_fail():
    with pytest.raises(logic.BenchError):
        logic.count_unknown([], 4)


def test_every_build_has_its_cases():
    values = logic.rtl_parameters(logic.SOURCE.read_text())
    for build, overrides in logic.BUILDS.items():
        given = values | overrides
        names = list(fsm_checks.cases(build, given["DWELL_CYCLES"], given["BLANK_CYCLES"], given["FLOOR_CODE"]))
        assert len(names) >= 3 and len(set(names)) == len(names)


def test_reset_test_in_icarus(tmp_path):
    values = logic.rtl_parameters(logic.SOURCE.read_text())
    assert logic.run_reset(tmp_path, values) == 0
