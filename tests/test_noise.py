"""Known answers of the gain current's noise: the probe, the replica, the parts of the bias chain and the raw point."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from benches import circuit, noise

CASES = Path(__file__).parent / "cases" / "noise"
NETLIST = CASES / "cells.spice"

# (vector, value in V/sqrt(Hz)); each device's total is the root of its generators' squares
POINT = [
    ("onoise.m.xana.xbias.xmref[1].msky130_fd_pr__nfet_01v8", 5e-12),
    ("onoise.m.xana.xbias.xmref[1].msky130_fd_pr__nfet_01v8.1overf", 4e-12),
    ("onoise.m.xana.xbias.xmref[1].msky130_fd_pr__nfet_01v8.id", 3e-12),
    ("onoise.m.xana.xdac.x12.msky130_fd_pr__pfet_01v8", 2e-12),
    ("onoise.m.xana.xdac.x12.msky130_fd_pr__pfet_01v8.1overf", 2e-12),
    ("onoise.m.xana.xdac.x0.msky130_fd_pr__pfet_01v8", 1e-12),
    ("onoise.m.xana.xdac.x0.msky130_fd_pr__pfet_01v8.id", 1e-12),
    ("onoise.m.xana.xcore.x1.msky130_fd_pr__nfet_01v8", 1e-12),
    ("onoise.m.xana.xcore.x1.msky130_fd_pr__nfet_01v8.1overf", 1e-12),
    ("onoise_r.xana.xcore.x3.x0.rbody", 1e-12),
    ("onoise_r.xana.xcore.x3.x0.rbody_1overf", 0.6e-12),
    ("onoise_r.xana.xcore.x3.x0.rbody_thermal", 0.8e-12),
    ("onoise.m.xen.xp2.msky130_fd_pr__pfet_01v8", 1e-12),
    ("onoise.m.xen.xp2.msky130_fd_pr__pfet_01v8.id", 1e-12),
]
# 25 + 4 + 1 + 1 + 1 + 1 = 33e-24 V^2/Hz in all
TOTAL = math.sqrt(33e-24)


def write_point(path, rows, total=TOTAL, drop_values=False):
    rows = [("frequency", 1e3), ("inoise_spectrum", 1e-12)] + rows + [("onoise_spectrum", total)]
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", f"No. Variables: {len(rows)}", "No. Points: 1",
             "Variables:"] + [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(rows)]
    if not drop_values:
        lines += ["Values:", f" 0\t{rows[0][1]:.15e}"] + [f"\t{value:.15e}" for _, value in rows[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_raw_point_reads_every_vector(tmp_path):
    table = noise.raw_point(write_point(tmp_path / "point.raw", POINT))
    assert table["frequency"] == 1e3
    assert table["onoise.m.xana.xdac.x12.msky130_fd_pr__pfet_01v8.1overf"] == pytest.approx(2e-12)
    assert table["onoise_spectrum"] == pytest.approx(TOTAL)


@pytest.mark.parametrize("garble", ["missing", "no values", "short", "nan"])
def test_a_garbled_raw_point_fails(tmp_path, garble):
    path = tmp_path / "point.raw"
    if garble == "no values":
        write_point(path, POINT, drop_values=True)
    elif garble != "missing":
        text = write_point(path, POINT).read_text()
        text = text.rsplit("\n\t", 1)[0] + "\n" if garble == "short" else text.replace("2.000000000000000e-12", "nan", 1)
        path.write_text(text)
    with pytest.raises(circuit.SimulationError):
        noise.raw_point(path)


def test_parts_of_the_bias_chain():
    parts = noise.roles(NETLIST)
    assert parts["xdac", "x12"] == "dac_reference"
    assert parts["xdac", "x0"] == "dac_units"
    assert parts["xdac", "x1"] == parts["xdac", "x13"] == "dac_switches"
    assert parts["xcore", "x0"] == parts["xcore", "x1"] == "gain_device"
    assert ("xcore", "x4") not in parts


def test_contributions_split_by_part_and_flicker(tmp_path):
    table = noise.raw_point(write_point(tmp_path / "point.raw", POINT))
    power, flicker, total = noise.contributions(table, noise.roles(NETLIST))
    assert total == pytest.approx(33e-24)
    assert power["bias_gen"] == pytest.approx(25e-24)
    assert flicker["bias_gen"] == pytest.approx(16e-24)
    assert power["dac_reference"] == pytest.approx(4e-24) and power["dac_units"] == pytest.approx(1e-24)
    assert "dac_units" not in flicker
    assert power["gain_device"] == pytest.approx(1e-24) and flicker["gain_device"] == pytest.approx(1e-24)
    assert power["core"] == pytest.approx(1e-24) and flicker["core"] == pytest.approx(0.36e-24)
    assert power["other"] == pytest.approx(1e-24)


def test_the_soc_mirror_is_the_ibias_source(tmp_path):
    rows = POINT[:-2] + [("onoise.m.xmsoc_out.msky130_fd_pr__pfet_01v8", 1e-12),
                         ("onoise.m.xmsoc_out.msky130_fd_pr__pfet_01v8.1overf", 1e-12)]
    table = noise.raw_point(write_point(tmp_path / "point.raw", rows))
    power, flicker, _ = noise.contributions(table, noise.roles(NETLIST))
    assert power["ibias_source"] == pytest.approx(1e-24) and flicker["ibias_source"] == pytest.approx(1e-24)
    assert "other" not in power
    assert noise.source_role("onoise.m.xen.xp2.msky130_fd_pr__pfet_01v8", {}) == "other"


def test_contributions_that_do_not_add_up_fail(tmp_path):
    # a generator missing from the point leaves the parts short of the total
    table = noise.raw_point(write_point(tmp_path / "point.raw", POINT[:2] + POINT[3:]))
    with pytest.raises(circuit.SimulationError):
        noise.contributions(table, noise.roles(NETLIST))


def test_probe_sits_between_the_dac_and_xout():
    text = noise.probed((circuit.ROOT / "spice/xo_analog.spice").read_text())
    assert f".subckt {noise.PROBED} " in text
    dac = [line for line in text.split("\n") if line.startswith("Xdac ")]
    assert len(dac) == 1 and dac[0].split()[-2:] == ["DAC_OUT", "gm_dac"]
    assert "Vdac_probe DAC_OUT XOUT 0" in text
    assert "Hprobe HPROBE VSS Vdac_probe 1" in text


def test_probe_needs_the_dac_on_xout():
    text = (circuit.ROOT / "spice/xo_analog.spice").read_text().replace(" XOUT gm_dac", " OUT gm_dac")
    with pytest.raises(circuit.SimulationError):
        noise.probed(text)


def test_probed_file_for_the_plain_decks(tmp_path):
    source = circuit.ROOT / "spice/xo_analog.spice"
    done = subprocess.run([sys.executable, "-m", "benches.noise", str(source), str(tmp_path / "probed.spice")],
                          cwd=circuit.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "probed.spice").read_text() == noise.probed(source.read_text())

    (tmp_path / "odd.spice").write_text(source.read_text().replace(" XOUT gm_dac", " OUT gm_dac"))
    done = subprocess.run([sys.executable, "-m", "benches.noise", str(tmp_path / "odd.spice"), str(tmp_path / "odd_probed.spice")],
                          cwd=circuit.ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "odd_probed.spice").exists()


def test_replica_keeps_each_finger_and_its_orientation():
    lines = noise.gain_replica(NETLIST).split("\n")
    assert lines[0] == ".subckt gain_replica d g s" and lines[-1] == ".ends"
    assert lines[1].startswith("x0 s g d s sky130_fd_pr__nfet_01v8 ad=0.725")
    assert lines[2].startswith("x1 d g s s sky130_fd_pr__nfet_01v8")
    assert len(lines) == 4


def test_replica_needs_a_gain_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.read_text().replace(" XIN ", " LS "))
    with pytest.raises(circuit.SimulationError):
        noise.gain_replica(netlist)
