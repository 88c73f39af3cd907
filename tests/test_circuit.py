"""Tests of the bench runner's parsers and code lines."""

import math
import re

import numpy as np
import pytest

from benches import circuit


def test_values_take_the_last_number_and_skip_words():
    log = "rn_port = 12.5\nnote = text\nngspice 3 -> echo\nrn_port = -1.25e+02\nload_port = 3.2E-12\n"
    found = circuit.values(log)
    assert found["rn_port"] == -125.0
    assert found["load_port"] == pytest.approx(3.2e-12)
    assert "note" not in found


def test_values_take_measures_with_their_points():
    # ngspice prints where a .measure was taken after its value
    log = ("trip_vpp            =  7.556780e-01 from=  1.097350e-04 to=  1.107350e-04\n"
           "xin_min             =  -2.5e-01 at=  3.0e-06\n"
           "t_rise              =  1.5e-09 targ=  2.0e-09 trig=  5.0e-10\n")
    found = circuit.values(log)
    assert found["trip_vpp"] == pytest.approx(0.755678)
    assert found["xin_min"] == pytest.approx(-0.25)
    assert found["t_rise"] == pytest.approx(1.5e-9)


@pytest.mark.parametrize("line", ["trip_vpp = 7.5e-01 from= garbled", "trip_vpp = 7.5e-01 volts", "trip_vpp = failed"])
def test_values_skip_garbled_lines(line):
    assert "trip_vpp" not in circuit.values(line + "\n")


def test_table_returns_every_vector(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-6, 5)
    np.savetxt(path, np.column_stack([time, 2 * time, time, -time]))
    first, columns = circuit.table(path)
    assert np.allclose(first, time)
    assert np.allclose(columns[:, 0], 2 * time) and np.allclose(columns[:, 1], -time)


@pytest.mark.parametrize("text", ["", "0 1\n1 nan\n"])
def test_table_refuses_empty_or_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises((circuit.SimulationError, ValueError)):
        circuit.table(path)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(circuit.SimulationError):
        circuit.table(tmp_path / "absent.txt")


def test_code_lines_spell_the_code_in_binary():
    for code in (0, 1, 12, 19, 31):
        levels = []
        for line in circuit.code_sources().split("\n"):
            if line.startswith("Vcode"):
                expression = re.search(r"\{vdd\*\((.*)\)\}", line)[1].replace("code", str(code))
                levels.append(eval(expression, {"floor": math.floor}))
        assert sum(level << bit for bit, level in enumerate(levels)) == code


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(circuit.SimulationError):
        circuit.corner()


# The opening of sign-off's model header for a corner and for a mismatch sample
CORNER_HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 method=trap\n"
SAMPLE_HEADER = "* tt sample 4\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=4 method=trap\n"


def test_mismatch_sample_reads_the_switch_either_way():
    assert circuit.mismatch_sample(CORNER_HEADER) is False
    assert circuit.mismatch_sample(SAMPLE_HEADER) is True
    assert circuit.mismatch_sample(".PARAM mc_mm_switch = 1\n") is True


@pytest.mark.parametrize("header", [
    "",
    ".param MC_PR_SWITCH=1\n",
    ".param MC_MM_SWITCH=2\n",
    ".param MC_MM_SWITCH={x}\n",
    ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n",
    "* .param MC_MM_SWITCH=1\n",
])
def test_mismatch_sample_refuses_a_missing_or_garbled_switch(header):
    with pytest.raises(circuit.SimulationError):
        circuit.mismatch_sample(header)
