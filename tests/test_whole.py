"""Known-answer tests of the whole bench's duty cycle and holding check."""

import numpy as np
import pytest

from benches import circuit, whole


def clock(duty, periods=40, points=400, vdd=1.8):
    time = np.linspace(0, periods * 69e-9, periods * points, endpoint=False)
    phase = (time / 69e-9 + 0.13) % 1
    return time, vdd * (phase < duty / 100)


@pytest.mark.parametrize("duty", [30.0, 50.0, 70.0])
def test_duty_of_a_known_square_wave(duty):
    time, wave = clock(duty)
    assert whole.duty_cycle(time, wave, 0.9) == pytest.approx(duty, abs=0.3)


def test_duty_needs_edges():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(circuit.SimulationError):
        whole.duty_cycle(time, np.zeros_like(time), 0.9)


def held_columns(code, ready, vdd=1.8, settled=1, squarer=1):
    time = np.linspace(0, whole.SETTLE + whole.FIT, 20000)
    xin = 0.3 * np.sin(2 * np.pi * whole.F0 * time)
    _, wave = clock(50.0, periods=1, points=20000)
    bits = [np.full_like(time, vdd * ((code >> bit) & 1)) for bit in range(5)]
    columns = np.column_stack([xin, np.zeros_like(time), np.resize(wave, time.size), np.full_like(time, -20e-6), *bits,
                               np.full_like(time, vdd * ready), np.full_like(time, vdd * settled),
                               np.full_like(time, vdd * squarer)])
    return time, columns


def test_figures_refuse_a_wrong_held_code():
    time, columns = held_columns(11, 1)
    with pytest.raises(circuit.SimulationError):
        whole.waveform_figures(time, columns, 12, 1.8)


def test_figures_refuse_ready_low():
    time, columns = held_columns(12, 0)
    with pytest.raises(circuit.SimulationError):
        whole.waveform_figures(time, columns, 12, 1.8)


@pytest.mark.parametrize("flags", [{"settled": 0}, {"squarer": 0}])
def test_figures_refuse_a_flag_low(flags):
    time, columns = held_columns(12, 1, **flags)
    with pytest.raises(circuit.SimulationError):
        whole.waveform_figures(time, columns, 12, 1.8)


def test_figures_refuse_a_missing_column():
    time, columns = held_columns(12, 1)
    with pytest.raises(ValueError):
        whole.waveform_figures(time, columns[:, :-1], 12, 1.8)


def running(code, ready):
    time, columns = held_columns(code, ready)
    columns[:, 2] = 1.8 * ((time * whole.F0) % 1 < 0.5)
    return time, columns


def test_figures_of_a_held_sine():
    time, columns = running(12, 1)
    # DET high for the last quarter of the run, a quarter of the fit window less the settling share
    high = time >= whole.SETTLE + 0.75 * whole.FIT
    columns[:, 1] = 1.8 * high
    rate, duty, current, mean_vpp, frequency, det_high = whole.waveform_figures(time, columns, 12, 1.8)
    assert abs(rate) < 1.0
    assert current == pytest.approx(20e-6, rel=1e-6)
    assert frequency == pytest.approx(whole.F0, rel=1e-5)
    assert det_high == pytest.approx(25.0, abs=0.2)


def test_det_high_then_low_is_not_read_as_low_then_high():
    time, columns = running(12, 1)
    columns[:, 1] = 1.8 * (time < whole.SETTLE + 0.75 * whole.FIT)
    assert whole.waveform_figures(time, columns, 12, 1.8)[5] == pytest.approx(75.0, abs=0.2)


def test_garbled_det_fails():
    time, columns = running(12, 1)
    columns[5000, 1] = np.nan
    with pytest.raises(ValueError):
        whole.waveform_figures(time, columns, 12, 1.8)
