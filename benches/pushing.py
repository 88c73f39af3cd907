"""Supply pushing and df/d(ln I) of the whole circuit at tt and 27 C, run outside CI."""

import math
import multiprocessing
import sys

from model import leeson

from . import calibration, circuit, whole

# name: supply, IBIAS (A); the IBIAS steps are the calibration's own
RUNS = {
    "vdd_1v62": (1.62, 1e-6),
    "vdd_1v80": (1.8, 1e-6),
    "vdd_1v98": (1.98, 1e-6),
    "ibias_low": (1.8, 1e-6 * (1 - calibration.IBIAS_STEP)),
    "ibias_high": (1.8, 1e-6 * (1 + calibration.IBIAS_STEP)),
}
IBIAS_RUNS = ("ibias_low", "vdd_1v80", "ibias_high")
# The IBIAS steps hold the code that the 1.8 V run settled on: 2% less current can end the walk one code higher, and
# a code step would swamp the slope
STEPPED = ("ibias_low", "ibias_high")
FREQUENCIES = ("frequency_mhz", "frequency_raw_mhz")
RESULTS = circuit.ROOT / "build/pushing.txt"


def run(name, code=None):
    """One whole-circuit run, holding the given code or else the one that its own walk settles on."""
    vdd, ibias = RUNS[name]
    circuit.standalone(f"pushing_{name}", "tt", "nom", "nom", vdd, 27, ibias)
    try:
        return name, whole.run(code=code)
    except (circuit.SimulationError, calibration.loop.WalkError, ValueError) as error:
        return name, f"failed: {error}"


def checked(frequency):
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"a frequency of {frequency} MHz")
    return frequency


def supply_pushing(low, high, nominal, v_low, v_high):
    """(f(v_high) - f(v_low)) / f(nominal) / (v_high - v_low), in ppm/V."""
    return (checked(high) - checked(low)) / checked(nominal) / (v_high - v_low) * 1e6


def current_pushing(frequencies, currents):
    """df/d(ln I) in Hz from the frequencies (MHz) at one code with IBIAS (A) stepped, the DAC's current following
    IBIAS one for one (the calibration's ibias_transfer)."""
    return leeson.pushing([checked(frequency) * 1e6 for frequency in frequencies], currents)


def summary(figures):
    """Pushing from the corrected and the raw readings, as lines to print."""
    lines = []
    missing = [name for name in RUNS if not isinstance(figures.get(name), dict)]
    if missing:
        raise ValueError(f"no figures from {', '.join(missing)}")
    settled = {figures[name]["held_code"] for name in ("vdd_1v62", "vdd_1v80", "vdd_1v98")}
    if len(settled) > 1:
        lines.append(f"note: the supplies settled on different codes ({sorted(settled)}), so the pushing includes a code step")
    # a code step would swamp a 2% step of the current
    held = {name: figures[name]["held_code"] for name in IBIAS_RUNS}
    if len(set(held.values())) > 1:
        raise ValueError(f"the IBIAS steps held different codes: {held}")
    low, high = RUNS["vdd_1v62"][0], RUNS["vdd_1v98"][0]
    currents = [RUNS[name][1] for name in IBIAS_RUNS]
    for key in FREQUENCIES:
        reading = "corrected" if key == "frequency_mhz" else "raw"
        at = {name: figures[name][key] for name in RUNS}
        lines.append(f"supply_pushing_{reading}_ppm_per_v = "
                     f"{supply_pushing(at['vdd_1v62'], at['vdd_1v98'], at['vdd_1v80'], low, high):.4g}")
        lines.append(f"df_dlni_{reading}_hz = {current_pushing([at[name] for name in IBIAS_RUNS], currents):.4g}")
    lines.append(f"df_dlni_ac_hz = {checked_slope(figures['vdd_1v80'].get('df_dlni_ac_hz')):.4g}")
    return lines


def checked_slope(slope):
    if slope is None or not math.isfinite(slope):
        raise ValueError(f"the calibration's df/d(ln I) reads {slope}")
    return slope


def main():
    with multiprocessing.Pool(len(RUNS), maxtasksperchild=1) as pool:
        waiting = {name: pool.apply_async(run, (name,)) for name in RUNS if name not in STEPPED}
        _, nominal = waiting["vdd_1v80"].get()
        if isinstance(nominal, dict):
            waiting.update({name: pool.apply_async(run, (name, nominal["held_code"])) for name in STEPPED})
        done = {name: waiting[name].get()[1] for name in waiting}
    figures = {name: done.get(name, "failed: the 1.8 V run gave no code to hold") for name in RUNS}

    lines = []
    for name, found in figures.items():
        vdd, ibias = RUNS[name]
        held = "the 1.8 V run's code" if name in STEPPED else "settled code"
        lines.append(f"== {name}: tt, {vdd} V, 27 C, IBIAS {ibias * 1e6:.3g} uA, {held}")
        if isinstance(found, str):
            lines.append(f"{name} {found}")
            continue
        lines += [f"{name}.{key} = {value:{whole.FORMATS[key]}}" for key, value in found.items()]
    status = 0
    try:
        lines += summary(figures)
    except ValueError as error:
        lines.append(f"pushing failed: {error}")
        status = 1

    text = "\n".join(lines) + "\n"
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(text)
    print(text, end="")
    return status


if __name__ == "__main__":
    sys.exit(main())
