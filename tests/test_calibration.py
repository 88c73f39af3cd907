"""Known-answer tests of the calibration's crossing search and FSM walk."""

import math

import numpy as np
import pytest

from benches import calibration, circuit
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


def synthetic_settling():
    """Code 31's ramp as a power law, small-signal Rn proportional to code, one load everywhere."""
    result = calibration.Settling()
    result.loss = 50.0
    result.rn_ac = {code: 40.0 * code for code in range(1, 32)}
    result.load = {code: crystal.CL for code in range(1, 32)}
    amplitudes = np.geomspace(0.25, 2.0, 30)
    result.drive[31] = (amplitudes, (result.rn_ac[31] + result.loss) * 0.3 / amplitudes - result.loss)
    return result


def test_scaled_core_passes_through_every_driven_crossing():
    result = synthetic_settling()
    result.direct = {31: 1.1, 12: 0.5}
    core = calibration.scaled_core(result)
    assert core.settled(31) == pytest.approx(1.1, rel=2e-3)
    assert core.settled(12) == pytest.approx(0.5, rel=2e-3)

    # halfway between the driven codes the scale is the mean of theirs
    plain = calibration.device_rn(result, 20, 0.7)
    scales = [(crystal.effective_loss(crystal.CL) + result.loss) / calibration.device_rn(result, code, result.direct[code])
              for code in (12, 31)]
    expected = plain * (scales[0] + (scales[1] - scales[0]) * 8 / 19)
    assert core.rn(20, 0.7) + result.loss == pytest.approx(expected, rel=1e-6)


def test_scaled_core_follows_the_series_loss():
    result = synthetic_settling()
    result.direct = {31: 1.1}
    result.r1 = 20.0
    assert calibration.scaled_core(result).settled(31) == pytest.approx(1.1, rel=2e-3)


def trough_settling():
    # the ramp's trough falls 0.4 V for each Vpp; code 12 was driven to 0.6 Vpp with its trough 0.05 V below the ramp's
    result = calibration.Settling()
    result.xin_trough = (np.array([1.5, 0.3]), np.array([-0.3, 0.18]))
    result.direct = {31: 1.4, 12: 0.6}
    result.drive_points = {31: [(1.3, 50e-6, -0.22), (1.5, 52e-6, -0.3)],
                           12: [(0.55, 30e-6, 0.03), (0.65, 32e-6, -0.03)]}
    return result


def test_trough_of_code_31_is_the_ramp():
    result = trough_settling()
    assert calibration.trough(result, 31, 1.0) == pytest.approx(-0.1)


def test_trough_of_another_code_is_moved_by_its_drive():
    # code 12's drive reads 0.0 V at 0.6 Vpp against the ramp's 0.06 V there
    result = trough_settling()
    assert calibration.at_crossing(result, 12) == pytest.approx((31e-6, 0.0))
    assert calibration.trough(result, 14, 1.0) == pytest.approx(-0.1 - 0.06)


def test_xin_lowest_takes_the_deepest_trough_over_the_codes():
    result = trough_settling()
    wake = {"peaks": {"31": 0.9, "12": 1.2}}
    assert calibration.xin_lowest(result, wake) == pytest.approx(-0.18 - 0.06)
    wake = {"peaks": {"12": 0.7, "31": 1.4}}
    assert calibration.xin_lowest(result, wake) == pytest.approx(-0.26)


def test_xin_lowest_outside_the_ramp_fails():
    result = trough_settling()
    with pytest.raises(ValueError):
        calibration.xin_lowest(result, {"peaks": {"31": 1.8}})
    with pytest.raises(ValueError):
        calibration.at_crossing(result, 13)


def test_supply_tables_add_the_squarer_at_the_nearest_driven_code():
    result = trough_settling()
    result.quiet = {code: code * 1e-6 for code in range(1, 32)}
    with pytest.raises(ValueError):
        calibration.supply_tables(result)
    result.gate_share = 2e-6
    tables = calibration.supply_tables(result)
    assert tables["quiet"][20] == pytest.approx(20e-6)
    assert tables["running"][12] == pytest.approx(31e-6 + 2e-6)
    assert tables["running"][20] == pytest.approx(20e-6 + 19e-6 + 2e-6)
    assert tables["running"][31] == pytest.approx(31e-6 + 19e-6 + 2e-6)
    del result.quiet[5]
    with pytest.raises(ValueError):
        calibration.supply_tables(result)


def test_start_code_limit_is_the_highest_code_above_the_knee():
    # code c settles at 0.05 c Vpp; the ramp's trough reaches -0.3 V at 1.5 Vpp, code 12's drive moves it down by
    # 0.06 V, so -0.3 V falls at 1.35 Vpp, code 27
    result = trough_settling()
    result.core = type("Core", (), {"settled": staticmethod(lambda code: 0.05 * code)})()
    assert calibration.start_code_limit(result) == 27
    # with 1.2 times the current code c acts as 1.2 c, so the knee falls at 1.35 Vpp = 27 / 1.2 = 22.5, code 22
    assert calibration.start_code_limit(result, 1.2) == 22
    assert calibration.start_code_limit(result, 0.8) == 31
    result.core = type("Core", (), {"settled": staticmethod(lambda code: math.inf)})()
    assert calibration.start_code_limit(result) == calibration.FLOOR_CODE - 1


@pytest.mark.parametrize("codes, kind", [
    ([31, 14, 13, 12, 11, 12], "release"),
    ([31, 10, 9, 8], "floor"),
    ([31, 8], "floor"),
    ([31, 6, 7, 8, 9], "climb"),
    ([31, 29, 30, 31], "top"),
    ([31, 14], "start"),
])
def test_exit_kind(codes, kind):
    wake = {"codes": [[0.001 * index, code] for index, code in enumerate(codes)]}
    assert calibration.exit_kind(wake) == kind


def test_pushing_from_the_load_at_the_neighbouring_codes():
    # the load falls by 10 fF for each unit of ln I, and at 3.2 pF the crystal moves by -2068.3 Hz/pF, so +20.683 Hz
    result = calibration.Settling()
    for code in (7, 8, 9):
        current = code * 1e-6
        result.gain_current[code] = current
        result.load[code] = 3.2e-12 - 10e-15 * math.log(current / 8e-6)
    assert calibration.code_pushing(result, 8) == pytest.approx(20.683, rel=2e-3)
    for code in (7, 8, 9):
        result.load[code] = 6.4e-12 - result.load[code]
    assert calibration.code_pushing(result, 8) == pytest.approx(-20.683, rel=2e-3)


def test_pushing_needs_a_neighbouring_code():
    result = calibration.Settling()
    result.load[8], result.gain_current[8] = 3.2e-12, 8e-6
    with pytest.raises(ValueError):
        calibration.code_pushing(result, 8)


def ibias_points(slope, scales=(0.98, 1.0, 1.02)):
    # the gain current eight times IBIAS, and the frequency moving by slope Hz for each unit of ln I
    return [(scale * 1e-6, scale * 8e-6, crystal.F0 + slope * math.log(scale)) for scale in scales]


def test_pushing_from_the_ibias_steps():
    result = calibration.Settling()
    result.ibias_points = ibias_points(50.0)
    assert calibration.ibias_pushing(result) == pytest.approx(50.0, rel=1e-6)
    result.ibias_points = ibias_points(50.0)[::-1]
    assert calibration.ibias_pushing(result) == pytest.approx(50.0, rel=1e-6)
    result.ibias_points = ibias_points(-150.0)
    assert calibration.ibias_pushing(result) == pytest.approx(-150.0, rel=1e-6)


def test_pushing_reads_the_gain_current_not_ibias():
    # the gain current moves half as much as IBIAS: 50 Hz per unit of its own ln, where IBIAS would give 25
    result = calibration.Settling()
    currents = [8e-6 * (1 + (scale - 1) / 2) for scale in (0.98, 1.0, 1.02)]
    result.ibias_points = [(scale * 1e-6, current, crystal.F0 + 50.0 * math.log(current / 8e-6))
                           for scale, current in zip((0.98, 1.0, 1.02), currents)]
    assert calibration.ibias_pushing(result) == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("points", [
    [],
    ibias_points(50.0)[:2],
    [(1e-6, 8e-6, crystal.F0), (1e-6, 8e-6, crystal.F0 + 1.0), (1e-6, 8e-6, crystal.F0 + 2.0)],
    [(0.98e-6, 7.84e-6, math.nan), (1e-6, 8e-6, crystal.F0), (1.02e-6, 8.16e-6, crystal.F0 + 1.0)],
    [(0.98e-6, -7.84e-6, crystal.F0), (1e-6, 8e-6, crystal.F0), (1.02e-6, 8.16e-6, crystal.F0 + 1.0)]])
def test_garbled_ibias_steps_fail(points):
    result = calibration.Settling()
    result.ibias_points = points
    with pytest.raises(ValueError):
        calibration.ibias_pushing(result)


def test_phase_noise_needs_the_soc_bias_runs():
    result = calibration.Settling()
    result.ibias_points = ibias_points(50.0)
    with pytest.raises(ValueError):
        calibration.phase_noise(result)


MACRO = """Vdd vdd 0 {vdd}
Ibias vdd ibias 1e-06
Xana vdd 0 en ibias xin xout code4 code3 code2 code1 code0 det clk_out xo_analog
"""


def test_soc_bias_replaces_the_ideal_source():
    text = calibration.soc_biased(MACRO, 1e-6)
    assert "Ibias vdd ibias" not in text
    assert "Ibias psoc 0 1e-06" in text
    lines = text.split("\n")
    output = [line for line in lines if line.startswith("XMsoc_out ")]
    assert len(output) == 1 and output[0].split()[1:3] == ["ibias", "psoc"]
    # after the macro, so that the macro's mismatch draws stay those of the ideal deck
    assert lines.index(output[0]) > [index for index, line in enumerate(lines) if line.startswith("Xana ")][0]
    assert text.startswith(MACRO.replace("Ibias vdd ibias 1e-06\n", ""))
    assert text.count("sky130_fd_pr__pfet_01v8 L=4 W=4") == 2
    assert "Ibias psoc 0 1.2e-06" in calibration.soc_biased(MACRO.replace("1e-06", "1.2e-06"), 1.2e-6)


def test_soc_bias_needs_the_ideal_source():
    with pytest.raises(circuit.SimulationError):
        calibration.soc_biased(MACRO.replace("Ibias vdd ibias", "Iref vdd ibias"), 1e-6)
    with pytest.raises(circuit.SimulationError):
        calibration.soc_biased(MACRO, 1.2e-6)


def settling_with_rn(rn_of_code):
    result = calibration.Settling()
    result.rn_ac = {code: rn_of_code(code) for code in range(1, 32)}
    return result


def test_loss_is_minus_rn_at_code_zero_on_a_straight_line():
    assert calibration.loss_estimate(settling_with_rn(lambda code: 100.0 * code - 60.0)) == pytest.approx(60.0, rel=1e-9)


def test_loss_follows_the_bend_out_of_weak_inversion():
    # Rn steps shrink with the code, as at ff_cold with IBIAS high; a line through codes 4 to 16 would read no loss
    bent = settling_with_rn(lambda code: 120.0 * code - 1.5 * code ** 2 - 118.0)
    assert calibration.loss_estimate(bent) == pytest.approx(118.0, rel=1e-9)
    assert calibration.loss_estimate(bent) > 118.0 / 2


def test_loss_estimate_refuses_garbled_tables():
    with pytest.raises(ValueError):
        calibration.loss_estimate(settling_with_rn(lambda code: 100.0 * code + 20.0))
    gap = settling_with_rn(lambda code: 100.0 * code - 60.0)
    del gap.rn_ac[5]
    with pytest.raises(ValueError):
        calibration.loss_estimate(gap)
    bad = settling_with_rn(lambda code: 100.0 * code - 60.0)
    bad.rn_ac[3] = math.nan
    with pytest.raises(ValueError):
        calibration.loss_estimate(bad)


class SteppedSession:
    """Answers the IBIAS steps as a circuit whose gain current is eight times IBIAS and whose load falls by 10 fF for
    each unit of ln I, so that the loaded frequency rises by 20.683 Hz for each."""

    def __init__(self, stuck=False, restore_off=False):
        self.ibias, self.stuck, self.restore_off, self.steps = 1e-6, stuck, restore_off, 0

    def send(self, commands):
        for line in commands.split("\n"):
            if line.startswith("alter ibias dc = "):
                self.steps += 1
                if not self.stuck:
                    self.ibias = float(line.split("=")[1])
        if "ac lin" in commands:
            load = 3.2e-12 - 10e-15 * math.log(self.ibias / 1e-6)
            return f"rn_port = 400\nload_port = {load:.12e}\n"
        gain = 8 * self.ibias * (1.01 if self.restore_off and self.steps > 3 else 1)
        return f"gain = {gain:.12e}\nibias = {self.ibias:.12e}\n"


def stepped_result():
    result = calibration.Settling()
    result.gain_current[8] = 8e-6
    return result


def test_ibias_steps_give_the_known_slope_and_put_ibias_back():
    result, session = stepped_result(), SteppedSession()
    calibration.ibias_steps(session, result, 8)
    assert [point[0] for point in result.ibias_points] == pytest.approx([0.98e-6, 1e-6, 1.02e-6])
    assert calibration.ibias_pushing(result) == pytest.approx(20.683, rel=2e-3)
    assert session.ibias == 1e-6


def test_ibias_steps_refuse_a_source_that_did_not_move():
    with pytest.raises(circuit.SimulationError):
        calibration.ibias_steps(SteppedSession(stuck=True), stepped_result(), 8)


def test_ibias_steps_refuse_a_circuit_that_did_not_come_back():
    with pytest.raises(circuit.SimulationError):
        calibration.ibias_steps(SteppedSession(restore_off=True), stepped_result(), 8)
