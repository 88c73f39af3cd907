"""Block benches and the calibration at the crossings of the specification's ranges that no sign-off corner covers, run outside CI."""

import multiprocessing
import os
import re
import subprocess
import sys

from . import calibration, circuit

# name: process, resistors, capacitors, supply, temperature
CROSSINGS = {
    "ff_hot_low_supply_passives_high": ("ff", "high", "high", 1.62, 105),
    "ff_hot_resistors_high": ("ff", "high", "low", 1.98, 105),
    "ss_cold_high_supply_passives_low": ("ss", "low", "low", 1.98, -40),
    "ss_hot_margin_resistors_low": ("ss", "low", "high", 1.62, 105),
}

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


def deck_copy(name, folder):
    """The bench deck with the crossing's models and cells, and its own includes made absolute."""
    source = circuit.ROOT / "benches" / f"{name}.sp"
    title, body = source.read_text().split("\n", 1)
    body = re.sub(r"(?mi)^\.include\s+(\S+)", lambda found: f".include {(source.parent / found[1]).resolve()}", body)
    body = body.replace("$ROOT", str(circuit.ROOT))
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}", body]))
    return deck


def run_bench(name, post, folder):
    deck = deck_copy(name, folder)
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


def run_crossing(name):
    process, res, cap, vdd, temp = CROSSINGS[name]
    folder = circuit.standalone(f"crossing_{name}", process, res, cap, vdd, temp)
    lines = [f"== {name}: {process}, resistors {res}, capacitors {cap}, {vdd} V, {temp} C"]
    for bench, post in BENCHES.items():
        try:
            lines.append(run_bench(bench, post, folder))
        except subprocess.TimeoutExpired:
            lines.append(f"{bench}: ngspice ran past its time")
    try:
        with circuit.Session("calibration", calibration.deck_body()) as session:
            result = calibration.settle(session)
        lines += [f"calibration.{key} = {value:.6g}" for key, value in calibration.figures(result).items()]
    except (circuit.SimulationError, calibration.loop.WalkError, ValueError) as error:
        lines.append(f"calibration failed: {error}")
    return "\n".join(lines)


def main(names):
    names = names or list(CROSSINGS)
    with multiprocessing.Pool(len(names), maxtasksperchild=1) as pool:
        for text in pool.map(run_crossing, names):
            print(text, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
