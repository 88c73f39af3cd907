"""Known-answer tests of the envelope's start-up integration."""

import math

import numpy as np
import pytest

from model import crystal, envelope

LOAD = crystal.CL


def flat(rn):
    amplitudes = np.array([0.01, 0.1, 1.0])
    return amplitudes, np.full(3, rn)


def test_constant_rn_grows_exponentially():
    rate = crystal.growth_rate(500.0, LOAD)
    expected = math.log(0.6 / 20e-6) / rate
    assert envelope.time_to_reach(*flat(500.0), LOAD, 20e-6, 0.6) == pytest.approx(expected, rel=1e-9)


def test_double_margin_is_faster_but_not_twice_as_fast():
    slow = envelope.time_to_reach(*flat(300.0), LOAD, 20e-6, 0.6)
    fast = envelope.time_to_reach(*flat(600.0), LOAD, 20e-6, 0.6)
    # the crystal's own loss takes the same share of both
    ratio = (600 * (LOAD / (crystal.C0 + LOAD)) ** 2 - crystal.R1) / (300 * (LOAD / (crystal.C0 + LOAD)) ** 2 - crystal.R1)
    assert slow / fast == pytest.approx(ratio, rel=1e-9)


def test_compression_slows_the_last_part():
    amplitudes = np.array([0.01, 0.3, 0.6])
    compressing = envelope.time_to_reach(amplitudes, np.array([500.0, 500.0, 100.0]), LOAD, 20e-6, 0.6)
    assert compressing > envelope.time_to_reach(*flat(500.0), LOAD, 20e-6, 0.6)


def test_stalled_envelope_fails():
    amplitudes = np.array([0.01, 0.3, 0.6])
    with pytest.raises(ValueError, match="stops growing"):
        envelope.time_to_reach(amplitudes, np.array([500.0, 30.0, 20.0]), LOAD, 20e-6, 0.6)


@pytest.mark.parametrize("start, stop", [(0.6, 20e-6), (0.0, 0.6), (math.nan, 0.6), (20e-6, 2.0)])
def test_bad_limits_fail(start, stop):
    with pytest.raises(ValueError):
        envelope.time_to_reach(*flat(500.0), LOAD, start, stop)


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        envelope.time_to_reach(np.array([0.01, 0.1, 1.0]), np.array([500.0, math.nan, 400.0]), LOAD, 20e-6, 0.6)
