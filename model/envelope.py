"""Envelope of the crystal's oscillation: dV/dt = V (Rn(V) (CL/(C0+CL))^2 - R1) / (2 L1)."""

import math

import numpy as np

from . import crystal

STEPS_PER_DECADE = 200


def _loglog_table(amplitudes, values):
    amplitudes = np.asarray(amplitudes, dtype=float)
    values = np.asarray(values, dtype=float)
    if amplitudes.ndim != 1 or values.shape != amplitudes.shape:
        raise ValueError("amplitudes and values must be one-dimensional and of equal length")
    if amplitudes.size < 2:
        raise ValueError("need at least two points")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(values))):
        raise ValueError("table contains NaN or infinity")
    if np.any(amplitudes <= 0) or np.any(values <= 0):
        raise ValueError("amplitudes and values must be positive")
    if np.any(np.diff(amplitudes) <= 0):
        raise ValueError("amplitudes are not strictly increasing")
    return np.log(amplitudes), np.log(values)


def interp_loglog(amplitudes, values, a, extrapolate=False):
    """Value at amplitude a, interpolated as ln(value) against ln(amplitude).

    Outside the table it raises, unless extrapolate is set, which extends the end segments.
    """
    x, y = _loglog_table(amplitudes, values)
    a = np.asarray(a, dtype=float)
    if not np.all(np.isfinite(a)) or np.any(a <= 0):
        raise ValueError("amplitude must be positive")
    xa = np.log(a)
    if not extrapolate and (np.any(xa < x[0] - 1e-12) or np.any(xa > x[-1] + 1e-12)):
        raise ValueError("amplitude outside the table [%g, %g]" % (np.exp(x[0]), np.exp(x[-1])))

    segment = np.clip(np.searchsorted(x, xa) - 1, 0, x.size - 2)
    slope = (y[segment + 1] - y[segment]) / (x[segment + 1] - x[segment])
    result = np.exp(y[segment] + slope * (xa - x[segment]))
    return float(result) if result.ndim == 0 else result


def crossing(amplitudes, rn, target):
    """Amplitude at which Rn(A), interpolated ln-ln, falls to target."""
    x, y = _loglog_table(amplitudes, rn)
    target = float(target)
    if not np.isfinite(target) or target <= 0:
        raise ValueError("target must be positive")
    excess = y - np.log(target)

    # first segment that goes from at or above the target to below it
    falling = np.nonzero((excess[:-1] >= 0) & (excess[1:] < 0))[0]
    if falling.size == 0:
        if excess[-1] == 0:
            return float(np.exp(x[-1]))
        raise ValueError("Rn does not fall through %g within the table" % target)
    k = falling[0]
    fraction = excess[k] / (excess[k] - excess[k + 1])
    return float(np.exp(x[k] + fraction * (x[k + 1] - x[k])))


def time_to_reach(amplitudes, rn, load, start, stop):
    """Time for the XIN amplitude to grow from start to stop (both Vpp) under Rn(V) at a fixed load.

    Rn(V) is interpolated as ln Rn against ln V, and held at its first value below the table.
    With V growing exponentially at each point, t = integral of d(ln V) / rate(V).
    """
    if not (math.isfinite(start) and math.isfinite(stop)) or not 0 < start < stop:
        raise ValueError(f"need 0 < start < stop, got {start} and {stop}")
    amplitudes = np.asarray(amplitudes, dtype=float)
    if stop > amplitudes.max():
        raise ValueError(f"stop {stop} Vpp lies above the table's {amplitudes.max()} Vpp")
    steps = max(20, int(STEPS_PER_DECADE * math.log10(stop / start)))
    edges = np.geomspace(start, stop, steps + 1)
    middle = np.sqrt(edges[:-1] * edges[1:])
    value = interp_loglog(amplitudes, rn, np.maximum(middle, amplitudes.min()))
    rate = crystal.growth_rate(value, load)
    if np.any(rate <= 0):
        stuck = middle[np.argmax(rate <= 0)]
        raise ValueError(f"the envelope stops growing at {stuck:.3g} Vpp, below {stop:.3g} Vpp")
    return float(np.sum(np.diff(np.log(edges)) / rate))
