"""Trap's frequency error and its correction: an LC tank in ngspice at the whole bench's step, step lists with a
hand-computed answer, and time vectors that must be refused."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from benches import measure, whole

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(REPO, "tests", "cases", "lc_tank.sp")
L1 = 11e-3
C1 = 10.98052e-15
F0 = 14.48e6


def test_lc_tank_at_the_bench_step(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    step, stop = whole.PERIOD / whole.POINTS, whole.SETTLE + whole.FIT
    run = subprocess.run([ngspice, "-b", "-D", f"step={step:.9e}", "-D", f"stop={stop:.9e}", DECK],
                         cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    data = np.loadtxt(tmp_path / "lc_tank.txt")
    time, voltage = data[:, 0], data[:, 1]

    exact = 1 / (2 * math.pi * math.sqrt(L1 * C1))
    raw = measure.frequency(time, voltage, whole.SETTLE, time[-1])
    corrected = measure.trap_corrected_frequency(time, raw, whole.SETTLE, time[-1])
    # trap turns by 2 atan(x / 2) a step of x = w h: -36.55 ppm at 300 points a cycle, -146.18 ppm at 150
    x = 2 * math.pi / whole.POINTS
    assert (raw / exact - 1) * 1e6 == pytest.approx((2 * math.atan(x / 2) / x - 1) * 1e6, abs=3)
    assert (corrected / exact - 1) * 1e6 == pytest.approx(0, abs=2)


# Trap turns by 2 atan(x / 2) = x (1 - x^2/12 + x^4/80) a step of x = w h, so 150 points a cycle
# (x = 2 pi / 150) lose 146.18 ppm of phase, and 300 points 36.55 ppm

def steps(counts_and_sizes):
    h = np.concatenate([np.full(count, size) for count, size in counts_and_sizes])
    return np.concatenate([[0.0], np.cumsum(h)])


def test_loss_at_a_fixed_step():
    t = steps([(1500, 1 / (150 * F0))])
    loss = measure.trap_phase_loss(t, F0, 0, t[-1])
    assert loss / (2 * math.pi * 10) * 1e6 == pytest.approx(146.18, abs=0.02)


def test_correction_at_a_fixed_step():
    t = steps([(1500, 1 / (150 * F0))])
    measured = F0 * (1 - 146.18e-6)
    assert measure.trap_corrected_frequency(t, measured, 0, t[-1]) == pytest.approx(F0, rel=0.1e-6)


def test_correction_on_a_mix_of_two_steps():
    # equal time at 150 and 300 points a cycle: (146.18 + 36.55) / 2 = 91.36 ppm lost
    t = steps([(750, 1 / (150 * F0)), (1500, 1 / (300 * F0))])
    measured = F0 * (1 - 91.36e-6)
    corrected = measure.trap_corrected_frequency(t, measured, 0, t[-1])
    assert (corrected / measured - 1) * 1e6 == pytest.approx(91.37, abs=0.02)


def test_correction_counts_only_the_window():
    # coarse steps outside the window must not count
    t = steps([(300, 1 / (30 * F0)), (1500, 1 / (150 * F0)), (300, 1 / (30 * F0))])
    start, stop = t[300], t[1800]
    measured = F0 * (1 - 146.18e-6)
    assert measure.trap_corrected_frequency(t, measured, start, stop) == pytest.approx(F0, rel=0.1e-6)


@pytest.mark.parametrize("time", [None, [], [0.0], [0.0, 2e-9, 1e-9, 3e-9], [0.0, 1e-9, np.nan, 3e-9]],
                         ids=["missing", "empty", "one point", "unsorted", "nan"])
def test_bad_time_fails(time):
    with pytest.raises(ValueError):
        measure.trap_corrected_frequency(time, F0, 0, 3e-9)


def test_window_outside_the_time_points_fails():
    t = steps([(150, 1 / (150 * F0))])
    with pytest.raises(ValueError):
        measure.trap_corrected_frequency(t, F0, 0, 2 * t[-1])


@pytest.mark.parametrize("measured", [0.0, -F0, np.nan])
def test_bad_frequency_fails(measured):
    t = steps([(150, 1 / (150 * F0))])
    with pytest.raises(ValueError):
        measure.trap_corrected_frequency(t, measured, 0, t[-1])
