"""Calibration bench: Rn of every code, Rn against amplitude, the detector's levels, and the code that the FSM settles on."""

import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import crystal, envelope, leeson, loop
from model.detector import Detector

from . import circuit, measure, noise


# the walk's parameters as the RTL has them
PARAMETERS = loop.rtl_parameters()
FLOOR_CODE = PARAMETERS["FLOOR_CODE"]
BLANK_CYCLES = PARAMETERS["BLANK_CYCLES"]
DWELL_CYCLES = PARAMETERS["DWELL_CYCLES"]
START_CODE = PARAMETERS["START_CODE"]
TOP_CODE = 31
F0 = crystal.F0
PERIOD = 1 / F0

# The drives carry no crystal, so a looser tolerance than the crystal benches' is enough
STEP = PERIOD / 30
DRIVE_OPTIONS = "option reltol=1e-3"

# Ramp of the code-31 drive, in A of peak current: XIN goes from about 0.25 to 2 Vpp, past code 31's own amplitude
RAMP_LOW = 60e-6
RAMP_HIGH = 480e-6
RAMP_SETTLE = 10e-6
RAMP_TIME = 60e-6
RAMP_TOP = 3e-6
WINDOW_CYCLES = 12

# The way down serves only the release level, which lies near its bottom (100 uA at tt). It drops in RAMP_DROP to the
# knee and only then falls at the way up's slope. A release less than RELEASE_LEAD after the knee was not read on that
# slope, so the ramp is run again with the whole way down slow.
RAMP_KNEE = 240e-6
RAMP_DROP = 1e-6
RELEASE_LEAD = 12e-6

# Check drives around the crossing: two levels a code, each settled before it is read
LEVEL_TIME = 10e-6
LEVEL_READ = 3e-6
LEVEL_SWITCH = 2e-6 + LEVEL_TIME
LEVELS = (0.93, 1.07)

# Start-up: 10 uV at XIN from the enable edge on, the bias measured from an enable step at code 31
START_VPP = 20e-6
SMALL_VPP = 0.01
ENABLE_AT = 2e-6
ENABLE_TIME = 40e-6
ENABLE_STEP = 10e-9
# the end of the enable run, where boost's quiet supply current is read
QUIET_WINDOW = 10e-6
CLK_AON = 1e-6
SYNC_CYCLES = 2
TRIP_SAMPLES = 4

# Detector delays: XIN stepped 15% past the trip and the release levels
OVERDRIVE = 0.15

# Phase noise: Leeson's estimate at this offset, and IBIAS's relative step each way for df/d(ln I)
NOISE_OFFSET = 1e3
IBIAS_STEP = 0.02

# Walk of the RTL on the model: boost for at most 20 ms, then every dwell, and one dwell in HOLD. A cold wake from
# power-up, then a warm wake from the code that it left retained
BOOST_LIMIT_CYCLES = 20000
WALK_ROUNDS = 6
WAKES = ({"kind": "cold"}, {"kind": "warm"})

# XIN's trough where a pad's ESD diode to VSS starts to conduct, for the highest start code that the corner allows
PAD_DIODE_KNEE = -0.3
# the top of the IBIAS range that the datasheet states, for the start code's limit there
IBIAS_MAX = 1.2e-6

BODY = """
.param code=31
.param f0={f0}
.param ramp_low={ramp_low}
.param ramp_high={ramp_high}
.param ramp_knee={ramp_high}
.param knee_time={knee_time}
.param ramp_end={t4}
.param drive=0
.param level1=0
.param level2=0
.param enstep=0
.param sqen=1
.param ready=0
{macro}

* Small-signal port and large-signal drive, both from XOUT into XIN with the crystal removed
Iport xout xin dc 0 ac 1
Bramp xout xin I = {{drive}} * pwl(time, 0, 0, 2u, {{ramp_low}}, {t1}, {{ramp_low}}, {t2}, {{ramp_high}}, {t3}, {{ramp_high}}, {{knee_time}}, {{ramp_knee}}, {{ramp_end}}, {{ramp_low}}, 1, {{ramp_low}}) * sin(2*pi*{{f0}}*time)
Blevel xout xin I = (1-{{drive}}) * pwl(time, 0, 0, 2u, {{level1}}, {l1}, {{level1}}, {l1b}, {{level2}}, {l2}, {{level2}}, {l2b}, {{level1}}, 1, {{level1}}) * sin(2*pi*{{f0}}*time)
* Truncation error held on every node's charge down to circuit.CHGTOL, as in the whole bench
.options method=trap chgtol={chgtol}
"""


@dataclass
class Settling:
    """What the calibration found at one corner or sample."""

    r1: float = crystal.R1
    rn_ac: dict = field(default_factory=dict)
    load: dict = field(default_factory=dict)
    gain_current: dict = field(default_factory=dict)
    headroom: float = math.nan
    threshold: dict = field(default_factory=dict)
    supply: dict = field(default_factory=dict)
    xin_trough: tuple = ()
    drive: dict = field(default_factory=dict)
    trip: float = math.nan
    release: float = math.nan
    trough: float = math.nan
    loss: float = math.nan
    volts_per_amp: float = math.nan
    pin_ratio: float = math.nan
    bias_settle: float = math.nan
    rise_delay: float = math.nan
    fall_delay: float = math.nan
    direct: dict = field(default_factory=dict)
    scaled: dict = field(default_factory=dict)
    walk: dict = field(default_factory=dict)
    trace: object = None
    core: object = None
    noise: object = None
    gain_noise: object = None
    ibias_points: list = field(default_factory=list)
    soc_noise: object = None
    soc_gain_noise: object = None
    ready_estimate: float = math.nan
    quiet: dict = field(default_factory=dict)
    drive_points: dict = field(default_factory=dict)
    warm: dict = field(default_factory=dict)
    gate_share: float = math.nan

    @property
    def settled_code(self):
        return self.walk["hold_code"]

    @property
    def settled_amplitude(self):
        return self.direct[self.settled_code]


def ramp_profile(knee):
    """Times (s) and peak currents (A) of the code-31 ramp with its way down slow from the knee (A) on."""
    top = RAMP_SETTLE + RAMP_TIME
    slope = (RAMP_HIGH - RAMP_LOW) / RAMP_TIME
    knee_time = top + RAMP_TOP + RAMP_DROP
    return ([0, 2e-6, RAMP_SETTLE, top, top + RAMP_TOP, knee_time, knee_time + (knee - RAMP_LOW) / slope],
            [0, RAMP_LOW, RAMP_LOW, RAMP_HIGH, RAMP_HIGH, knee, RAMP_LOW])


# An SoC's bias output for the noise runs: the quiet bench's 1:1 PMOS mirror on a supply of its own, fed by the
# bench's IBIAS. The reference keeps the name Ibias, so that the IBIAS transfer run drives the mirror's input.
SOC_BIAS = """
* IBIAS from an SoC-like mirror
Vsoc vsoc 0 {{vdd}}
Ibias psoc 0 {current}
XMsoc_ref psoc psoc vsoc vsoc sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMsoc_out ibias psoc vsoc vsoc sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Cibias ibias 0 2p
"""


def soc_biased(deck, current):
    """A deck with its ideal IBIAS source replaced by the SoC-like mirror at the same current (A).

    The mirror goes at the end, because mismatch is drawn in the netlist's order: every device before it then draws
    what it drew in the deck with the ideal source.
    """
    ideal = f"Ibias vdd ibias {current:.6g}\n"
    if deck.count(ideal) != 1:
        raise circuit.SimulationError("the macro's IBIAS source is not where the calibration expects it")
    return deck.replace(ideal, "") + SOC_BIAS.format(current=f"{current:.6g}")


def deck_body(soc_bias=False):
    times, _ = ramp_profile(RAMP_HIGH)
    t1, t2, t3, knee_time, t4 = times[2:]
    l1, l2 = LEVEL_SWITCH, LEVEL_SWITCH + 1e-6 + LEVEL_TIME
    # EN steps up at ENABLE_AT when enstep is 1, and stays high otherwise
    enable = f"Ven ensrc 0 pwl(0 {{vdd*(1-enstep)}} {ENABLE_AT} {{vdd*(1-enstep)}} {ENABLE_AT + 20e-9} {{vdd}})"
    # The squarer's enable and READY from sources of their own: the supply with the squarer off, as in boost, and
    # CLK_OUT's gate closed in every drive but the one that reads its share of the current. Trap at T/30 steps over
    # the gate's and the output driver's 0.1 ns edges at ff_cold, and with the gate open the drives took five times
    # longer there; XIN's amplitude moved by 0.1% at that step and by nothing at a 50 ps step.
    squarer = ("Vsq sqsrc 0 {vdd*sqen}\nXsq sqsrc sq_en vbench 0 logic_driver\n"
               "Vready readysrc 0 {vdd*ready}\nXready readysrc ready vbench 0 logic_driver")
    macro = circuit.macro()
    if "Ven ensrc 0 {vdd}" not in macro or " xo_analog\n" not in macro or macro.count(" code0 en en det ") != 1:
        raise circuit.SimulationError("the macro's enable source or instance is not where the calibration expects it")
    macro = macro.replace("Ven ensrc 0 {vdd}", enable + "\n" + squarer).replace(" xo_analog\n", f" {noise.PROBED}\n")
    macro = macro.replace(" code0 en en det ", " code0 sq_en ready det ")

    # the gain current's probe, and the gain device alone for its own flicker
    analog = (circuit.ROOT / "spice/xo_analog.spice").read_text()
    extra = "\n".join([noise.probed(analog), noise.gain_replica(circuit.corner()["netlist"]), noise.REPLICA])
    body = BODY.format(f0=F0, chgtol=circuit.CHGTOL, ramp_low=RAMP_LOW, ramp_high=RAMP_HIGH, macro=macro,
                       t1=t1, t2=t2, t3=t3, knee_time=knee_time, t4=t4, l1=l1, l1b=l1 + 1e-6, l2=l2, l2b=l2 + 1e-6) + extra
    return soc_biased(body, circuit.IBIAS) if soc_bias else body


def ac_sweep(session, result):
    """Small-signal Rn and load capacitance of every code, at f0, and the DAC's headroom at rest at code 31."""
    for code in range(31, 0, -1):
        found = circuit.values(session.send("\n".join([
            f"alterparam code={code}", "reset", "op",
            "let headroom = v(vdd) - v(xout)",
            "let threshold = v(xana.vth)", "let supply = -i(vdd)", f"let gain = v({noise.PROBE_NODE})",
            'echo "headroom = $&headroom"', 'echo "threshold = $&threshold"', 'echo "supply = $&supply"',
            'echo "gain = $&gain"'])))
        if not 0 < found.get("headroom", math.nan) < circuit.corner()["vdd"]:
            raise circuit.SimulationError(f"the operating point at code {code} puts XOUT at {found.get('headroom')} V below VDD")
        if not math.isfinite(found.get("threshold", math.nan)):
            raise circuit.SimulationError(f"the operating point at code {code} printed no detector threshold")
        if not 0 < found.get("supply", math.nan) < 1e-3:
            raise circuit.SimulationError(f"the operating point at code {code} draws {found.get('supply')} A from VDD")
        if not 0 < found.get("gain", math.nan) < 1e-3:
            raise circuit.SimulationError(f"the DAC delivers {found.get('gain')} A at code {code}")
        result.gain_current[code] = found["gain"]
        result.threshold[code] = found["threshold"]
        result.supply[code] = found["supply"]
        result.rn_ac[code], result.load[code] = circuit.port_ac(session)
        if code == 31:
            result.headroom = found["headroom"]


def windows(time, xin, xout, current, start, stop):
    """XIN amplitude (V peak-to-peak), Rn, XOUT's trough, XIN over the pins' voltage and XIN's trough over
    consecutive windows of whole cycles."""
    span = WINDOW_CYCLES * PERIOD
    rows = []
    for begin in np.arange(start, stop - span, span):
        rn, port = measure.rn_from_drive(time, xin - xout, current, F0, begin, begin + span)
        amplitude, _ = measure.fundamental(time, xin, F0, begin, begin + span)
        inside = (time >= begin) & (time < begin + span)
        rows.append((begin + span / 2, 2 * amplitude, rn, xout[inside].min(), amplitude / port, xin[inside].min()))
    return np.array(rows)


def ramp(session, result):
    """Code 31 driven by a slow up and down ramp of current: Rn(A), and XIN at DET's edges. The squarer is off, as in
    boost, where code 31 grows to the trip: it is enabled only at DET's first sample."""
    for knee in (RAMP_KNEE, RAMP_HIGH):
        times, currents = ramp_profile(knee)
        session.send("\n".join([
            "alterparam code=31", "alterparam drive=1", "alterparam sqen=0", f"alterparam ramp_knee={knee}",
            f"alterparam knee_time={times[5]}", f"alterparam ramp_end={times[6]}", "reset",
            "save v(xin) v(xout) v(det)", DRIVE_OPTIONS,
            f"tran {STEP} {times[6]} 0 {STEP}",
            "wrdata ramp.txt v(xin) v(xout) v(det)"]))
        time, columns = circuit.table(session.folder / "ramp.txt")
        xin, xout, det = columns.T
        envelope = np.interp(time, times, currents)
        current = envelope * np.sin(2 * np.pi * F0 * time)
        rows = windows(time, xin, xout, current, RAMP_SETTLE - 6e-6, times[6])

        # DET edges after the bias settled at the low end of the ramp
        top = times[4]
        high = det > 0.5 * circuit.corner()["vdd"]
        edges = np.flatnonzero(np.diff(high.astype(int)))
        edges = edges[time[edges] > RAMP_SETTLE]
        ups = [index for index in edges if high[index + 1] and time[index] < top]
        downs = [index for index in edges if not high[index + 1] and time[index] > times[3]]
        if not ups:
            raise circuit.SimulationError(f"DET never rose on the ramp up to {rows[:, 1].max():.3f} Vpp at code 31")
        if not downs:
            raise circuit.SimulationError(f"DET never fell on the ramp down to {rows[-1, 1]:.3f} Vpp at code 31")
        if time[downs[0]] >= times[5] + RELEASE_LEAD:
            break
    session.send("alterparam sqen=1")

    rising = rows[rows[:, 0] < top - RAMP_TOP / 2]
    result.drive[31] = (rising[:, 1], rising[:, 2])
    result.xin_trough = (rising[:, 1], rising[:, 5])
    result.volts_per_amp = float(np.median(rising[:, 1] / np.interp(rising[:, 0], time, envelope)))
    result.pin_ratio = float(np.median(rising[:, 4]))
    result.trip = float(np.interp(time[ups[0]], rows[:, 0], rows[:, 1]))
    result.release = float(np.interp(time[downs[-1]], rows[:, 0], rows[:, 1]))
    result.trough = float(rows[np.argmin(abs(rows[:, 0] - time[ups[0]])), 3])


def device_rn(result, code, amplitudes):
    """Code 31's Rn(A) scaled to another code. The device part scales with the code's small-signal Rn, the loss does not.
    Above the ramp's top it follows the last segment, as the model does."""
    amplitude31, rn31 = result.drive[31]
    gain = (result.rn_ac[code] + result.loss) / (result.rn_ac[31] + result.loss)
    return envelope.interp_loglog(*sort(amplitude31, rn31 + result.loss), amplitudes, extrapolate=True) * gain


def positive_run(values):
    """How many values lead the table before the first one that is no longer positive."""
    spent = np.flatnonzero(np.asarray(values) <= 0)
    return int(spent[0]) if spent.size else len(values)


def sort(amplitudes, values):
    order = np.argsort(amplitudes)
    amplitudes, values = np.asarray(amplitudes)[order], np.asarray(values)[order]
    keep = np.concatenate([[True], np.diff(amplitudes) > 0])
    return amplitudes[keep], values[keep]


LOSS_CODES = range(1, 17)


def loss_estimate(result):
    """The non-compressing loss on the pins: minus Rn at code 0, where the device carries no current, from a quadratic
    in code fitted to the small-signal Rn of codes 1 to 16. The quadratic takes in the bend as the device leaves weak
    inversion at the fast corners and with IBIAS high, where a straight line through codes 4 to 16 read a third of the
    loss or less."""
    codes = np.array(LOSS_CODES)
    missing = [code for code in codes if code not in result.rn_ac]
    if missing:
        raise ValueError(f"no small-signal Rn at codes {missing}")
    values = np.array([result.rn_ac[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("the small-signal Rn holds non-numbers")
    intercept = float(np.polyfit(codes, values, 2)[-1])
    if intercept > 0:
        raise ValueError(f"Rn extrapolates to {intercept:.4g} ohm at code 0, where the device carries no current")
    return -intercept


def two_levels(session, code, currents, name, nodes, back=False):
    """One code driven at one peak current (A) and then another, each held LEVEL_TIME, and with back set the first
    again: the time and the nodes."""
    vectors = " ".join(node if "(" in node else f"v({node})" for node in nodes)
    steps = 2 if back else 1
    session.send("\n".join([
        f"alterparam code={code}", "alterparam drive=0",
        f"alterparam level1={currents[0]}", f"alterparam level2={currents[1]}", "reset",
        f"save {vectors}", DRIVE_OPTIONS,
        f"tran {STEP} {LEVEL_SWITCH + steps * (1e-6 + LEVEL_TIME)} 0 {STEP}",
        f"wrdata {name}.txt {vectors}"]))
    time, columns = circuit.table(session.folder / f"{name}.txt")
    return time, columns.T


def level_drive(session, code, target, volts_per_amp):
    """Two drive levels around a guessed crossing at one code: [(XIN Vpp, Rn), ...], and at each level XIN's Vpp, the
    supply current with the squarer running and XIN's trough: [(Vpp, A, V), ...]."""
    currents = [level * target / volts_per_amp for level in LEVELS]
    time, (xin, xout, supply) = two_levels(session, code, currents, f"level{code}", ("xin", "xout", "i(vdd)"))
    switch = LEVEL_SWITCH
    envelope = np.interp(time, [0, 2e-6, switch, switch + 1e-6, 1], [0, currents[0], currents[0], currents[1], currents[1]])
    current = envelope * np.sin(2 * np.pi * F0 * time)
    points, levels = [], []
    for end in (switch, switch + 1e-6 + LEVEL_TIME):
        start = end - LEVEL_READ
        rn, _ = measure.rn_from_drive(time, xin - xout, current, F0, start, end)
        amplitude, _ = measure.fundamental(time, xin, F0, start, end)
        points.append((2 * amplitude, rn))
        inside = (time >= start) & (time < end)
        drawn = -np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        levels.append((2 * amplitude, drawn, float(xin[inside].min())))
    return points, levels


def direct_crossing(points, target):
    """The amplitude where driven points cross the loss target, and whether they bracket it. Where they do not, a next guess."""
    points = sorted(points)
    if len(points) < 2 or not np.all(np.isfinite(points)):
        raise ValueError(f"need two finite drive points, got {points}")
    amplitudes = np.array([point[0] for point in points])
    rn = np.array([point[1] for point in points])
    for index in range(len(points) - 1):
        if rn[index] >= target > rn[index + 1]:
            if rn[index + 1] > 0:
                return envelope.crossing(amplitudes[index:index + 2], rn[index:index + 2], target), True
            fraction = (rn[index] - target) / (rn[index] - rn[index + 1])
            return float(np.exp(np.log(amplitudes[index]) + fraction * np.log(amplitudes[index + 1] / amplitudes[index]))), True
    # Extrapolate Rn linearly in ln A from the two points nearest the target, within a factor of 1.5
    nearest = np.argsort(abs(rn - target))[:2]
    (first, second) = sorted(nearest)
    guess = None
    if rn[second] != rn[first] and amplitudes[second] != amplitudes[first]:
        slope = (rn[second] - rn[first]) / np.log(amplitudes[second] / amplitudes[first])
        if slope < 0:
            guess = float(amplitudes[first] * np.exp((target - rn[first]) / slope))
    low, high = amplitudes.min() / 1.5, amplitudes.max() * 1.5
    if guess is None or not np.isfinite(guess):
        guess = low if rn.max() < target else high
    return float(np.clip(guess, low, high)), False


def drive_code(session, result, code, guess, rounds=4):
    """Drive a code at levels around its crossing until two of them bracket the corner's Re. Returns the crossing and the points."""
    points, levels = [], []
    target = crystal.effective_loss(result.load[code], result.r1)
    for _ in range(rounds):
        found, measured = level_drive(session, code, guess, result.volts_per_amp)
        points += found
        levels += measured
        guess, bracketed = direct_crossing(points, target)
        if bracketed:
            result.drive_points[code] = levels
            return guess, points
    raise circuit.SimulationError(f"the drives at code {code} never bracketed Re = {target:.4g} ohm: {points}")


def ready_estimate(result):
    """Enable to READY from 10 uV at XIN in closed form, integrating the envelope over code 31's Rn(A) up to the trip
    level: a check on the walk.

    The crystal grows from the bias's settling on, while the FSM blanks DET, so the later of the two starts the
    synchroniser and the four samples that raise READY.
    """
    amplitudes, rn = sort(np.concatenate([[SMALL_VPP], result.drive[31][0]]), np.concatenate([[result.rn_ac[31]], result.drive[31][1]]))
    # up to where the net Rn falls through zero, far above the trip level
    end = positive_run(rn)
    amplitudes, rn = amplitudes[:end], rn[:end]
    growth = envelope.time_to_reach(amplitudes, rn, result.load[31], START_VPP, result.trip)
    blanking = (SYNC_CYCLES + BLANK_CYCLES) * CLK_AON
    return max(result.bias_settle + growth, blanking) + (SYNC_CYCLES + TRIP_SAMPLES) * CLK_AON


def bias_settle(session, result):
    """Enable to the bias within 2% at code 31, with the squarer off as in boost: XIN, the level shifter's output, VBN
    and the DAC's output current. The supply current at the end of the run is boost's with XIN quiet, and every
    other code's quiet current follows it by the operating points' differences from code 31.

    The operating points are taken with the squarer on, because with it off they can land with its gate's latches
    part-way and draw tens of microamps more; a transient from EN low cannot."""
    nodes = f"v(xin) v(xana.ls) v(xana.vbn) v({noise.PROBE_NODE})"
    session.send("\n".join([
        "alterparam code=31", "alterparam drive=0", "alterparam level1=0", "alterparam level2=0", "alterparam enstep=1",
        "alterparam sqen=0", "reset", f"save {nodes} i(vdd)", f"tran {ENABLE_STEP} {ENABLE_TIME} 0 {ENABLE_STEP}",
        f"wrdata enable.txt {nodes} i(vdd)", "alterparam enstep=0", "alterparam sqen=1", "reset"]))
    time, columns = circuit.table(session.folder / "enable.txt")
    if columns.shape[1] != 5:
        raise circuit.SimulationError(f"enable.txt holds {columns.shape[1]} signals, not 5")
    result.bias_settle = measure.slowest_settling(time, columns[:, :4].T, ENABLE_AT)

    halves = [-np.mean(columns[(time >= start) & (time < start + QUIET_WINDOW / 2), 4])
              for start in (ENABLE_TIME - QUIET_WINDOW, ENABLE_TIME - QUIET_WINDOW / 2)]
    if not all(0 < half < 1e-3 for half in halves) or abs(halves[1] / halves[0] - 1) > 0.02:
        raise circuit.SimulationError(f"boost's quiet supply current is not settled at the end of the enable run: {halves} A")
    missing = [code for code in range(1, TOP_CODE + 1) if code not in result.supply]
    if missing:
        raise circuit.SimulationError(f"no operating point at codes {missing}")
    result.quiet = {code: halves[1] + result.supply[code] - result.supply[TOP_CODE] for code in result.supply}


def detector_delay(session, result):
    """DET's delay after XIN steps past the trip level from below the release, and back, in one run, with the squarer
    off as in the ramp. At ff_cold the ramp read the trip and release within 0.1% and XIN's volts per amp of drive
    within 0.3% of the same ramp with the squarer on, in a quarter of its time."""
    vdd = circuit.corner()["vdd"]
    below, above = result.release * (1 - OVERDRIVE), result.trip * (1 + OVERDRIVE)
    currents = [level / result.volts_per_amp for level in (below, above)]
    session.send("alterparam sqen=0")
    time, (xin, det) = two_levels(session, 31, currents, "delays", ("xin", "det"), back=True)
    session.send("alterparam sqen=1")
    high = det > vdd / 2
    delays = []
    for name, switch in (("rise", LEVEL_SWITCH + 0.5e-6), ("fall", LEVEL_SWITCH + 1.5e-6 + LEVEL_TIME)):
        end = switch + LEVEL_TIME - 0.5e-6
        amplitude, _ = measure.fundamental(time, xin, F0, end - LEVEL_READ + 0.5e-6, end)
        if not (2 * amplitude > result.trip if name == "rise" else 2 * amplitude < result.release):
            raise circuit.SimulationError(f"the {name} step reached {2 * amplitude:.3f} Vpp, not past the detector's level")
        before = high[(time > switch - LEVEL_READ) & (time < switch)]
        if before.size == 0 or np.any(before == (name == "rise")):
            raise circuit.SimulationError(f"DET was not settled {'low' if name == 'rise' else 'high'} before the {name} step")
        edges = np.flatnonzero((high[1:] != high[:-1]) & (time[1:] > switch) & (time[1:] < end))
        if edges.size == 0:
            raise circuit.SimulationError(f"DET did not {name} within {LEVEL_TIME * 1e6:.0f} us of the step")
        delays.append(float(time[edges[0] + 1] - switch))
    result.rise_delay, result.fall_delay = delays


def scaled_core(result):
    """Every code's device Rn(V) from code 31's ramp, scaled by the small-signal Rn, with the AC value at 10 mVpp.
    A code that was driven on its own is scaled to pass through its driven crossing, and the codes between follow."""
    amplitudes, _ = sort(*result.drive[31])
    table = np.concatenate([[SMALL_VPP], amplitudes])

    # each driven code's scale, interpolated between driven codes and held beyond them
    driven = sorted(result.direct)
    scales = [(crystal.effective_loss(result.load[code], result.r1) + result.loss) / device_rn(result, code, result.direct[code])
              for code in driven]
    device, loads = {}, {}
    for code in range(1, 32):
        large = device_rn(result, code, amplitudes) * (np.interp(code, driven, scales) if driven else 1.0)
        device[code] = np.concatenate([[result.rn_ac[code] + result.loss], large])
        loads[code] = result.load[code]
    return envelope.Core(table, device, result.loss, loads, result.r1)


def at_crossing(result, code):
    """Supply current (A) with the squarer running and XIN's trough (V) at a driven code's crossing, interpolated in
    Vpp between its drive levels."""
    levels = sorted(result.drive_points.get(code, []))
    if len(levels) < 2:
        raise ValueError(f"code {code} has {len(levels)} drive levels, not two or more")
    amplitudes, supplies, troughs = (np.array(column) for column in zip(*levels))
    amplitude = result.direct[code]
    return float(np.interp(amplitude, amplitudes, supplies)), float(np.interp(amplitude, amplitudes, troughs))


def nearest_driven(result, code):
    """The driven code nearest a code, below 31 where there is one, since code 31's drive is the only one far above
    the walk's amplitudes."""
    driven = [step for step in result.direct if step != TOP_CODE and step in result.drive_points] or [TOP_CODE]
    return min(driven, key=lambda step: (abs(step - code), step))


def supply_tables(result):
    """Supply current of every code (A) quiet, with the squarer off as in boost, and with it running. Each code's
    running current is its quiet one plus the squarer's and the swing's share measured at the nearest driven code, with
    CLK_OUT's gate closed, plus the share of the open gate and the output driver into 50 fF."""
    missing = [code for code in range(1, TOP_CODE + 1) if code not in result.quiet]
    if missing:
        raise ValueError(f"no quiet supply current at codes {missing}")
    if not math.isfinite(result.gate_share):
        raise ValueError("the open clock gate's share of the supply current was not measured")
    extra = {code: at_crossing(result, code)[0] - result.quiet[code] for code in result.direct if code in result.drive_points}
    running = {code: result.quiet[code] + extra[nearest_driven(result, code)] + result.gate_share for code in result.quiet}
    return {"quiet": dict(result.quiet), "running": running}


def ramp_trough(result, amplitude):
    """XIN's trough (V) on code 31's ramp at an amplitude (Vpp)."""
    amplitudes, troughs = sort(*result.xin_trough)
    if not amplitudes[0] <= amplitude <= amplitudes[-1]:
        raise ValueError(f"{amplitude:.3f} Vpp lies outside the ramp's {amplitudes[0]:.3f} to {amplitudes[-1]:.3f} Vpp")
    return float(np.interp(amplitude, amplitudes, troughs))


def trough(result, code, amplitude):
    """XIN's trough (V) at a code and amplitude: code 31's ramp, moved by what the nearest driven code's own drive
    showed at its crossing, since XIN's DC level falls with the code."""
    if code == TOP_CODE:
        return ramp_trough(result, amplitude)
    step = nearest_driven(result, code)
    offset = at_crossing(result, step)[1] - ramp_trough(result, result.direct[step])
    return ramp_trough(result, amplitude) + offset


def xin_lowest(result, wake):
    """XIN's lowest voltage over a wake: the trough at the largest amplitude that each code reached."""
    return min(trough(result, int(code), amplitude) for code, amplitude in wake["peaks"].items())


def start_code_limit(result, scale=1.0):
    """The highest code whose own settled amplitude keeps XIN's trough at the pad diode's knee or above. With IBIAS
    scaled, every unit's current scales with it, so a code acts as the code scale times higher would at the nominal
    IBIAS, and its amplitude is interpolated between the two codes around that."""
    allowed = FLOOR_CODE - 1
    for code in range(FLOOR_CODE, TOP_CODE + 1):
        equivalent = code * scale
        if equivalent > TOP_CODE:
            break
        below, above = math.floor(equivalent), math.ceil(equivalent)
        amplitudes = [result.core.settled(step) for step in (below, above)]
        if not all(math.isfinite(amplitude) for amplitude in amplitudes):
            break
        amplitude = amplitudes[0] + (equivalent - below) * (amplitudes[1] - amplitudes[0])
        if trough(result, code, amplitude) < PAD_DIODE_KNEE:
            break
        allowed = code
    return allowed


def exit_kind(wake):
    """How a wake's walk ended: on the floor, on the release (a step up after stepping down), climbing until DET
    rose, at the top code, or holding the code that it jumped to."""
    codes = [code for _, code in wake["codes"]][1:]
    steps = np.diff(codes)
    if steps.size == 0:
        return "floor" if codes[-1] == FLOOR_CODE else "top" if codes[-1] == TOP_CODE else "start"
    if steps[-1] < 0:
        return "floor"
    if np.any(steps < 0):
        return "release"
    return "top" if codes[-1] == TOP_CODE else "climb"


def walk(result, folder, name="walk", wakes=WAKES):
    """The RTL's wakes on the model from power-up, with DET from the measured levels and delays."""
    detector = Detector(result.trip, result.release, result.rise_delay, result.fall_delay)
    limit = BLANK_CYCLES + BOOST_LIMIT_CYCLES + 34 * DWELL_CYCLES
    found, trace = loop.run(result.core, detector, folder, START_VPP, result.bias_settle, DWELL_CYCLES, limit, wakes,
                            name=name)
    for index, wake in enumerate(found):
        if wake["ready_s"] is None:
            raise circuit.SimulationError(f"READY never rose in {wake['cycles']} cycles of wake {index} on the model")
        if wake["hold_code"] is None:
            raise circuit.SimulationError(f"wake {index} on the model did not reach HOLD in {wake['cycles']} cycles")
    return found, trace


def measure_core(session):
    """What the calibration measures on the transistors whatever the crystal: Rn of every code, code 31's Rn(A), the
    detector and the bias."""
    result = Settling()
    ac_sweep(session, result)
    ramp(session, result)
    result.loss = loss_estimate(result)

    # At the fast corners the drain bottoms out near the ramp's top and the core's own Rn falls through zero,
    # far above any code's settled amplitude. The table ends before that.
    amplitudes, rn = result.drive[31]
    end = positive_run(rn + result.loss)
    result.drive[31] = (amplitudes[:end], rn[:end])
    bias_settle(session, result)
    detector_delay(session, result)
    return result


def gate_share(session, result, code):
    """The supply current (A) that CLK_OUT's open gate and its driver into 50 fF add at a driven code: its drive again
    with READY high, against the same drive with the gate closed, both at the code's crossing."""
    session.send("alterparam ready=1")
    try:
        _, levels = level_drive(session, code, result.direct[code], result.volts_per_amp)
    finally:
        session.send("alterparam ready=0")
    amplitudes, supplies, _ = (np.array(column) for column in zip(*sorted(levels)))
    share = float(np.interp(result.direct[code], amplitudes, supplies)) - at_crossing(result, code)[0]
    # Trap at T/30 over the driver's edges leaves about a microamp of noise in each mean, so the share can read
    # slightly negative: -0.86 uA at tt, where the running current summed to within 0.1 uA of the whole bench's.
    if not -5e-6 < share < 50e-6:
        raise circuit.SimulationError(f"the open clock gate adds {share:.4g} A at code {code}")
    return share


def calibrate(session, result, folder, r1=crystal.R1, name="walk", gate=True):
    """The walk on the model for a crystal of series loss r1. Codes near where it holds are driven on their own, and
    the walk is rerun until the codes it turns on were all driven. With gate set, the settled code is driven once more
    with CLK_OUT's gate open, for the supply current of the wakes' charge."""
    result.r1 = r1
    result.direct, result.scaled = {}, {}
    result.ready_estimate = ready_estimate(result)

    # Code 31's own settled amplitude, which must clear the trip level, and the start code's, which sets XIN's trough
    for code in sorted({TOP_CODE, START_CODE}, reverse=True):
        result.core = scaled_core(result)
        guess = result.core.settled(code)
        if not math.isfinite(guess):
            guess = 1.2 * result.drive[31][0].max() if code == TOP_CODE else result.trip
        result.direct[code], _ = drive_code(session, result, code, guess)

    for _ in range(WALK_ROUNDS):
        result.core = scaled_core(result)
        (result.walk, result.warm), result.trace = walk(result, folder, name)
        holds = {result.walk["hold_code"], result.warm["hold_code"]}
        wanted = sorted({code for hold in holds for code in (hold, hold - 1)
                         if FLOOR_CODE <= code < TOP_CODE and code not in result.direct}, reverse=True)
        if not wanted:
            if gate:
                result.gate_share = gate_share(session, result, result.settled_code)
            return result
        for code in wanted:
            guess = result.core.settled(code)
            result.scaled[code] = guess
            if not math.isfinite(guess):
                guess = result.release
            result.direct[code], _ = drive_code(session, result, code, guess)
    raise circuit.SimulationError(f"the walk still turned on codes that were not driven after {WALK_ROUNDS} rounds")


def trip_ratio(full_code, trip):
    """Code 31's own settled amplitude over the trip level, both Vpp."""
    if not (math.isfinite(full_code) and math.isfinite(trip)) or full_code <= 0 or trip <= 0:
        raise ValueError(f"no trip ratio from a full-code amplitude of {full_code} and a trip level of {trip}")
    return full_code / trip


def ibias_steps(session, result, code):
    """The gain current and the loaded crystal's frequency from the AC load at one code, with IBIAS stepped by
    IBIAS_STEP each way. IBIAS is put back afterwards and checked, so that the runs that follow see the same circuit."""
    points = []
    for scale in (1 - IBIAS_STEP, 1.0, 1 + IBIAS_STEP):
        found = circuit.values(session.send("\n".join([
            f"alterparam code={code}", "reset", f"alter ibias dc = {circuit.IBIAS * scale:.9g}", "op",
            f"let gain = v({noise.PROBE_NODE})", "let ibias = @ibias[dc]",
            'echo "gain = $&gain"', 'echo "ibias = $&ibias"'])))
        if abs(found.get("ibias", math.nan) / (circuit.IBIAS * scale) - 1) > 1e-6:
            raise circuit.SimulationError(f"IBIAS reads {found.get('ibias')} A after stepping it to {circuit.IBIAS * scale:.6g} A")
        if not 0 < found.get("gain", math.nan) < 1e-3:
            raise circuit.SimulationError(f"the DAC delivers {found.get('gain')} A at code {code} with IBIAS at {scale:.2f} of its value")
        _, load = circuit.port_ac(session)
        points.append((scale * circuit.IBIAS, found["gain"], leeson.loaded_frequency(load)))

    restored = circuit.values(session.send("\n".join([
        f"alter ibias dc = {circuit.IBIAS:.9g}", "op", f"let gain = v({noise.PROBE_NODE})", 'echo "gain = $&gain"'])))
    if abs(restored.get("gain", math.nan) / result.gain_current[code] - 1) > 1e-6:
        raise circuit.SimulationError(f"with IBIAS put back the DAC delivers {restored.get('gain')} A at code {code}, "
                                      f"not the sweep's {result.gain_current[code]} A")
    result.ibias_points = points


def settle(session, r1=crystal.R1, gate=True):
    """Everything that the calibration bench measures and the walk on the model, in one ngspice session; with gate
    unset, all but the drive with CLK_OUT's gate open, and so the supply currents and charges."""
    result = measure_core(session)
    calibrate(session, result, session.folder, r1, gate=gate)
    ibias_steps(session, result, result.settled_code)
    result.noise = noise.port_noise(session, result.settled_code)
    result.gain_noise = noise.gain_current(session, result.settled_code, NOISE_OFFSET)
    return result


def soc_bias_noise(result):
    """The noise runs at the settled code again with IBIAS from an SoC-like mirror. They have a session of their own,
    so that every other run keeps the ideal source of the specification's bench."""
    with circuit.Session("calibration_soc_bias", deck_body(soc_bias=True)) as session:
        result.soc_noise = noise.port_noise(session, result.settled_code)
        result.soc_gain_noise = noise.gain_current(session, result.settled_code, NOISE_OFFSET)
    return result


def ibias_pushing(result):
    """df/d(ln I) at the settled code from the loaded frequency against the gain current, IBIAS stepped each way."""
    if len(result.ibias_points) < 3:
        raise ValueError(f"{len(result.ibias_points)} IBIAS steps, not three")
    _, currents, frequencies = zip(*result.ibias_points)
    return leeson.pushing(frequencies, currents)


def code_pushing(result, code):
    """df/d(ln I) at a code from the AC load at the codes on either side and the DAC's current there."""
    sides = [step for step in (code - 1, code, code + 1) if step in result.load]
    if len(sides) < 2:
        raise ValueError(f"no neighbouring codes of code {code} in the AC sweep")
    return leeson.pushing([leeson.loaded_frequency(result.load[step]) for step in sides], [result.gain_current[step] for step in sides])


def leeson_terms(result, port, gain, slope):
    """L_white, the gain current's FM, the 1/fm^2 floor and fc at NOISE_OFFSET, and the figure, from one pair of noise runs."""
    code = result.settled_code
    load, temperature = result.load[code], circuit.corner()["temp"] + 273.15
    power = leeson.signal_power(leeson.motional_current(result.settled_amplitude, result.pin_ratio, load), result.r1)
    factor = leeson.noise_factor(port.current_density, result.rn_ac[code], load, temperature, resistance=result.r1)
    white = leeson.white_fm(NOISE_OFFSET, F0, leeson.unloaded_q(resistance=result.r1), power, factor, temperature)
    current = leeson.flicker_fm(NOISE_OFFSET, slope, gain.relative)
    floor, corner = leeson.current_fm_corner(NOISE_OFFSET, white, current, gain.flicker_share)
    return {"white": white, "current": current, "floor": floor, "corner": corner, "power": power, "factor": factor,
            "figure": leeson.regenerative(NOISE_OFFSET, floor, corner)}


def phase_noise(result):
    """Leeson's estimate at the settled code, from this oscillator's figures: the regenerative white FM with the pins'
    noise factor against R1 and the power in R1, and the FM of the gain current's noise, with the ideal IBIAS of the
    specification's bench and again with the SoC-like source. The older estimate with the gain device's own corner
    is given beside them."""
    if result.soc_noise is None or result.soc_gain_noise is None:
        raise ValueError("the noise runs with the SoC-like IBIAS source are missing")
    code = result.settled_code
    gain, soc = result.gain_noise, result.soc_gain_noise
    slope = ibias_pushing(result)
    if slope == 0:
        raise ValueError(f"the frequency does not move with the gain current at code {code}")
    ideal = leeson_terms(result, result.noise, gain, slope)
    with_soc = leeson_terms(result, result.soc_noise, soc, slope)

    # IBIAS's relative noise at 1 kHz that would raise the estimate by 1 dB
    allowed = (10 ** 0.1 - 1) * (ideal["white"] + ideal["current"])
    ibias_limit = math.sqrt(allowed * 2 * NOISE_OFFSET ** 2) / abs(slope * gain.ibias_transfer)

    load, temperature = result.load[code], circuit.corner()["temp"] + 273.15
    loaded_q = leeson.loaded_q(result.loss, load, resistance=result.r1)
    device = leeson.phase_noise(NOISE_OFFSET, F0, loaded_q, ideal["power"], ideal["factor"], result.noise.flicker_corner, temperature)
    return {
        "phase_noise_1k_dbc": ideal["figure"],
        "phase_noise_soc_bias_1k_dbc": with_soc["figure"],
        "white_fm_1k_dbc": 10 * math.log10(ideal["white"]),
        "current_fm_1k_dbc": 10 * math.log10(ideal["current"]) if ideal["current"] > 0 else -math.inf,
        "noise_factor": ideal["factor"],
        "resonator_power_uw": ideal["power"] * 1e6,
        "crystal_q": leeson.unloaded_q(resistance=result.r1),
        "gain_current_ua": gain.current * 1e6,
        "gain_noise_rel_1k_per_hz": gain.relative,
        "gain_noise_flicker_pct": gain.flicker_share * 100,
        **{f"gain_noise_{role}_pct": share * 100 for role, share in sorted(gain.shares.items())},
        "df_dlni_hz": slope,
        "df_dlni_code_step_hz": code_pushing(result, code),
        "fm_corner_khz": ideal["corner"] / 1e3,
        "gain_device_flicker_in_loop_db": 20 * math.log10(max(gain.closed_loop_flicker, 1e-300) / gain.own_flicker),
        "ibias_transfer": gain.ibias_transfer,
        "ibias_noise_limit_pa_rthz": ibias_limit * gain.ibias * 1e12,
        "ibias_noise_limit_ppm_rthz": ibias_limit * 1e6,
        "soc_bias_white_fm_1k_dbc": 10 * math.log10(with_soc["white"]),
        "soc_bias_current_fm_1k_dbc": 10 * math.log10(with_soc["current"]) if with_soc["current"] > 0 else -math.inf,
        "soc_bias_fm_corner_khz": with_soc["corner"] / 1e3,
        "soc_bias_gain_current_ua": soc.current * 1e6,
        "soc_bias_gain_noise_rel_1k_per_hz": soc.relative,
        "soc_bias_gain_noise_flicker_pct": soc.flicker_share * 100,
        **{f"soc_bias_gain_noise_{role}_pct": share * 100 for role, share in sorted(soc.shares.items())},
        "phase_noise_device_fc_1k_dbc": device,
        "device_flicker_corner_khz": result.noise.flicker_corner / 1e3,
        "loaded_q": loaded_q,
    }


def walk_codes(result):
    """The codes that the cold walk dwelt on after its jump, highest first."""
    return sorted({code for _, code in result.walk["codes"][1:]}, reverse=True)


def wake_figures(result, wake, prefix):
    """Time, code and XIN's trough of one wake, from EN rising to HOLD."""
    return {
        f"{prefix}ready_ms": wake["ready_s"] * 1e3,
        f"{prefix}hold_ms": wake["hold_s"] * 1e3,
        f"{prefix}code": wake["hold_code"],
        f"{prefix}dwells": len(wake["codes"]) - 1,
        f"{prefix}xin_lowest_v": xin_lowest(result, wake),
    }


def supply_figures(result):
    """The wakes' charges and the supply currents, which need the open clock gate's share."""
    code = result.settled_code
    supplies = supply_tables(result)
    return {
        "cold_charge_nc": loop.charge(result.walk, supplies) * 1e9,
        "warm_charge_nc": loop.charge(result.warm, supplies) * 1e9,
        "quiet_boost_ua": supplies["quiet"][TOP_CODE] * 1e6,
        "quiet_settled_ua": supplies["quiet"][code] * 1e6,
        "running_settled_ua": supplies["running"][code] * 1e6,
        "clock_gate_ua": result.gate_share * 1e6,
    }


def figures(result, supplies=True):
    """Every figure that the bench prints; with supplies unset, none of the supply currents and charges."""
    code = result.settled_code
    relaxation = {step: result.core.relaxation_time(step) for step in walk_codes(result)}
    scaled = result.scaled.get(code, math.nan)
    return {
        "ready_ms": result.walk["ready_s"] * 1e3,
        "ready_estimate_ms": result.ready_estimate * 1e3,
        "settled_code": code,
        "walk_exit_release": int(exit_kind(result.walk) == "release"),
        "start_code": START_CODE,
        "start_code_limit": start_code_limit(result),
        "start_code_limit_ibias_max": start_code_limit(result, IBIAS_MAX / circuit.IBIAS),
        **wake_figures(result, result.walk, "cold_"),
        **wake_figures(result, result.warm, "warm_"),
        "warm_code_offset": result.warm["hold_code"] - code,
        **(supply_figures(result) if supplies else {}),
        "rn_settled_ohm": result.rn_ac[code],
        "amplitude_vpp": result.settled_amplitude,
        "model_hold_vpp": result.walk["final_vpp"],
        "relaxation_ms": relaxation[code] * 1e3,
        "relaxation_walk_max_ms": max(relaxation.values()) * 1e3,
        "dwell_relaxations": DWELL_CYCLES * CLK_AON / max(relaxation.values()),
        "rn_full_code_ohm": result.rn_ac[31],
        "trip_vpp": result.trip,
        "release_vpp": result.release,
        "det_rise_delay_us": result.rise_delay * 1e6,
        "det_fall_delay_us": result.fall_delay * 1e6,
        "settle_us": result.bias_settle * 1e6,
        "drain_trough_at_trip_v": result.trough,
        "dac_headroom_v": result.headroom,
        "pin_loss_ohm": result.loss,
        "load_pf": result.load[code] * 1e12,
        "scaled_amplitude_error_pct": abs(scaled / result.direct[code] - 1) * 100 if code != 31 else math.nan,
        "full_code_vpp": result.direct[31],
        "full_code_trip_ratio": trip_ratio(result.direct[31], result.trip),
        **phase_noise(result),
    }


def report(result, supplies=True):
    for name, value in figures(result, supplies).items():
        print(f"{name} = {value:.6g}")


def record(result, folder):
    """The run's curves for the datasheet's plots: Rn of every code, Rn against amplitude, and the walk."""
    amplitudes = np.geomspace(SMALL_VPP, result.core.amplitudes[-1], 80)
    curves = {
        "rn_ac": {code: result.rn_ac[code] for code in sorted(result.rn_ac)},
        "amplitudes": amplitudes.tolist(),
        "rn_of_amplitude": {code: result.core.rn(code, amplitudes).tolist() for code in (31, 24, 16, result.settled_code)},
        "ramp": [values.tolist() for values in result.drive[31]],
        "direct": result.direct,
        "loss_target": {code: crystal.effective_loss(result.load[code], result.r1) for code in result.direct},
        "walk": result.walk,
        "warm": result.warm,
        "trip": result.trip,
        "release": result.release,
    }
    (folder / "calibration.json").write_text(json.dumps(curves))


def main():
    try:
        # A mismatch sample judges the amplitude, the margins, the noise, XIN's trough and the warm wake's code, not the
        # supply currents or the wakes' charges, so it leaves out the drive with CLK_OUT's gate open (a minute of its
        # eight at tt in CI) and prints none of them
        sample = circuit.mismatch_sample(Path(circuit.corner()["header"]).read_text())
        with circuit.Session("calibration", deck_body()) as session:
            result = settle(session, gate=not sample)
        soc_bias_noise(result)
        report(result, supplies=not sample)
        record(result, circuit.corner()["folder"])
    except (circuit.SimulationError, loop.WalkError, ValueError) as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
