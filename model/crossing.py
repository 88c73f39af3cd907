"""Calibration at the crossings of the specification's ranges that no sign-off corner covers, run once outside CI."""

import sys

from . import calibration, circuit

# name: process, resistors, capacitors, supply, temperature
CROSSINGS = {
    "ff_hot_low_supply_passives_high": ("ff", "high", "high", 1.62, 105),
    "ff_hot_resistors_high": ("ff", "high", "low", 1.98, 105),
    "ss_cold_high_supply_passives_low": ("ss", "low", "low", 1.98, -40),
}


def main(names):
    for name in names or CROSSINGS:
        process, res, cap, vdd, temp = CROSSINGS[name]
        circuit.standalone(f"crossing_{name}", process, res, cap, vdd, temp)
        try:
            with circuit.Session("calibration", calibration.deck_body()) as session:
                result = calibration.settle(session)
        except (circuit.SimulationError, ValueError) as error:
            print(f"{name}: calibration failed: {error}")
            continue
        print(f"== {name}: {process}, resistors {res}, capacitors {cap}, {vdd} V, {temp} C")
        calibration.report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
