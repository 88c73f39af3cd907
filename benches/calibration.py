"""Calibration bench: Rn of every code, Rn against amplitude, the detector's levels, and the code that the FSM settles on."""

import math
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from model import crystal, envelope

from . import circuit, measure


def rtl_parameter(name):
    """A parameter's default in the FSM's RTL, so that the bench walks the codes exactly as the logic does."""
    text = (circuit.ROOT / "rtl/xo_cal_fsm.sv").read_text()
    found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not found:
        raise circuit.SimulationError(f"rtl/xo_cal_fsm.sv has no parameter {name}")
    return int(found[1])


FLOOR_CODE = rtl_parameter("FLOOR_CODE")
BLANK_CYCLES = rtl_parameter("BLANK_CYCLES")
F0 = crystal.F0
PERIOD = 1 / F0

# The drives carry no crystal, so a looser tolerance than the crystal benches' is enough
STEP = PERIOD / 30
DRIVE_OPTIONS = "option reltol=1e-3"

# Ramp of the code-31 drive, in A of peak current: XIN goes from about 0.25 to 1.05 Vpp
RAMP_LOW = 60e-6
RAMP_HIGH = 290e-6
RAMP_SETTLE = 10e-6
RAMP_TIME = 40e-6
RAMP_TOP = 3e-6
WINDOW_CYCLES = 12

# Check drives around the crossing: two levels a code, each settled before it is read
LEVEL_TIME = 10e-6
LEVEL_READ = 3e-6
LEVELS = (0.93, 1.07)

# Start-up estimate: 10 uV at XIN, an allowance for the bias to settle after enable (the quiet bench measures
# under 7 us), then two CLK_AON cycles of synchroniser and four samples of DET high before READY
START_VPP = 20e-6
SMALL_VPP = 0.01
BIAS_SETTLE = 10e-6
CLK_AON = 1e-6
SYNC_CYCLES = 2
TRIP_SAMPLES = 4

BODY = """
.param code=31
.param f0={f0}
.param ramp_low={ramp_low}
.param ramp_high={ramp_high}
.param drive=0
.param level1=0
.param level2=0
{macro}

* Small-signal port and large-signal drive, both from XOUT into XIN with the crystal removed
Iport xout xin dc 0 ac 1
Bramp xout xin I = {{drive}} * pwl(time, 0, 0, 2u, {{ramp_low}}, {t1}, {{ramp_low}}, {t2}, {{ramp_high}}, {t3}, {{ramp_high}}, {t4}, {{ramp_low}}, 1, {{ramp_low}}) * sin(2*pi*{{f0}}*time)
Blevel xout xin I = (1-{{drive}}) * pwl(time, 0, 0, 2u, {{level1}}, {l1}, {{level1}}, {l1b}, {{level2}}, 1, {{level2}}) * sin(2*pi*{{f0}}*time)
.options method=trap
"""


@dataclass
class Settling:
    """What the calibration found at one corner or sample."""

    rn_ac: dict = field(default_factory=dict)
    load: dict = field(default_factory=dict)
    headroom: float = math.nan
    threshold: dict = field(default_factory=dict)
    drive: dict = field(default_factory=dict)
    trip: float = math.nan
    release: float = math.nan
    trough: float = math.nan
    loss: float = math.nan
    amplitude: dict = field(default_factory=dict)
    settled_code: int = 31
    settled_amplitude: float = math.nan
    scaled_error: float = math.nan
    volts_per_amp: float = math.nan
    pin_ratio: float = math.nan
    full_code: float = math.nan
    ready_estimate: float = math.nan


def deck_body():
    t1 = RAMP_SETTLE
    t2 = t1 + RAMP_TIME
    t3 = t2 + RAMP_TOP
    t4 = t3 + RAMP_TIME
    l1 = 2e-6 + LEVEL_TIME
    return BODY.format(f0=F0, ramp_low=RAMP_LOW, ramp_high=RAMP_HIGH, macro=circuit.macro(),
                       t1=t1, t2=t2, t3=t3, t4=t4, l1=l1, l1b=l1 + 1e-6)


def ac_sweep(session, result):
    """Small-signal Rn and load capacitance of every code, at f0, and the DAC's headroom at rest at code 31."""
    for code in range(31, 0, -1):
        found = circuit.values(session.send("\n".join([
            f"alterparam code={code}", "reset", "op",
            "let headroom = v(vdd) - v(xout)",
            "let threshold = v(xana.vth)",
            'echo "headroom = $&headroom"', 'echo "threshold = $&threshold"'])))
        if not 0 < found.get("headroom", math.nan) < circuit.corner()["vdd"]:
            raise circuit.SimulationError(f"the operating point at code {code} puts XOUT at {found.get('headroom')} V below VDD")
        if not math.isfinite(found.get("threshold", math.nan)):
            raise circuit.SimulationError(f"the operating point at code {code} printed no detector threshold")
        result.threshold[code] = found["threshold"]
        result.rn_ac[code], result.load[code] = circuit.port_ac(session)
        if code == 31:
            result.headroom = found["headroom"]


def windows(time, xin, xout, current, start, stop):
    """XIN amplitude (V peak-to-peak), Rn and XOUT's trough over consecutive windows of whole cycles."""
    span = WINDOW_CYCLES * PERIOD
    rows = []
    for begin in np.arange(start, stop - span, span):
        rn, port = measure.rn_from_drive(time, xin - xout, current, F0, begin, begin + span)
        amplitude, _ = measure.fundamental(time, xin, F0, begin, begin + span)
        inside = (time >= begin) & (time < begin + span)
        rows.append((begin + span / 2, 2 * amplitude, rn, xout[inside].min(), amplitude / port))
    return np.array(rows)


def ramp(session, result):
    """Code 31 driven by a slow up and down ramp of current: Rn(A), and XIN at DET's edges."""
    t2 = RAMP_SETTLE + RAMP_TIME
    t4 = t2 + RAMP_TOP + RAMP_TIME
    session.send("\n".join([
        "alterparam code=31", "alterparam drive=1", "reset",
        "save v(xin) v(xout) v(det)", DRIVE_OPTIONS,
        f"tran {STEP} {t4} 0 {STEP}",
        "wrdata ramp.txt v(xin) v(xout) v(det)"]))
    time, columns = circuit.table(session.folder / "ramp.txt")
    xin, xout, det = columns.T
    envelope = np.interp(time, [0, 2e-6, RAMP_SETTLE, t2, t2 + RAMP_TOP, t4], [0, RAMP_LOW, RAMP_LOW, RAMP_HIGH, RAMP_HIGH, RAMP_LOW])
    current = envelope * np.sin(2 * np.pi * F0 * time)
    rows = windows(time, xin, xout, current, RAMP_SETTLE - 6e-6, t4)
    rising = rows[rows[:, 0] < t2 + RAMP_TOP / 2]
    result.drive[31] = (rising[:, 1], rising[:, 2])
    result.volts_per_amp = float(np.median(rows[:, 1] / np.interp(rows[:, 0], time, envelope)))
    result.pin_ratio = float(np.median(rows[:, 4]))

    # DET edges after the bias settled at the low end of the ramp
    high = det > 0.5 * circuit.corner()["vdd"]
    edges = np.flatnonzero(np.diff(high.astype(int)))
    edges = edges[time[edges] > RAMP_SETTLE]
    ups = [index for index in edges if high[index + 1] and time[index] < t2 + RAMP_TOP]
    downs = [index for index in edges if not high[index + 1] and time[index] > t2]
    if not ups:
        raise circuit.SimulationError(f"DET never rose on the ramp up to {rows[:, 1].max():.3f} Vpp at code 31")
    if not downs:
        raise circuit.SimulationError(f"DET never fell on the ramp down to {rows[-1, 1]:.3f} Vpp at code 31")
    result.trip = float(np.interp(time[ups[0]], rows[:, 0], rows[:, 1]))
    result.release = float(np.interp(time[downs[-1]], rows[:, 0], rows[:, 1]))
    result.trough = float(rows[np.argmin(abs(rows[:, 0] - time[ups[0]])), 3])


def device_rn(result, code, amplitudes):
    """Code 31's Rn(A) scaled to another code. The device part scales with the code's small-signal Rn, the loss does not."""
    amplitude31, rn31 = result.drive[31]
    gain = (result.rn_ac[code] + result.loss) / (result.rn_ac[31] + result.loss)
    return envelope.interp_loglog(*sort(amplitude31, rn31 + result.loss), amplitudes) * gain


def sort(amplitudes, values):
    order = np.argsort(amplitudes)
    amplitudes, values = np.asarray(amplitudes)[order], np.asarray(values)[order]
    keep = np.concatenate([[True], np.diff(amplitudes) > 0])
    return amplitudes[keep], values[keep]


def loss_estimate(result):
    """The non-compressing loss on the pins: minus the intercept of small-signal Rn against code in weak inversion."""
    codes = np.arange(4, 17)
    slope, intercept = np.polyfit(codes, [result.rn_ac[code] for code in codes], 1)
    return max(0.0, -intercept)


def settled_amplitude(result, code):
    """The XIN amplitude (Vpp) where code 31's Rn(A), scaled to the code, meets Re: inf above the ramp's range, nan below it."""
    amplitudes = np.geomspace(result.drive[31][0].min(), result.drive[31][0].max(), 200)
    device = device_rn(result, code, amplitudes)
    target = crystal.effective_loss(result.load[code]) + result.loss
    if device[-1] > target:
        return math.inf
    if device[0] < target:
        return math.nan
    return envelope.crossing(amplitudes, device, target)


def fsm_walk(result):
    """The code that the FSM holds: step down while DET stays high at the end of a dwell, back up one where it fell."""
    code = 31
    while code > FLOOR_CODE:
        below = code - 1
        # nan means below the drives' range, so the detector has released there
        if not result.amplitude[below] >= result.release:
            return code
        code = below
    return FLOOR_CODE


def level_drive(session, code, target, volts_per_amp):
    """Two drive levels around a guessed crossing at one code: [(XIN Vpp, Rn), ...]."""
    currents = [level * target / volts_per_amp for level in LEVELS]
    session.send("\n".join([
        f"alterparam code={code}", "alterparam drive=0",
        f"alterparam level1={currents[0]}", f"alterparam level2={currents[1]}", "reset",
        "save v(xin) v(xout)", DRIVE_OPTIONS,
        f"tran {STEP} {2e-6 + 2 * LEVEL_TIME + 1e-6} 0 {STEP}",
        f"wrdata level{code}.txt v(xin) v(xout)"]))
    time, columns = circuit.table(session.folder / f"level{code}.txt")
    xin, xout = columns.T
    switch = 2e-6 + LEVEL_TIME
    envelope = np.interp(time, [0, 2e-6, switch, switch + 1e-6, 1], [0, currents[0], currents[0], currents[1], currents[1]])
    current = envelope * np.sin(2 * np.pi * F0 * time)
    points = []
    for end in (switch, switch + 1e-6 + LEVEL_TIME):
        start = end - LEVEL_READ
        rn, _ = measure.rn_from_drive(time, xin - xout, current, F0, start, end)
        amplitude, _ = measure.fundamental(time, xin, F0, start, end)
        points.append((2 * amplitude, rn))
    return points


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
    points = []
    target = crystal.effective_loss(result.load[code])
    for _ in range(rounds):
        points += level_drive(session, code, guess, result.volts_per_amp)
        guess, bracketed = direct_crossing(points, target)
        if bracketed:
            return guess, points
    raise circuit.SimulationError(f"the drives at code {code} never bracketed Re = {target:.4g} ohm: {points}")


def ready_estimate(result):
    """Enable to READY from 10 uV at XIN, integrating the envelope over code 31's Rn(A) up to the trip level.

    The crystal grows from the bias's settling on, while the FSM blanks DET, so the later of the two starts the
    synchroniser and the four samples that raise READY.
    """
    amplitudes, rn = sort(np.concatenate([[SMALL_VPP], result.drive[31][0]]), np.concatenate([[result.rn_ac[31]], result.drive[31][1]]))
    growth = envelope.time_to_reach(amplitudes, rn, result.load[31], START_VPP, result.trip)
    blanking = (SYNC_CYCLES + BLANK_CYCLES) * CLK_AON
    return max(BIAS_SETTLE + growth, blanking) + (SYNC_CYCLES + TRIP_SAMPLES) * CLK_AON


def settle(session):
    """Everything that the calibration bench measures, in one ngspice session."""
    result = Settling()
    ac_sweep(session, result)
    ramp(session, result)
    result.loss = loss_estimate(result)
    result.amplitude = {code: settled_amplitude(result, code) for code in range(1, 32)}
    result.ready_estimate = ready_estimate(result)

    # Code 31's own settled amplitude, which must clear the trip level
    guess = result.amplitude[31] if math.isfinite(result.amplitude[31]) else 1.2 * result.drive[31][0].max()
    result.full_code, _ = drive_code(session, result, 31, guess)
    predicted = fsm_walk(result)
    scaled = dict(result.amplitude)

    # Drive the settled code and the one below it, walk again, until both were driven
    settled = predicted
    for _ in range(4):
        wanted = [code for code in (settled, settled - 1) if FLOOR_CODE <= code < 31 and code not in result.drive]
        if not wanted:
            break
        for code in wanted:
            guess = scaled[code] if math.isfinite(scaled[code]) else result.release
            result.amplitude[code], result.drive[code] = drive_code(session, result, code, guess)
        settled = fsm_walk(result)
    result.settled_code = settled
    result.settled_amplitude = result.amplitude[settled]
    if predicted in result.drive:
        result.scaled_error = abs(scaled[predicted] / result.amplitude[predicted] - 1) * 100
    return result


def trip_ratio(full_code, trip):
    """Code 31's own settled amplitude over the trip level, both Vpp."""
    if not (math.isfinite(full_code) and math.isfinite(trip)) or full_code <= 0 or trip <= 0:
        raise ValueError(f"no trip ratio from a full-code amplitude of {full_code} and a trip level of {trip}")
    return full_code / trip


def figures(result):
    code = result.settled_code
    return {
        "rn_settled_ohm": result.rn_ac[code],
        "amplitude_vpp": result.settled_amplitude,
        "settled_code": code,
        "rn_full_code_ohm": result.rn_ac[31],
        "trip_vpp": result.trip,
        "release_vpp": result.release,
        "drain_trough_at_trip_v": result.trough,
        "dac_headroom_v": result.headroom,
        "pin_loss_ohm": result.loss,
        "load_pf": result.load[code] * 1e12,
        "scaled_amplitude_error_pct": result.scaled_error,
        "full_code_vpp": result.full_code,
        "full_code_trip_ratio": trip_ratio(result.full_code, result.trip),
        "ready_estimate_ms": result.ready_estimate * 1e3,
    }


def report(result):
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        with circuit.Session("calibration", deck_body()) as session:
            result = settle(session)
    except (circuit.SimulationError, ValueError) as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
