"""The detector's crossing bench reads XIN's amplitude where VPK rises through VTH, and fails where it never does."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "peak_detector_cross.sp"
STUB = ROOT / "tests" / "cases" / "peak_detector_cross_stub.sp"


def run_bench(tmp_path, offset, slope):
    """The bench's sources and measures with the detector and its bias swapped for stand-ins."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    kept = [line for line in DECK.read_text().splitlines()
            if not re.match(r"(?i)^\s*(x|i|\.include)", line)]
    stub = STUB.read_text().replace("{vpk_offset}", str(offset)).replace("{vpk_slope}", str(slope))
    kept.insert(1, stub)
    (tmp_path / "bench.sp").write_text("\n".join(kept) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    run = subprocess.run([ngspice, "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = re.search(r"(?m)^crossing_vpp\s*=\s*([-+0-9.eE]+)", run.stdout)
    return run, (float(found.group(1)) if found else None)


def test_crossing_reads_the_envelope_where_vpk_meets_vth(tmp_path):
    # VPK = 0.3 + 0.5 env meets 0.6 V at 0.6 Vpp
    run, crossing = run_bench(tmp_path, 0.3, 0.5)
    assert run.returncode == 0, run.stdout + run.stderr
    assert crossing == pytest.approx(0.6, rel=0.01)


def test_a_later_crossing_reads_higher(tmp_path):
    # VPK = 0.45 + 0.125 env meets 0.6 V at 1.2 Vpp, twice the amplitude
    run, crossing = run_bench(tmp_path, 0.45, 0.125)
    assert run.returncode == 0, run.stdout + run.stderr
    assert crossing == pytest.approx(1.2, rel=0.01)


def test_vpk_falling_through_vth_gives_no_crossing(tmp_path):
    run, crossing = run_bench(tmp_path, 0.9, -0.5)
    assert crossing is None
    assert "error" in (run.stdout + run.stderr).lower()


def test_vpk_that_never_reaches_vth_gives_no_crossing(tmp_path):
    run, crossing = run_bench(tmp_path, 0.2, 0.1)
    assert crossing is None
    assert "error" in (run.stdout + run.stderr).lower()
