"""Growth bench: the crystal and the macro at full code from a small motional current, against the envelope equation."""

import sys

from model import crystal

from . import circuit, measure

F0 = crystal.F0
PERIOD = 1 / F0
SETTLE = 3e-6
CYCLES = 400
START_VPP = 2e-3

BODY = """
.param code=31
.param kick=0
.param motional=1
{macro}

* Bench crystal. The step in series with the motional arm leaves C1m charged off its rest,
* which starts the resonator with a set motional current once the bias is at its operating point.
Rm xin m1 {{10 + (1 - motional)*1e15}}
Lm m1 m2 11m
Cm m2 m3 11f
Vkick m3 xout pwl(0 0 1n {{kick}})
C0 xin xout {{3p*motional + 1e-20}}

* small-signal port for Rn, used with the crystal taken out
Iport xout xin dc 0 ac 1
.options method=trap
"""


def kick_for(amplitude_vpp, load, pin_ratio=2 / 3):
    """Series step that sets up the resonator for a given XIN amplitude. pin_ratio is XIN's share of the pin voltage."""
    port = amplitude_vpp / 2 / pin_ratio
    return port * (crystal.C0 + load) / crystal.C1


def macro():
    """The macro with CLK_OUT's gate closed, as READY is in boost; the squarer runs, as in the calibration's drives.
    With the gate open, trap steps over its edges at ff_cold and the run takes several times longer."""
    text = circuit.macro()
    if text.count(" code0 en en det ") != 1:
        raise circuit.SimulationError("the macro's instance is not where the growth bench expects it")
    return text.replace(" code0 en en det ", " code0 en 0 det ")


def main():
    try:
        with circuit.Session("growth", BODY.format(macro=macro())) as session:
            session.send("alterparam motional=0\nreset")
            rn, load = circuit.port_ac(session)
            stop = SETTLE + (CYCLES + 2) * PERIOD
            session.send("\n".join([
                "alterparam motional=1", f"alterparam kick={kick_for(START_VPP, load)}", "reset",
                "save v(xin)",
                f"tran {PERIOD / 150} {stop} 0 {PERIOD / 150}",
                "wrdata growth.txt v(xin)"]))
            time, columns = circuit.table(session.folder / "growth.txt")
    except (circuit.SimulationError, ValueError) as error:
        print(f"growth failed: {error}", file=sys.stderr)
        return 1

    simulated = measure.envelope_rate(time, columns[:, 0], F0, SETTLE, cycles=CYCLES)
    predicted = crystal.growth_rate(rn, load)
    print(f"growth_rate_per_s = {simulated:.6g}")
    print(f"model_rate_per_s = {predicted:.6g}")
    print(f"growth_error_pct = {abs(simulated / predicted - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
