"""Fundamental, negative-resistance and envelope measurements on simulator waveforms."""

import numpy as np

SAMPLES_PER_CYCLE = 128


def _waveform(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and %s must be one-dimensional" % name)
    if t.size != v.size:
        raise ValueError("time has %d points but %s has %d" % (t.size, name, v.size))
    if t.size < 2:
        raise ValueError("%s has fewer than two points" % name)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or %s contains NaN or infinity" % name)
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time is not increasing")
    return t, v


def _frequency(f0):
    f0 = float(f0)
    if not np.isfinite(f0) or f0 <= 0:
        raise ValueError("f0 must be positive, got %r" % f0)
    return f0


def _check_window(t, t_start, t_stop):
    # allow for the rounding of time points printed by the simulator
    slack = 1e-9 * (t[-1] - t[0])
    if not (np.isfinite(t_start) and np.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError("window [%g, %g] is empty" % (t_start, t_stop))
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError("window [%g, %g] lies outside the data [%g, %g]"
                         % (t_start, t_stop, t[0], t[-1]))


def _resample(t, v, t_start, cycles, f0):
    n = cycles * SAMPLES_PER_CYCLE
    grid = t_start + np.arange(n) / (f0 * SAMPLES_PER_CYCLE)
    return grid, np.interp(grid, t, v)


def _phasor(t, v, f0, t_start, t_stop):
    t, v = _waveform(t, v)
    f0 = _frequency(f0)
    _check_window(t, t_start, t_stop)
    cycles = int(np.floor((t_stop - t_start) * f0 * (1 + 1e-12)))
    if cycles < 1:
        raise ValueError("window holds less than one cycle of %g Hz" % f0)
    grid, samples = _resample(t, v, t_start, cycles, f0)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * f0 * grid))


def fundamental(t, v, f0, t_start, t_stop):
    """Peak amplitude and phase (rad) of the f0 component of v, as A cos(2 pi f0 t + phase).

    The window is the whole number of cycles from t_start that fits before t_stop.
    """
    phasor = _phasor(t, v, f0, t_start, t_stop)
    return float(np.abs(phasor)), float(np.angle(phasor))


def rn_from_drive(t, v, i, f0, t_start, t_stop):
    """Negative resistance -Re{V1/I1} of a one-port and its voltage amplitude.

    i is the current delivered into the port's positive node, so a passive
    resistor gives a negative result.
    """
    _waveform(t, i, "i")
    voltage = _phasor(t, v, f0, t_start, t_stop)
    current = _phasor(t, i, f0, t_start, t_stop)
    if abs(current) == 0:
        raise ValueError("drive current has no f0 component")
    return float(-np.real(voltage / current)), float(np.abs(voltage))


def rn_from_ac(freq, z, f0):
    """-Re{Z(f0)}, interpolated linearly in frequency on an AC sweep."""
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z)
    if freq.ndim != 1 or z.shape != freq.shape:
        raise ValueError("frequency and impedance must be one-dimensional and of equal length")
    if freq.size < 2:
        raise ValueError("AC sweep has fewer than two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z))):
        raise ValueError("AC sweep contains NaN or infinity")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency is not strictly increasing")
    f0 = _frequency(f0)
    if f0 < freq[0] or f0 > freq[-1]:
        raise ValueError("f0 = %g lies outside the sweep [%g, %g]" % (f0, freq[0], freq[-1]))
    return float(-np.interp(f0, freq, np.real(z)))


def envelope_rate(t, v, f0, t_start, cycles=400):
    """Growth rate (1/s, negative for decay) of the envelope of v over `cycles` cycles from t_start.

    Each cycle's amplitude is its own fundamental, and ln(amplitude) is fitted
    against the cycle centre by least squares.
    """
    t, v = _waveform(t, v)
    f0 = _frequency(f0)
    if int(cycles) != cycles or cycles < 2:
        raise ValueError("cycles must be an integer of at least 2, got %r" % cycles)
    cycles = int(cycles)
    _check_window(t, t_start, t_start + cycles / f0)

    grid, samples = _resample(t, v, t_start, cycles, f0)
    rotation = np.exp(-2j * np.pi * f0 * grid[:SAMPLES_PER_CYCLE])
    phasors = 2.0 * (samples.reshape(cycles, SAMPLES_PER_CYCLE) @ rotation) / SAMPLES_PER_CYCLE
    amplitude = np.abs(phasors)
    if np.any(amplitude <= 0):
        raise ValueError("a cycle in the window has no f0 component")

    centre = t_start + (np.arange(cycles) + 0.5) / f0
    slope, _ = np.polyfit(centre - centre[0], np.log(amplitude), 1)
    return float(slope)


def settling_time(t, v, t_from, band=0.02, final_span=5e-6):
    """Time after t_from at which v last leaves a band of +-band around its final value (mean of the last final_span)."""
    t, v = _waveform(t, v)
    if not t[0] <= t_from < t[-1] - final_span:
        raise ValueError("t_from leaves no time to settle")
    tail = v[t >= t[-1] - final_span]
    final = float(np.mean(tail))
    if final == 0:
        raise ValueError("a final value of 0 gives no relative band")
    # a drift slower than the span can stay inside the band around its own mean, so its halves must agree too
    if abs(np.mean(tail[tail.size // 2:]) - np.mean(tail[:tail.size // 2])) > band * abs(final) / 2:
        raise ValueError("the signal still drifts in the span that gives its final value")
    outside = np.flatnonzero((abs(v - final) > band * abs(final)) & (t >= t_from))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # a signal that still leaves the band while its final value is taken has not settled
    if t[last] >= t[-1] - final_span:
        raise ValueError("the signal still leaves the band in the span that gives its final value")
    return float(t[last + 1] - t_from)


def slowest_settling(t, signals, t_from, band=0.02, final_span=5e-6):
    """The longest settling_time of several signals on one time base."""
    if len(signals) == 0:
        raise ValueError("no signals to settle")
    return max(settling_time(t, v, t_from, band, final_span) for v in signals)


def edge_count(t, v, threshold, t_from):
    """Number of crossings of threshold, either way, after t_from."""
    t, v = _waveform(t, v)
    above = v[t >= t_from] > threshold
    return int(np.count_nonzero(above[1:] != above[:-1]))


def frequency(t, v, t_start, t_stop):
    """Mean frequency of v over [t_start, t_stop], from its rising crossings of its own mean."""
    t, v = _waveform(t, v)
    _check_window(t, t_start, t_stop)
    inside = (t >= t_start) & (t <= t_stop)
    t, v = t[inside], v[inside] - np.mean(v[inside])
    rising = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if rising.size < 3:
        raise ValueError("fewer than three rising crossings in the window")
    edges = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def _time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time must be one-dimensional with at least two points")
    if not np.all(np.isfinite(t)):
        raise ValueError("time contains NaN or infinity")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time is not increasing")
    return t


def _steps(t, t_start, t_stop):
    t = _time(t)
    _check_window(t, t_start, t_stop)
    inside = t[(t >= t_start) & (t <= t_stop)]
    if inside.size < 2:
        raise ValueError("window [%g, %g] holds fewer than two time points" % (t_start, t_stop))
    return np.diff(inside)


def trap_phase_loss(t, f, t_start, t_stop):
    """Phase (rad) that trap loses on an oscillation at f over the steps h_i that it took in [t_start, t_stop].

    Trap turns a lossless LC by 2 atan(w h / 2) a step instead of w h, so the loss is sum(w h_i - 2 atan(w h_i / 2)).
    """
    h = _steps(t, t_start, t_stop)
    w = 2 * np.pi * _frequency(f)
    return float(np.sum(w * h - 2 * np.arctan(w * h / 2)))


def trap_corrected_frequency(t, measured, t_start, t_stop):
    """The frequency f that trap, on the time points t, read as `measured` over [t_start, t_stop].

    The oscillation turned by w T less the loss, so f = measured / (1 - loss / (w T)). The loss is taken at the
    measured frequency, which errs by 2 (loss / (w T))^2 in relative terms, under 0.1 ppm at 150 points a cycle.
    """
    measured = _frequency(measured)
    span = float(np.sum(_steps(t, t_start, t_stop)))
    loss = trap_phase_loss(t, measured, t_start, t_stop)
    return measured / (1 - loss / (2 * np.pi * measured * span))
