"""Runs ngspice on the macro for the command benches, one session per call."""

import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from model.crystal import F0

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"(?mi)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"could not find a valid modelname|no such vector|unable to open|source stepping failed")
# a printed value, or a .measure's result with the points that it was taken at or over
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan)((\s+(from|to|at|targ|trig)=\s*[-+0-9.eE]+)*)\s*$")

# IBIAS into the macro, A. Sign-off always runs at 1 uA; only standalone() moves it, for runs outside sign-off
IBIAS = 1e-6

# Charge tolerance of the transient benches with the squarer (.options chgtol). ngspice never holds the truncation error
# on a capacitor's charge tighter than CHGTOL, 10 fC by default, which is more than most of the squarer's and clock
# gate's nodes ever hold, so trap stepped over their 0.1 ns edges: the whole bench's envelope decayed at -190 1/s at
# ff_cold with the gate open (-76 and -31 1/s at 200 and 300 points a cycle, -21 1/s with the gate closed), and one
# calibration drive at tt read 19.8 and 22.3 uA of supply at its two levels with the gate closed, 22.1 and 21.6 uA with
# it open, and Rn 4% high. At 0.1 fC the whole deck of the CI run of 8fca086 at ff_cold read +1.1 1/s over 17 to 22 us
# (+6.5 1/s at 0.01 fC; at tt -23 and -19 1/s against -41 1/s at 10 fC), and the drive 20.3 and 20.1 uA, and 21.9 and
# 21.7 uA. The whole bench takes about 1.55 times the steps, a drive 1.6 times as long at tt and the same at ff_cold
CHGTOL = 1e-16


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that sign-off asked for, from its environment."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "seed": os.environ.get("SIGNOFF_SEED", ""),
                "folder": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"]}
    except KeyError as missing:
        raise SimulationError(f"run this through signoff: {missing} is not set") from None


def mismatch_sample(header):
    """Whether a model header (its text) turns the kit's mismatch on, as sign-off's header does for a mismatch sample,
    or off, as for a corner."""
    found = re.findall(r"(?mi)^[ \t]*\.param[ \t]+MC_MM_SWITCH[ \t]*=[ \t]*(\S+)[ \t]*$", header)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise SimulationError(f"the model header sets MC_MM_SWITCH {len(found)} times ({found}), not once to 0 or 1")
    return found[0] == "1"


def simulate(name, body, timeout=1500):
    """Write and run one deck in the run folder. Returns ngspice's output and the folder."""
    here = corner()
    folder = here["folder"]
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, body))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        line = FAILURE.search(log)
        raise SimulationError(f"{name}: ngspice failed ({line[0].strip() if line else 'exit ' + str(done.returncode)}), see {folder / name}.log")
    return log, folder


def values(log):
    """The 'name = number' lines that a deck printed, last one winning."""
    found = {}
    for line in log.split("\n"):
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def table(path):
    """Columns of a wrdata file: time (or frequency) first, then one column a vector."""
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is empty or holds non-numbers")
    return data[:, 0], data[:, 1::2]


def code_sources(code_param="code"):
    """Sources and drivers for CODE[4:0], set by a deck parameter."""
    lines = []
    for bit in range(5):
        level = f"floor({code_param}/{2 ** bit})-2*floor({code_param}/{2 ** (bit + 1)})"
        lines.append(f"Vcode{bit} csrc{bit} 0 {{vdd*({level})}}")
        lines.append(f"Xcode{bit} csrc{bit} code{bit} vdd 0 logic_driver")
    return "\n".join(lines)


MACRO = """
* supplies: the macro alone on VDD, bench logic on its own
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vdd ibias BIAS_CURRENT
Ven ensrc 0 {vdd}
Xen ensrc en vbench 0 logic_driver
CODES
Xana vdd 0 en ibias xin xout code4 code3 code2 code1 code0 en en det clk_out xo_analog
Cclk clk_out 0 50f
Xsync det vbench 0 sync_load
"""


def macro():
    """The macro with its supply, bias, enable, code lines and loads, as every command bench uses it."""
    return MACRO.replace("CODES", code_sources()).replace("BIAS_CURRENT", f"{IBIAS:.6g}")


def port_ac(session):
    """Small-signal Rn and load capacitance at f0 between XIN and XOUT, from the deck's port source Iport."""
    text = session.send("\n".join([
        f"ac lin 3 {F0 * 0.999} {F0 * 1.001}",
        "let z = v(xin) - v(xout)",
        "let rn_port = -real(z[1])",
        "let load_port = -1/(2*pi*real(frequency[1])*imag(z[1]))",
        'echo "rn_port = $&rn_port"', 'echo "load_port = $&load_port"']))
    found = values(text)
    if not all(math.isfinite(found.get(key, math.nan)) for key in ("rn_port", "load_port")):
        raise SimulationError("the AC run printed no Rn or load")
    return found["rn_port"], found["load_port"]


def deck_text(name, body):
    here = corner()
    return "\n".join([
        f"* {name} at {here['name']}",
        f".include {here['header']}",
        f".include {here['netlist']}",
        f".include {ROOT}/spice/xo_analog.spice",
        f".include {ROOT}/spice/xo_analog_wiring.spice",
        f".include {ROOT}/benches/drivers.spice",
        body, ".end", ""])


class Session:
    """One interactive ngspice session: the models load once, and each step is sent as commands."""

    def __init__(self, name, body, timeout=1500):
        self.folder = corner()["folder"]
        self.name, self.timeout, self.count = name, timeout, 0
        (self.folder / f"{name}.sp").write_text(deck_text(name, body))
        self.log = open(self.folder / f"{name}.log", "w")
        try:
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
        self.send("")

    def send(self, commands):
        """Run the commands and return what ngspice printed for them."""
        self.count += 1
        marker = f"end of step {self.count}"
        started = time.monotonic()
        self.process.stdin.write(commands + f'\necho "{marker}"\n')
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise SimulationError(f"{self.name}: ngspice stopped, see {self.folder / self.name}.log")
        self.log.write(f"* step {self.count} took {time.monotonic() - started:.1f} s\n")
        self.log.flush()
        text = "".join(lines)
        if FAILURE.search(text):
            raise SimulationError(f"{self.name}: ngspice failed ({FAILURE.search(text)[0].strip()}), see {self.folder / self.name}.log")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


DRAWN = ("xo_core", "gm_dac")


def kit_header(process, res, cap, vdd, temp):
    """The kit's model section for a process corner, with the passive corners swapped in as sign-off does."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    text = (kit / "sky130.lib.spice").read_text()
    section = re.search(rf"(?ms)^\.lib {process}[ \t]*$(.*?)^\.endl", text)
    if not section:
        raise SimulationError(f"the kit has no section {process}")
    lines = []
    for line in section[1].split("\n"):
        words = line.split()
        if line.startswith(".include"):
            lines.append(f".include {kit / words[1].strip(chr(34))}")
        elif line.startswith("."):
            lines.append(line)
    body = "\n".join(lines)
    if (res, cap) != ("nom", "nom"):
        body = body.replace("parameters_res_nom", f"parameters_res_{res}").replace("parameters_cap_nom", f"parameters_cap_{cap}")
        body = body.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return body + f"\n.option method=trap\n.temp {temp}\n.param vdd={vdd}\n"


def standalone(name, process="tt", res="nom", cap="nom", vdd=1.8, temp=27, ibias=1e-6):
    """Sign-off's environment for a run outside sign-off, at any crossing of the specification's ranges and IBIAS (A)."""
    global IBIAS
    if not 0.5e-6 <= ibias <= 2e-6:
        raise SimulationError(f"IBIAS of {ibias} A is outside the bench's 0.5 to 2 uA")
    IBIAS = ibias
    folder = ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit_header(process, res, cap, vdd, temp))
    # The drawn leaves as signoff extracts them, the rest as schematics
    cells = sorted((ROOT / "build/cells").glob("*.spice"))
    if len(cells) < 6:
        raise SimulationError("the leaves are not netlisted: run make cells")
    for drawn in DRAWN:
        extracted = ROOT / "build/extracted" / f"{drawn}.spice"
        if not extracted.is_file():
            raise SimulationError(f"{extracted} is missing: run signoff extract on the drawn leaves")
        cells = [extracted if path.stem == drawn else path for path in cells]
    (folder / "cells.spice").write_text("".join(path.read_text() for path in cells))
    # numdgt as signoff sets it, so that wrdata prints time to 1e-14 s at 100 us for the trap correction
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    os.environ.update(SIGNOFF_CORNER=name, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_DIR=str(folder),
                      SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SPICE_USERINIT_DIR=str(folder))
    return folder
