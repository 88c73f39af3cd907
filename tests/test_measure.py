"""Known-answer tests for benches.measure and the model's Rn table."""

import numpy as np
import pytest

from benches import measure
from model import envelope

F0 = 14.481e6
PERIOD = 1 / F0


def uneven_time(t_stop, points_per_cycle=60, seed=1):
    # simulator-like time points, unevenly spaced
    rng = np.random.default_rng(seed)
    steps = PERIOD / points_per_cycle * rng.uniform(0.5, 1.5, int(t_stop / PERIOD * points_per_cycle * 1.1) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


# fundamental

def test_fundamental_amplitude_and_phase_with_harmonics():
    t = uneven_time(60 * PERIOD)
    w = 2 * np.pi * F0
    v = 0.3 + 0.25 * np.cos(w * t + 0.7) + 0.08 * np.cos(2 * w * t - 1.0) + 0.03 * np.sin(3 * w * t)
    amplitude, phase = measure.fundamental(t, v, F0, 5 * PERIOD, 55.5 * PERIOD)
    assert amplitude == pytest.approx(0.25, rel=2e-3)
    assert phase == pytest.approx(0.7, abs=5e-3)


def test_fundamental_phase_sign():
    t = uneven_time(21 * PERIOD)
    w = 2 * np.pi * F0
    _, lead = measure.fundamental(t, np.sin(w * t), F0, 0, 20 * PERIOD)
    _, lag = measure.fundamental(t, -np.sin(w * t), F0, 0, 20 * PERIOD)
    assert lead == pytest.approx(-np.pi / 2, abs=5e-3)
    assert lag == pytest.approx(np.pi / 2, abs=5e-3)


def test_fundamental_ignores_other_frequency():
    t = uneven_time(41 * PERIOD)
    v = np.cos(2 * np.pi * 2 * F0 * t)
    amplitude, _ = measure.fundamental(t, v, F0, 0, 40 * PERIOD)
    assert amplitude < 2e-3


@pytest.mark.parametrize("case", ["empty", "nan", "mismatch", "outside", "short", "backwards", "bad_f0"])
def test_fundamental_rejects_bad_input(case):
    t = uneven_time(20 * PERIOD)
    v = np.cos(2 * np.pi * F0 * t)
    args = [t, v, F0, 0, 10 * PERIOD]
    if case == "empty":
        args[:2] = [np.array([]), np.array([])]
    elif case == "nan":
        v = v.copy()
        v[7] = np.nan
        args[1] = v
    elif case == "mismatch":
        args[1] = v[:-1]
    elif case == "outside":
        args[3:] = [15 * PERIOD, 25 * PERIOD]
    elif case == "short":
        args[3:] = [0, 0.6 * PERIOD]
    elif case == "backwards":
        args[0] = t[::-1]
    elif case == "bad_f0":
        args[2] = -F0
    with pytest.raises(ValueError):
        measure.fundamental(*args)


# drive

def drive(resistance, reactance=0.0, amplitude=1e-6):
    t = uneven_time(30 * PERIOD)
    w = 2 * np.pi * F0
    current = amplitude * np.cos(w * t + 0.3)
    impedance = complex(resistance, reactance)
    voltage = np.abs(impedance) * amplitude * np.cos(w * t + 0.3 + np.angle(impedance))
    return t, voltage, current


def test_rn_of_negative_resistor_is_positive():
    t, v, i = drive(-600.0, 2.3e3)
    rn, amplitude = measure.rn_from_drive(t, v, i, F0, 2 * PERIOD, 28 * PERIOD)
    assert rn == pytest.approx(600.0, rel=2e-3)
    assert amplitude == pytest.approx(abs(complex(-600, 2.3e3)) * 1e-6, rel=2e-3)


def test_rn_of_positive_resistor_is_negative():
    t, v, i = drive(150.0)
    rn, _ = measure.rn_from_drive(t, v, i, F0, 2 * PERIOD, 28 * PERIOD)
    assert rn == pytest.approx(-150.0, rel=2e-3)


def test_rn_from_drive_rejects_mismatched_current():
    t, v, i = drive(-600.0)
    with pytest.raises(ValueError):
        measure.rn_from_drive(t, v, i[:-3], F0, 2 * PERIOD, 28 * PERIOD)
    with pytest.raises(ValueError):
        measure.rn_from_drive(t, v, np.zeros_like(i), F0, 2 * PERIOD, 28 * PERIOD)


# AC

def test_rn_from_ac_interpolates():
    freq = np.linspace(14.0e6, 15.0e6, 11)
    z = (-500.0 - (freq - 14.0e6) * 1e-4) + 1j * 3e3
    assert measure.rn_from_ac(freq, z, F0) == pytest.approx(500.0 + 0.481e6 * 1e-4, rel=1e-9)
    assert measure.rn_from_ac(freq, -z.real + 0j, F0) == pytest.approx(-548.1, rel=1e-9)


@pytest.mark.parametrize("case", ["below", "above", "nan", "mismatch", "unsorted"])
def test_rn_from_ac_rejects_bad_input(case):
    freq = np.linspace(14.0e6, 15.0e6, 11)
    z = np.full(11, -500.0 + 1j)
    f0 = F0
    if case == "below":
        f0 = 13.9e6
    elif case == "above":
        f0 = 15.1e6
    elif case == "nan":
        z[3] = np.nan
    elif case == "mismatch":
        z = z[:-1]
    elif case == "unsorted":
        freq = freq[::-1]
    with pytest.raises(ValueError):
        measure.rn_from_ac(freq, z, f0)


# envelope

@pytest.mark.parametrize("rate", [4.0e4, -2.5e4, 4.545e3])
def test_envelope_rate_known_exponential(rate):
    t = uneven_time(460 * PERIOD)
    v = 0.02 + 1e-3 * np.exp(rate * t) * np.cos(2 * np.pi * F0 * t + 0.4) \
        + 1e-4 * np.exp(rate * t) * np.cos(4 * np.pi * F0 * t)
    measured = measure.envelope_rate(t, v, F0, 30 * PERIOD, cycles=400)
    assert measured == pytest.approx(rate, rel=5e-3)


def test_envelope_rate_flat_sine_is_zero():
    t = uneven_time(410 * PERIOD)
    v = 0.5 * np.cos(2 * np.pi * F0 * t)
    assert abs(measure.envelope_rate(t, v, F0, 0.0, cycles=400)) < 20.0


@pytest.mark.parametrize("case", ["too_long", "before", "nan", "cycles", "mismatch"])
def test_envelope_rate_rejects_bad_input(case):
    t = uneven_time(300 * PERIOD)
    v = np.cos(2 * np.pi * F0 * t)
    args = [t, v, F0, 10 * PERIOD]
    kwargs = {"cycles": 200}
    if case == "too_long":
        kwargs["cycles"] = 400
    elif case == "before":
        args[3] = -PERIOD
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
        args[1] = v
    elif case == "cycles":
        kwargs["cycles"] = 1
    elif case == "mismatch":
        args[1] = v[:-1]
    with pytest.raises(ValueError):
        measure.envelope_rate(*args, **kwargs)


# ln-ln interpolation and crossing

AMPLITUDES = np.array([0.05, 0.1, 0.2, 0.4, 0.8])


def power_law(a):
    return 900.0 * (a / 0.1) ** -1.3


def test_interp_loglog_exact_on_power_law():
    for a in (0.05, 0.07, 0.3, 0.8):
        assert envelope.interp_loglog(AMPLITUDES, power_law(AMPLITUDES), a) == pytest.approx(power_law(a), rel=1e-12)
    values = envelope.interp_loglog(AMPLITUDES, power_law(AMPLITUDES), np.array([0.06, 0.5]))
    assert values == pytest.approx(power_law(np.array([0.06, 0.5])), rel=1e-12)


def test_interp_loglog_extrapolates_only_when_asked():
    with pytest.raises(ValueError):
        envelope.interp_loglog(AMPLITUDES, power_law(AMPLITUDES), 1.0)
    with pytest.raises(ValueError):
        envelope.interp_loglog(AMPLITUDES, power_law(AMPLITUDES), 0.01)
    value = envelope.interp_loglog(AMPLITUDES, power_law(AMPLITUDES), 1.6, extrapolate=True)
    assert value == pytest.approx(power_law(1.6), rel=1e-12)


@pytest.mark.parametrize("case", ["unsorted", "negative", "nan", "mismatch", "single"])
def test_interp_loglog_rejects_bad_table(case):
    amplitudes, values = AMPLITUDES.copy(), power_law(AMPLITUDES)
    if case == "unsorted":
        amplitudes = amplitudes[::-1]
    elif case == "negative":
        values[2] = -values[2]
    elif case == "nan":
        values[1] = np.nan
    elif case == "mismatch":
        values = values[:-1]
    elif case == "single":
        amplitudes, values = amplitudes[:1], values[:1]
    with pytest.raises(ValueError):
        envelope.interp_loglog(amplitudes, values, 0.2)


def test_crossing_of_power_law():
    # 900 (A / 0.1)^-1.3 = 37.5 at A = 0.1 * 24^(1/1.3)
    expected = 0.1 * (900.0 / 37.5) ** (1 / 1.3)
    table = np.append(AMPLITUDES, 1.6)
    assert envelope.crossing(table, power_law(table), 37.5) == pytest.approx(expected, rel=1e-12)
    assert envelope.crossing(AMPLITUDES, power_law(AMPLITUDES), 500.0) == \
        pytest.approx(0.1 * (900.0 / 500.0) ** (1 / 1.3), rel=1e-12)


def test_crossing_out_of_range_raises():
    with pytest.raises(ValueError):
        envelope.crossing(AMPLITUDES, power_law(AMPLITUDES), 10.0)
    with pytest.raises(ValueError):
        envelope.crossing(AMPLITUDES, power_law(AMPLITUDES), 5000.0)
    # rising Rn never falls through the target
    with pytest.raises(ValueError):
        envelope.crossing(AMPLITUDES, power_law(AMPLITUDES)[::-1], 500.0)


def test_crossing_rejects_garbled_table():
    with pytest.raises(ValueError):
        envelope.crossing(AMPLITUDES, np.array([900.0, np.nan, 300.0, 100.0, 40.0]), 200.0)
    with pytest.raises(ValueError):
        envelope.crossing(np.array([]), np.array([]), 200.0)


@pytest.mark.parametrize("frequency", [14.481e6, 7.2405e6])
def test_frequency_of_a_known_sine(frequency):
    t = np.linspace(0, 100e-6, 300001)
    v = 0.4 + 0.3 * np.sin(2 * np.pi * frequency * t + 0.7)
    assert measure.frequency(t, v, 10e-6, 90e-6) == pytest.approx(frequency, rel=1e-6)


def test_frequency_needs_crossings_and_clean_data():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        measure.frequency(t, np.full_like(t, 0.5), 0, 1e-6)
    v = np.sin(2 * np.pi * 14.481e6 * t)
    v[500] = np.nan
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0, 1e-6)
