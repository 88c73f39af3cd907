"""Tests of the crossings' IBIAS setting."""

import pytest

from benches import circuit, crossing


def bias_lines(text):
    return [line for line in text.split("\n") if line.lower().startswith("ibias")]


def test_deck_copy_moves_every_bias_source(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/two.sp").write_text("title\nIbias vdd ibias 1u\nIbias2 vdd ibias2 1u\n.end\n")
    monkeypatch.setattr(circuit, "ROOT", tmp_path)
    lines = bias_lines(crossing.deck_copy("two", tmp_path, 0.8e-6).read_text())
    assert len(lines) == 2 and all(line.endswith(" 8e-07") for line in lines)


def test_deck_copy_moves_the_detector_benchs_bias(tmp_path):
    lines = bias_lines(crossing.deck_copy("detector_block", tmp_path, 0.8e-6).read_text())
    assert lines == ["IBIAS vddx ibias 8e-07"]


def test_deck_copy_makes_project_includes_absolute(tmp_path):
    text = crossing.deck_copy("quiet", tmp_path).read_text()
    includes = [line.split()[1] for line in text.split("\n") if line.startswith(".include")]
    assert f"{circuit.ROOT}/build/spice/xo_analog_probed.spice" in includes
    assert f"{circuit.ROOT}/spice/xo_analog.spice" in includes


def test_deck_copy_keeps_one_microamp_by_default(tmp_path):
    deck = crossing.deck_copy("rn_ac", tmp_path)
    assert bias_lines(deck.read_text()) == ["Ibias vdd ibias 1e-06"]


def test_deck_copy_refuses_a_bias_source_it_cannot_move(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/odd.sp").write_text("title\nIbias vdd ibias 1u\nIbias2 vdd ibias2 {iref}\n.end\n")
    monkeypatch.setattr(circuit, "ROOT", tmp_path)
    with pytest.raises(circuit.SimulationError):
        crossing.deck_copy("odd", tmp_path, 1.2e-6)


def test_macro_carries_the_bias_current(monkeypatch):
    assert "Ibias vdd ibias 1e-06\n" in circuit.macro()
    monkeypatch.setattr(circuit, "IBIAS", 1.2e-6)
    assert "Ibias vdd ibias 1.2e-06\n" in circuit.macro()


def test_standalone_refuses_a_bias_current_out_of_range():
    with pytest.raises(circuit.SimulationError):
        circuit.standalone("unused", ibias=1.2)


def screened_grid(overrides=None):
    """Every candidate of the screen with middling figures, and the given ones changed."""
    entries = []
    for candidate in crossing.screen_grid():
        figures = {"rn_floor_ohm": 300.0, "floor_margin": 3.0, "detector_offset_v": 0.2, "pin_loss_ohm": 90.0}
        figures.update((overrides or {}).get(candidate, {}))
        entries.append((crossing.candidate_name(*candidate), candidate, figures))
    return entries


def test_choose_picks_the_worst_candidate_for_each_row():
    low_hot = ("ss", "low", "high", 1.62, 105, 0.8e-6)
    low_cold = ("ss", "low", "high", 1.62, -40, 0.8e-6)
    high_hot = ("ff", "high", "low", 1.98, 105, 1.2e-6)
    chosen = crossing.choose(screened_grid({
        low_hot: {"rn_floor_ohm": 170.0, "floor_margin": 2.0},
        low_cold: {"detector_offset_v": 0.1},
        high_hot: {"floor_margin": 6.0, "detector_offset_v": 0.3},
    }))
    assert len(chosen[crossing.candidate_name(*low_hot)][1]) == 2
    assert crossing.choose(screened_grid({low_hot: {"rn_floor_ohm": 170.0}}))
    assert len(chosen[crossing.candidate_name(*high_hot)][1]) == 2
    assert chosen[crossing.candidate_name(*low_cold)][1][0].startswith("lowest detector offset")


def test_choose_takes_the_least_of_two_in_either_order():
    first = ("ss", "low", "high", 1.62, 105, 0.8e-6)
    second = ("ff", "high", "high", 1.98, 105, 0.8e-6)
    entries = screened_grid({first: {"rn_floor_ohm": 180.0}, second: {"rn_floor_ohm": 170.0}})
    for order in (entries, list(reversed(entries))):
        chosen = crossing.choose(order)
        assert any(reason.startswith("least Rn") for reason in chosen[crossing.candidate_name(*second)][1])
        assert crossing.candidate_name(*first) not in chosen or not any(
            reason.startswith("least Rn") for reason in chosen[crossing.candidate_name(*first)][1])


def test_choose_refuses_a_failed_or_missing_candidate():
    entries = screened_grid()
    entries[5] = (entries[5][0], entries[5][1], "failed: ngspice stopped")
    with pytest.raises(ValueError):
        crossing.choose(entries)
    with pytest.raises(ValueError):
        crossing.choose(screened_grid()[1:])
