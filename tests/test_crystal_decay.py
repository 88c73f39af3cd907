"""The bench crystal rings down at (R1 + Rloss) / (2 L1) under the project's integration settings."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from benches import measure

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(REPO, "benches", "crystal_decay.sp")

L1 = 11e-3
C1M = 11e-15
C0 = 3.0e-12
R_TOTAL = 10.0 + 90.0


def test_crystal_decays_at_series_loss(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([ngspice, "-b", DECK], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    data = np.loadtxt(tmp_path / "crystal_decay.txt")
    time, voltage = data[:, 0], data[:, 1]

    # open pins put C0 in series with C1m
    sigma = R_TOTAL / (2 * L1)
    series_c = C1M * C0 / (C1M + C0)
    frequency = math.sqrt(1 / (L1 * series_c) - sigma ** 2) / (2 * math.pi)

    rate = measure.envelope_rate(time, voltage, frequency, 10 / frequency, cycles=400)
    assert rate == pytest.approx(-sigma, rel=0.02)
