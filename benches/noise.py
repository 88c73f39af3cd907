"""Noise across the crystal's pins from ngspice's .noise, in the calibration's session at one code."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import leeson
from model.crystal import F0

from . import circuit

# Up to 1 GHz so that the gain device's flicker is gone at the top, where the floor is read
SWEEP = "dec 10 10 1e9"
PLOT = re.compile(r"(noise\d+)\s.*\(Noise Spectral Density Curves\)")


@dataclass
class PortNoise:
    """What .noise found at one code. The resistors' figures are their output densities at f0 (V/sqrt(Hz))."""

    current_density: float = math.nan  # A/sqrt(Hz) across the pins at f0
    flicker_corner: float = math.nan  # Hz
    gain_devices: list = field(default_factory=list)
    resistors: dict = field(default_factory=dict)


def core_instances(netlist):
    """The gain device's fingers and the poly resistors on XIN in xo_core, from the netlist that the run includes."""
    text = Path(netlist).read_text().lower().replace("\n+", " ")
    found = re.search(r"(?ms)^\.subckt\s+xo_core\s.*?^\.ends", text)
    if not found:
        raise circuit.SimulationError(f"{netlist} holds no xo_core")
    gain, resistors = [], []
    for line in found[0].split("\n"):
        words = line.split()
        if len(words) < 5 or not words[0].startswith("x"):
            continue
        model = words[5] if len(words) > 5 else ""
        if "fet" in model:
            drain, gate, source = words[1:4]
            if gate == "xin" and "xout" in (drain, source):
                gain.append(words[0])
        elif "res_high_po" in words[4] and "xin" in words[1:3]:
            resistors.append(words[0])
    if not gain or not resistors:
        raise circuit.SimulationError(f"no gain device or no poly resistor on XIN in xo_core of {netlist}")
    return gain, resistors


def run(session, sweep):
    """Run .noise from Iport to v(xin, xout) with every device's contribution, and return its density plot's vectors."""
    # Without the summary count ngspice keeps only the totals
    session.send(f"noise v(xin,xout) iport {sweep} 1")
    plots = PLOT.findall(session.send("setplot"))
    if not plots:
        raise circuit.SimulationError("the noise run left no spectral density plot")
    plot = max(plots, key=lambda name: int(name[5:]))
    listing = session.send(f"setplot {plot}\ndisplay")
    return [line.split(":")[0].strip() for line in listing.split("\n") if "-density" in line]


def pick(names, pattern):
    matching = [name for name in names if re.fullmatch(pattern, name)]
    if len(matching) != 1:
        raise circuit.SimulationError(f"expected one noise vector for {pattern}, found {matching}")
    return matching[0]


def read(session, name, vectors):
    """Write the vectors of the current plot to a file and read them back: frequency, then one column a vector."""
    path = session.folder / name
    session.send(f"wrdata {path.name} " + " ".join(vectors))
    return circuit.table(path)


def port_noise(session, code):
    """Noise current density across the pins at f0, the gain device's flicker corner, and the XIN poly resistors' noise."""
    session.send(f"alterparam code={code}\nreset")
    gain, resistors = core_instances(circuit.corner()["netlist"])
    result = PortNoise(gain_devices=gain)

    # Density at f0, and the resistors' own contribution to it
    names = run(session, f"lin 1 {F0} {F0}")
    patterns = {instance: rf"onoise[._]r\.xana\.xcore\.{re.escape(instance)}\.(\w+\.)*rbody" for instance in resistors}
    vectors = ["inoise_spectrum"] + [pick(names, pattern) for pattern in patterns.values()]
    _, columns = read(session, f"noise_f0_{code}.txt", vectors)
    result.current_density = float(columns[0, 0])
    result.resistors = dict(zip(resistors, columns[0, 1:].tolist()))
    silent = [instance for instance, value in result.resistors.items() if not value > 0]
    if silent:
        raise circuit.SimulationError(f"the poly resistors {silent} in xo_core make no noise at code {code}")
    if not result.current_density > 0:
        raise circuit.SimulationError(f"no noise current across the pins at code {code}")

    # The corner is the gain device's own. The pins' total at low frequency follows the bias network's
    # impedance rather than the device that modulates the phase. Flicker over thermal, summed over the
    # fingers, cancels the transfer to the output.
    names = run(session, SWEEP)
    flicker, thermal = [], []
    for instance in gain:
        device = rf"onoise[._]m\.xana\.xcore\.{re.escape(instance)}\.\w+"
        flicker.append(pick(names, device + r"[._]1overf"))
        thermal.append(pick(names, device + r"[._]id"))
    frequency, columns = read(session, f"noise_sweep_{code}.txt", flicker + thermal)
    flicker_power = np.sum(columns[:, :len(gain)] ** 2, axis=1)
    thermal_power = np.sum(columns[:, len(gain):] ** 2, axis=1)
    if not np.all(thermal_power > 0):
        raise circuit.SimulationError(f"the gain device shows no thermal noise at code {code}")
    result.flicker_corner = leeson.flicker_corner(frequency, 1 + flicker_power / thermal_power)
    return result
