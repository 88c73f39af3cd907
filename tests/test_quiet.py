"""Known-answer tests of the quiet bench's currents and code lines."""

import numpy as np
import pytest

from benches import quiet
from model.loop import rtl_parameters

VDD = 1.8
FLOOR = rtl_parameters()["FLOOR_CODE"]


def test_mean_current_of_a_delivering_source():
    time = np.linspace(0, 10e-6, 1001)
    # ngspice gives a delivering source a negative branch current
    current = np.where(time < 5e-6, -1e-6, -3e-6)
    assert quiet.mean_current(time, current, 0, 10e-6) == pytest.approx(2e-6, rel=1e-3)
    assert quiet.mean_current(time, current, 6e-6, 10e-6) == pytest.approx(3e-6, rel=1e-6)
    assert quiet.mean_current(time, -current, 6e-6, 10e-6) == pytest.approx(-3e-6, rel=1e-6)


def test_mean_current_refuses_a_window_outside_the_run():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(ValueError):
        quiet.mean_current(time, -np.ones_like(time), 5e-6, 20e-6)
    with pytest.raises(ValueError):
        quiet.mean_current(time, np.full_like(time, np.nan), 0, 10e-6)


def test_settled_current_refuses_a_drifting_one():
    time = np.linspace(0, 20e-6, 2001)
    assert quiet.settled_current(time, np.full_like(time, -40e-9), 10e-6, 20e-6) == pytest.approx(40e-9)
    drifting = -40e-9 * (1 - time / 20e-6)
    with pytest.raises(ValueError):
        quiet.settled_current(time, drifting, 10e-6, 20e-6)


def code_lines(code, time):
    return [np.full_like(time, VDD * ((code >> bit) & 1)) for bit in range(4, -1, -1)]


@pytest.mark.parametrize("code", [1, 8, 10, 16, 31])
def test_code_lines_spell_the_code_bit_four_first(code):
    time = np.linspace(0, 10e-6, 101)
    assert quiet.held_code(time, code_lines(code, time), VDD, 2e-6, 8e-6) == code


def test_a_code_line_between_the_rails_fails():
    time = np.linspace(0, 10e-6, 101)
    lines = code_lines(10, time)
    lines[2] = np.full_like(time, VDD / 2)
    with pytest.raises(ValueError):
        quiet.held_code(time, lines, VDD, 2e-6, 8e-6)


def rise(time, final, tau):
    """A first-order rise from enable to final with time constant tau, settled to 2% tau ln(50) after enable."""
    return final * (1 - np.exp(-np.clip(time - quiet.ENABLE, 0, None) / tau))


def write_run(folder, settled_code, boost_code=31, points=22001, vbn=None, dac=None, clock=None, squarer=None):
    time = np.linspace(0, 220e-6, points)
    enabled = time >= quiet.ENABLE
    vbn = rise(time, 0.55, 1e-6) if vbn is None else vbn
    dac = rise(time, 31e-6, 1e-6) if dac is None else dac
    vectors = [np.full_like(time, 0.6), np.full_like(time, 0.9), np.full_like(time, 0.9), vbn, dac, np.zeros_like(time),
               np.zeros_like(time), VDD * enabled, np.where(enabled, -48e-6, -2e-9), np.where(enabled, -27e-6, -1e-9),
               *code_lines(boost_code, time), *code_lines(settled_code, time),
               np.zeros_like(time) if clock is None else clock, np.zeros_like(time) if squarer is None else squarer]
    np.savetxt(folder / "quiet.txt", np.column_stack([column for vector in vectors for column in (time, vector)]))


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = quiet.main()
    return status, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.split("\n") if " = " in line}


def test_quiet_figures_of_a_known_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, FLOOR)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert found["idd_en_low_na"] == pytest.approx(2.0, rel=1e-3)
    assert found["idd_boost_quiet_ua"] == pytest.approx(48.0, rel=1e-3)
    assert found["idd_settled_quiet_ua"] == pytest.approx(27.0, rel=1e-3)
    assert found["settled_code"] == FLOOR and found["spurious_edges"] == 0


@pytest.mark.parametrize("vbn_tau, dac_tau", [(4e-6, 1e-6), (1e-6, 4e-6)])
def test_settling_is_the_slower_of_vbn_and_the_dac_current(tmp_path, monkeypatch, capsys, vbn_tau, dac_tau):
    time = np.linspace(0, 220e-6, 22001)
    write_run(tmp_path, FLOOR, vbn=rise(time, 0.55, vbn_tau), dac=rise(time, 31e-6, dac_tau))
    status, found = run(tmp_path, monkeypatch, capsys)
    # 4 us ln(50) = 15.65 us, the other signals being flat or quicker
    assert status == 0 and found["settle_us"] == pytest.approx(15.65, abs=0.02)


def test_quiet_fails_on_a_dac_current_that_never_settles(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 220e-6, 22001)
    write_run(tmp_path, FLOOR, dac=rise(time, 31e-6, 1e-6) * (1 + 0.1 * np.sin(2 * np.pi * 1e6 * time)))
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


@pytest.mark.parametrize("settled, boost", [(FLOOR + 1, 31), (FLOOR - 1, 31), (FLOOR, 30)])
def test_quiet_fails_on_a_code_other_than_the_rtl_floor_or_full_code(tmp_path, monkeypatch, capsys, settled, boost):
    write_run(tmp_path, settled, boost)
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_edges_on_the_gated_clock_count(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 220e-6, 22001)
    pulse = VDD * ((time > 100e-6) & (time < 100.5e-6))
    write_run(tmp_path, FLOOR, clock=pulse)
    status, found = run(tmp_path, monkeypatch, capsys)
    assert status == 0 and found["spurious_edges"] == 2


def test_quiet_fails_on_a_squarer_enabled_without_a_crystal(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 220e-6, 22001)
    write_run(tmp_path, FLOOR, squarer=VDD * (time > 100e-6))
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_quiet_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, capsys)[0] == 1
    (tmp_path / "quiet.txt").write_text("0 1 0 2\n1e-6 1 1e-6 2\n")
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_the_deck_drives_the_rtl_floor():
    deck = (quiet.Path(__file__).resolve().parent.parent / "benches/quiet.sp").read_text()
    assert f".param settled_code={FLOOR}\n" in deck
