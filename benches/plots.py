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
    time, amplitude, det, ready_line, code, wake = trace.T[:6]
    cold = wake == 0
    time, amplitude, det, ready_line, code = (column[cold] for column in (time, amplitude, det, ready_line, code))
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
    axes[0, 1].set_title(f"cold walk, holds code {walk['walk']['hold_code']}")
    fig.suptitle(f"Envelope model with the FSM's RTL, {corner}", fontsize=10)
    fig.tight_layout()
    fig.savefig(DOC / "startup.png", dpi=90)
    plt.close(fig)
    return corner


def timing(run, corner="tt"):
    """EN, RST_N, READY, SETTLED, CODE and CLK_OUT through a cold wake and a warm one, from the model's walk."""
    folder = run / "spec/calibration" / corner
    trace = np.load(folder / "walk_trace.npy")
    walk = json.loads((folder / "calibration.json").read_text())
    time, _, _, ready, code, wake, settled, squarer = trace.T
    wakes = [walk["walk"], walk["warm"]]

    # each wake on its own time axis from EN rising, with a short sleep drawn between them
    gap = 2.0
    panels = []
    for index, found in enumerate(wakes):
        mine = wake == index
        start = time[mine][0]
        milliseconds = (time[mine] - start) * 1e3
        panels.append((milliseconds, ready[mine], settled[mine], squarer[mine], code[mine], found))
    span = max(panel[0][-1] for panel in panels)

    fig, axes = plt.subplots(6, 1, figsize=(9, 5.2), sharex=True)
    names = ["RST_N", "EN", "READY", "SETTLED", "CODE", "CLK_OUT"]
    for index, (milliseconds, ready_line, settled_line, squarer_line, code_line, found) in enumerate(panels):
        shift = index * (span + gap)
        x = milliseconds + shift
        low = [shift - gap / 2, shift] if index else [-gap / 2, 0]
        axes[0].step([-gap, x[-1]] if not index else [shift - gap, x[-1]], [1, 1], where="post", color="k")
        axes[1].step(np.concatenate([low, x]), np.concatenate([[0, 0], np.ones_like(x)]), where="post", color="k")
        axes[2].step(x, ready_line, where="post", color="C2")
        axes[3].step(x, settled_line, where="post", color="C3")
        axes[4].step(x, code_line, where="post", color="C0")
        for when, value in found["codes"][1:]:
            axes[4].text(shift + when * 1e3, value + 1, f"{value:d}", fontsize=6, ha="left")
        running = ready_line > 0.5
        axes[5].fill_between(x, 0, 1, where=running, step="post", color="C1", alpha=0.5, lw=0)
        label = "cold wake" if index == 0 else "warm wake"
        axes[0].text((x[0] + x[-1]) / 2, 1.25, f"{label}: HOLD at code {found['hold_code']} after {found['hold_s'] * 1e3:.1f} ms",
                     ha="center", va="bottom", fontsize=7)
    axes[0].step([-gap, -gap / 2, -gap / 2], [0, 0, 1], where="post", color="k")
    for axis, name in zip(axes, names):
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
        if name != "CODE":
            axis.set_yticks([])
            axis.set_ylim(-0.2, 2.1 if name == "RST_N" else 1.6)
    axes[4].set_ylim(0, 34)
    axes[5].set_xlabel("time (ms), each wake from its own EN rising, the sleep between them shortened; "
                       "CLK_OUT drawn as a band while it runs", fontsize=8)
    fig.suptitle(f"Cold and warm wake, envelope model with the FSM's RTL, {corner}", fontsize=10)
    fig.tight_layout()
    fig.savefig(DOC / "wakes.png", dpi=90)
    plt.close(fig)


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
        timing(run)
        rn_curves(run)
        corners(run)
    except (FileNotFoundError, KeyError, ValueError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    print(f"start-up drawn at {corner}; doc/startup.png, doc/wakes.png, doc/rn.png, doc/corners.png from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
