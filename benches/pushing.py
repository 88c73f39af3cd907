"""Supply pushing and df/d(ln I) of the whole circuit at tt and 27 C, run outside CI."""

import math
import multiprocessing
import sys

from . import calibration, circuit, whole

# name: supply, codes above the settled one
RUNS = {
    "vdd_1v62": (1.62, 0),
    "vdd_1v80": (1.8, 0),
    "vdd_1v98": (1.98, 0),
    "vdd_1v80_code_up": (1.8, 1),
}
FREQUENCIES = ("frequency_mhz", "frequency_raw_mhz")
RESULTS = circuit.ROOT / "build/pushing.txt"


def run(name):
    vdd, offset = RUNS[name]
    circuit.standalone(f"pushing_{name}", "tt", "nom", "nom", vdd, 27)
    try:
        return name, whole.run(offset)
    except (circuit.SimulationError, calibration.loop.WalkError, ValueError) as error:
        return name, f"failed: {error}"


def checked(frequency):
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"a frequency of {frequency} MHz")
    return frequency


def supply_pushing(low, high, nominal, v_low, v_high):
    """(f(v_high) - f(v_low)) / f(nominal) / (v_high - v_low), in ppm/V."""
    return (checked(high) - checked(low)) / checked(nominal) / (v_high - v_low) * 1e6


def current_pushing(settled, above, code):
    """df/d(ln I) in Hz from the frequencies (MHz) at a code and the code above it, one DAC unit being 1 uA."""
    if code < 1:
        raise ValueError(f"code {code} carries no current")
    return (checked(above) - checked(settled)) * 1e6 / math.log((code + 1) / code)


def summary(figures):
    """Pushing from the corrected and the raw readings, as lines to print."""
    lines = []
    missing = [name for name in RUNS if not isinstance(figures.get(name), dict)]
    if missing:
        raise ValueError(f"no figures from {', '.join(missing)}")
    settled = {figures[name]["held_code"] for name in ("vdd_1v62", "vdd_1v80", "vdd_1v98")}
    if len(settled) > 1:
        lines.append(f"note: the supplies settled on different codes ({sorted(settled)}), so the pushing includes a code step")
    code = figures["vdd_1v80"]["held_code"]
    low, high = RUNS["vdd_1v62"][0], RUNS["vdd_1v98"][0]
    if figures["vdd_1v80_code_up"]["held_code"] != code + 1:
        raise ValueError(f"the code-up run held {figures['vdd_1v80_code_up']['held_code']}, not {code + 1}")
    for key in FREQUENCIES:
        reading = "corrected" if key == "frequency_mhz" else "raw"
        at = {name: figures[name][key] for name in RUNS}
        lines.append(f"supply_pushing_{reading}_ppm_per_v = "
                     f"{supply_pushing(at['vdd_1v62'], at['vdd_1v98'], at['vdd_1v80'], low, high):.4g}")
        lines.append(f"df_dlni_{reading}_hz = {current_pushing(at['vdd_1v80'], at['vdd_1v80_code_up'], code):.4g}")
    return lines


def main():
    with multiprocessing.Pool(len(RUNS), maxtasksperchild=1) as pool:
        figures = dict(pool.map(run, RUNS))

    lines = []
    for name, found in figures.items():
        vdd, offset = RUNS[name]
        lines.append(f"== {name}: tt, {vdd} V, 27 C, settled code + {offset}")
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
