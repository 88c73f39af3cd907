"""Block benches and the calibration at the crossings of the specification's ranges that no sign-off corner covers,
run outside CI. The ends of the IBIAS range are first screened on a short bench over every process, supply,
temperature and passive corner, and the calibration then runs where each row bites hardest."""

import itertools
import math
import multiprocessing
import os
import re
import subprocess
import sys

from model import crystal

from . import calibration, circuit

# name: process, resistors, capacitors, supply, temperature, IBIAS
CROSSINGS = {
    "ff_hot_low_supply_passives_high": ("ff", "high", "high", 1.62, 105, 1e-6),
    "ff_hot_resistors_high": ("ff", "high", "low", 1.98, 105, 1e-6),
    "ss_cold_high_supply_passives_low": ("ss", "low", "low", 1.98, -40, 1e-6),
    "ss_hot_margin_resistors_low": ("ss", "low", "high", 1.62, 105, 1e-6),
}

# The ends of the IBIAS range, screened at every combination of these
IBIAS_ENDS = (0.8e-6, 1.2e-6)
SCREEN_GRID = (("ss", "ff"), (1.62, 1.98), (-40, 105), ("low", "high"), ("low", "high"))

# ngspice runs at once, one a crossing
PARALLEL = 3

BIAS_SOURCE = re.compile(r"(?mi)^(ibias\w*\s+\S+\s+\S+\s+)1u[ \t]*$")

# Each block's shortest bench, with the script that reads its waveforms where it has one
BENCHES = {
    "rn_ac": None,
    "core_loop": None,
    "gm_dac_codes": None,
    "squarer_loop": None,
    "squarer_block": None,
    "detector_block": None,
    "quiet": "benches.quiet",
}


def deck_copy(name, folder, ibias=1e-6):
    """The bench deck with the crossing's models, cells and IBIAS (A), and its own includes made absolute."""
    source = circuit.ROOT / "benches" / f"{name}.sp"
    title, body = source.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(circuit.ROOT))
    body = re.sub(r"(?mi)^\.include\s+(\S+)", lambda found: f".include {(source.parent / found[1]).resolve()}", body)

    # every bias source of the deck must be a plain 1 uA one, or the crossing's IBIAS would miss it
    sources = re.findall(r"(?mi)^ibias\w*\s", body)
    body, moved = BIAS_SOURCE.subn(lambda found: f"{found[1]}{ibias:.6g}", body)
    if moved != len(sources):
        raise circuit.SimulationError(f"{name}: {len(sources) - moved} of its {len(sources)} IBIAS sources are not 1u")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}", body]))
    return deck


def run_bench(name, post, folder, ibias):
    deck = deck_copy(name, folder, ibias)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or circuit.FAILURE.search(log):
        return f"{name}: ngspice failed, see {folder / name}.log"
    found = circuit.values(log)
    if post:
        script = subprocess.run([sys.executable, "-m", post], cwd=circuit.ROOT, capture_output=True, text=True, env=os.environ)
        if script.returncode != 0:
            return f"{name}: {post} failed: {script.stderr.strip()}"
        found.update(circuit.values(script.stdout))
    if not found:
        return f"{name}: printed no figure, see {folder / name}.log"
    return "\n".join(f"{name}.{key} = {value:.6g}" for key, value in found.items())


def candidate_name(process, res, cap, vdd, temp, ibias):
    supply, current = f"{vdd:.2f}".replace(".", "v"), f"{ibias * 1e6:.1f}".replace(".", "u")
    return f"{process}_{supply}_{'cold' if temp < 0 else 'hot'}_res_{res}_cap_{cap}_ibias_{current}"


def screen_one(candidate):
    """The short bench of one candidate: Rn and the load of every code (the calibration's AC sweep), the pins' loss,
    and the detector's offset VTH - VPK at rest at the floor code, which sets its trip and release levels."""
    process, res, cap, vdd, temp, ibias = candidate
    name = candidate_name(*candidate)
    circuit.standalone(f"screen_{name}", process, res, cap, vdd, temp, ibias)
    floor = calibration.FLOOR_CODE
    try:
        with circuit.Session("screen", calibration.deck_body()) as session:
            result = calibration.Settling()
            calibration.ac_sweep(session, result)
            found = circuit.values(session.send("\n".join([
                f"alterparam code={floor}", "reset", "op", "let offset = v(xana.vth) - v(xana.vpk)",
                'echo "offset = $&offset"'])))
        loss = calibration.loss_estimate(result)
    except (circuit.SimulationError, ValueError) as error:
        return name, candidate, f"failed: {error}"
    if not math.isfinite(found.get("offset", math.nan)):
        return name, candidate, "failed: no detector offset printed"
    effective = crystal.effective_loss(result.load[floor])
    return name, candidate, {
        "rn_floor_ohm": result.rn_ac[floor],
        "floor_margin": (result.rn_ac[floor] + loss) / (effective + loss),
        "detector_offset_v": found["offset"],
        "pin_loss_ohm": loss,
    }


# Which rows bite at each end, and how the screen's figures rank a candidate for each
BITES = {
    IBIAS_ENDS[0]: (("rn_floor_ohm", min, "least Rn at the floor code (rn_settled)"),
                    ("floor_margin", min, "least device Rn over the loss at the floor code, so the least floor amplitude (amplitude)"),
                    ("detector_offset_v", min, "lowest detector offset, so the lowest release level (amplitude)")),
    IBIAS_ENDS[1]: (("floor_margin", max, "most device Rn over the loss at the floor code, so the largest floor amplitude (amplitude, phase noise)"),
                    ("detector_offset_v", max, "highest detector offset, so the highest release and trip levels (amplitude, trip margin)")),
}


def choose(screened):
    """The candidates where each row bites hardest, for each end of the IBIAS range and each temperature, with the
    reasons: {name: (candidate, [reason, ...])}. Every candidate of the grid must have been screened."""
    failed = [f"{name}: {figures}" for name, _, figures in screened if not isinstance(figures, dict)]
    if failed:
        raise ValueError("the screen failed at " + "; ".join(failed))
    chosen = {}
    for ibias, rules in BITES.items():
        for temp in SCREEN_GRID[2]:
            group = [entry for entry in screened if entry[1][5] == ibias and entry[1][4] == temp]
            if len(group) != len(SCREEN_GRID[0]) * len(SCREEN_GRID[1]) * len(SCREEN_GRID[3]) * len(SCREEN_GRID[4]):
                raise ValueError(f"the screen at {ibias * 1e6:.3g} uA and {temp} C holds {len(group)} candidates")
            for figure, pick, reason in rules:
                name, candidate, figures = pick(group, key=lambda entry: entry[2][figure])
                chosen.setdefault(name, (candidate, []))[1].append(f"{reason}: {figure} {figures[figure]:.4g}")
    return chosen


def screen_grid():
    return [(process, res, cap, vdd, temp, ibias) for ibias in IBIAS_ENDS
            for process, vdd, temp, res, cap in itertools.product(*SCREEN_GRID)]


def run_crossing(entry):
    name, (process, res, cap, vdd, temp, ibias), reasons = entry
    folder = circuit.standalone(f"crossing_{name}", process, res, cap, vdd, temp, ibias)
    lines = [f"== {name}: {process}, resistors {res}, capacitors {cap}, {vdd} V, {temp} C, IBIAS {ibias * 1e6:.3g} uA"]
    lines += [f"chosen: {reason}" for reason in reasons]
    for bench, post in BENCHES.items():
        try:
            lines.append(run_bench(bench, post, folder, ibias))
        except subprocess.TimeoutExpired:
            lines.append(f"{bench}: ngspice ran past its time")
        except circuit.SimulationError as error:
            lines.append(f"{bench} failed: {error}")
    try:
        with circuit.Session("calibration", calibration.deck_body()) as session:
            result = calibration.settle(session)
        calibration.soc_bias_noise(result)
        lines += [f"calibration.{key} = {value:.6g}" for key, value in calibration.figures(result).items()]
    except (circuit.SimulationError, calibration.loop.WalkError, ValueError) as error:
        lines.append(f"calibration failed: {error}")
    return "\n".join(lines)


def main(names):
    """Every crossing, the IBIAS ends chosen by the screen, or only the named crossings of the fixed table."""
    if unknown := [name for name in names if name not in CROSSINGS]:
        print(f"no crossing named {', '.join(unknown)}", file=sys.stderr)
        return 1
    runs = [(name, CROSSINGS[name], ["a crossing of the specification's ranges that no sign-off corner covers"])
            for name in names or CROSSINGS]
    with multiprocessing.Pool(PARALLEL, maxtasksperchild=1) as pool:
        if not names:
            screened = pool.map(screen_one, screen_grid())
            for name, _, figures in screened:
                text = figures if isinstance(figures, str) else ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
                print(f"screen {name}: {text}", flush=True)
            try:
                chosen = choose(screened)
            except ValueError as error:
                print(f"crossing screen failed: {error}", file=sys.stderr)
                return 1
            runs += [(name, candidate, reasons) for name, (candidate, reasons) in chosen.items()]
        for text in pool.imap(run_crossing, runs):
            print(text, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
