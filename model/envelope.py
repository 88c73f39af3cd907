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


class Core:
    """Rn(V) of every code as the crystal sees it: the device's Rn, which compresses with amplitude, less the loss on
    the pins, which does not, at the code's own load.

    amplitudes are XIN peak-to-peak (V), device maps each code to its Rn (ohm) there, load maps it to CL (F).
    Below the table Rn holds its first value, above it Rn follows the last segment's power law.
    """

    GRID_POINTS = 4000
    GRID_SPAN = 4.0

    def __init__(self, amplitudes, device, loss, load, r1=crystal.R1):
        if not (math.isfinite(loss) and loss >= 0):
            raise ValueError(f"the loss on the pins must be finite and not negative, got {loss}")
        if not (math.isfinite(r1) and r1 > 0):
            raise ValueError(f"R1 must be positive, got {r1}")
        if not device or set(device) != set(load):
            raise ValueError("device Rn and load must name the same codes")
        self.amplitudes = np.asarray(amplitudes, dtype=float)
        self.device = {int(code): np.asarray(values, dtype=float) for code, values in device.items()}
        for code, values in self.device.items():
            _loglog_table(self.amplitudes, values)
            if not (math.isfinite(load[code]) and load[code] > 0):
                raise ValueError(f"code {code} has no load capacitance")
        self.load = {int(code): float(value) for code, value in load.items()}
        self.loss, self.r1 = float(loss), float(r1)

        # growth rate on a fine ln V grid, so that a step of the walk costs one interpolation
        self.grid = np.linspace(math.log(self.amplitudes[0]), math.log(self.amplitudes[-1] * self.GRID_SPAN), self.GRID_POINTS)
        self.rates = {code: self.rate(code, np.exp(self.grid)) for code in self.device}

    def rn(self, code, amplitude):
        """Net Rn (ohm) at an XIN amplitude (Vpp)."""
        amplitude = np.maximum(amplitude, self.amplitudes[0])
        return interp_loglog(self.amplitudes, self.device[code], amplitude, extrapolate=True) - self.loss

    def rate(self, code, amplitude):
        """d(ln V)/dt (1/s) at an XIN amplitude (Vpp)."""
        return crystal.growth_rate(self.rn(code, amplitude), self.load[code], self.r1)

    def step(self, code, amplitude, dt):
        """The amplitude after dt at a fixed code, with the rate held over the step."""
        rate = np.interp(math.log(amplitude), self.grid, self.rates[code])
        return amplitude * math.exp(rate * dt)

    def settled(self, code):
        """The amplitude (Vpp) where the code's Rn meets the crystal's loss: inf if it still grows at the grid's top,
        nan if it never starts."""
        rates = self.rates[code]
        if rates[0] <= 0:
            return math.nan
        falling = np.flatnonzero((rates[:-1] > 0) & (rates[1:] <= 0))
        if falling.size == 0:
            return math.inf
        index = falling[0]
        fraction = rates[index] / (rates[index] - rates[index + 1])
        return float(np.exp(self.grid[index] + fraction * (self.grid[index + 1] - self.grid[index])))

    def relaxation_time(self, code):
        """tau = 1 / (-d rate / d ln V) at the settled amplitude, the time constant with which the envelope
        returns to it."""
        settled = self.settled(code)
        if not math.isfinite(settled):
            raise ValueError(f"code {code} has no settled amplitude within the table")
        spread = 0.02
        slope = (self.rate(code, settled * math.exp(spread)) - self.rate(code, settled * math.exp(-spread))) / (2 * spread)
        if not slope < 0:
            raise ValueError(f"the envelope at code {code} does not return to {settled:.3g} Vpp")
        return -1 / slope

    def as_dict(self):
        return {"amplitudes": self.amplitudes.tolist(), "device": {str(code): values.tolist() for code, values in self.device.items()},
                "loss": self.loss, "load": {str(code): value for code, value in self.load.items()}, "r1": self.r1}

    @classmethod
    def from_dict(cls, data):
        return cls(data["amplitudes"], {int(code): values for code, values in data["device"].items()}, data["loss"],
                   {int(code): value for code, value in data["load"].items()}, data["r1"])
