"""Noise across the crystal's pins from ngspice's .noise, in the calibration's session at one code."""

import math
import re
import sys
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
    _, columns = read(session, f"{session.name}_noise_f0_{code}.txt", vectors)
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
    frequency, columns = read(session, f"{session.name}_noise_sweep_{code}.txt", flicker + thermal)
    flicker_power = np.sum(columns[:, :len(gain)] ** 2, axis=1)
    thermal_power = np.sum(columns[:, len(gain):] ** 2, axis=1)
    if not np.all(thermal_power > 0):
        raise circuit.SimulationError(f"the gain device shows no thermal noise at code {code}")
    result.flicker_corner = leeson.flicker_corner(frequency, 1 + flicker_power / thermal_power)
    return result


# Gain current: a 0 V probe in series with the DAC's output, read as a voltage through a 1 V/A CCVS
PROBED = "xo_analog_probed"
PROBE_NODE = "xana.hprobe"
REPLICA = """
* The gain device alone at the macro's operating point, for its own flicker
Vrep_gate rep_gate 0 0
Vrep_drain rep_drain 0 0
Xrep rep_drain rep_gate 0 gain_replica
Hrep rep_current 0 Vrep_drain 1
"""


@dataclass
class GainNoise:
    """The gain current's noise at one offset: what the DAC delivers to the gain device and where it comes from."""

    current: float = math.nan  # A
    relative: float = math.nan  # S_I / I^2 per Hz
    flicker_share: float = math.nan  # of S_I
    shares: dict = field(default_factory=dict)  # of S_I, by source
    closed_loop_flicker: float = math.nan  # the gain device's own flicker in the gain current, A/sqrt(Hz)
    own_flicker: float = math.nan  # the gain device's drain current flicker alone at its operating point, A/sqrt(Hz)
    ibias: float = math.nan  # A
    ibias_transfer: float = math.nan  # relative: (dI / I) / (dIbias / Ibias)


def probed(analog):
    """xo_analog as the calibration simulates it: the same circuit with a probe between the DAC and XOUT."""
    text, count = re.subn(r"(?m)^(Xdac\s.*)\sXOUT(\s+gm_dac\s*)$",
                          r"\1 DAC_OUT\2\nVdac_probe DAC_OUT XOUT 0\nHprobe HPROBE VSS Vdac_probe 1", analog)
    text, named = re.subn(r"(?mi)^\.subckt\s+xo_analog\s", f".subckt {PROBED} ", text)
    if count != 1 or named != 1:
        raise circuit.SimulationError("xo_analog has no single DAC output on XOUT to probe")
    return text


def subckt_devices(netlist, name):
    """(instance, nodes, model) of each device line of one subcircuit in a netlist."""
    text = Path(netlist).read_text().replace("\n+", " ")
    found = re.search(rf"(?msi)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not found:
        raise circuit.SimulationError(f"{netlist} holds no {name}")
    devices = []
    for line in found[0].split("\n")[1:]:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and "fet" in words[5]:
            devices.append((words[0].lower(), [word.lower() for word in words[1:5]], words[5], words[6:]))
    return devices


def gain_replica(netlist):
    """A subcircuit of the gain device's fingers alone, drain, gate and source pinned out."""
    lines = [".subckt gain_replica d g s"]
    for instance, (drain, gate, source, body), model, rest in subckt_devices(netlist, "xo_core"):
        if gate == "xin" and "xout" in (drain, source):
            pins = {"xout": "d", "xin": "g", "vss": "s"}
            lines.append(" ".join([instance, pins[drain], "g", pins[source], "s", model, *rest]))
    if len(lines) == 1:
        raise circuit.SimulationError(f"no gain device in xo_core of {netlist}")
    return "\n".join(lines + [".ends"])


def roles(netlist):
    """The part of the bias chain that each device of gm_dac and xo_core belongs to, by block and instance: the DAC's
    reference diode, its units and its switches, and the gain device's fingers."""
    found = {}
    for instance, (drain, gate, _, _), _, _ in subckt_devices(netlist, "gm_dac"):
        if gate == "iref":
            found["xdac", instance] = "dac_reference" if drain == "iref" else "dac_units"
        else:
            found["xdac", instance] = "dac_switches"
    for instance, (drain, gate, source, _), _, _ in subckt_devices(netlist, "xo_core"):
        if gate == "xin" and "xout" in (drain, source):
            found["xcore", instance] = "gain_device"
    return found


def raw_point(path):
    """Every vector of a one-point ASCII raw file, by name."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    if "\nVariables:" not in text or "\nValues:" not in text:
        raise circuit.SimulationError(f"{path} is not an ASCII raw file")
    head, values = text.split("\nValues:")
    names = [line.split()[1] for line in head.split("\nVariables:")[1].split("\n") if len(line.split()) >= 2]
    numbers = [float(word) for word in values.split()[1:]]
    if len(numbers) != len(names) or not all(math.isfinite(number) for number in numbers):
        raise circuit.SimulationError(f"{path} holds {len(numbers)} finite values for {len(names)} vectors")
    return dict(zip(names, numbers))


def source_role(name, parts):
    """Which part of the bias chain a noise generator's vector belongs to, from its instance path."""
    path = name.replace("onoise_r.", "onoise.r.").split(".")
    if len(path) >= 3 and path[2].startswith("xmsoc_"):
        return "ibias_source"
    if len(path) < 5 or path[2] != "xana":
        return "other"
    block, instance = path[3], path[4]
    if block == "xbias":
        return "bias_gen"
    if block == "xdac":
        return parts.get((block, instance), "dac_switches")
    if block == "xcore":
        return parts.get((block, instance), "core")
    return "other"


def contributions(table, parts):
    """Output noise power (per Hz) by part, and the flicker part of each, from one noise point's vectors.
    A device's total is the vector that its generators' names extend."""
    names = [name for name in table if name.startswith(("onoise.", "onoise_"))]
    leaves = [name for name in names if name != "onoise_spectrum"
              and not any(other.startswith((name + ".", name + "_")) for other in names)]
    power, flicker = {}, {}
    for name in leaves:
        role = source_role(name, parts)
        power[role] = power.get(role, 0.0) + table[name] ** 2
        if name.endswith("1overf"):
            flicker[role] = flicker.get(role, 0.0) + table[name] ** 2
    total = table.get("onoise_spectrum", math.nan) ** 2
    if not total > 0 or abs(sum(power.values()) / total - 1) > 1e-3:
        raise circuit.SimulationError(f"the noise generators add up to {sum(power.values()):.4g} against a total of {total:.4g}")
    return power, flicker, total


def point(session, output, offset, name):
    """One .noise point at an offset with every generator, written out and read back."""
    session.send(f"noise v({output}) iport lin 1 {offset} {offset} 1")
    plots = PLOT.findall(session.send("setplot"))
    if not plots:
        raise circuit.SimulationError("the noise run left no spectral density plot")
    plot = max(plots, key=lambda found: int(found[5:]))
    session.send(f"setplot {plot}\nset filetype=ascii\nwrite {name}.raw")
    return raw_point(session.folder / f"{name}.raw")


def gain_current(session, code, offset):
    """The gain current's noise at an offset, at one code, with its sources, the gain device's own flicker in the
    closed circuit and alone, and how IBIAS's relative noise reaches it."""
    parts = roles(circuit.corner()["netlist"])
    found = circuit.values(session.send("\n".join([
        f"alterparam code={code}", "reset", "op",
        f"let gain_current = v({PROBE_NODE})", "let gate = v(xin)", "let drain = v(xout)",
        'echo "gain_current = $&gain_current"', 'echo "gate = $&gate"', 'echo "drain = $&drain"'])))
    if not 0 < found.get("gain_current", math.nan) < 1e-3:
        raise circuit.SimulationError(f"the DAC delivers {found.get('gain_current')} A at code {code}")
    result = GainNoise(current=found["gain_current"])

    # closed circuit
    power, flicker, total = contributions(point(session, PROBE_NODE, offset, f"{session.name}_gain_noise_{code}"), parts)
    result.relative = total / result.current ** 2
    result.flicker_share = sum(flicker.values()) / total
    result.shares = {role: value / total for role, value in power.items()}
    result.closed_loop_flicker = math.sqrt(flicker.get("gain_device", 0.0))

    # the gain device alone, pinned at the same gate and drain voltages
    replica = circuit.values(session.send("\n".join([
        f"alter vrep_gate dc = {found['gate']}", f"alter vrep_drain dc = {found['drain']}", "op",
        "let replica = -i(vrep_drain)", 'echo "replica = $&replica"'])))
    if abs(replica.get("replica", math.nan) / result.current - 1) > 0.05:
        raise circuit.SimulationError(f"the gain device alone draws {replica.get('replica')} A against {result.current} A in the macro")
    alone = point(session, "rep_current", offset, f"{session.name}_gain_alone_{code}")
    result.own_flicker = math.sqrt(sum(value ** 2 for name, value in alone.items() if name.endswith("1overf") and ".xrep." in name))
    if not result.own_flicker > 0:
        raise circuit.SimulationError("the gain device alone shows no flicker")

    # IBIAS's relative noise into the gain current
    transfer = circuit.values(session.send("\n".join([
        "alter iport acmag = 0", "alter ibias acmag = 1", f"ac lin 1 {offset} {offset}",
        f"let transfer = mag(v({PROBE_NODE}))", "let ibias = @ibias[dc]",
        'echo "transfer = $&transfer"', 'echo "ibias = $&ibias"',
        "alter iport acmag = 1", "alter ibias acmag = 0"])))
    result.ibias = transfer.get("ibias", math.nan)
    result.ibias_transfer = transfer.get("transfer", math.nan) * result.ibias / result.current
    if not result.ibias_transfer > 0:
        raise circuit.SimulationError("no transfer from IBIAS to the gain current")
    return result


if __name__ == "__main__":
    # the probed top as a file, for the plain decks: python3 -m benches.noise spice/xo_analog.spice OUT
    Path(sys.argv[2]).write_text(probed(Path(sys.argv[1]).read_text()))
