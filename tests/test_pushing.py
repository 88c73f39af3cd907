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


def test_current_pushing_of_a_known_slope():
    # ln(9/8) = 0.117783, so 11.7783 Hz between codes 8 and 9 is 100 Hz
    assert pushing.current_pushing(F, F + 11.7783e-6, 8) == pytest.approx(100.0, rel=1e-4)
    assert pushing.current_pushing(F + 11.7783e-6, F, 8) == pytest.approx(-100.0, rel=1e-4)


def figures(codes=(8, 8, 8, 9), frequencies=(F, F + 26.064e-6, F + 52.128e-6, F + 11.7783e-6 + 26.064e-6)):
    return {name: {"held_code": code, "frequency_mhz": value, "frequency_raw_mhz": value - 2e-3}
            for name, code, value in zip(pushing.RUNS, codes, frequencies)}


def test_summary_from_corrected_and_raw():
    lines = dict(line.split(" = ") for line in pushing.summary(figures()))
    for reading in ("corrected", "raw"):
        assert float(lines[f"supply_pushing_{reading}_ppm_per_v"]) == pytest.approx(10.0, rel=1e-3)
        assert float(lines[f"df_dlni_{reading}_hz"]) == pytest.approx(100.0, rel=1e-3)


def test_summary_notes_a_code_step_between_supplies():
    assert pushing.summary(figures(codes=(9, 8, 8, 9)))[0].startswith("note:")


def test_summary_refuses_a_failed_run():
    found = figures()
    found["vdd_1v98"] = "failed: ngspice stopped"
    with pytest.raises(ValueError):
        pushing.summary(found)


def test_summary_refuses_a_wrong_code_up():
    with pytest.raises(ValueError):
        pushing.summary(figures(codes=(8, 8, 8, 10)))


@pytest.mark.parametrize("bad", [math.nan, 0.0, -F])
def test_bad_frequency_fails(bad):
    with pytest.raises(ValueError):
        pushing.supply_pushing(F, bad, F, 1.62, 1.98)
    with pytest.raises(ValueError):
        pushing.current_pushing(bad, F, 8)


def test_code_zero_fails():
    with pytest.raises(ValueError):
        pushing.current_pushing(F, F, 0)
