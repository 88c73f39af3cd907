"""Envelope of the crystal's oscillation: dV/dt = V (Rn(V) (CL/(C0+CL))^2 - R1) / (2 L1)."""

import math

import numpy as np

from . import crystal, measure

STEPS_PER_DECADE = 200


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
    value = measure.interp_loglog(amplitudes, rn, np.maximum(middle, amplitudes.min()))
    rate = crystal.growth_rate(value, load)
    if np.any(rate <= 0):
        stuck = middle[np.argmax(rate <= 0)]
        raise ValueError(f"the envelope stops growing at {stuck:.3g} Vpp, below {stop:.3g} Vpp")
    return float(np.sum(np.diff(np.log(edges)) / rate))
