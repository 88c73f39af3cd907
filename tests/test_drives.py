"""Known-answer tests of the calibration's code-31 ramp and detector delays, on waveforms drawn in place of ngspice's."""

import re

import numpy as np
import pytest

from benches import calibration, circuit

VDD = 1.8
VOLTS_PER_AMP = 4000.0


class Drawn:
    """Stands in for the ngspice session: each tran writes the waveforms of a detector with set levels and delays."""

    def __init__(self, folder, trip, release, rise_delay=0.0, fall_delay=0.0):
        self.folder = folder
        self.trip, self.release = trip, release
        self.rise_delay, self.fall_delay = rise_delay, fall_delay
        self.params, self.runs = {}, []

    def envelope(self, time):
        """Peak drive current (A) against time, as the deck's sources give it."""
        get = self.params.get
        if get("drive", 0) == 1:
            times, currents = calibration.ramp_profile(get("ramp_knee"))
            assert times[5:] == pytest.approx([get("knee_time"), get("ramp_end")])
            return np.interp(time, times, currents)
        first, second = get("level1"), get("level2")
        l1 = calibration.LEVEL_SWITCH
        l2 = l1 + 1e-6 + calibration.LEVEL_TIME
        return np.interp(time, [0, 2e-6, l1, l1 + 1e-6, l2, l2 + 1e-6, 1], [0, first, first, second, second, first, first])

    def detector(self, time, vpp):
        """DET with hysteresis, each edge held back by its delay."""
        state, level = False, np.zeros(time.size)
        pending, since = None, 0.0
        for index, (now, amplitude) in enumerate(zip(time, vpp)):
            wanted = True if amplitude > self.trip else False if amplitude < self.release else state
            if wanted != state:
                if pending != wanted:
                    pending, since = wanted, now
                if now - since >= (self.rise_delay if wanted else self.fall_delay):
                    state, pending = wanted, None
            else:
                pending = None
            level[index] = VDD if state else 0.0
        return level

    def send(self, commands):
        for name, value in re.findall(r"alterparam (\w+)=(\S+)", commands):
            self.params[name] = float(value)
        run = re.search(r"tran (\S+) (\S+)", commands)
        if run:
            step, stop = float(run[1]), float(run[2])
            self.runs.append(dict(self.params, stop=stop))
            time = np.arange(0, stop + step / 2, step)
            vpp = VOLTS_PER_AMP * self.envelope(time)
            xin = vpp / 2 * np.sin(2 * np.pi * calibration.F0 * time)
            vectors = {"xin": xin, "xout": -0.5 * xin, "det": self.detector(time, vpp)}
            name, wanted = re.search(r"wrdata (\S+) (.*)", commands).groups()
            columns = [vectors[re.fullmatch(r"v\((\w+)\)", vector)[1]] for vector in wanted.split()]
            np.savetxt(self.folder / name, np.column_stack([part for column in columns for part in (time, column)]))
        return ""


@pytest.fixture(autouse=True)
def corner(monkeypatch, tmp_path):
    monkeypatch.setattr(circuit, "corner", lambda: {"name": "tt", "vdd": VDD, "temp": 27.0, "folder": tmp_path})


def test_ramp_profile_falls_at_the_way_ups_slope_from_the_knee():
    times, currents = calibration.ramp_profile(calibration.RAMP_KNEE)
    assert np.all(np.diff(times) > 0)
    up = (currents[3] - currents[2]) / (times[3] - times[2])
    down = (currents[5] - currents[6]) / (times[6] - times[5])
    assert down == pytest.approx(up)
    assert currents[5] == calibration.RAMP_KNEE

    # with the knee at the top, the whole way down is slow
    times, currents = calibration.ramp_profile(calibration.RAMP_HIGH)
    assert times[6] - times[5] == pytest.approx(calibration.RAMP_TIME)


def test_ramp_reads_trip_and_release_on_the_short_ramp(tmp_path):
    session = Drawn(tmp_path, trip=0.64, release=0.43)
    result = calibration.Settling()
    calibration.ramp(session, result)
    assert len(session.runs) == 1
    assert session.runs[0]["ramp_knee"] == calibration.RAMP_KNEE
    assert result.trip == pytest.approx(0.64, rel=0.01)
    assert result.release == pytest.approx(0.43, rel=0.01)
    assert result.volts_per_amp == pytest.approx(VOLTS_PER_AMP, rel=0.01)


def test_release_near_the_knee_runs_the_whole_way_down_slow(tmp_path):
    # 0.9 Vpp is 225 uA, reached 2 us after the knee
    session = Drawn(tmp_path, trip=1.2, release=0.9)
    result = calibration.Settling()
    calibration.ramp(session, result)
    assert [run["ramp_knee"] for run in session.runs] == [calibration.RAMP_KNEE, calibration.RAMP_HIGH]
    assert session.runs[1]["stop"] == pytest.approx(calibration.ramp_profile(calibration.RAMP_HIGH)[0][6])
    assert result.trip == pytest.approx(1.2, rel=0.01)
    assert result.release == pytest.approx(0.9, rel=0.01)


def test_ramp_fails_when_det_never_falls(tmp_path):
    session = Drawn(tmp_path, trip=0.64, release=0.1)
    with pytest.raises(circuit.SimulationError, match="never fell"):
        calibration.ramp(session, calibration.Settling())


def test_ramp_fails_on_a_missing_waveform(tmp_path):
    class Silent(Drawn):
        def send(self, commands):
            return ""

    with pytest.raises(circuit.SimulationError, match="missing or empty"):
        calibration.ramp(Silent(tmp_path, 0.64, 0.43), calibration.Settling())


def detector_result():
    result = calibration.Settling()
    result.trip, result.release, result.volts_per_amp = 0.64, 0.43, VOLTS_PER_AMP
    return result


@pytest.mark.parametrize("rise, fall", [(1.0e-6, 2.0e-6), (2.5e-6, 0.7e-6)])
def test_detector_delays_from_one_run(tmp_path, rise, fall):
    session = Drawn(tmp_path, trip=0.64, release=0.43, rise_delay=rise, fall_delay=fall)
    result = detector_result()
    calibration.detector_delay(session, result)
    assert len(session.runs) == 1

    # Each delay counts from the middle of its 1 us step, and the drawn XIN passes the level later in the step
    below, above = 0.43 * (1 - calibration.OVERDRIVE), 0.64 * (1 + calibration.OVERDRIVE)
    late_rise = ((0.64 - below) / (above - below) - 0.5) * 1e-6
    late_fall = ((above - 0.43) / (above - below) - 0.5) * 1e-6
    assert result.rise_delay == pytest.approx(rise + late_rise, abs=20e-9)
    assert result.fall_delay == pytest.approx(fall + late_fall, abs=20e-9)


def test_detector_that_never_falls_fails(tmp_path):
    session = Drawn(tmp_path, trip=0.64, release=0.2, rise_delay=1e-6)
    with pytest.raises(circuit.SimulationError, match="not past|did not fall"):
        calibration.detector_delay(session, detector_result())
