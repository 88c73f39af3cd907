"""Draws the datasheet's plots from a sign-off run of the macro: python3 -m benches.plots [RUN] writes doc/*.png."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import circuit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DOC = circuit.ROOT / "doc"


def figures(run, bench, corner):
    log = run / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log} is missing")
    return circuit.values(log.read_text())


def startup(run):
    """The walk on the model at the corner with the slowest start-up."""
    ready = {corner: figures(run, "calibration", corner)["ready_ms"] for corner in CORNERS}
    corner = max(ready, key=ready.get)
    folder = run / "spec/calibration" / corner
    trace = np.load(folder / "walk_trace.npy")
    walk = json.loads((folder / "calibration.json").read_text())
    time, amplitude, det, ready_line, code = trace.T
    milliseconds = time * 1e3

    fig, axes = plt.subplots(3, 2, figsize=(9, 6), sharex="col", gridspec_kw={"height_ratios": [3, 1, 1.5]})
    for column, stop in enumerate((2.0, milliseconds[-1])):
        shown = milliseconds <= stop
        top, middle, bottom = axes[:, column]
        top.plot(milliseconds[shown], amplitude[shown], color="C0")
        for level, name in ((walk["trip"], "trip"), (walk["release"], "release")):
            top.axhline(level, color="grey", lw=0.8, ls="--")
            top.text(stop, level, f" {name}", va="center", fontsize=7, color="grey")
        top.set_yscale("log" if column == 0 else "linear")
        top.set_ylabel("XIN (Vpp)")
        middle.step(milliseconds[shown], det[shown] + 1.2, where="post", color="C1", label="DET")
        middle.step(milliseconds[shown], ready_line[shown], where="post", color="C2", label="READY")
        middle.set_yticks([0.5, 1.7], ["READY", "DET"])
        bottom.step(milliseconds[shown], code[shown], where="post", color="C3")
        bottom.set_ylabel("code")
        bottom.set_xlabel("time from EN (ms)")
    axes[0, 0].set_title("start-up")
    axes[0, 1].set_title(f"whole walk, holds code {walk['walk']['hold_code']}")
    fig.suptitle(f"Envelope model with the FSM's RTL, {corner}", fontsize=10)
    fig.tight_layout()
    fig.savefig(DOC / "startup.png", dpi=90)
    plt.close(fig)
    return corner


def rn_curves(run):
    """Rn against code and against amplitude at typical."""
    data = json.loads((run / "spec/calibration/tt/calibration.json").read_text())
    fig, (left, right) = plt.subplots(1, 2, figsize=(9, 3.5))
    for corner in CORNERS:
        curves = json.loads((run / "spec/calibration" / corner / "calibration.json").read_text())
        codes = sorted(int(code) for code in curves["rn_ac"])
        left.plot(codes, [curves["rn_ac"][str(code)] for code in codes], marker=".", label=corner)
    left.axhline(563, color="grey", ls="--", lw=0.8)
    left.axhline(188, color="grey", ls=":", lw=0.8)
    left.set_xlabel("code")
    left.set_ylabel("small-signal Rn (ohm)")
    left.legend(fontsize=7)

    amplitudes = np.array(data["amplitudes"])
    for code, values in data["rn_of_amplitude"].items():
        values = np.array(values)
        shown = values > 1
        right.loglog(amplitudes[shown], values[shown], label=f"code {code}")
    for code, amplitude in data["direct"].items():
        right.plot(amplitude, data["loss_target"][code], "k.", ms=6)
    right.set_xlabel("XIN amplitude (Vpp)")
    right.set_ylabel("Rn (ohm)")
    right.set_title("typical; dots: driven crossings with Re", fontsize=8)
    right.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(DOC / "rn.png", dpi=90)
    plt.close(fig)


def corners(run):
    """Duty cycle and frequency at each corner, whole circuit on transistors."""
    found = {corner: figures(run, "whole", corner) for corner in CORNERS}
    fig, (left, right) = plt.subplots(1, 2, figsize=(9, 3))
    positions = np.arange(len(CORNERS))
    left.bar(positions, [found[corner]["duty_pct"] for corner in CORNERS], color="C0")
    left.axhline(45, color="grey", ls="--", lw=0.8)
    left.axhline(55, color="grey", ls="--", lw=0.8)
    left.set_ylim(40, 60)
    left.set_ylabel("CLK_OUT duty (%)")
    nominal = found["tt"]["frequency_mhz"]
    right.bar(positions, [(found[corner]["frequency_mhz"] / nominal - 1) * 1e6 for corner in CORNERS], color="C1")
    right.set_ylabel(f"frequency - {nominal:.6f} MHz (ppm)")
    for axis in (left, right):
        axis.set_xticks(positions, CORNERS, fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "corners.png", dpi=90)
    plt.close(fig)


def main(arguments):
    run = Path(arguments[0]) if arguments else circuit.ROOT / "build/signoff/wasabi_pierce"
    try:
        corner = startup(run)
        rn_curves(run)
        corners(run)
    except (FileNotFoundError, KeyError, ValueError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    print(f"start-up drawn at {corner}; doc/startup.png, doc/rn.png, doc/corners.png from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
