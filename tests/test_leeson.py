"""Known-answer tests of the Leeson estimate and its inputs."""

import math

import numpy as np
import pytest

from model import crystal, leeson

# kT at 300 K is 4.141947e-21 J. With F = 1 and Ps = 1 mW, F k T / (2 Ps) = 2.0709735e-18, or -176.8383 dBc/Hz
FLOOR_DB = -176.8383
ARGS = dict(f0=10e6, loaded_q=1e9, signal_power=1e-3, noise_factor=1.0, flicker_corner=0.0, temperature=300.0)


def estimate(**changes):
    return leeson.phase_noise(**{"offset": 1e3, **ARGS, **changes})


def test_white_floor():
    assert estimate() == pytest.approx(FLOOR_DB, abs=1e-3)


def test_double_power_is_three_db_lower():
    assert estimate(signal_power=2e-3) == pytest.approx(FLOOR_DB - 3.0103, abs=1e-3)
    assert estimate(noise_factor=2.0) == pytest.approx(FLOOR_DB + 3.0103, abs=1e-3)


def test_resonator_term():
    # QL = 1e5: f0 / (2 QL fm) = 0.05, so the floor rises by 10 log10(1.0025) = 0.0108 dB
    assert estimate(loaded_q=1e5) == pytest.approx(-176.8274, abs=1e-3)
    # QL = 5000 puts the half bandwidth at exactly 1 kHz: twice the floor
    assert estimate(loaded_q=5000) == pytest.approx(FLOOR_DB + 3.0103, abs=1e-3)


def test_flicker_term_uses_the_corner_over_the_offset():
    # fc = 10 kHz at fm = 1 kHz gives 1 + 10, where swapped they would give 1 + 0.1
    assert estimate(flicker_corner=10e3) == pytest.approx(FLOOR_DB + 10.4139, abs=1e-3)
    assert estimate(flicker_corner=10e3, loaded_q=5000) == pytest.approx(-163.4140, abs=1e-3)


def test_motional_current_from_peak_to_peak():
    # 1 Vpp at XIN over a ratio of 0.5 is 1 V peak across the pins; 2 pF at 1e9 rad/s carries 2 mA
    current = leeson.motional_current(1.0, 0.5, 1e-12, shunt=1e-12, frequency=1e9 / (2 * math.pi))
    assert current == pytest.approx(2e-3, rel=1e-12)
    assert leeson.signal_power(2e-3, resistance=10.0) == pytest.approx(20e-6, rel=1e-12)


def test_loaded_q_refers_the_pin_loss_into_the_arm():
    # CL = C0 refers 40 ohm on the pins as 10 ohm, so R1 + 10 = 20 ohm against 1000 ohm of reactance
    args = dict(load=1e-12, shunt=1e-12, inductance=1e-6, resistance=10.0, frequency=1e9 / (2 * math.pi))
    assert leeson.loaded_q(40.0, **args) == pytest.approx(50.0, rel=1e-12)
    assert leeson.loaded_q(0.0, **args) == pytest.approx(100.0, rel=1e-12)


def test_noise_factor_of_a_known_current():
    # With Rn negligible, CL and C0 of 1 kohm each leave 500 ohm, so 1 pA/sqrt(Hz) makes en^2 = 2.5e-19 V^2/Hz.
    # Against 4 k T R1 = 1.6567788e-19 at 300 K and 10 ohm, F = 2.50895
    factor = leeson.noise_factor(1e-12, 1e-3, 1e-12, 300.0, shunt=1e-12, resistance=10.0, frequency=1e9 / (2 * math.pi))
    assert factor == pytest.approx(2.50895, rel=1e-5)


def test_flicker_corner_of_a_synthetic_spectrum():
    frequencies = np.geomspace(1.0, 1e9, 181)
    a, b = 3e-20, 1e-24
    assert leeson.flicker_corner(frequencies, a / frequencies + b) == pytest.approx(a / b, rel=1e-2)
    assert leeson.flicker_corner(frequencies[::-1], (a / frequencies + b)[::-1]) == pytest.approx(a / b, rel=1e-2)


def test_flat_spectrum_has_no_corner():
    with pytest.raises(ValueError):
        leeson.flicker_corner(np.geomspace(1.0, 1e9, 10), np.full(10, 1e-24))


@pytest.mark.parametrize("name, value", [
    ("offset", 0.0), ("offset", -1e3), ("f0", math.nan), ("loaded_q", None), ("signal_power", -1e-3),
    ("signal_power", math.inf), ("noise_factor", 0.5), ("flicker_corner", -1.0), ("temperature", 0.0)])
def test_bad_inputs_fail(name, value):
    with pytest.raises(ValueError):
        estimate(**{name: value})


@pytest.mark.parametrize("call", [
    lambda: leeson.motional_current(math.nan, 0.6, 3e-12),
    lambda: leeson.motional_current(0.5, 0.0, 3e-12),
    lambda: leeson.signal_power(None),
    lambda: leeson.loaded_q(-5.0, 3e-12),
    lambda: leeson.loaded_q(50.0, None),
    lambda: leeson.noise_factor(1e-12, -300.0, 3e-12, 300.0),
    lambda: leeson.noise_factor(0.0, 300.0, 3e-12, 300.0),
    lambda: leeson.flicker_corner([1.0, 10.0], [1e-24, math.nan]),
    lambda: leeson.flicker_corner([1.0, -10.0], [2e-24, 1e-24])])
def test_bad_circuit_figures_fail(call):
    with pytest.raises(ValueError):
        call()


# The regenerative form. With F = 1, Ps = 1 mW at 300 K, 2 F k T / Ps = 8.283894e-18 (-170.8177 dB);
# f0 = 10 MHz, Q = 1e5 and fm = 1 kHz give (f0 / (2 Q fm))^2 = 0.0025 (-26.0206 dB)
WHITE = dict(f0=10e6, quality=1e5, signal_power=1e-3, noise_factor=1.0, temperature=300.0)


def white(**changes):
    return leeson.white_fm(**{"offset": 1e3, **WHITE, **changes})


def test_white_fm_of_known_figures():
    assert 10 * math.log10(white()) == pytest.approx(-196.8383, abs=1e-3)
    # Q = 5000 puts f0 / (2 Q) at the offset itself
    assert 10 * math.log10(white(quality=5000)) == pytest.approx(-170.8177, abs=1e-3)
    # twice the offset is 6 dB lower, twice the noise factor 3 dB higher
    assert 10 * math.log10(white(offset=2e3)) == pytest.approx(-196.8383 - 6.0206, abs=1e-3)
    assert 10 * math.log10(white(noise_factor=2.0)) == pytest.approx(-196.8383 + 3.0103, abs=1e-3)


def test_white_fm_is_four_times_leesons_power_form():
    # the same figures in the older form without its floor and flicker, with QL = Q
    older = leeson.phase_noise(1e3, 10e6, 1e5, 1e-3, 1.0, 0.0, 300.0)
    floorless = 10 * math.log10(10 ** (older / 10) - 4.141947e-21 / 2e-3)
    assert 10 * math.log10(white()) - floorless == pytest.approx(10 * math.log10(4), abs=1e-3)


def test_flicker_fm_of_known_figures():
    # 100 Hz per unit of ln I and S_I / I^2 = 1e-11 /Hz at 1 kHz: 1e4 * 1e-11 / 2e6 = 5e-14 (-133.0103 dB)
    assert 10 * math.log10(leeson.flicker_fm(1e3, 100.0, 1e-11)) == pytest.approx(-133.0103, abs=1e-3)
    # the sign of the slope does not matter, twice the slope is 6 dB
    assert leeson.flicker_fm(1e3, -100.0, 1e-11) == pytest.approx(5e-14)
    assert leeson.flicker_fm(1e3, 200.0, 1e-11) == pytest.approx(2e-13)


def test_corner_and_total():
    # flicker ten times the white term at 1 kHz puts the corner at 10 kHz, and the sum is 11 times the white term
    corner = leeson.fm_corner(1e3, 1e-15, 1e-14)
    assert corner == pytest.approx(10e3)
    assert leeson.regenerative(1e3, 1e-15, corner) == pytest.approx(-150 + 10.4139, abs=1e-3)
    assert leeson.fm_corner(1e3, 1e-14, 1e-15) == pytest.approx(100.0)
    assert leeson.regenerative(1e3, 1e-15, 0.0) == pytest.approx(-150.0)


def test_corner_from_the_flicker_part_of_the_current_noise():
    # white FM 1e-15 and current FM 1e-14, 75% of it flicker: the floor takes the white 25%, so 3.5e-15, and
    # fc = 1 kHz * 7.5e-15 / 3.5e-15 = 2142.857 Hz. The figure at 1 kHz keeps the whole, 1.1e-14
    floor, corner = leeson.current_fm_corner(1e3, 1e-15, 1e-14, 0.75)
    assert floor == pytest.approx(3.5e-15)
    assert corner == pytest.approx(2142.857, rel=1e-6)
    assert leeson.regenerative(1e3, floor, corner) == pytest.approx(10 * math.log10(1.1e-14), abs=1e-6)
    # the shares swapped put the corner at 1 kHz * 2.5e-15 / 8.5e-15
    floor, corner = leeson.current_fm_corner(1e3, 1e-15, 1e-14, 0.25)
    assert floor == pytest.approx(8.5e-15) and corner == pytest.approx(294.1176, rel=1e-6)
    # all flicker is the older corner, no flicker no corner
    assert leeson.current_fm_corner(1e3, 1e-15, 1e-14, 1.0) == pytest.approx((1e-15, 10e3))
    assert leeson.current_fm_corner(1e3, 1e-15, 1e-14, 0.0) == pytest.approx((1.1e-14, 0.0))


@pytest.mark.parametrize("share", [-0.1, 1.5, math.nan, None])
def test_a_flicker_share_outside_zero_to_one_fails(share):
    with pytest.raises(ValueError):
        leeson.current_fm_corner(1e3, 1e-15, 1e-14, share)


@pytest.mark.parametrize("white, current", [(0.0, 1e-14), (1e-15, -1e-14), (math.nan, 1e-14), (1e-15, math.inf)])
def test_garbled_fm_terms_fail(white, current):
    with pytest.raises(ValueError):
        leeson.current_fm_corner(1e3, white, current, 0.5)


def test_crystal_q_and_frequency_against_the_load():
    assert leeson.unloaded_q() == pytest.approx(2 * math.pi * crystal.F0 * 11e-3 / 10.0, rel=1e-12)
    assert leeson.unloaded_q(resistance=20.0) == pytest.approx(leeson.unloaded_q() / 2, rel=1e-12)
    assert leeson.loaded_frequency(3.2e-12) == pytest.approx(crystal.F0, rel=1e-12)
    # 1 uH with 1 pF in series with 1 pF: 0.5 pF, 225.0791 MHz
    assert leeson.loaded_frequency(0.5e-12, inductance=1e-6, motional=1e-12, shunt=0.5e-12) == pytest.approx(225.0791e6, rel=1e-6)
    assert leeson.loaded_frequency(3.3e-12) < leeson.loaded_frequency(3.2e-12)


def test_pushing_of_known_points():
    currents = np.array([7e-6, 8e-6, 9e-6])
    frequencies = 14.48e6 + 100.0 * np.log(currents / 8e-6)
    assert leeson.pushing(frequencies, currents) == pytest.approx(100.0, rel=1e-9)
    assert leeson.pushing(frequencies[::-1], currents[::-1]) == pytest.approx(100.0, rel=1e-9)
    falling = 14.48e6 - 100.0 * np.log(currents / 8e-6)
    assert leeson.pushing(falling, currents) == pytest.approx(-100.0, rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda: leeson.white_fm(0.0, 10e6, 1e5, 1e-3, 1.0, 300.0),
    lambda: leeson.white_fm(1e3, 10e6, None, 1e-3, 1.0, 300.0),
    lambda: leeson.white_fm(1e3, 10e6, 1e5, 1e-3, 0.5, 300.0),
    lambda: leeson.white_fm(1e3, 10e6, 1e5, math.nan, 1.0, 300.0),
    lambda: leeson.flicker_fm(1e3, math.nan, 1e-11),
    lambda: leeson.flicker_fm(1e3, None, 1e-11),
    lambda: leeson.flicker_fm(1e3, 100.0, -1e-11),
    lambda: leeson.fm_corner(1e3, 0.0, 1e-14),
    lambda: leeson.regenerative(1e3, -1e-15, 1e3),
    lambda: leeson.pushing([14.48e6, 14.48e6], [8e-6, 8e-6]),
    lambda: leeson.pushing([14.48e6], [8e-6]),
    lambda: leeson.pushing([14.48e6, math.nan], [8e-6, 9e-6]),
    lambda: leeson.pushing([14.48e6, 14.49e6], [8e-6, -9e-6]),
    lambda: leeson.loaded_frequency(0.0)])
def test_bad_regenerative_inputs_fail(call):
    with pytest.raises(ValueError):
        call()
