"""Figures of the quiet bench from its waveforms: bias settling after enable, and edges that must not be there."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure

ENABLE = 2e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        data = np.loadtxt(folder / "quiet.txt", ndmin=2)
        time = data[:, 0]
        xin, shifter, squarer, clock, ready = (data[:, column] for column in (1, 3, 5, 7, 9))
        settle = max(measure.settling_time(time, node, ENABLE) for node in (xin, shifter, squarer))
        edges = measure.edge_count(time, clock, vdd / 2, ENABLE + settle) + measure.edge_count(time, ready, vdd / 2, ENABLE)
    except (OSError, ValueError, IndexError) as error:
        print(f"quiet failed: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"spurious_edges = {edges}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
