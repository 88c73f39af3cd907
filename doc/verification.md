# Verification records

These are the runs made outside CI, each with the command that made it. Every figure here is from the schematic of the six leaves in xo_analog (no block is drawn yet), with estimated wire loads. The calibration figures of amplitude are the model's, solved on the schematic's drive runs.

## Evidence for the design review

| Finding | Figure | Value | Command |
|---|---|---|---|
| R1 | XOUT's trough at the trip amplitude, ff_hot | 0.456 V (at least 0.1 V) | `signoff sim signoff/wasabi_pierce.toml calibration --corner ff_hot,ss_cold --samples 0 --out build/signoff/ev_cal` |
| R1 | DAC headroom at rest, code 31, ss_cold | 0.327 V (at least 0.3 V) | same run |
| R6 | Rn at code 31, ss_hot | 674 ohm (at least 563 ohm) | `signoff sim signoff/wasabi_pierce.toml rn_ac --corner ss_hot --out build/signoff/ev_rn` |

The same run gave trip and release at ff_hot of 0.593 and 0.423 Vpp and at ss_cold of 0.640 and 0.463 Vpp, measured with the core driving XIN on a slow ramp of drive current at code 31.

## Crossings

The calibration bench was run once at three crossings of the specification's ranges that no sign-off corner covers, with `make crossings` (model/crossing.py builds the kit's section with the passive corners swapped, as sign-off does). The results are in build/crossings.txt after the run.

| Crossing | Settled code | rn_settled | Amplitude | Trip, release | XOUT trough at trip |
|---|---|---|---|---|---|
| ff, 1.62 V, 105 C, resistors and capacitors high | 12 | 244 ohm | 0.572 Vpp | 0.661, 0.470 Vpp | 0.375 V |
| ff, 1.98 V, 105 C, resistors high, capacitors low | 12 | 388 ohm | 0.695 Vpp | 0.677, 0.479 Vpp | 0.388 V |
| ss, 1.98 V, -40 C, resistors and capacitors low | 12 | 551 ohm | 0.504 Vpp | 0.595, 0.416 Vpp | 0.789 V |

Every crossing reaches READY (DET rises on the code-31 ramp with the core driving XIN) and settles within the amplitude and margin limits. The second row is the case of fast devices, 105 C and high resistors, where the trip level could have moved up to the full-code amplitude. At ff_hot the driven core at code 31 still shows 3 Re at 1.0 Vpp, so the trip level of 0.677 Vpp is reached with room to spare. The block benches of the squarer and the detector were also run at ff, 1.62 V, 105 C with the passives high and at ss, 1.98 V, -40 C with the passives low, with duty between 50.2 and 51.7% and trip at most 0.693 Vpp (the detector's run at ff, 1.98 V, 105 C with the resistors high). Those block runs used copies of the kit's sections in a scratch folder and are not repeatable from the repository; the calibration runs above are (make crossings).

## Series-loss search

`make rm-search` raises a resistor Rm in series with the whole bench crystal (C0 included) at typical and code 31 until the envelope, fitted over 400 cycles, stops growing. Its Rn = Rm + Re is set beside the AC figure of the same netlist.

| Figure | Value |
|---|---|
| Rm where the envelope stops growing | 964.6 ohm (bisection to 5.1 ohm) |
| Rn = Rm + Re | 1002.1 ohm |
| Rn from the AC port, same netlist | 1002.1 ohm |

The two agree to the search's resolution. The record is written to build/rm_search/rm_search.json by the run.

## Integration check

tests/test_crystal_decay.py runs the bench crystal alone with a 100 ohm total series resistance under trap integration and checks that it decays at R/(2 L1) within 2%. It runs in CI. With the core attached, trap integration at 50 points a cycle still damped the crystal (doc/failures.md), so the crystal benches use 150 points a cycle.

## Open risks

These were seen while designing and are not covered by any row yet.

- The calibration ends on the floor code (12) at every corner, crossing and mismatch sample run so far, so the walk down never stops on the detector's release. The settled margin and amplitude are then set by the floor code and RLOSS rather than by the detector.
- The comparator's hysteresis shrinks at low input common mode at ff, 105 C (1.7 mV at 0.35 V against 34 mV at 0.55 V, from its block deck). The detector's rest level was raised to keep the common mode at 0.51 to 0.67 V, and no margin study of that has been run.
- The squarer's duty cycle under mismatch was run only as a scratch deck with the kit's mismatch section (10 seeds at tt and 0.4 Vpp, 49.8 to 53.2%). The duty row is judged at the corners only.
- With XIN quiet, before the crystal starts, the squarer's later stages sit near their trip points and draw 3 to 39 uA over the corners.
- The detector's trip margin at ff, 105 C with the resistors high was not run with mismatch.
