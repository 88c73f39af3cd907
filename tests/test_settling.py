"""Known-answer tests of the settling and edge measurements."""

import numpy as np
import pytest

from benches import measure


def test_settling_of_an_exponential():
    time = np.linspace(0, 100e-6, 20001)
    value = 0.5 * (1 - np.exp(-time / 5e-6))
    # leaves the 2% band at 5 us * ln(50) = 19.56 us
    assert measure.settling_time(time, value, 0.0) == pytest.approx(19.56e-6, abs=0.02e-6)
    assert measure.settling_time(time, value, 10e-6) == pytest.approx(9.56e-6, abs=0.02e-6)


def test_settling_from_above_and_below_is_the_same():
    time = np.linspace(0, 100e-6, 20001)
    rising = 1 - 0.5 * np.exp(-time / 4e-6)
    falling = 1 + 0.5 * np.exp(-time / 4e-6)
    assert measure.settling_time(time, rising, 0.0) == pytest.approx(measure.settling_time(time, falling, 0.0), rel=1e-3)


def test_settling_picks_the_last_excursion():
    time = np.linspace(0, 100e-6, 20001)
    value = np.ones_like(time)
    value[(time > 30e-6) & (time < 31e-6)] = 1.5
    assert measure.settling_time(time, value, 0.0) == pytest.approx(31e-6, abs=0.01e-6)


def test_settling_needs_time_and_clean_data():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        measure.settling_time(time, np.ones_like(time), 8e-6)
    with pytest.raises(ValueError):
        measure.settling_time(time, np.full_like(time, np.nan), 0.0)
    with pytest.raises(ValueError):
        measure.settling_time([], [], 0.0)


def test_a_signal_that_never_settles_fails():
    time = np.linspace(0, 100e-6, 20001)
    ringing = 1 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(ValueError):
        measure.settling_time(time, ringing, 0.0)
    drifting = 0.5 + time / 100e-6
    with pytest.raises(ValueError):
        measure.settling_time(time, drifting, 0.0)


def test_slowest_settling_takes_the_latest_in_either_order():
    time = np.linspace(0, 100e-6, 20001)
    fast = 0.9 * (1 - np.exp(-time / 2e-6))
    # a current of 31 uA with its own 5 us, leaving the band at 19.56 us
    slow = 31e-6 * (1 - np.exp(-time / 5e-6))
    assert measure.slowest_settling(time, (fast, slow), 0.0) == pytest.approx(19.56e-6, abs=0.02e-6)
    assert measure.slowest_settling(time, (slow, fast), 0.0) == pytest.approx(19.56e-6, abs=0.02e-6)
    assert measure.slowest_settling(time, (fast,), 0.0) == pytest.approx(2e-6 * np.log(50), abs=0.02e-6)


def test_slowest_settling_fails_on_any_bad_signal():
    time = np.linspace(0, 100e-6, 20001)
    good = 1 - np.exp(-time / 5e-6)
    with pytest.raises(ValueError):
        measure.slowest_settling(time, (), 0.0)
    with pytest.raises(ValueError):
        measure.slowest_settling(time, (good, np.full_like(time, np.nan)), 0.0)
    with pytest.raises(ValueError):
        measure.slowest_settling(time, (good, good[:-1]), 0.0)
    with pytest.raises(ValueError):
        measure.slowest_settling(time, (good, 1 + 0.1 * np.sin(2 * np.pi * 1e6 * time)), 0.0)


def test_edges_of_a_square_wave():
    time = np.linspace(0, 10e-6, 100001)
    clock = 1.8 * (np.sin(2 * np.pi * 1e6 * time + 0.1) > 0)
    assert measure.edge_count(time, clock, 0.9, 0.0) == 20
    assert measure.edge_count(time, clock, 0.9, 5e-6) == 10
    assert measure.edge_count(time, np.zeros_like(time), 0.9, 0.0) == 0


def test_edges_need_matching_input():
    with pytest.raises(ValueError):
        measure.edge_count([0, 1, 2], [0, 1], 0.5, 0.0)
