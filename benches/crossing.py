"""Block benches and the calibration at the crossings of the specification's ranges that no sign-off corner covers, run outside CI."""

import multiprocessing
import os
import re
import subprocess
import sys

from . import calibration, circuit

# name: process, resistors, capacitors, supply, temperature, IBIAS
CROSSINGS = {
    "ff_hot_low_supply_passives_high": ("ff", "high", "high", 1.62, 105, 1e-6),
    "ff_hot_resistors_high": ("ff", "high", "low", 1.98, 105, 1e-6),
    "ss_cold_high_supply_passives_low": ("ss", "low", "low", 1.98, -40, 1e-6),
    "ss_hot_margin_resistors_low": ("ss", "low", "high", 1.62, 105, 1e-6),
    # the ends of the IBIAS range: least margin, and the largest amplitude
    "ss_hot_ibias_low": ("ss", "high", "high", 1.62, 105, 0.8e-6),
    "ff_cold_ibias_high": ("ff", "low", "low", 1.98, -40, 1.2e-6),
}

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
    body = re.sub(r"(?mi)^\.include\s+(\S+)", lambda found: f".include {(source.parent / found[1]).resolve()}", body)
    body = body.replace("$ROOT", str(circuit.ROOT))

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


def run_crossing(name, benches=True):
    process, res, cap, vdd, temp, ibias = CROSSINGS[name]
    folder = circuit.standalone(f"crossing_{name}", process, res, cap, vdd, temp, ibias)
    lines = [f"== {name}: {process}, resistors {res}, capacitors {cap}, {vdd} V, {temp} C, IBIAS {ibias * 1e6:.3g} uA"]
    for bench, post in BENCHES.items() if benches else ():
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


def calibration_only(name):
    return run_crossing(name, benches=False)


def main(arguments):
    # --calibration leaves the block benches out
    names = [name for name in arguments if name != "--calibration"] or list(CROSSINGS)
    if unknown := [name for name in names if name not in CROSSINGS]:
        print(f"no crossing named {', '.join(unknown)}", file=sys.stderr)
        return 1
    task = calibration_only if "--calibration" in arguments else run_crossing
    with multiprocessing.Pool(min(len(names), PARALLEL), maxtasksperchild=1) as pool:
        for text in pool.map(task, names):
            print(text, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
