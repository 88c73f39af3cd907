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
