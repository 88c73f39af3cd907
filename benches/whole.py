"""Whole bench: the macro on transistors with the crystal, holding the settled code with the FSM co-simulated, its
squarer running and its CLK_OUT gate open, as the walk leaves them."""

import subprocess
import sys

import numpy as np

from model import crystal

from . import calibration, circuit, growth, measure

F0 = crystal.F0
PERIOD = 1 / F0
# Fit window. The CI run of 2026-12-25, which ran 30 to 180 us at every corner, gave over 20 to 80 us the same
# envelope rate within 2.5 1/s; the CI run of 8fca086 gave over 20 to 40 us the rate within 8 1/s of its 20 to 60 us
# figure at four corners (ss_hot the farthest), the current within 0.03 uA and the duty within 0.01%. Over 10 to 30 us
# the bias and detector were still settling (-54 against -30 1/s at tt)
SETTLE = 20e-6
FIT = 20e-6
# Trap at 50 points a cycle lost 2000 1/s of envelope to numerical damping in class C, and 100 points still 120 1/s
POINTS = 150
COSIM_FAILURES = ("FATAL", "Unable to open", "mismatched XSPICE", "already run")
# The walk reaches HOLD from above the trip level, so the detector starts latched high: its hold capacitor
# is set this far above the reference and then follows XIN's peaks
DET_PRESET = 0.2

BODY = """
.param hold_code={code}
.param kick={kick}
.param flip4={flip4}
.param flip3={flip3}
.param flip2={flip2}
.param flip1={flip1}
.param flip0={flip0}

* supplies: the macro alone on VDD, bench logic on its own
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Ibias vdd ibias {ibias}
Ven ensrc 0 {{vdd}}
Xen ensrc en vbench 0 logic_driver
Vrst rst_n 0 {{vdd}}
Vclk clksrc 0 pulse(0 {{vdd}} 0.5u 1n 1n 0.499u 1u)
Xclk clksrc clk_aon vbench 0 logic_driver

* FSM, preloaded to HOLD, between bridges; its code lines, READY and the squarer's enable reach the macro through
* real gates. The flag lines come inverted from the wrapper, so that they read high from the first step on
aadc [clk_aon en rst_n det] [clk_d en_d rst_n_d det_d] adc_in
.model adc_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1n fall_delay=1n)
afsm [clk_d en_d rst_n_d det_d] [code_d4 code_d3 code_d2 code_d1 code_d0 ready_d settled_d sq_en_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["fsm.vvp"]
{bridges}
.model dac_flag dac_bridge(out_low={{vdd}} out_high=0 out_undef={{vdd/2}} t_rise=1n t_fall=1n)
adacr [ready_d settled_d sq_en_d] [ready_src settled_src sq_en_src] dac_flag
Xready ready_src ready vbench 0 logic_driver
Xsettled settled_src settled vbench 0 logic_driver
Xsq_en sq_en_src sq_en vbench 0 logic_driver

* macro and its loads, the detector as the walk leaves it
Xana vdd 0 en ibias xin xout code4 code3 code2 code1 code0 sq_en ready det clk_out xo_analog
Cclk clk_out 0 50f
.ic v(xana.vpk)={vpk}

* bench crystal, started at the settled amplitude by a step in series with its motional arm
Rm xin m1 10
Lm m1 m2 11m
Cm m2 m3 11f
Vkick m3 xout pwl(0 0 1n {{kick}})
C0 xin xout 3p
* every node's charge under truncation-error control (circuit.CHGTOL)
.options method=trap chgtol={chgtol}

.control
if $?interp
echo "interpolated = 1"
else
echo "interpolated = 0"
end
save v(xin) v(det) v(clk_out) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(ready) v(settled) v(sq_en)
tran {step} {stop} 0 {step}
wrdata whole.txt v(xin) v(det) v(clk_out) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(ready) v(settled) v(sq_en)
.endc
"""


def bridges(code):
    lines = []
    for bit in range(4, -1, -1):
        flip = (code >> bit) & 1
        lines.append(f".model dac_bit{bit} dac_bridge(out_low={{vdd*{flip}}} out_high={{vdd*{1 - flip}}} out_undef={{vdd/2}} t_rise=1n t_fall=1n)")
        lines.append(f"adac{bit} [code_d{bit}] [code_src{bit}] dac_bit{bit}")
        lines.append(f"Xcode{bit} code_src{bit} code{bit} vbench 0 logic_driver")
    return "\n".join(lines)


def compile_fsm(folder, code):
    command = ["iverilog", "-g2012", "-s", "fsm_hold", f"-Pfsm_hold.HOLD_CODE={code}", "-o", str(folder / "fsm.vvp"),
               str(circuit.ROOT / "benches/fsm_hold.sv"), str(circuit.ROOT / "rtl/xo_cal_fsm.sv")]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise circuit.SimulationError("iverilog is not installed") from None
    if done.returncode != 0:
        raise circuit.SimulationError(f"iverilog failed: {done.stderr.strip()[:300]}")


def duty_cycle(time, clock, threshold):
    high = clock > threshold
    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    if rising.size < 10 or falling.size < 10:
        raise circuit.SimulationError(f"CLK_OUT has {rising.size} rising and {falling.size} falling edges in the fit window")

    def crossing(index):
        return time[index] + (threshold - clock[index]) * (time[index + 1] - time[index]) / (clock[index + 1] - clock[index])

    rises = np.array([crossing(index) for index in rising])
    falls = np.array([crossing(index) for index in falling])
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    periods = np.diff(rises)
    count = min(len(highs), len(periods))
    return 100 * np.sum(highs[:count]) / np.sum(periods[:count])


def cycle_swings(time, xin, cycles):
    """XIN's peak-to-peak in each cycle from SETTLE on. Taken cycle by cycle, since the loaded crystal runs a little off f0."""
    starts = SETTLE + np.arange(cycles) * PERIOD
    first = np.searchsorted(time, starts)
    last = np.searchsorted(time, starts + PERIOD)
    return starts, np.array([np.ptp(xin[begin:end]) for begin, end in zip(first, last)])


def plot(time, xin, det, clock, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=False)
    edges, swings = cycle_swings(time, xin, int((time[-1] - SETTLE) / PERIOD))
    axes[0].plot(edges * 1e6, swings)
    axes[0].set_ylabel("XIN (Vpp)")
    axes[1].plot(time * 1e6, det)
    axes[1].set_ylim(-0.1, max(1.0, float(det.max())) + 0.1)
    axes[1].set_ylabel("DET (V)")
    window = (time > time[-1] - 0.3e-6)
    axes[2].plot(time[window] * 1e6, clock[window])
    axes[2].set_ylabel("CLK_OUT (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_xlabel("time (us)")
    axes[1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def waveform_figures(time, columns, code, vdd):
    """Envelope rate, duty cycle, supply current and mean XIN amplitude over the fit window, once the FSM is seen holding."""
    if not np.all(np.isfinite(columns)):
        raise ValueError("the whole bench's waveforms hold non-numbers")
    if columns.shape[1] != 12:
        raise ValueError(f"the whole bench wrote {columns.shape[1]} signals, not 12")
    xin, clock, supply = columns[:, 0], columns[:, 2], columns[:, 3]
    codes, flags = columns[:, 4:9], columns[:, 9:12]
    window = time >= SETTLE
    held = sum(int(round(np.median(codes[window, bit]) / vdd)) << bit for bit in range(5))
    lowest = flags[window].min(axis=0)
    if held != code or np.any(lowest < vdd / 2):
        raise circuit.SimulationError(f"the FSM shows code {held} with READY, SETTLED and the squarer's enable at least "
                                      f"{', '.join(f'{level:.2f}' for level in lowest)} V, not code {code} held")
    cycles = int(FIT / PERIOD) - 2
    rate = measure.envelope_rate(time, xin, F0, SETTLE, cycles=cycles)
    mean_vpp = float(np.mean(cycle_swings(time, xin, cycles)[1]))
    current = -np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    duty = duty_cycle(time[window], clock[window], vdd / 2)
    frequency = measure.frequency(time, xin, SETTLE, time[-1])
    det_high = 100 * np.mean(columns[window, 1] > vdd / 2)
    return rate, duty, current, mean_vpp, frequency, det_high


def calibrate(code=None):
    """The calibration at the environment's corner, with the code to hold (the given code, or else the settled code)
    driven on its own if the walk left it undriven."""
    # the calibration's transistor runs and walk, and the IBIAS steps for df/d(ln I), without the noise runs that
    # this bench never reads
    with circuit.Session("calibration", calibration.deck_body()) as session:
        result = calibration.measure_core(session)
        calibration.calibrate(session, result, session.folder, gate=False)
        if code is None:
            code = result.settled_code
        if not 1 <= code <= 31:
            raise circuit.SimulationError(f"code {code} is outside the DAC")
        calibration.ibias_steps(session, result, code)
        if code not in result.direct:
            guess = result.core.settled(code)
            result.direct[code], _ = calibration.drive_code(session, result, code, guess if np.isfinite(guess) else result.release)
    amplitude = result.direct[code]
    if not np.isfinite(amplitude):
        raise circuit.SimulationError(f"no settled amplitude at code {code}")
    return result, code, amplitude


def transient(result, code, amplitude):
    """The whole circuit holding a code, started at that code's amplitude. Returns the time points and columns."""
    folder = circuit.corner()["folder"]
    compile_fsm(folder, code)
    flips = {f"flip{bit}": (code >> bit) & 1 for bit in range(5)}
    body = BODY.format(code=code, kick=growth.kick_for(amplitude, result.load[code], result.pin_ratio), bridges=bridges(code),
                       vpk=result.threshold[code] + DET_PRESET, ibias=f"{circuit.IBIAS:.6g}", step=PERIOD / POINTS, chgtol=circuit.CHGTOL,
                       stop=SETTLE + FIT, **flips)
    log, folder = circuit.simulate("whole", body, timeout=3000)
    if failed := [word for word in COSIM_FAILURES if word in log]:
        raise circuit.SimulationError(f"the FSM co-simulation failed ({failed[0]}), see {folder}/whole.log")
    # The trap correction needs every step that ngspice took, which wrdata writes only while output is not interpolated
    if circuit.values(log).get("interpolated") != 0 or "Interpolated" in log:
        raise circuit.SimulationError(f"the output is interpolated or the deck did not say, see {folder}/whole.log")
    time, columns = circuit.table(folder / "whole.txt")
    return time, columns


def run(code=None):
    """The whole bench at the environment's corner and supply, holding the given code, or else the settled code."""
    result, code, amplitude = calibrate(code)
    time, columns = transient(result, code, amplitude)
    rate, duty, current, mean_vpp, raw, det_high = waveform_figures(time, columns, code, circuit.corner()["vdd"])
    # the frequency read over the fit window, corrected for trap's dispersion on the steps that it took
    frequency = measure.trap_corrected_frequency(time, raw, SETTLE, time[-1])
    plot(time, columns[:, 0], columns[:, 1], columns[:, 2], circuit.corner()["folder"] / "whole.png")
    return {"envelope_rate_per_s": rate, "duty_pct": duty, "idd_ua": current * 1e6, "xin_mean_vpp": mean_vpp,
            "model_vpp": amplitude, "held_code": code, "frequency_mhz": frequency / 1e6, "frequency_raw_mhz": raw / 1e6,
            "trap_correction_ppm": (frequency / raw - 1) * 1e6, "frequency_offset_ppm": (frequency / F0 - 1) * 1e6,
            "det_high_pct": det_high, "df_dlni_ac_hz": calibration.ibias_pushing(result)}


FORMATS = {"envelope_rate_per_s": ".6g", "duty_pct": ".5g", "idd_ua": ".5g", "xin_mean_vpp": ".5g", "model_vpp": ".5g",
           "held_code": "d", "frequency_mhz": ".8g", "frequency_raw_mhz": ".8g", "trap_correction_ppm": ".4g",
           "frequency_offset_ppm": ".4g", "det_high_pct": ".4g", "df_dlni_ac_hz": ".4g"}


def main():
    try:
        figures = run()
    except (circuit.SimulationError, calibration.loop.WalkError, ValueError) as error:
        print(f"whole failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS[name]}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
