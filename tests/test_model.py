"""Known-answer tests of the envelope model, its detector and the walk with the FSM's RTL in the loop."""

import math

import numpy as np
import pytest

from model import crystal, envelope, loop
from model.detector import Detector

CODES = range(1, 32)
LOAD = crystal.CL
K2 = (LOAD / (crystal.C0 + LOAD)) ** 2
TABLE = np.geomspace(1e-3, 3.0, 60)


def flat_core(rn, loss=0.0):
    return envelope.Core(TABLE, {code: np.full(TABLE.size, rn) for code in CODES}, loss, {code: LOAD for code in CODES})


def settling_core(settled, loss, slope=1.0, r1=crystal.R1, most=math.inf):
    """Device Rn (L + R1/k^2) (A_k/V)^slope, so that code k settles at exactly A_k = settled(k), and at most a given
    Rn at small amplitudes."""
    device = {code: np.minimum((loss + r1 / K2) * (settled(code) / TABLE) ** slope, most) for code in CODES}
    return envelope.Core(TABLE, device, loss, {code: LOAD for code in CODES}, r1)


def test_linear_core_grows_as_the_closed_form():
    core = flat_core(500.0)
    amplitude = 20e-6
    for _ in range(300):
        amplitude = core.step(31, amplitude, 1e-6)
    expected = 20e-6 * math.exp(crystal.growth_rate(500.0, LOAD) * 300e-6)
    assert amplitude == pytest.approx(expected, rel=1e-6)


def test_loss_slows_a_linear_core_by_its_share():
    assert flat_core(500.0, loss=100.0).rate(31, 0.1) == pytest.approx(crystal.growth_rate(400.0, LOAD), rel=1e-12)


def test_settled_amplitude_and_relaxation_time_of_a_power_law():
    # (Rn - L) k^2 = R1 at A_k, and d rate / d ln V = -s (L k^2 + R1) / (2 L1) there
    for slope, loss in ((1.0, 0.0), (1.0, 56.0), (2.0, 56.0)):
        core = settling_core(lambda code: 0.02 * code, loss, slope)
        assert core.settled(20) == pytest.approx(0.4, rel=1e-4)
        expected = 2 * crystal.L1 / (slope * (loss * K2 + crystal.R1))
        assert core.relaxation_time(20) == pytest.approx(expected, rel=1e-3)


def test_series_loss_moves_the_settled_amplitude():
    core = settling_core(lambda code: 0.02 * code, 56.0, r1=20.0)
    assert core.settled(20) == pytest.approx(0.4, rel=1e-4)
    assert core.relaxation_time(20) == pytest.approx(2 * crystal.L1 / (56.0 * K2 + 20.0), rel=1e-3)


def test_core_that_never_starts_or_never_stops():
    assert math.isnan(flat_core(20.0).settled(31))
    assert math.isinf(flat_core(500.0).settled(31))
    with pytest.raises(ValueError):
        flat_core(500.0).relaxation_time(31)


@pytest.mark.parametrize("garble", ["nan", "negative", "missing code", "negative loss", "short"])
def test_garbled_core_fails(garble):
    device = {code: np.full(TABLE.size, 500.0) for code in CODES}
    load = {code: LOAD for code in CODES}
    loss, amplitudes = 0.0, TABLE
    if garble == "nan":
        device[12][5] = math.nan
    elif garble == "negative":
        device[12][5] = -1.0
    elif garble == "missing code":
        del device[12]
    elif garble == "negative loss":
        loss = -5.0
    else:
        amplitudes = TABLE[:1]
        device = {code: values[:1] for code, values in device.items()}
    with pytest.raises(ValueError):
        envelope.Core(amplitudes, device, loss, load)


def test_detector_hysteresis_and_delays():
    detector = Detector(0.6, 0.45, 2e-6, 3e-6)
    steps = np.arange(1, 40)
    times = steps * 1e-6
    amplitude = np.where(steps < 10, 0.5, np.where(steps < 20, 0.65, np.where(steps < 30, 0.5, 0.4)))
    det = [detector.update(a, t) for a, t in zip(amplitude, times)]
    rise = times[det.index(True)]
    fall = times[len(det) - det[::-1].index(True)]
    # above the trip from 10 us, high 2 us later; between the levels it holds; below the release from 30 us, low 3 us later
    assert rise == pytest.approx(12e-6)
    assert fall == pytest.approx(33e-6)


@pytest.mark.parametrize("levels", [(0.45, 0.6, 1e-6, 1e-6), (0.6, 0.6, 1e-6, 1e-6), (0.6, 0.45, -1e-6, 1e-6), (math.nan, 0.45, 0, 0)])
def test_garbled_detector_fails(levels):
    with pytest.raises(ValueError):
        Detector(*levels)


DWELL = 4096
BLANK = 128
FLOOR = 8
START = 20


# supply current: 1 uA a code with the squarer off, and 10 uA more with it running
QUIET = {code: code * 1e-6 for code in range(1, 32)}
RUNNING = {code: current + 10e-6 for code, current in QUIET.items()}
SUPPLY = {"quiet": QUIET, "running": RUNNING}


def run_walk(tmp_path, release, name, wakes=({}, {}), trip=0.6):
    # a loss of 200 ohm makes the envelope relax in about 0.35 ms, so a short dwell settles it, and 2 kohm of
    # small-signal Rn grows it by 2% a clock cycle, as fast as a real core
    core = settling_core(lambda code: 0.05 * code, 200.0, most=2000.0)
    detector = Detector(trip, release, 1e-6, 1e-6)
    found, trace = loop.run(core, detector, tmp_path, 20e-6, 5e-6, DWELL, BLANK + 5000 + 34 * DWELL, wakes,
                            parameters={"DWELL_CYCLES": DWELL, "BLANK_CYCLES": BLANK, "FLOOR_CODE": FLOOR,
                                        "START_CODE": START}, name=name)
    return core, found, trace


def codes(wake):
    return [code for _, code in wake["codes"]]


def expected_charge(wake):
    # the squarer's enable rises on the first of the four DET samples that raise READY
    running_from = wake["ready_s"] - 3e-6
    edges = [time for time, _ in wake["codes"]] + [wake["hold_s"]]
    total = 0.0
    for (start, code), stop in zip(wake["codes"], edges[1:]):
        quiet = max(0.0, min(stop, running_from) - start)
        total += QUIET[code] * quiet + RUNNING[code] * (stop - start - quiet)
    return total


def test_cold_and_warm_wake_hold_above_the_code_where_the_detector_released(tmp_path):
    # code 10 settles at 0.50 Vpp, code 9 at 0.45 Vpp, below the release at 0.47
    core, (cold, warm), trace = run_walk(tmp_path, 0.47, "release")
    assert cold["hold_code"] == 10
    assert codes(cold) == [31] + list(range(START, 8, -1)) + [10]
    # the jump to the start code on READY, then a step once a dwell
    steps = np.diff([time for time, _ in cold["codes"][1:-1]])
    assert np.all(abs(steps - DWELL * 1e-6) < 1.5e-6)
    assert cold["final_vpp"] == pytest.approx(0.5, rel=0.02)
    assert cold["hold_s"] == pytest.approx(cold["ready_s"] + (START - 8) * DWELL * 1e-6, abs=3e-6)

    # READY: growth to the trip after the bias, the synchroniser, then four samples of DET
    below = TABLE < 1.0
    growth = envelope.time_to_reach(TABLE[below], core.device[31][below] - core.loss, LOAD, 20e-6, 0.6)
    expected = max(5e-6 + growth + 1e-6, (BLANK + 2) * 1e-6) + 6e-6
    assert cold["ready_s"] == pytest.approx(expected, abs=3e-6)

    # the warm wake jumps to the retained code, steps down once, finds DET low and steps back
    assert codes(warm) == [31, 10, 9, 10]
    assert warm["hold_code"] == 10
    assert warm["ready_s"] == pytest.approx(cold["ready_s"], abs=2e-6)
    assert warm["hold_s"] == pytest.approx(warm["ready_s"] + 2 * DWELL * 1e-6, abs=3e-6)

    # the trace carries both wakes, each with SETTLED high only once it holds
    time, _, _, ready, code, wake, settled, squarer = trace.T
    assert set(wake) == {0, 1}
    assert np.all(settled[(wake == 0) & (time < cold["hold_s"] - 1e-6)] == 0)
    assert np.all(squarer[ready == 1] == 1)


def test_charge_adds_the_squarer_from_its_enable(tmp_path):
    _, (cold, warm), _ = run_walk(tmp_path, 0.47, "charge")
    charges = [loop.charge(wake, SUPPLY) for wake in (cold, warm)]
    for wake, found in zip((cold, warm), charges):
        assert found == pytest.approx(expected_charge(wake), abs=3e-11)
    # far from both halves of the sum: everything quiet, or the squarer running from EN
    quiet = sum(QUIET[code] * (stop - start) for (start, code), stop in
                zip(cold["codes"], [time for time, _ in cold["codes"][1:]] + [cold["hold_s"]]))
    assert charges[0] - quiet == pytest.approx(10e-6 * (cold["hold_s"] - cold["ready_s"] + 3e-6), abs=3e-11)


def test_charge_of_a_known_occupancy():
    wake = {"dwelt": {"31:0": 1000, "31:1": 3, "11:1": 8192, "10:1": 8192}}
    expected = (31e-6 * 1000 + 41e-6 * 3 + 21e-6 * 8192 + 20e-6 * 8192) * 1e-6
    assert loop.charge(wake, SUPPLY) == pytest.approx(expected, rel=1e-12)
    swapped = {"quiet": RUNNING, "running": QUIET}
    assert loop.charge(wake, swapped) != pytest.approx(expected, rel=0.01)
    with pytest.raises(ValueError):
        loop.charge({"dwelt": {"32:1": 5}}, SUPPLY)
    with pytest.raises(ValueError):
        loop.charge({"dwelt": {"eleven:1": 5}}, SUPPLY)


def test_warm_wake_from_a_code_above_walks_down(tmp_path):
    _, (wake,), _ = run_walk(tmp_path, 0.47, "above", wakes=({"retained": 12},))
    assert codes(wake) == [31, 12, 11, 10, 9, 10]


def test_warm_wake_from_a_code_below_climbs_to_the_trip(tmp_path):
    # with the detector's hysteresis the climb goes on until the amplitude clears the trip, at code 13 (0.65 Vpp)
    _, (wake,), _ = run_walk(tmp_path, 0.47, "below", wakes=({"retained": 8},), trip=0.62)
    assert codes(wake) == [31, 8, 9, 10, 11, 12, 13]


def test_walk_ends_on_the_floor_when_the_detector_never_releases(tmp_path):
    _, (cold, warm), _ = run_walk(tmp_path, 0.3, "floor")
    assert cold["hold_code"] == warm["hold_code"] == FLOOR
    assert codes(warm) == [31, FLOOR]
    assert cold["final_vpp"] == pytest.approx(0.05 * FLOOR, rel=0.02)


def test_walk_without_its_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "RTL", tmp_path / "missing.sv")
    with pytest.raises(loop.WalkError):
        run_walk(tmp_path, 0.47, "missing")
