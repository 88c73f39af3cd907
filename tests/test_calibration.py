"""Known-answer tests of the calibration's crossing search and FSM walk."""

import math

import numpy as np
import pytest

from benches import calibration
from model import crystal


def power_law(amplitude):
    # Rn falling as 1/A through Re at 0.6 Vpp
    return crystal.RE * 0.6 / amplitude


def test_bracketing_points_give_the_exact_crossing():
    points = [(0.55, power_law(0.55)), (0.65, power_law(0.65))]
    found, bracketed = calibration.direct_crossing(points, crystal.RE)
    assert bracketed and found == pytest.approx(0.6, rel=1e-9)
    assert calibration.direct_crossing(points[::-1], crystal.RE) == (found, True)


def test_negative_rn_beyond_the_crossing_still_brackets():
    found, bracketed = calibration.direct_crossing([(0.5, 2 * crystal.RE), (0.7, -crystal.RE)], crystal.RE)
    assert bracketed and 0.5 < found < 0.7


def test_guess_moves_towards_the_crossing_from_either_side():
    below, bracketed = calibration.direct_crossing([(0.3, power_law(0.3)), (0.35, power_law(0.35))], crystal.RE)
    assert not bracketed and below > 0.35
    above, bracketed = calibration.direct_crossing([(0.8, power_law(0.8)), (0.9, power_law(0.9))], crystal.RE)
    assert not bracketed and above < 0.8


def test_garbled_points_fail():
    with pytest.raises(ValueError):
        calibration.direct_crossing([(0.5, math.nan), (0.6, 30.0)], crystal.RE)
    with pytest.raises(ValueError):
        calibration.direct_crossing([(0.5, 30.0)], crystal.RE)


def walk(amplitudes, release):
    result = calibration.Settling()
    result.amplitude = amplitudes
    result.release = release
    return calibration.fsm_walk(result)


def test_walk_steps_back_up_where_the_detector_released():
    floor = calibration.FLOOR_CODE
    amplitudes = {code: 0.02 * code for code in range(1, 32)}
    # code 25 gives 0.50 Vpp, code 24 gives 0.48: released at 24, so the FSM holds 25
    assert walk(amplitudes, 0.49) == 25
    assert walk(amplitudes, 0.02 * floor - 0.001) == floor


def test_walk_stops_where_the_amplitude_is_below_the_drives():
    amplitudes = {code: 1.0 for code in range(1, 32)}
    amplitudes[20] = math.nan
    assert walk(amplitudes, 0.5) == 21


def test_walk_never_goes_below_the_floor():
    amplitudes = {code: 1.0 for code in range(1, 32)}
    assert walk(amplitudes, 0.5) == calibration.FLOOR_CODE


def test_floor_comes_from_the_rtl():
    text = (calibration.circuit.ROOT / "rtl/xo_cal_fsm.sv").read_text()
    assert f"FLOOR_CODE   = {calibration.FLOOR_CODE}" in text


def test_crossing_follows_the_corner_loss_target():
    points = [(0.4, power_law(0.4)), (0.8, power_law(0.8))]
    nominal, _ = calibration.direct_crossing(points, crystal.RE)
    higher, _ = calibration.direct_crossing(points, 1.2 * crystal.RE)
    assert higher == pytest.approx(nominal / 1.2, rel=0.02)


def test_trip_ratio_puts_the_full_code_amplitude_over_the_trip():
    assert calibration.trip_ratio(1.32, 0.6) == pytest.approx(2.2)
    assert calibration.trip_ratio(0.6, 1.32) == pytest.approx(1 / 2.2)


@pytest.mark.parametrize("full_code, trip", [(math.nan, 0.6), (1.3, math.inf), (1.3, 0.0), (-1.3, 0.6)])
def test_trip_ratio_refuses_garbled_levels(full_code, trip):
    with pytest.raises(ValueError):
        calibration.trip_ratio(full_code, trip)
