"""Figures of the squarer's runt bench: short pulses and early pulses on every copy's CLK_OUT, and the squarer's
settling after SQ_EN."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure

COPIES = 8
COLUMNS = 1 + 4 + 2 * COPIES

# a pulse is an excursion above 10% of VDD, and a runt one narrower than 40% of a period at 50% of VDD
FLOOR = 0.1
HALF = 0.5
RUNT_FRACTION = 0.4

# a clean internal clock holds its rise-to-rise spacing within 10% of a period
SPACING_TOLERANCE = 0.1

# the bias's final value is its mean over the last microsecond before READY
FINAL_SPAN = 1e-6
STEP = 0.2e-9

# a gate that stops must do it within two periods of READY falling
STOP_PERIODS = 2


def _crossing(time, value, index, level):
    """Time at which value crosses level between samples index - 1 and index."""
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def pulses(time, value, vdd):
    """Pulses of a logic waveform as (start, width, closed) rows.

    Each stretch above 50% of VDD inside an excursion above 10% is a pulse from its rising to its falling 50%
    crossing. An excursion that never reaches 50% is one pulse of width 0 that starts at its 10% crossing. A pulse
    cut by either end of the record is not closed, and its width runs to that end.
    """
    time, value = measure._waveform(time, value)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"VDD must be positive, got {vdd!r}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    floor, half = FLOOR * vdd, HALF * vdd
    above_floor, above_half = value > floor, value > half
    found = []
    starts = np.flatnonzero(above_floor & ~np.r_[False, above_floor[:-1]])
    stops = np.flatnonzero(above_floor & ~np.r_[above_floor[1:], False])
    for first, last in zip(starts, stops):
        inside = np.arange(first, last + 1)
        highs = inside[above_half[inside]]
        if highs.size == 0:
            start = time[first] if first == 0 else _crossing(time, value, first, floor)
            found.append((start, 0.0, first > 0 and last < time.size - 1))
            continue
        breaks = np.flatnonzero(np.diff(highs) > 1)
        for high_first, high_last in zip(np.r_[highs[0], highs[breaks + 1]], np.r_[highs[breaks], highs[-1]]):
            opened = high_first > 0
            closed = high_last < time.size - 1
            start = _crossing(time, value, high_first, half) if opened else time[0]
            stop = _crossing(time, value, high_last + 1, half) if closed else time[-1]
            found.append((start, stop - start, opened and closed))
    return found


def runt_count(found, period):
    """Pulses narrower than RUNT_FRACTION of a period, counting every pulse cut by the record's end."""
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"the period must be positive, got {period!r}")
    return sum(1 for _, width, closed in found if not closed or width < RUNT_FRACTION * period)


def first_crossing(time, value, level, rising=True, after=None):
    """Time of the first crossing of level in the given direction, after a time if given."""
    time, value = measure._waveform(time, value)
    above = value > level
    edges = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])) + 1
    if after is not None:
        edges = edges[time[edges] > after]
    if edges.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V")
    return _crossing(time, value, edges[0], level)


def cycle_mean(time, value, period):
    """The waveform averaged over one period centred on each point of a uniform grid."""
    time, value = measure._waveform(time, value)
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"the period must be positive, got {period!r}")
    grid = np.arange(time[0], time[-1], STEP)
    width = int(round(period / STEP))
    if grid.size <= 2 * width:
        raise ValueError("the waveform is shorter than two periods")
    sums = np.cumsum(np.r_[0.0, np.interp(grid, time, value)])
    return grid[width - 1:] - (width - 1) * STEP / 2, (sums[width:] - sums[:-width]) / width


def clean_after(found, period, enable, stop):
    """Time after enable at which the clock's pulses, from then until stop, are all whole and one period apart."""
    ordered = sorted(row for row in found if enable <= row[0] < stop)
    if len(ordered) < 3:
        raise ValueError(f"the internal clock gave {len(ordered)} pulses between SQ_EN and READY")
    clean = len(ordered)
    for index in range(len(ordered) - 1, -1, -1):
        start, width, closed = ordered[index]
        whole = closed and width >= RUNT_FRACTION * period
        if index + 1 < len(ordered):
            spacing = ordered[index + 1][0] - start
            whole = whole and abs(spacing - period) <= SPACING_TOLERANCE * period
        if not whole:
            break
        clean = index
    if clean >= len(ordered) - 1:
        raise ValueError("the internal clock is not clean before READY")
    return ordered[clean][0] - enable


def copy_figures(time, ready, clock, vdd, period):
    """Runts, early pulses, pulses after the stop, and the first and last pulses' widths of one copy."""
    rise = first_crossing(time, ready, vdd / 2)
    fall = first_crossing(time, ready, vdd / 2, rising=False, after=rise)
    found = pulses(time, clock, vdd)
    before = [row for row in found if row[0] < rise]
    passed = [row for row in found if rise <= row[0] < fall + STOP_PERIODS * period]
    late = [row for row in found if row[0] >= fall + STOP_PERIODS * period]
    expected = int((fall - rise) / period) - 2
    if len(passed) < expected:
        raise ValueError(f"the gate passed {len(passed)} pulses while READY was high, fewer than {expected}")
    return {
        "runts": runt_count(passed + late, period),
        "before": len(before),
        "late": len(late),
        "first": passed[0][1] / period,
        "last": passed[-1][1] / period,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        data = np.loadtxt(folder / "squarer_runts.txt", ndmin=2)
        if data.shape[1] != COLUMNS:
            raise ValueError(f"squarer_runts.txt has {data.shape[1]} columns, not {COLUMNS}")
        time = data[:, 0]
        source, enable_line, bias, clock = data[:, 1:5].T
        readies, outputs = data[:, 5::2].T, data[:, 6::2].T
        period = 1 / measure.frequency(time, source, time[0], time[-1])
        enable = first_crossing(time, enable_line, vdd / 2)
        copies = [copy_figures(time, ready, output, vdd, period) for ready, output in zip(readies, outputs)]

        # settling of copy 0 from SQ_EN to its READY, on the bias's mean over a cycle, since XIN's swing reaches it
        ready = first_crossing(time, readies[0], vdd / 2)
        window = time <= ready
        grid, mean = cycle_mean(time[window], bias[window], period)
        settle = measure.settling_time(grid, mean, enable, final_span=FINAL_SPAN)
        clean = clean_after(pulses(time, clock, vdd), period, enable, ready)
    except (OSError, KeyError, ValueError, IndexError) as error:
        print(f"squarer_runts failed: {error}", file=sys.stderr)
        return 1
    print(f"runt_pulses = {sum(copy['runts'] for copy in copies)}")
    print(f"pulses_before_ready = {sum(copy['before'] for copy in copies)}")
    print(f"pulses_after_stop = {sum(copy['late'] for copy in copies)}")
    print(f"first_pulse_min_pct = {100 * min(copy['first'] for copy in copies):.4g}")
    print(f"last_pulse_min_pct = {100 * min(copy['last'] for copy in copies):.4g}")
    print(f"bias_settle_us = {settle * 1e6:.4g}")
    print(f"clock_clean_us = {clean * 1e6:.4g}")
    print(f"period_ns = {period * 1e9:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
