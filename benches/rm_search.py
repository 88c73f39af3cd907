"""Series-loss search at typical: the Rm in series with the crystal at which the 400-cycle envelope stops growing."""

import json
import sys

from model import crystal

from . import circuit, growth, measure

F0 = crystal.F0
PERIOD = 1 / F0
CYCLES = 400
SETTLE = 3e-6
STEPS = 8

# Rm goes in series with the whole crystal, C0 included, as on a bench
BODY = (growth.BODY.replace("Rm xin m1", "Rseries xin xs {{rseries}}\nRm xs m1")
        .replace("C0 xin xout", "C0 xs xout").replace(".param code=31", ".param code=31\n.param rseries=1"))


def rate(session, series, load):
    session.send("\n".join([
        "alterparam motional=1", f"alterparam rseries={max(series, 1.0)}", f"alterparam kick={growth.kick_for(growth.START_VPP, load)}",
        "reset", "save v(xin)", f"tran {PERIOD / 150} {SETTLE + (CYCLES + 2) * PERIOD} 0 {PERIOD / 150}", "wrdata rm.txt v(xin)"]))
    time, columns = circuit.table(session.folder / "rm.txt")
    found = measure.envelope_rate(time, columns[:, 0], F0, SETTLE, cycles=CYCLES)
    print(f"rm {series:.1f} ohm: envelope {found:.1f} 1/s", file=sys.stderr)
    return found


def main():
    folder = circuit.standalone("rm_search")
    with circuit.Session("rm_search", BODY.format(macro=circuit.macro())) as session:
        session.send("alterparam motional=0\nreset")
        rn_ac, load = circuit.port_ac(session)

        # bisection on the series loss, between growing and decaying
        low, high = 1.0, 1.3 * rn_ac
        if rate(session, low, load) <= 0 or rate(session, high, load) >= 0:
            raise circuit.SimulationError("the search range does not bracket the point where growth stops")
        for _ in range(STEPS):
            middle = (low + high) / 2
            if rate(session, middle, load) > 0:
                low = middle
            else:
                high = middle
    series = (low + high) / 2
    record = {"corner": "tt", "rm_ohm": round(series, 1), "rn_from_rm_ohm": round(series + crystal.effective_loss(load), 1),
              "rn_ac_ohm": round(rn_ac, 1), "resolution_ohm": round(high - low, 1)}
    (folder / "rm_search.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in record.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
