"""The calibration on the model at every corner for crystals of 5, 10 and 20 ohm series loss, and warm wakes from
a retained code two below and two above the settled one with 20 ohm, run outside CI."""

import copy
import multiprocessing
import sys
import tomllib

from model import crystal, loop

from . import calibration, circuit

SERIES_LOSS = (5.0, 10.0, 20.0)
WARM_LOSS = 20.0
WARM_OFFSETS = (-2, 2)
PASSIVES = {"high": "high", "low": "low", None: "nom"}


def corners():
    text = (circuit.ROOT / "signoff/wasabi_pierce.limits.toml").read_text()
    return {corner["name"]: corner for corner in tomllib.loads(text)["corner"]}


def run_corner(name):
    corner = corners()[name]
    folder = circuit.standalone(f"esr_{name}", corner["process"], PASSIVES[corner.get("res")], PASSIVES[corner.get("cap")],
                                corner["vdd"], corner["temp"])
    rows = []
    try:
        with circuit.Session("calibration", calibration.deck_body()) as session:
            measured = calibration.measure_core(session)
            for r1 in SERIES_LOSS:
                result = calibration.calibrate(session, copy.deepcopy(measured), folder, r1, name=f"walk_r{r1:g}")
                code = result.settled_code
                loss = crystal.effective_loss(result.load[code], r1)
                rows.append(f"{name:8s} {r1:5g} {code:5d} {calibration.exit_kind(result.walk):>8s} {result.settled_amplitude:8.3f} "
                            f"{result.rn_ac[code]:7.0f} {loss:6.1f} {result.rn_ac[code] / loss:6.2f} "
                            f"{result.walk['ready_s'] * 1e3:6.3f} {result.release:8.3f} {result.warm['hold_code']:5d}")
                if r1 != WARM_LOSS:
                    continue
                for offset in WARM_OFFSETS:
                    retained = code + offset
                    (wake,), _ = calibration.walk(result, folder, f"warm_r{r1:g}_{retained}",
                                                  wakes=({"kind": "warm", "retained": retained},))
                    rows.append(f"{name:8s} {r1:5g} warm wake from code {retained}: holds code {wake['hold_code']} "
                                f"({calibration.exit_kind(wake)}) after {len(wake['codes']) - 1} codes, HOLD at "
                                f"{wake['hold_s'] * 1e3:.2f} ms, {loop.charge(wake, calibration.supply_tables(result)) * 1e9:.1f} nC")
    except (circuit.SimulationError, loop.WalkError, ValueError) as error:
        rows.append(f"{name:8s} failed: {error}")
    return "\n".join(rows)


def main(names):
    names = names or list(corners())
    print(f"{'corner':8s} {'R1':>5s} {'code':>5s} {'exit':>8s} {'Vpp':>8s} {'Rn':>7s} {'Re':>6s} {'Rn/Re':>6s} "
          f"{'ready':>6s} {'release':>8s} {'warm':>5s}", flush=True)
    failed = False
    with multiprocessing.Pool(len(names), maxtasksperchild=1) as pool:
        for text in pool.map(run_corner, names):
            print(text, flush=True)
            failed |= "failed:" in text
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
