"""Known-answer tests of the supply and current pushing figures."""

import math

import pytest

from benches import pushing

F = 14.48


def test_supply_pushing_of_a_known_slope():
    # 10 ppm/V over 0.36 V is 52.128 Hz
    assert pushing.supply_pushing(F, F + 52.128e-6, F, 1.62, 1.98) == pytest.approx(10.0, rel=1e-4)


def test_supply_pushing_sign():
    assert pushing.supply_pushing(F + 52.128e-6, F, F, 1.62, 1.98) == pytest.approx(-10.0, rel=1e-4)


CURRENTS = [0.98e-6, 1e-6, 1.02e-6]


def test_current_pushing_of_a_known_slope():
    # 100 Hz per unit of ln I: ln(0.98) = -0.0202027 and ln(1.02) = 0.0198026, so -2.02027 and +1.98026 Hz
    frequencies = [F - 2.02027e-6, F, F + 1.98026e-6]
    assert pushing.current_pushing(frequencies, CURRENTS) == pytest.approx(100.0, rel=1e-4)
    assert pushing.current_pushing(frequencies[::-1], CURRENTS[::-1]) == pytest.approx(100.0, rel=1e-4)
    assert pushing.current_pushing(frequencies[::-1], CURRENTS) == pytest.approx(-100.0, rel=1e-4)


def figures(codes=(8, 8, 8, 8, 8), frequencies=(F, F + 26.064e-6, F + 52.128e-6, F + 26.064e-6 - 2.02027e-6,
                                               F + 26.064e-6 + 1.98026e-6)):
    found = {name: {"held_code": code, "frequency_mhz": value, "frequency_raw_mhz": value - 2e-3}
             for name, code, value in zip(pushing.RUNS, codes, frequencies)}
    found["vdd_1v80"]["df_dlni_ac_hz"] = 151.0
    return found


def test_summary_from_corrected_and_raw():
    lines = dict(line.split(" = ") for line in pushing.summary(figures()))
    for reading in ("corrected", "raw"):
        assert float(lines[f"supply_pushing_{reading}_ppm_per_v"]) == pytest.approx(10.0, rel=1e-3)
        assert float(lines[f"df_dlni_{reading}_hz"]) == pytest.approx(100.0, rel=1e-3)
    assert float(lines["df_dlni_ac_hz"]) == pytest.approx(151.0)


def test_summary_takes_the_ibias_steps_in_their_order():
    # the low and high steps swapped would read the slope with the wrong sign
    found = figures()
    found["ibias_low"], found["ibias_high"] = found["ibias_high"], found["ibias_low"]
    lines = dict(line.split(" = ") for line in pushing.summary(found))
    assert float(lines["df_dlni_corrected_hz"]) == pytest.approx(-100.0, rel=1e-3)


def test_ibias_steps_follow_the_calibration():
    assert [pushing.RUNS[name][1] for name in pushing.IBIAS_RUNS] == pytest.approx(CURRENTS)
    assert pushing.RUNS["ibias_low"][0] == pushing.RUNS["ibias_high"][0] == pushing.RUNS["vdd_1v80"][0] == 1.8


def test_summary_notes_a_code_step_between_supplies():
    assert pushing.summary(figures(codes=(9, 8, 8, 8, 8)))[0].startswith("note:")


def test_summary_refuses_a_code_step_between_ibias_steps():
    with pytest.raises(ValueError):
        pushing.summary(figures(codes=(8, 8, 8, 8, 9)))


def test_summary_refuses_a_missing_ac_slope():
    found = figures()
    del found["vdd_1v80"]["df_dlni_ac_hz"]
    with pytest.raises(ValueError):
        pushing.summary(found)


def test_summary_refuses_a_failed_run():
    found = figures()
    found["vdd_1v98"] = "failed: ngspice stopped"
    with pytest.raises(ValueError):
        pushing.summary(found)


@pytest.mark.parametrize("bad", [math.nan, 0.0, -F])
def test_bad_frequency_fails(bad):
    with pytest.raises(ValueError):
        pushing.supply_pushing(F, bad, F, 1.62, 1.98)
    with pytest.raises(ValueError):
        pushing.current_pushing([F, bad, F], CURRENTS)


def test_equal_currents_fail():
    with pytest.raises(ValueError):
        pushing.current_pushing([F, F + 1e-6, F + 2e-6], [1e-6, 1e-6, 1e-6])
