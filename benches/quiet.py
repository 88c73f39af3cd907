"""Figures of the quiet bench from its waveforms: bias settling after enable, edges that must not be there, and the
supply currents with XIN quiet."""

import os
import sys
from pathlib import Path

import numpy as np

from model.loop import rtl_parameters

from . import measure

ENABLE = 20e-6
TOP_CODE = 31

# EN low, from the rest state at the operating point; the two halves must agree
OFF_WINDOW = (10e-6, 19.5e-6)
OFF_AGREEMENT = 0.1
OFF_FLOOR = 0.5e-9

# boost at code 31, and the second macro at the floor code
ON_WINDOW = (170e-6, 220e-6)


def mean_current(time, current, start, stop):
    """Mean current that a source delivers over [start, stop], from ngspice's branch current (negative when delivering)."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"the window {start:.3g} to {stop:.3g} s leaves the waveform's {time[0]:.3g} to {time[-1]:.3g} s")
    if not np.all(np.isfinite(current)):
        raise ValueError("the supply current holds non-numbers")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"fewer than ten points from {start:.3g} to {stop:.3g} s")
    return float(-np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settled_current(time, current, start, stop):
    """Mean current over the window, once its two halves agree within OFF_AGREEMENT or OFF_FLOOR."""
    middle = (start + stop) / 2
    first, second = mean_current(time, current, start, middle), mean_current(time, current, middle, stop)
    if abs(second - first) > max(OFF_AGREEMENT * abs(second), OFF_FLOOR):
        raise ValueError(f"the current with EN low is still moving: {first:.4g} A, then {second:.4g} A")
    return mean_current(time, current, start, stop)


def held_code(time, lines, vdd, start, stop):
    """The code spelt by the code lines (bit 4 first) over the window, each line at a rail throughout."""
    inside = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    code = 0
    for line in lines:
        levels = np.asarray(line)[inside]
        if levels.size == 0:
            raise ValueError("no code line samples in the window")
        high, low = levels > 0.9 * vdd, levels < 0.1 * vdd
        if not (np.all(high) or np.all(low)):
            raise ValueError(f"a code line sits between the rails, {levels.min():.3g} to {levels.max():.3g} V")
        code = 2 * code + int(np.all(high))
    return code


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        floor = rtl_parameters()["FLOOR_CODE"]
        data = np.loadtxt(folder / "quiet.txt", ndmin=2)
        if data.shape[1] != 44:
            raise ValueError(f"quiet.txt has {data.shape[1]} columns, not 44")
        time = data[:, 0]
        xin, shifter, squarer, vbn, dac, clock_set, ready, _, supply, supply_set = (data[:, column] for column in range(1, 21, 2))
        codes, codes_set = data[:, 21:31:2].T, data[:, 31:41:2].T
        clock, squarer_enable = data[:, 41], data[:, 43]
        settle = measure.slowest_settling(time, (xin, shifter, squarer, vbn, dac), ENABLE)
        edges = (measure.edge_count(time, clock_set, vdd / 2, ENABLE + settle) + measure.edge_count(time, clock, vdd / 2, ENABLE)
                 + measure.edge_count(time, ready, vdd / 2, ENABLE))
        # with no crystal DET never trips, so the FSM keeps the squarer off through boost
        if np.any(squarer_enable[time > ENABLE] > vdd / 2):
            raise ValueError("the FSM enabled the squarer with no crystal on the pins")

        boost = held_code(time, codes, vdd, *ON_WINDOW)
        if boost != TOP_CODE:
            raise ValueError(f"the FSM shows code {boost} in the boost window, not {TOP_CODE}")
        settled = held_code(time, codes_set, vdd, *ON_WINDOW)
        if settled != floor:
            raise ValueError(f"the second macro is driven to code {settled}, but the RTL's FLOOR_CODE is {floor}")
        off = settled_current(time, supply, *OFF_WINDOW)
        boost_current = mean_current(time, supply, *ON_WINDOW)
        settled_current_value = mean_current(time, supply_set, *ON_WINDOW)
    except (OSError, KeyError, ValueError, IndexError) as error:
        print(f"quiet failed: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"spurious_edges = {edges}")
    print(f"idd_en_low_na = {off * 1e9:.4g}")
    print(f"idd_boost_quiet_ua = {boost_current * 1e6:.4g}")
    print(f"idd_settled_quiet_ua = {settled_current_value * 1e6:.4g}")
    print(f"settled_code = {settled}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
