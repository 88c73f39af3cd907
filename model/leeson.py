"""Leeson's phase-noise estimate for the crystal oscillator, from figures of the circuit at its settled code.

The form that the calibration reports is the regenerative term with the FM of the gain current's noise on top, derived
for this circuit as follows. The crystal's motional arm (R1, L1, C1) closes through the circuit's port, and at
the settled amplitude the large-signal Rn cancels the loss in that loop, so near f0 the loop's impedance is only the
arm's detuning, j 4 pi L1 fm. A series noise voltage en^2 (V^2/Hz) in the loop, with R1's own 4 k T R1 and the
circuit's noise referred into the arm, then drives a current en / (4 pi L1 fm). Half of its power is phase
modulation, so against a motional current of amplitude Im

    L_white(fm) = en^2 / ((4 pi L1 fm)^2 Im^2) = (2 F k T / Ps) (f0 / (2 Q fm))^2

with F = en^2 / (4 k T R1), Ps = Im^2 R1 / 2 the power dissipated in R1, and Q = 2 pi f0 L1 / R1 the crystal's own Q.
That is four times Leeson's (F k T / 2 Ps) (f0 / 2 Q fm)^2, whose Ps is the power at the amplifier's input, and the
loss on the pins enters through F, not through a loaded Q. Leeson's floor term is left out, because the circuit's own
noise across the pins is not shaped by the crystal and meets the carrier there, not across R1.

Flicker reaches the phase through the frequency's dependence on the gain current I, which the DAC sets. With that
current's relative noise S_I / I^2 and the slope df / d(ln I), the frequency noise is (df / d ln I)^2 S_I / I^2, and

    L_flicker(fm) = (df / d ln I)^2 (S_I / I^2)(fm) / (2 fm^2)

Flicker current noise falls as 1 / fm, so L_flicker falls as 1 / fm^3 and crosses L_white at fc = fm L_flicker / L_white.

The calibration forms the figure at the settled code as follows. S_I / I^2 is the .noise density of the current that
the DAC delivers to the gain device at fm, with a flicker share phi of it. df / d(ln I) is the slope of the loaded
crystal's frequency (from the small-signal load across the pins) against ln I, with IBIAS stepped 2% each way, so
that every unit's current moves at a fixed code as the bias chain's flicker moves it. The white part of S_I makes
white FM, which falls as 1 / fm^2 and adds to L_white, so with L_I the current's FM from the whole S_I

    L(fm) = L_white + L_I = (L_white + (1 - phi) L_I) (1 + fc / fm),    fc = fm phi L_I / (L_white + (1 - phi) L_I)

The total S_I sets the figure at fm, and only its flicker part sets fc.

The older form, L(fm) = (F k T / (2 Ps)) (1 + (f0 / (2 QL fm))^2) (1 + fc / fm) with the gain device's own flicker
corner for fc (Leeson's "A simple model of feedback oscillator noise spectrum", Proc. IEEE, 1966), is kept beside it
for comparison.
"""

import math

import numpy as np

from . import crystal

BOLTZMANN = 1.380649e-23


def _positive(name, value, zero_allowed=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero_allowed):
        raise ValueError(f"{name} must be {'non-negative' if zero_allowed else 'positive'} and finite, got {value}")
    return value


def phase_noise(offset, f0, loaded_q, signal_power, noise_factor, flicker_corner, temperature):
    """The older form's L(fm) in dBc/Hz at an offset fm (Hz). Temperature in kelvin, the same as in the noise factor.

    A flicker corner of zero means no flicker.
    """
    fm = _positive("offset", offset)
    f0 = _positive("f0", f0)
    ql = _positive("loaded Q", loaded_q)
    ps = _positive("signal power", signal_power)
    f = _positive("noise factor", noise_factor)
    fc = _positive("flicker corner", flicker_corner, zero_allowed=True)
    kt = BOLTZMANN * _positive("temperature", temperature)
    if f < 1:
        raise ValueError(f"a noise factor below 1 is not physical, got {f}")

    floor = f * kt / (2 * ps)
    resonator = 1 + (f0 / (2 * ql * fm)) ** 2
    flicker = 1 + fc / fm
    return 10 * math.log10(floor * resonator * flicker)


def motional_current(xin_vpp, pin_ratio, load, shunt=crystal.C0, frequency=crystal.F0):
    """Motional current amplitude (A) from the XIN amplitude (V peak-to-peak).

    The pin voltage is XIN's amplitude over pin_ratio (XIN over XIN - XOUT). The motional arm's current closes
    through C0 and the circuit's load capacitance in parallel, Rn and the pins' loss being small beside their
    reactance, so Im = 2 pi f (C0 + CL) Vpins.
    """
    pins = _positive("XIN amplitude", xin_vpp) / 2 / _positive("pin ratio", pin_ratio)
    capacitance = _positive("C0", shunt) + _positive("load capacitance", load)
    return 2 * math.pi * _positive("frequency", frequency) * capacitance * pins


def signal_power(current, resistance=crystal.R1):
    """Ps = Im^2 R / 2, the power dissipated in the crystal's motional resistance."""
    return _positive("motional current", current) ** 2 * _positive("resistance", resistance) / 2


def referred_loss(pin_loss, load, shunt=crystal.C0):
    """A series loss on the pins seen in the motional arm: R (CL / (C0 + CL))^2, as in the growth rate."""
    load = _positive("load capacitance", load)
    return _positive("pin loss", pin_loss, zero_allowed=True) * (load / (_positive("C0", shunt) + load)) ** 2


def loaded_q(pin_loss, load, shunt=crystal.C0, inductance=crystal.L1, resistance=crystal.R1, frequency=crystal.F0):
    """QL = 2 pi f0 L1 / (R1 + the non-compressing pin loss referred into the motional arm)."""
    total = _positive("R1", resistance) + referred_loss(pin_loss, load, shunt)
    return 2 * math.pi * _positive("frequency", frequency) * _positive("L1", inductance) / total


def series_noise(current_density, rn, load, shunt=crystal.C0, frequency=crystal.F0):
    """The pins' noise current density (A/sqrt(Hz)) as a series voltage density (V/sqrt(Hz)) in the motional arm.

    The current source across the pins sees the circuit's port (-Rn in series with CL) in parallel with C0.
    """
    omega = 2 * math.pi * _positive("frequency", frequency)
    port = -_positive("Rn", rn) - 1j / (omega * _positive("load capacitance", load))
    across = -1j / (omega * _positive("C0", shunt))
    return _positive("noise current density", current_density) * abs(port * across / (port + across))


def noise_factor(current_density, rn, load, temperature, shunt=crystal.C0, resistance=crystal.R1,
                 frequency=crystal.F0):
    """F = 1 + en^2 / (4 k T R1), en the circuit's noise referred into the motional arm. Temperature in kelvin."""
    en = series_noise(current_density, rn, load, shunt, frequency)
    thermal = 4 * BOLTZMANN * _positive("temperature", temperature) * _positive("R1", resistance)
    return 1 + en ** 2 / thermal


def flicker_corner(frequencies, density):
    """Where a power density spectrum (any unit per Hz) rises to twice its white floor, in Hz.

    The floor is the density at the highest frequency, so the sweep must end well inside the white region.
    The crossing is interpolated as ln(density) against ln(frequency).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or density.shape != frequencies.shape or frequencies.size < 2:
        raise ValueError("need at least two frequencies and as many densities")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise ValueError("spectrum contains NaN or infinity")
    if np.any(frequencies <= 0) or np.any(density <= 0):
        raise ValueError("frequencies and densities must be positive")
    order = np.argsort(frequencies)
    frequencies, density = frequencies[order], density[order]
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies repeat")

    target = 2 * density[-1]
    above = np.flatnonzero(density >= target)
    if above.size == 0:
        raise ValueError(f"the spectrum stays within twice its floor down to {frequencies[0]:g} Hz")
    last = above[-1]
    x, y = np.log(frequencies[last:last + 2]), np.log(density[last:last + 2])
    fraction = (y[0] - math.log(target)) / (y[0] - y[1])
    return float(math.exp(x[0] + fraction * (x[1] - x[0])))


def white_fm(offset, f0, quality, signal_power, noise_factor, temperature):
    """L_white(fm) = (2 F k T / Ps) (f0 / (2 Q fm))^2, as a ratio per Hz. Ps in R1, F against R1, Q the crystal's own."""
    fm = _positive("offset", offset)
    q = _positive("Q", quality)
    f = _positive("noise factor", noise_factor)
    if f < 1:
        raise ValueError(f"a noise factor below 1 is not physical, got {f}")
    kt = BOLTZMANN * _positive("temperature", temperature)
    return 2 * f * kt / _positive("signal power", signal_power) * (_positive("f0", f0) / (2 * q * fm)) ** 2


def flicker_fm(offset, pushing, relative_noise):
    """L_flicker(fm) = (df / d ln I)^2 (S_I / I^2) / (2 fm^2), as a ratio per Hz. pushing in Hz, S_I / I^2 per Hz at fm."""
    if pushing is None or not math.isfinite(float(pushing)):
        raise ValueError(f"df/d(ln I) must be finite, got {pushing}")
    fm = _positive("offset", offset)
    return float(pushing) ** 2 * _positive("S_I / I^2", relative_noise, zero_allowed=True) / (2 * fm ** 2)


def fm_corner(offset, white, flicker):
    """fc where a 1/fm^3 flicker FM meets a 1/fm^2 white FM, from both at one offset."""
    return _positive("offset", offset) * _positive("flicker FM", flicker, zero_allowed=True) / _positive("white FM", white)


def current_fm_corner(offset, white, current, flicker_share):
    """The 1/fm^2 floor and fc when the gain current's noise is part flicker and part white.

    white is L_white and current the FM from the whole S_I at the offset, both as ratios per Hz. The white part of
    S_I joins the floor, and only the flicker part rises as 1/fm^3.
    """
    share = _positive("flicker share", flicker_share, zero_allowed=True)
    if share > 1:
        raise ValueError(f"a flicker share above 1 is not physical, got {share}")
    current = _positive("current FM", current, zero_allowed=True)
    floor = _positive("white FM", white) + (1 - share) * current
    return floor, fm_corner(offset, floor, share * current)


def regenerative(offset, white, corner):
    """L(fm) = L_white(fm) (1 + fc / fm) in dBc/Hz."""
    return 10 * math.log10(_positive("white FM", white) * (1 + _positive("corner", corner, zero_allowed=True) / _positive("offset", offset)))


def unloaded_q(inductance=crystal.L1, resistance=crystal.R1, frequency=crystal.F0):
    """Q = 2 pi f0 L1 / R1."""
    return 2 * math.pi * _positive("frequency", frequency) * _positive("L1", inductance) / _positive("R1", resistance)


def pushing(frequencies, currents):
    """df / d(ln I) in Hz from two or more (frequency, current) points, by a least-squares line in ln I."""
    frequencies = np.asarray(frequencies, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != currents.shape or frequencies.size < 2:
        raise ValueError("need at least two frequencies and as many currents")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(currents))) or np.any(currents <= 0):
        raise ValueError("frequencies must be finite and currents positive")
    logs = np.log(currents)
    if np.ptp(logs) == 0:
        raise ValueError("the currents are all equal")
    return float(np.polyfit(logs, frequencies, 1)[0])


def loaded_frequency(load, inductance=crystal.L1, motional=crystal.C1, shunt=crystal.C0):
    """The crystal's frequency against a load capacitance: the arm's L1 with C1 in series with C0 + CL."""
    total = _positive("C0", shunt) + _positive("load capacitance", load)
    series = _positive("C1", motional) * total / (motional + total)
    return 1 / (2 * math.pi * math.sqrt(_positive("L1", inductance) * series))
