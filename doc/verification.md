# Verification records

These are the runs made outside CI, each with the command that made it. Since the top cell was drawn (issue 13), all six leaves are drawn and the decks simulate the netlists that signoff extracts from their layouts (capacitance only), with the wires between them from the top cell's extraction (spice/xo_analog_wiring.spice). The records below that name an earlier revision were made with xo_core and gm_dac drawn and the other four leaves as schematics in xo_analog, with the wire loads between blocks estimated from the floorplan. Amplitudes and the start-up estimate are the model's, solved on the transistors' drive runs.

## Schematics redrawn

Each leaf was drawn in xschem with wires, netlisted with the Makefile's xschem command, and compared with the netlist of the generated schematic that it replaced:

```
netgen -batch lvs "OLD/CELL.spice CELL" "NEW/CELL.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl CELL.lvs.txt
```

| Leaf | netgen's final result |
|---|---|
| xo_core | Circuits match uniquely |
| gm_dac | Circuits match uniquely (15 symmetries among bit 4's units, as in the old netlist against itself) |
| bias_gen | Circuits match uniquely |
| peak_detector | Circuits match uniquely |
| hyst_comparator | Circuits match uniquely |
| clock_squarer | Circuits match uniquely |

Every device's model, W, L, nf and junction-area expressions were also compared one by one, and an operating point of each new netlist was run in ngspice. Two sizing changes went in after the proof: C1 and C2 of xo_core became 4 and 8 MIM units of 19.5 um (C1's area unchanged, C2's 6% smaller), and the DAC reference sink in bias_gen went from 8 to 12 units. Later, the units became 18.3 um for a 3.2 pF load, and bias_gen's VBN mirrors and the detector's sinks grew to four times the units at L = 8 um (phase noise, below).

## Start-up sizing

The calibration bench integrates dV/dt = V (Rn(V) (CL/(C0+CL))^2 - R1) / (2 L1) over code 31's measured Rn(A), from 10 uV at XIN to the trip level, and prints enable to READY as ready_estimate_ms. It allowed a fixed 10 us for the bias to settle after enable when the table below was made (the bench now measures it), lets the crystal grow while the FSM blanks DET for BLANK_CYCLES, and adds two CLK_AON cycles of synchroniser and four samples of DET. The envelope model with the RTL in the loop (below) now gives the start-up row, and the bench keeps this estimate beside it as a check.

| Design | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| 21 uA at full code (0.67 uA a unit), FLOOR_CODE 12 | | 1.24 ms | 1.53 ms | | | schematic |
| 31 uA at full code (1 uA a unit), FLOOR_CODE 8 | 0.85 ms | 0.87 ms | 1.02 ms | 0.77 ms | 0.86 ms | schematic |
| the same, xo_core and gm_dac drawn | 0.87 ms | 0.89 ms | 1.05 ms | 0.79 ms | 0.88 ms | extracted |

The runs were `signoff sim signoff/wasabi_pierce.toml calibration --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on each design. The same last run gave the figures below at the settled code 8, which is FLOOR_CODE at every corner.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Rn at code 31 (ohm) | 1350 | 1263 | 933 | 1878 | 1398 |
| Rn at the settled code (ohm) | 342 | 327 | 221 | 520 | 331 |
| Settled amplitude (Vpp) | 0.547 | 0.545 | 0.560 | 0.523 | 0.541 |
| Code 31's own amplitude (Vpp) | 1.62 | 1.63 | 1.51 | 1.61 | 1.52 |
| Trip and release (Vpp) | 0.629, 0.446 | 0.638, 0.466 | 0.640, 0.425 | 0.616, 0.462 | 0.591, 0.426 |
| XOUT's trough at the trip amplitude (V) | 0.588 | 0.736 | 0.495 | 0.667 | 0.444 |
| DAC headroom at rest, code 31 (V) | 0.642 | 0.308 | 0.563 | 0.734 | 0.992 |

These two tables are from the design of that time, before C1 and C2 were resized for the 3.2 pF load and before the bias chain grew against flicker FM; the present design's figures are in the datasheet, from its CI run. The ss_hot corner is the slowest, and it stayed near 1.05 ms, inside the 1.5 ms stretch. BLANK_CYCLES stays 128: the trip comes 0.8 ms or more after enable, so the blanking ends long before and costs no time.

## Drawn blocks

`signoff run signoff/xo_core.toml` and `signoff run signoff/gm_dac.toml` take the two layouts through the KLayout deck and Magic's full rules, LVS against the xschem netlists, and their block rows at tt, ss_hot and ff_cold. xo_core is 156.4 by 92.8 um since its C1 and C2 units went from 19.5 to 18.3 um (163.0 by 94.6 um before), and gm_dac 129.6 by 15.9 um. gm_dac's block rows now also run at ss_cold with OUT 0.30 V below VDD, the headroom that the macro leaves it at code 31 at ss_cold (dac_headroom_v 0.308 V): `signoff run signoff/gm_dac.toml` gave SIGNOFF PASS with 29.74 uA at full scale and a smallest step of 0.959 uA there, the worst of its four corners. Drawn wiring took about 10% of the core's Rn at tt (1093 ohm on the schematic against 985 ohm extracted, both at 21 uA, before the DAC grew). The figures of the final design are in the README.

## The other four leaves and the top cell drawn

Each leaf's own configuration takes it through the KLayout deck and Magic's full rules, LVS against its xschem netlist and its one row at tt and the two corners where the row bites; `signoff run signoff/NAME.toml` gave SIGNOFF PASS for each on the merged revision (f031a3d):

| Leaf | Size | Row | Figures |
|---|---|---|---|
| bias_gen | 147.0 x 50.8 um | IDAC from 1 uA into the DAC's reference diode, 2.71 to 3.3 uA | 3.001 uA at tt, 2.991 uA at ss_cold, 3.009 uA at ff_hot |
| peak_detector | 94.5 x 74.3 um | XIN amplitude where VPK meets VTH, at most 1.05 Vpp | 0.742 Vpp at tt, 0.811 Vpp at ff, -40 C with resistors high, 0.677 Vpp at ss, 105 C with resistors low |
| hyst_comparator | 62.5 x 19.2 um | hysteresis at INN = 0.51 V, at least 5 mV | 28.0 mV at tt, 11.0 mV at ff_hot, 27.6 mV at ss_cold |
| clock_squarer | 98.4 x 22.8 um | duty cycle into 50 fF, 45 to 55% | 49.29% at tt, 48.64% at ss_hot, 49.75% at ff_cold |

Each leaf was also run in the macro's block benches at tt with its layout key and without it (`signoff sim signoff/wasabi_pierce.toml BENCH --corner tt --samples 0`, with `--schematic` or on the branch before the key). bias_gen changed rn_full from 1533.2 to 1533.9 ohm and left the detector chain's levels to the last digit. The drawn detector raised the chain's trip from 0.7244 to 0.7414 Vpp and its release from 0.6006 to 0.6142 Vpp, because its coupling capacitor's bottom plate adds 6.9 fF to the follower's gate (doc/failures.md). The drawn comparator moved them by -0.2% and +0.2% (trip 0.7257, release 0.5983 Vpp). The drawn squarer moved its duty cycle into 50 fF from 49.19 to 49.29%, its supply from 6.67 to 8.41 uA, its input capacitance from 42.0 to 48.1 fF and its loop's phase margin from 80.0 to 83.3 deg, and it gave no runt in squarer_runts at tt. Its extracted netlist runs squarer_runts 1.5 to 1.7 times slower (311 s against 185 s at tt, 723 s against 469 s at ff_cold, the pairs run side by side), and the squarer block 1.28 times slower at ff_cold; merging its 67 coupling capacitors under 0.1 fF into ground changed that by nothing, so the cost is in the capacitance that the fast nodes now carry.

The top cell (324.9 x 173.2 um) passes the same DRC and LVS against xo_analog without its wires in `signoff run signoff/xo_analog.toml`, where Rn at full code on its own flat extraction, every leaf and the wires between them together, reads 1534 ohm at tt and 1073.9 ohm at ss_hot, as the macro's rn_full reads on the leaves' netlists with the generated wiring. The wiring (make wiring) puts 8.2 fF on XIN, 5.1 fF on XOUT, 8.6 fF on IDAC, 7.5 fF on VBN and 17.2 fF on VBP, against the floorplan's estimates of 20, 6, 20, 10 and 10 fF. The largest couplings are between neighbouring tracks of the channel: 3.6 fF from CLK_OUT to READY, 2.7 fF from SQ_EN to DET, about 2 fF between neighbouring CODE bits, and 0.55 fF from CLK_OUT to XIN.

In the clean-clone CI run of 903765f (2026-12-27, all six leaves extracted and the generated wiring in every deck) every row of the macro that was met before is still met, and the macro ended in SIGNOFF OPEN on the one pending row, as before. Against the run of 220a4df, with four leaves as schematics: the walk at tt now ends on the release at code 9 instead of the floor (the drawn detector's levels sit about 2% higher), so Rn at the settled code reads 457 against 399 ohm at tt and the supply while holding it 24.6 against 21.5 uA; the other corners hold the same codes. XIN's lowest voltage over the cold wake reads -0.297 V at ss_hot (-0.289 V before), 3 mV inside its row. The function rows read -22.7 to +3.8 /s (-4.9 to +13.7 before), the duty cycle 47.7 to 49.6%, the open clock gate's share of the supply 2.02 to 3.30 uA (1.42 to 1.71 before) and the start-code limit 12 to 14, so START_CODE 12 still holds. The figures are in the README and the datasheet.

The same CI run took 90.9 minutes. To tell the machine from the circuit, the calibration at tt ran once on the unchanged revision b96acd6 and once on f031a3d, side by side with two runs of the whole bench at ff_cold (`signoff sim signoff/wasabi_pierce.toml calibration --corner tt --samples 0 -j 1` in each checkout, 2026-12-27 from 01:26): the old revision took 24.4 minutes, against 8.9 minutes for the same run in the CI run of 220a4df, and the drawn revision reached the same point of its walk 1.14 times later. The whole-bench runs were stopped before they finished. In the CI run's second hour, when the flow bench ran as fast as before, the benches with the drawn leaves took 1.2 to 1.3 times as long as in the run of 220a4df.

## Crossings

`make crossings` (benches/crossing.py) runs every block's shortest bench and the calibration at crossings of the specification's ranges that no sign-off corner covers, from the repository alone: it builds the kit's section with the passive corners swapped, as sign-off does, sets every IBIAS source of the decks to the crossing's current, and takes xo_core and gm_dac from `signoff extract`. The run below was made on 2026-12-26 on the design of revision 6004154, before the wake modes and the clock gate, and was not rerun after them and wrote build/crossings.txt; the detector block bench's trip_vpp and release_vpp were read from the same run's logs after the bench runner learnt to parse a .measure's line with its points (tests/test_circuit.py), since the first pass of the record had dropped them.

Four crossings are fixed, at 1 uA:

- A: ff, resistors and capacitors high, 1.62 V, 105 C;
- B: ff, resistors high, capacitors low, 1.98 V, 105 C;
- C: ss, resistors and capacitors low, 1.98 V, -40 C;
- D: ss, resistors low, capacitors high, 1.62 V, 105 C, the margin crossing, where slow devices at 105 C meet low resistors (less loss to compress against) and high capacitors (less Rn per unit of gm).

The ends of the IBIAS range are chosen by a screen, not by guess. At 0.8 and at 1.2 uA the screen runs the calibration's AC sweep and the detector's offset at rest (VTH - VPK at the floor code) at every combination of ss and ff, 1.62 and 1.98 V, -40 and 105 C, resistors low and high and capacitors low and high: 64 runs, all of which finished. At each end and each temperature it then takes the candidates where each row bites hardest. At 0.8 uA these are the least Rn at the floor code (rn_settled), the least ratio of device Rn over the loss at the floor code, which gives the least floor amplitude (amplitude), and the lowest detector offset, which gives the lowest release level (amplitude). At 1.2 uA they are the largest such ratio, which gives the largest floor amplitude (amplitude, phase noise), and the highest offset, which gives the highest trip and release (amplitude, trip margin). The screen chose seven:

- E: ss, resistors low, capacitors high, 1.62 V, -40 C, 0.8 uA: least Rn at the floor at -40 C (278.2 ohm) and least ratio (3.05);
- F: ss, resistors and capacitors low, 1.62 V, -40 C, 0.8 uA: lowest offset at -40 C (0.140 V);
- G: ss, resistors low, capacitors high, 1.62 V, 105 C, 0.8 uA: least Rn at the floor of the whole screen (174.5 ohm) and least ratio (2.16);
- H: ss, resistors and capacitors low, 1.62 V, 105 C, 0.8 uA: lowest offset of the whole screen (0.124 V);
- I: ff, resistors high, capacitors low, 1.62 V, -40 C, 1.2 uA: largest ratio of the whole screen (6.61);
- J: ff, resistors high, capacitors low, 1.98 V, -40 C, 1.2 uA: highest offset of the whole screen (0.201 V);
- K: ff, resistors high, capacitors low, 1.98 V, 105 C, 1.2 uA: largest ratio (4.76) and highest offset (0.185 V) at 105 C.

| Figure (row's limit) | A | B | C | D |
|---|---|---|---|---|
| rn_ac: Rn at code 31 (at least 563 ohm) | 1082 | 1633 | 2074 | 1043 |
| core_loop: phase margin (at least 45 deg), loop gain at 1 kHz (dB) | 90.6, 33.0 | 90.9, 33.4 | 88.9, 37.2 | 92.2, 35.5 |
| gm_dac_codes: full scale, smallest step (uA) | 30.4, 0.98 | 30.7, 0.99 | 30.3, 0.98 | 30.3, 0.98 |
| squarer_loop: phase margin (at least 45 deg) | 80.0 | 77.3 | 79.7 | 86.2 |
| squarer_block: duty from edges (45 to 55%) | 51.1 | 50.9 | 50.7 | 51.5 |
| detector_block: trip (at most 1.05 Vpp), release (at most 0.8 Vpp) | 0.751, 0.625 | 0.756, 0.633 | 0.694, 0.577 | 0.689, 0.544 |
| quiet: bias settling with 2 pF on IBIAS (at most 50 us), spurious edges (0) | 7.8, 0 | 8.7, 0 | 7.0, 0 | 8.2, 0 |
| quiet: current with EN low (nA) | 392 | 722 | 0.526 | 21.5 |
| quiet: current with XIN quiet at code 31 and at the floor code (uA) | 52.9, 29.9 | 77.1, 53.7 | 47.9, 25.1 | 42.5, 19.7 |
| calibration: settled code, and what ended the walk | 8, floor | 8, floor | 9, release | 9, release |
| calibration: Rn at the settled code (at least 188 ohm) | 267.1 | 417.4 | 674.1 | 275.3 |
| calibration: amplitude (0.4 to 0.9 Vpp) | 0.618 | 0.686 | 0.570 | 0.535 |
| calibration: trip and release with the core driving XIN (Vpp) | 0.791, 0.577 | 0.802, 0.582 | 0.733, 0.538 | 0.727, 0.497 |
| calibration: code 31's amplitude (Vpp) and its ratio over the trip (at least 1.1) | 1.60, 2.02 | 1.70, 2.12 | 1.58, 2.15 | 1.46, 2.00 |
| calibration: ready_ms (at most 2.5, stretch 1.5) | 1.09 | 0.94 | 0.89 | 1.14 |
| calibration: bias settling, no capacitance on IBIAS (us) | 9.8 | 9.9 | 9.6 | 10.2 |
| calibration: load (pF) | 3.55 | 2.85 | 2.82 | 3.55 |
| calibration: df/d(ln I) at the settled code, IBIAS stepped 2% (Hz) | 74 | 124 | 326 | 102 |
| calibration: phase noise at 1 kHz, ideal IBIAS (stretch -125 dBc/Hz) | -139.8 | -135.8 | -127.2 | -137.3 |
| calibration: phase noise at 1 kHz, SoC-like IBIAS source (project row -125 dBc/Hz) | -137.2 | -133.0 | -124.1 | -134.5 |
| calibration: XIN's lowest voltage over the walk (V) | -0.69 | -0.73 | -0.72 | -0.66 |

| Figure (row's limit) | E | F | G | H | I | J | K |
|---|---|---|---|---|---|---|---|
| rn_ac: Rn at code 31 (at least 563 ohm) | 1164 | 1722 | 844 | 1274 | 2398 | 2427 | 1897 |
| core_loop: phase margin (at least 45 deg), loop gain at 1 kHz (dB) | 87.8, 36.7 | 89.1, 37.0 | 91.3, 35.4 | 93.4, 35.8 | 89.6, 34.6 | 89.1, 34.7 | 91.2, 33.5 |
| gm_dac_codes: full scale, smallest step (uA) | 29.7, 0.96 | 29.7, 0.96 | 30.3, 0.98 | 30.3, 0.98 | 29.8, 0.96 | 30.4, 0.98 | 30.7, 0.99 |
| squarer_loop: phase margin (at least 45 deg) | 87.6 | 86.8 | 86.2 | 85.5 | 78.7 | 76.2 | 77.3 |
| squarer_block: duty from edges (45 to 55%) | 52.0 | 52.0 | 51.5 | 51.6 | 51.1 | 50.3 | 50.9 |
| detector_block: trip (at most 1.05 Vpp), release (at most 0.8 Vpp) | 0.647, 0.529 | 0.646, 0.531 | 0.643, 0.507 | 0.642, 0.509 | 0.795, 0.694 | 0.809, 0.706 | 0.815, 0.686 |
| quiet: bias settling with 2 pF on IBIAS (at most 50 us), spurious edges (0) | 9.0, 0 | 9.1, 0 | 9.7, 0 | 9.8, 0 | 6.4, 0 | 5.8, 0 | 8.6, 0 |
| quiet: current with EN low (nA) | 0.355 | 0.354 | 21.5 | 21.5 | 0.547 | 1 | 722 |
| quiet: current with XIN quiet at code 31 and at the floor code (uA) | 32.4, 14.4 | 32.4, 14.4 | 35.4, 17.1 | 35.4, 17.1 | 51.4, 24.3 | 64.2, 36.7 | 84.4, 56.4 |
| calibration: settled code, and what ended the walk | 11, release | 10, release | 10, release | 9, release | 8, floor | 8, floor | 8, floor |
| calibration: Rn at the settled code (at least 188 ohm) | 401.5 | 552.4 | 236.9 | 320.5 | 751.9 | 772.4 | 512.8 |
| calibration: amplitude (0.4 to 0.9 Vpp) | 0.505 | 0.496 | 0.471 | 0.458 | 0.782 | 0.792 | 0.829 |
| calibration: trip and release with the core driving XIN (Vpp) | 0.683, 0.486 | 0.688, 0.485 | 0.687, 0.453 | 0.692, 0.450 | 0.834, 0.659 | 0.847, 0.671 | 0.856, 0.641 |
| calibration: code 31's amplitude (Vpp) and its ratio over the trip (at least 1.1) | 1.36, 1.99 | 1.42, 2.06 | 1.27, 1.85 | 1.35, 1.95 | 1.93, 2.32 | 1.95, 2.31 | 1.87, 2.18 |
| calibration: ready_ms (at most 2.5, stretch 1.5) | 1.15 | 1.00 | 1.41 | 1.15 | 0.80 | 0.80 | 0.86 |
| calibration: bias settling, no capacitance on IBIAS (us) | 11.4 | 11.6 | 12.2 | 12.3 | 8.0 | 8.0 | 8.6 |
| calibration: load (pF) | 3.54 | 2.84 | 3.56 | 2.87 | 2.81 | 2.80 | 2.84 |
| calibration: df/d(ln I) at the settled code, IBIAS stepped 2% (Hz) | 174 | 225 | 80 | 105 | 307 | 355 | 179 |
| calibration: phase noise at 1 kHz, ideal IBIAS (stretch -125 dBc/Hz) | -132.0 | -129.8 | -138.3 | -136.0 | -128.2 | -126.9 | -133.4 |
| calibration: phase noise at 1 kHz, SoC-like IBIAS source (project row -125 dBc/Hz) | -128.9 | -126.7 | -135.7 | -133.4 | -125.2 | -123.8 | -130.4 |
| calibration: XIN's lowest voltage over the walk (V) | -0.60 | -0.63 | -0.56 | -0.60 | -0.87 | -0.88 | -0.82 |

Every row of the specification holds at all eleven crossings, and so do the detector's own rows. The least settled Rn is 236.9 ohm (6.3 times Re) at G, where the floor code alone would give 174.5 ohm: the release (0.453 Vpp there with the core driving XIN) ends the walk at code 10 with 0.471 Vpp. At the low end of the range the walk ends on the release at every crossing (codes 9 to 11) and the amplitude is 0.458 to 0.505 Vpp; at the high end it ends on the floor, with at most 0.829 Vpp (K) against the 0.9 Vpp limit. Code 31's amplitude over the trip is 1.85 or more (G), READY comes at 1.41 ms at the latest (G), and the phase noise with an ideal IBIAS meets the -125 dBc/Hz stretch everywhere, closest at J (-126.9 dBc/Hz).

The project's row on the phase noise with the SoC-like IBIAS source misses at two crossings: J (-123.8 dBc/Hz, 1.2 uA, the walk on the floor with 355 Hz of df/d(ln I)) and C (-124.1 dBc/Hz, 1 uA, the walk ending on the release at code 9 with 326 Hz). Both are cold crossings with large df/d(ln I), as at ff_cold, where the row stands in signoff/pending after its three recorded attempts (Phase noise from the oscillator's physics, below); the crossings are added to that pending row. XIN's lowest voltage over the walk reaches -0.88 V at J, the pad-diode finding X2 in the design review, which the wake modes take up.

The detector's block bench reads the trip 5 to 7% below the calibration and the release 5 to 13% above it, as at the corners. Its lowest release, 0.507 Vpp at G, lies well above the ramp's 0.25 Vpp start, and its highest trip, 0.815 Vpp at K, well below the 2.0 Vpp top. The current with EN low is leakage, 392 and 722 nA at the ff, 105 C crossings.

## Series-loss search

`make rm-search` raises a resistor Rm in series with the whole bench crystal (C0 included) at typical and code 31 until the envelope, fitted over 400 cycles, stops growing. Its Rn = Rm + Re, with Re from the load that the AC port measures, is set beside the AC figure of the same netlist (xo_core and gm_dac extracted).

| Figure | Value |
|---|---|
| Rm where the envelope stops growing | 1313.4 ohm (bisection to 6.9 ohm) |
| Rn = Rm + Re | 1351.9 ohm |
| Rn from the AC port, same netlist | 1350.3 ohm |

The two agree to the search's resolution. The record is written to build/rm_search/rm_search.json by the run.

## Envelope model with the FSM

The calibration bench measures on the transistors, in one ngspice session: Rn and the load of every code (AC), code 31's Rn(A) on a slow ramp of drive up to about 2 Vpp, the detector's trip and release levels on that ramp, the detector's delays after XIN steps 15% past each level, and the bias's settling after an enable step at code 31. The model builds each code's Rn(V) from code 31's ramp scaled by the small-signal Rn, corrected to pass through every code that was driven on its own, and walks xo_cal_fsm's RTL in Icarus under cocotb: each CLK_AON cycle the amplitude advances by dV/dt = V (Rn(V) (CL/(C0+CL))^2 - R1) / (2 L1) at the code that the RTL drives, and the detector model hands DET back. The codes where the walk holds, and the one below, are then driven against Re and the walk is run again until the codes it turns on were all driven. The figures below are from the CI run of this revision (2026-12-25).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Enable to READY, model with the RTL (ms) | 0.875 | 0.897 | 1.051 | 0.807 | 0.884 |
| Closed-form estimate (ms) | 0.856 | 0.866 | 0.995 | 0.797 | 0.863 |
| Bias settling after enable, XIN and LS only (us) | 7.7 | 9.4 | 8.2 | 7.2 | 6.7 |
| DET's delay, rising and falling (us) | 1.36, 2.24 | 1.42, 2.31 | 1.63, 2.88 | 1.08, 1.73 | 1.28, 1.96 |
| Relaxation time at the settled code (ms) | 0.75 | 0.90 | 0.88 | 0.65 | 0.71 |
| Longest relaxation time in the walk (ms) | 0.75 | 0.90 | 0.91 | 0.65 | 0.71 |
| Loss on the pins, from the quadratic in code (ohm) | 89.7 | 59.3 | 64.8 | 121.0 | 113.6 |
| Exit of the walk | floor | floor | floor | floor | floor |

At the corners the model's time to READY is 1 to 6% longer than the closed form. The two differ in the detector's delay and in code 31's table, which the model scales to pass through code 31's driven crossing; how the difference splits between them was not measured. In the ten mismatch samples READY comes at 0.824 to 0.914 ms and the longest relaxation time is 0.82 ms. The relaxation times are shorter than in the run before this revision (1.37 ms at ss_cold then), because the loss on the pins is now taken from a quadratic in code, which reads 1.7 to 3.5 times the loss that the straight line read, and so gives more of Rn to the part that does not compress; three of the longest, 2.7 ms at ss_hot, now fit in 4096 cycles. DWELL_CYCLES stays 8192 here, because the wake modes rework the walk. The model's own amplitude after one dwell in HOLD equals the driven crossing at the held code to four digits at every corner, which checks that the table passes through its driven points.

tests/test_model.py holds the model's known answers: a core of constant Rn against the closed-form exponential, the settled amplitude and relaxation time of a power-law Rn(V) with and without loss and for R1 = 20 ohm, the detector's hysteresis and delays, two walks of the RTL whose codes are known (one ends on the release at code 10, one on the floor), and garbled tables, detector levels and a missing RTL, which must fail.

The planted detector fault (tests/faults/detector_offset_resistor.patch) moves the trip and release levels up by 0.7 to 0.9 Vpp. In the CI run of this revision the walk then ended on the release at every corner, with 1.19 to 1.34 Vpp of amplitude, and the amplitude row caught it. The fault is now aimed at the detector's own row, which needs no calibration (below).

## Wakes

The calibration now runs two wakes of the FSM's RTL on the model after a power-up reset with RST_N low: a cold wake, and after eight CLK_AON cycles with EN low a warm wake from the code that the cold wake left retained. Each starts from 10 uV at XIN and ends one dwell after HOLD. For each the bench prints the time to READY (cold_ready_ms, warm_ready_ms), the time from EN to HOLD, the code held, how many codes the walk visited, XIN's lowest voltage over the walk and the charge drawn from EN to HOLD.

The charge is the sum over CLK_AON cycles of the supply current at the code that the RTL drives, with the squarer off until the FSM raises its enable and running after it. Boost's current with the squarer off comes from the end of the enable transient at code 31, and every other code's quiet current follows it by the difference of the operating points (squarer on) from code 31. The running current adds what each driven code's drive levels draw with the squarer running and CLK_OUT toggling into 50 fF, taken at the nearest driven code. The first cut took the quiet currents from operating points with the squarer off, and at ss_cold five of the 31 codes landed about 40 uA high, with the gate's latches part-way (the run named in doc/failures.md); the transient cannot land there. The mismatch samples print no supply currents or charges: their rows judge the amplitude, the margins, the noise, XIN's trough and the warm wake's code, so they leave out the drive with the gate open, which took about a minute of a sample's eight in the clean-clone CI run of dfae28e.

XIN's lowest voltage over a wake is the trough at the largest amplitude that each code reached on the model. Code 31's trough comes from its ramp; every other code's is the ramp's moved by what the nearest driven code's own drive showed at its crossing, because XIN's DC level falls with the code. The start code is now driven on its own, beside code 31 and the codes where the walks hold.

START_CODE is the highest code whose own settled amplitude keeps that trough at -0.3 V or above at every corner. The calibration prints it (start_code_limit), and again for IBIAS at 1.2 uA (start_code_limit_ibias_max), where every unit carries 20% more current, so that a code acts as one 1.2 times higher, with its amplitude interpolated between the two codes around that. With the placeholder start code of 16, `signoff sim signoff/wasabi_pierce.toml calibration --corner C --samples 0` at each corner gave:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| start_code_limit | 13 | 14 | 11 | | 11 |
| start_code_limit_ibias_max | 10 | 11 | 9 | | 9 |
| XIN's lowest voltage over the cold walk from code 16 (V) | -0.490 | -0.419 | -0.492 | | -0.479 |

The run at ff_cold did not finish within its time-out (doc/failures.md, the calibration timed out at ff_cold once CLK_OUT was gated); the clean-clone CI run of acee4f2, with START_CODE 11, gave 14 and 11 there. START_CODE was therefore 11. The same bench at ss_hot and ff_hot with START_CODE 11 gave -0.235 and -0.234 V over the cold walk, HOLD at 33.9 and 33.7 ms, and the warm wake on the cold walk's code (8) after one dwell.

Once the drives held every node's charge to 0.1 fC (doc/failures.md, the whole bench lost its envelope at ff_cold), code 12's own amplitude fell enough to keep the trough at -0.3 V or above at the three corners that had set the limit at 11. With START_CODE 11 still in the RTL, `signoff sim signoff/wasabi_pierce.toml calibration --corner C --samples 0` at each corner on the code of 9551171 (model, fed by the extracted xo_core and gm_dac and the other leaves' schematics, as in CI) gave:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| start_code_limit | 12 | 14 | 12 | 14 | 12 |
| start_code_limit_ibias_max | 10 | 11 | 10 | 11 | 10 |
| XIN's lowest voltage over the cold walk from code 11 (V) | -0.171 | -0.105 | -0.230 | -0.101 | -0.225 |
| Code held (walk's exit) | 9 (release) | 9 (release) | 8 (floor) | 9 (release) | 8 (floor) |

START_CODE is now 12, the lowest of the limits. In the clean-clone CI run of dfae28e, with code 12 driven on its own, the limits read 13, 14, 12, 14 and 12 (tt, ss_cold, ss_hot, ff_cold, ff_hot), and XIN's lowest voltage over the cold walk -0.226, -0.158, -0.289, -0.146 and -0.288 V, and -0.193 to -0.245 V in the ten mismatch samples. At IBIAS 1.2 uA the limit falls to 10, so with 1.2 uA code 12's trough sits below -0.3 V by the model's estimate; that end of the range was not run on the transistors with the new start code.

A warm wake's XIN trough is set by the boost's overshoot past the trip level at code 31 (-0.11 to -0.24 V over the corners with the start code of 16), because the retained code's own amplitude is lower.

## Clock gate

clock_squarer gates CLK_OUT with two latches and a NAND. The first latch takes READY while the squarer's own clock is high, the second passes it on while the clock is low, and CLK_OUT is the clock ANDed with the second latch's output, so that READY can change at any phase without a runt. A chain of five inverters delays the clock for the latches, so that the second latch opens only after the NAND has closed. The squarer's stages run while SQ_EN or the gate's output is high, so when SQ_EN falls with READY the gate closes on a whole pulse before the bias collapses.

The runt bench (benches/squarer_runts.sp) drives eight gated squarers from one XIN that grows from 0.05 to 1.4 Vpp with a 4 us time constant, raises SQ_EN at 12 us, READY 3.5 us later at eight phases an eighth of a period apart, and drops READY 2 us after that, with SQ_EN falling too on the odd copies. benches/squarer_runts.py counts every excursion of CLK_OUT above 10% of VDD whose width at half VDD is under 40% of a period, or that never reaches half VDD, and the pulses before READY and after it falls; tests/test_squarer_runts.py checks the counting on clean and planted clocks. The first CI run with the gate (acee4f2) failed at ss_cold, where the latches' keepers held the states that the operating point had left (doc/failures.md). With keepers of L = 4 um and pass gates of W = 0.84 um, `signoff sim signoff/wasabi_pierce.toml squarer_runts --corner ss_cold,tt,ff_hot,ss_hot,ff_cold --samples 0` on this revision gave no runt and no pulse before READY or after it at any corner, with the first pulse 48.6 to 50.1% of a period wide and the last 48.5 to 50.1%. The whole bench's deck of that CI run at ss_cold, rerun for 6 us with a meter on each leaf's supply, put 20.4 uA in the squarer before the fix and 3.1 uA after it, for 18.7 uA in all.

## Detector's own rows

The detector's block bench (benches/detector_block.sp) runs bias_gen, peak_detector and hyst_comparator alone, with XIN driven from an ideal envelope through 1 kohm and the two MIM capacitors that stand in for the pin. After EN rises the envelope holds 0.25 Vpp, rises exponentially at 1.2% a microsecond to 2.0 Vpp, holds 5 us and falls back at the same rate. The bench prints XIN's peak-to-peak over 1 us around DET's rising and falling edges (trip_vpp and release_vpp) and the envelope at those edges. The release is searched only after the trip, and a measure that finds nothing stops the run, so a DET that never moves fails the rows rather than reading a stale level. The bottom of the ramp lies below the lowest release met anywhere (0.507 Vpp on this bench and 0.450 Vpp in the calibration, both in the crossings table), and its top above the highest trip with the offset resistor five times too long (1.62 Vpp at ss_hot, below). The input admittance at f0 comes from the same chain at its operating point with EN high, through a 0 V source in series with XIN, instead of from a second bias_gen and detector that ran through the whole transient. This halved the bench's time, and the figures did not move (2201 kohm and 30.4 fF at tt, as before).

Two rows bound the levels at every corner, each from a figure that the specification fixes:

- detector_release, at most 0.8 Vpp. The walk holds one code above the code where XIN fell below the release, and near the floor one code moves the amplitude by up to 1/8, so a release of 0.9 / 1.125 = 0.8 Vpp keeps the settled amplitude within 0.9 Vpp. This bench reads the release 5 to 13% above the calibration, where the core drives XIN (the crossings table), which errs on the safe side.
- detector_trip, at most 1.05 Vpp. Code 31 settles at 1.27 Vpp or more (the least is ss, 1.62 V, 105 C, resistors low, capacitors high with IBIAS at 0.8 uA in `make crossings`), so the trip margin of 1.1 allows a trip of 1.15 Vpp in the calibration. This bench reads the trip 5 to 7% below the calibration (5% at tt), and 1.15 x 0.95 = 1.09 is rounded down to 1.05 Vpp.

The clean design was run with `signoff sim signoff/wasabi_pierce.toml detector_block --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, and the fault in a copy of the project with the patch applied and `make cells` rerun, with the same command, both on 2026-12-26 on revision 6004154 (the detector has not changed since). Both rows pass at every corner on the clean design and fail at every corner with the fault:

| Figure (row's limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| release_vpp (at most 0.8 Vpp) | 0.601 | 0.622 | 0.602 | 0.597 | 0.580 |
| trip_vpp (at most 1.05 Vpp) | 0.724 | 0.743 | 0.753 | 0.694 | 0.682 |
| release_vpp with the fault | 1.371 | 1.375 | 1.432 | 1.271 | 1.293 |
| trip_vpp with the fault | 1.526 | 1.524 | 1.620 | 1.391 | 1.445 |
| Calibration's trip and release in the CI run, for comparison | 0.764, 0.557 | 0.777, 0.583 | 0.793, 0.553 | 0.733, 0.558 | 0.727, 0.530 |

The clean figures equal those of the CI run of 8fca086 (0.601 and 0.724 Vpp at tt). To shorten the faults' stage, the envelope now moves five times as fast outside the two bands where a level can lie (0.5 to 1.0 Vpp on the way up, 0.9 Vpp to the end on the way down), and the run is 236 us instead of 381 us; since dfae28e the way down's band ends at 0.45 Vpp, 10 us past the lowest release met at any crossing, and the run is 197 us, with every clean level the same to the last printed digit at all five corners. `signoff sim signoff/wasabi_pierce.toml detector_block --corner C --samples 0` then read every clean level within 0.5 mV of the table at all five corners, and with the fault at ss_hot a release of 1.314 Vpp and a trip of 1.786 Vpp, which the fast part of the envelope reads later than before (1.432 and 1.620 Vpp). The faults' stage of the clean-clone CI run of dfae28e read releases of 1.22 to 1.31 Vpp and trips of 1.50 to 1.79 Vpp over the five corners with the fault, and took 4.3 minutes against 7.2 before; with the shorter way down (220a4df) it took 3.6 minutes. An earlier version of this table, made before the detector's replica was widened to 2.5 um, read about 0.12 Vpp lower; the limits were derived again for the wider replica, as above. At the crossings the bench read releases of 0.507 to 0.706 Vpp and trips of 0.642 to 0.815 Vpp (Crossings, above). A corner of this bench took at most 2.4 minutes in the CI run, where the calibration that caught the fault before took 3.6 to 11.5 minutes.

## Bias settling

The startup row takes quiet.settle_us: enable to the moment when the last of five signals comes within 2% of its final value, the final value being the mean of the run's last 5 us. The signals are XIN, the level shifter's output (LS), the squarer's bias, bias_gen's VBN and the DAC's output current. The calibration prints the same figure under the same name from its enable step at code 31 (XIN, LS, VBN and the DAC's current), and the walk starts the crystal's growth from it. A signal whose final span still drifts (its two halves more than 1% apart) or still leaves the band fails the figure, and tests/test_settling.py and tests/test_quiet.py hold the known answers.

The DAC's output current is read through a 0 V source between gm_dac and XOUT, with a CCVS that turns it into the node hprobe. `make cells` writes this copy of xo_analog to build/spice/xo_analog_probed.spice for the quiet deck, and the calibration builds the same copy in its own session; spice/xo_analog.spice itself carries no probe. ngspice's .probe was not used, because it adds its 0 V sources to top-level instances only, and gm_dac sits inside xo_analog. A small deck with the probed and the plain macro side by side at tt put XIN, XOUT and VBN within 1e-11 V of each other, and read 30.75 uA at code 31 and 15.88 uA at code 16, a ratio within 0.1% of 31/16.

The figures below are from `signoff sim signoff/wasabi_pierce.toml quiet --samples 0` at each corner and `signoff sim signoff/wasabi_pierce.toml calibration --corner tt --samples 0`, on the design before the wake modes, when the squarer was enabled with EN. The two IBIAS columns are from the quiet deck run through benches/crossing.py's functions at ss, 1.62 V, 105 C, resistors and capacitors high with 0.8 uA and at ff, 1.98 V, -40 C, resistors and capacitors low with 1.2 uA, before the screen chose the crossings; at the eleven crossings of the run of 2026-12-26 (Crossings, above) quiet.settle_us is 5.8 to 9.8 us.

| Figure (us) | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot, IBIAS 0.8 uA | ff_cold, IBIAS 1.2 uA |
|---|---|---|---|---|---|---|---|
| quiet: settle_us (startup row, at most 50 us) | 7.42 | 8.79 | 8.22 | 6.68 | 7.19 | 9.68 | 5.82 |
| quiet: DAC's output current alone | 7.42 | 7.55 | 8.22 | 6.68 | 7.19 | 9.68 | 5.82 |
| quiet: XIN, LS and the squarer's bias, as the row read before | 5.61 | 8.79 | 4.80 | 3.16 | 6.87 | 5.68 | 2.77 |
| calibration: settle_us | 9.71 | | | | | | |

The DAC's current is the last to settle everywhere but at ss_cold, where LS is, and VBN settles with XIN. In the calibration at tt the figure went from 7.68 to 9.71 us, again set by the DAC's current, and enable to READY from 0.875 to 0.877 ms. The two benches start differently, and the difference between their figures was not split further: the calibration steps EN with an ideal 1 uA on IBIAS, and the quiet bench starts from rest with IBIAS from a PMOS mirror and 2 pF of wire.

## Crystal ESR sweep

`make esr-sweep` runs the calibration on the model at every corner, once for each crystal series loss R1 = 5, 10 and 20 ohm (C0, L1, C1 and the load as the bench crystal). Each corner measures its transistors once in one ngspice session (the AC sweep, code 31's ramp, the detector's levels and delays, the bias's settling), then runs the cold and the warm wake of the FSM's RTL on the model for each R1 and drives the codes where they hold against that crystal's own Re. With R1 = 20 ohm it also runs two warm wakes from a retained code two below and two above the code that the cold wake held. The run below was made on 2026-12-26 on the code of acee4f2, with xo_core and gm_dac from `signoff extract`, and wrote build/esr_sweep.txt. It predates the clock gate's stronger pass gates (8fca086); the drives run with the gate closed, so the codes and amplitudes do not depend on them, while the charges include the open gate's share as acee4f2 measured it. It also predates START_CODE 12 and the drives' charge tolerance of 0.1 fC (dfae28e), which moved the amplitudes by up to 1.5% and the start code's limit by one code; it was not rerun.

| Corner | R1 (ohm) | Code, cold and warm | Exit | XIN (Vpp) | Rn (ohm) | Re (ohm) | Rn/Re | READY (ms) |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 8, 8 | floor | 0.660 | 399 | 18.9 | 21.18 | 0.918 |
| tt | 10 | 8, 8 | floor | 0.566 | 399 | 37.7 | 10.59 | 0.939 |
| tt | 20 | 11, 11 | release | 0.608 | 568 | 76.2 | 7.46 | 0.991 |
| ss_cold | 5 | 8, 8 | floor | 0.674 | 382 | 17.0 | 22.42 | 0.964 |
| ss_cold | 10 | 9, 9 | release | 0.640 | 432 | 34.2 | 12.64 | 0.989 |
| ss_cold | 20 | 11, 11 | release | 0.593 | 530 | 68.8 | 7.70 | 1.047 |
| ss_hot | 5 | 8, 8 | floor | 0.705 | 259 | 17.0 | 15.25 | 1.110 |
| ss_hot | 10 | 8, 8 | floor | 0.586 | 259 | 34.0 | 7.63 | 1.158 |
| ss_hot | 20 | 11, 11 | release | 0.608 | 375 | 68.4 | 5.48 | 1.259 |
| ff_cold | 5 | 8, 8 | floor | 0.606 | 605 | 21.2 | 28.49 | 0.851 |
| ff_cold | 10 | 9, 9 | release | 0.603 | 686 | 42.7 | 16.07 | 0.864 |
| ff_cold | 20 | 11, 11 | release | 0.592 | 844 | 86.5 | 9.76 | 0.901 |
| ff_hot | 5 | 8, 8 | floor | 0.639 | 385 | 21.0 | 18.33 | 0.923 |
| ff_hot | 10 | 8, 8 | floor | 0.558 | 385 | 42.0 | 9.17 | 0.933 |
| ff_hot | 20 | 10, 10 | release | 0.556 | 503 | 84.6 | 5.94 | 0.976 |

Warm wakes with R1 = 20 ohm from a retained code two below and two above the cold wake's:

| Corner | From two below: code held, HOLD (ms), charge (nC) | From two above: code held, HOLD (ms), charge (nC) |
|---|---|---|
| tt | 9 to 14, 50.1, 1264 | 13 to 11, 33.8, 855 |
| ss_cold | 9 to 15, 58.4, 1029 | 13 to 11, 33.8, 745 |
| ss_hot | 9 to 15, 58.6, 1369 | 13 to 11, 34.0, 787 |
| ff_cold | 9 to 14, 50.1, 1487 | 13 to 11, 33.7, 1003 |
| ff_hot | 8 to 13, 50.1, 1556 | 12 to 10, 33.7, 1050 |

The warm wake from the cold wake's own code holds it at every corner and loss. From two codes above it walks down and holds the same code as the cold wake. From two codes below, the amplitude starts under the release, DET stays low, and the walk climbs one code a dwell until the amplitude clears the trip level, so it holds three or four codes above the cold wake's, with more current, until the next cold wake. This is the hysteresis that the detector needs against chatter, and an SoC that sleeps through large changes of temperature or supply can pulse RST_N before EN to force a cold wake (datasheet, Operation).

With 5 ohm the walk ends on the floor code at every corner. The amplitude stays within 0.556 to 0.705 Vpp and Rn at the settled code at 259 ohm or more over the whole range, and against each crystal's own Re the margin is 7.6 times or more up to 10 ohm and 5.5 times or more with 20 ohm. With 20 ohm every walk now ends on the release at code 10 or 11, where the run before the detector's replica was widened (2026-12-25) ended at 8 or 9 with 0.42 to 0.48 Vpp: the wider replica raised the release level, so the lossier crystal holds a higher code with more amplitude.

## Phase noise from the oscillator's physics

The calibration's phase_noise_1k_dbc is Leeson's form with its inputs taken from this oscillator, as model/leeson.py derives it: the regenerative term L_white = (2 F k T / Ps) (f0 / 2 Q fm)^2, with F the pins' noise referred into the motional arm against R1, Ps the power in R1 and Q the crystal's own 2 pi f0 L1 / R1 (the loss on the pins enters through F), plus the gain current's FM, (df/d(ln I))^2 (S_I / I^2) / (2 fm^2). Written as a 1 / fm^2 floor times (1 + fc / fm), fc is where the flicker part of that FM meets L_white and the white part. Leeson's floor term, referred to R1, is left out. The runs below show why the gain current's noise, not the gain device's own flicker corner, sets fc.

**The bias loop's gain at 1 kHz.** `signoff sim signoff/wasabi_pierce.toml core_loop --corner tt --samples 0` (core_loop.sp now measures loop_gain_1k_db): at codes 31, 16 and 8 the loop has 35.5, 35.4 and 35.3 dB of gain at 1 kHz, with unity gain at 75.0, 73.9 and 72.1 kHz. The gain device's DC current is the DAC's, because XOUT has no other DC path, and the loop moves the gate to hold it.

**The gain device's flicker in the closed circuit.** The calibration runs .noise of the gain current (a probe in series with the DAC's output) at 1 kHz at the settled code, and the same device alone with its gate and drain pinned at the macro's voltages. At tt the gain device's flicker reaches the gain current 59.4 dB below its own flicker alone (gain_device_flicker_in_loop_db), and it is 0.0002% of the gain current's noise: its flicker moves XIN's and XOUT's DC levels, not the current. Its raw corner (device_flicker_corner_khz, 157 to 351 kHz) is therefore not Leeson's fc.

**S_I / I^2 of the gain current and its sources.** The same .noise point splits the gain current's noise by source. At tt, code 8 (7.95 uA), with the final bias chain (attempt 3 below), S_I / I^2 is 3.3e-12 per Hz at 1 kHz, 76% of it flicker: bias_gen's mirrors 45%, the DAC's reference diode 40%, its active units 15%, its switches 0.2%, the gain device and the rest of the core under 0.001%. Before the attempts it was 1.4e-11 per Hz at tt, 87% of it in bias_gen. IBIAS itself is an ideal source in the benches; ibias_transfer (1.00) is how its relative noise reaches the gain current, and the datasheet's IBIAS noise limit comes from it.

**df/d(ln I) at the settled code.** The bias chain's flicker scales every unit's current at a fixed code, so the calibration takes the slope that way: at the settled code it steps the ideal IBIAS to 0.98 and 1.02 of its value, reads the gain current and the load across the pins (small signal) at each step, and fits the loaded crystal's frequency against ln I. It then puts IBIAS back and checks that the DAC delivers the sweep's current again, so that the noise runs after it see the same circuit. The figure that the previous revision took from the load at codes 7, 8 and 9 is still printed, as df_dlni_code_step_hz. The runs below (`signoff sim signoff/wasabi_pierce.toml calibration --corner tt --samples 0`, then `--corner ff_cold,ff_hot` and `--corner ss_cold,ss_hot`) give:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| df/d(ln I), IBIAS stepped 2% (Hz) | 147.3 | 118.4 | 72.5 | 267.6 | 133.1 |
| df/d(ln I), codes 7 to 9 (Hz) | 151.3 | 164.3 | 75.7 | 273.1 | 138.2 |

The two agree within 4% except at ss_cold, where the code step reads 39% higher. From the whole bench's corrected frequency at the settled code and the code above it (large signal, where the integration's error cancels), `make pushing` gave 50 Hz at tt before this change (78 Hz from the raw readings): code 9 ran 6 Hz above code 8 (14.481507 against 14.481501 MHz). Between those two runs the amplitude also rose from 0.573 to 0.646 Vpp, which the AC load at a fixed operating point leaves out, and a 1 kHz modulation of the current moves the amplitude only in part, because the envelope relaxes in about 0.75 ms at tt. Since the small-signal slope barely depends on how the current is stepped at tt, the factor of 3 comes from the large-signal operation, and the flicker FM of the estimate may read up to 9.4 dB high at tt. `make pushing` now steps IBIAS by 2% either way in the whole circuit too (see Frequency and supply pushing). A 2% step moves the frequency by about 3 Hz there, close to the bench's resolution of about 1 Hz.

**fc and the figure at 1 kHz.** About a quarter of S_I / I^2 at 1 kHz is white (the bias chain's channel noise), and its FM falls as 1 / fm^2 like L_white. The estimate at 1 kHz takes the whole S_I, so it is L_white plus the current's FM, while fc is where the flicker part alone meets L_white plus the white part. With the previous fc from the whole S_I, tt read 11.0 kHz; it now reads 2.2 kHz. The figure at 1 kHz is the same either way, and only the slope moved it: at tt phase_noise_1k_dbc went from -133.85 to -134.07 dBc/Hz, and every other figure of the calibration at tt printed the same value to its last digit (the same tt run on the revision before this change against the tt run above).

**With an SoC-like IBIAS source.** The specification's bench feeds IBIAS from an ideal source, which hides the noise of the SoC's bias output. The calibration therefore repeats its two noise runs at the settled code in a second ngspice session in which IBIAS comes from the quiet bench's SoC-like source: a 1:1 PMOS mirror of W = 4, L = 4 um on a supply of its own, fed by an ideal current equal to the bench's IBIAS, with 2 pF on the pin. Every other run of the calibration keeps the ideal source. phase_noise_soc_bias_1k_dbc takes the slope and the load from the main session and S_I / I^2 and the pins' noise from the second one. In the same runs:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phase_noise_1k_dbc, ideal IBIAS (dBc/Hz) | -134.07 | -135.74 | -139.81 | -128.70 | -135.02 |
| phase_noise_soc_bias_1k_dbc (dBc/Hz) | -131.17 | -132.79 | -137.25 | -125.70 | -132.25 |
| L_white (dBc/Hz) | -144.66 | -146.40 | -145.89 | -143.39 | -143.37 |
| S_I / I^2 at 1 kHz, ideal IBIAS (1e-12 per Hz) | 3.29 | 3.48 | 3.00 | 3.64 | 3.04 |
| S_I / I^2 at 1 kHz, SoC-like source (1e-12 per Hz) | 6.72 | 7.18 | 6.20 | 7.40 | 6.21 |
| Flicker share of S_I, ideal and SoC-like (%) | 76, 83 | 80, 86 | 71, 80 | 81, 87 | 72, 80 |
| The mirror's share of S_I (%) | 51.0 | 51.5 | 51.6 | 50.8 | 51.2 |
| fc, ideal and SoC-like (kHz) | 2.2, 3.9 | 2.8, 4.8 | 1.2, 2.3 | 3.6, 5.7 | 1.6, 2.9 |
| IBIAS noise limit (1e-6 of the current per sqrt(Hz)) | 0.969 | 0.994 | 1.019 | 0.989 | 0.971 |

With the ideal source, S_I / I^2 splits at tt into bias_gen 45.4%, gm_dac's reference diode 39.8%, its units 14.6% and its switches 0.2%; with the mirror, the mirror takes 51.0% and the others half their shares. At tt the mirror thus puts 3.4e-12 per Hz into the gain current, or 1.85e-6 of it per sqrt(Hz), about twice the IBIAS noise limit in the last row. The current's FM rises by about 3 dB at every corner, and the worst case is ff_cold at -125.70 dBc/Hz, 0.7 dB inside the -125 dBc/Hz of the project's rows phase_noise_soc_bias and phase_noise_soc_bias_mismatch.

At the ends of the IBIAS range, `make crossings` (run of 2026-12-26, Crossings, above) gave these figures at the crossings where each end bites hardest:

| | ss, 1.62 V, 105 C, R low, C high, 0.8 uA (G) | ss, 1.62 V, -40 C, R and C low, 0.8 uA (F) | ff, 1.98 V, -40 C, R high, C low, 1.2 uA (J) | ff, 1.98 V, 105 C, R high, C low, 1.2 uA (K) |
|---|---|---|---|---|
| Held code | 10 | 10 | 8 | 8 |
| phase_noise_1k_dbc, ideal IBIAS (dBc/Hz) | -138.3 | -129.8 | -126.9 | -133.4 |
| phase_noise_soc_bias_1k_dbc (dBc/Hz) | -135.7 | -126.7 | -123.8 | -130.4 |
| df/d(ln I), IBIAS stepped (Hz) | 80 | 225 | 355 | 179 |
| S_I / I^2, ideal and SoC-like (1e-12 per Hz) | 3.40, 7.10 | 3.94, 8.24 | 3.23, 6.56 | 2.69, 5.51 |
| The mirror's share of S_I (%) | 52.2 | 52.1 | 50.8 | 51.2 |
| IBIAS noise limit (1e-6 of the current per sqrt(Hz)) | 1.10 | 1.03 | 0.92 | 0.87 |

With the SoC-like source the estimate misses -125 dBc/Hz by 1.2 dB at J, and by 0.9 dB at the 1 uA crossing C (ss, 1.98 V, -40 C, resistors and capacitors low, -124.1 dBc/Hz, code 9 with 326 Hz); the pending row names both. Without the mirror's half of S_I, J would be back at -126.9 dBc/Hz, so a low-pass on the bias line into the DAC's sink in bias_gen is the fix that the figures point to. Its resistor's own noise bounds it. At ff_cold the sink's gm / I is about 38 per V in weak inversion, so the filter may leave at most about 30 nV/sqrt(Hz) on the sink's gates at 1 kHz for that crossing to come back to -125 dBc/Hz. Above its corner a filter of R and C leaves sqrt(4 k T / R) / (2 pi C fm) of the resistor's noise, and that asks for R of at least 3.3 Gohm with 10 pF, or 130 Mohm with 50 pF, far beyond what the kit's poly gives in a block of this size. Such a filter needs a pseudo-resistor and a bypass that opens after enable, and the leakage at the hot corners times that resistance shifts the DAC's bias. It was not built in this revision (attempt 3, below).

### Attempts on the estimate with the SoC-like source at ff_cold

The detector's wider replica (Crossings, above) lifts the release level, and at ff_cold it now sits above code 8's own amplitude, so the walk ends on the release and holds code 9. There df/d(ln I) is 329 Hz against 268 Hz at code 8, and the estimate with the SoC-like source gives -123.97 dBc/Hz with the ideal one at -127.03 dBc/Hz, so the row phase_noise_soc_bias misses at ff_cold and stands in signoff/pending. Each attempt below ran the calibration at ff_cold (ff, 1.98 V, -40 C, resistors and capacitors low, 1 uA) outside sign-off through circuit.standalone, on a copy of this revision with the one change:

| Run | Change | Held code | S_I / I^2 with the mirror (1/Hz) | With the SoC-like source (dBc/Hz) | Ideal IBIAS (dBc/Hz) | Bias settling (us) |
|---|---|---|---|---|---|---|
| design | replica 2.5 um wide | 9 | 7.34e-12 | -123.97 | -127.03 | 9.3 |
| attempt 1 | every VBN mirror twice as wide (W = 4, L = 16 um: IBIAS diode, DAC sink, PMOS reference sink, detector sinks) | 9 | 7.01e-12 | -124.16 | -127.44 | 16.8 |
| attempt 2 | replica 2.2 um wide, so that the release falls below code 8's amplitude | 9 | 7.34e-12 | -123.97 | -127.03 | 9.3 |
| attempt 3 | a pseudo-resistor (two diode-connected PMOS back to back, their well at the middle) between VBN and the DAC sink's gates, whose own 12.9 pF is the filter's capacitor; .noise only | 9 | 2.37e-12 | about -128.8 | | not run |

Attempt 1 halves the gate noise of bias_gen's mirrors, but their share of S_I / I^2 only falls from 21.7 to 18.1%, because the mirror and gm_dac's reference diode (51 and 20%) are left, and the larger gates slow the bias. Attempt 2 lowers the release to 0.545 Vpp, still above code 8's amplitude at ff_cold, and the low end of the IBIAS range needs the release that the 2.5 um replica gives (0.453 Vpp at ss, 1.62 V, 105 C, resistors low, 0.8 uA). Attempt 3 was run as the gain current's .noise at code 9 in the SoC-like session (the DAC current moved by 0.04%, VBN and the filtered gates agreed within 19 uV at ff_cold and 1 uV at ff, 1.98 V, 105 C); the figure is the design's L_white plus its current FM scaled by the new S_I / I^2. It removes the mirror's and the IBIAS diode's shares, and it is the fix that the figures point to, but it was not built: the filter's corner is well under 1 Hz, so it needs a bypass that a timer from EN opens once the bias has settled, and its gates then rest on some 1e11 ohm, where the kit's models leave out the well's junction to the substrate, whose leakage at 105 C would move the DAC's bias by its product with that resistance. The design keeps the 2.5 um replica, and the row stays pending with -123.97 dBc/Hz (best attempt -124.16 dBc/Hz).

### Attempts on the stretch at ff_cold

The first estimate of this form met the stretch at tt, ss_cold, ss_hot and ff_hot and missed it at ff_cold, where df/d(ln I) is largest. The attempts, each run with `signoff sim signoff/wasabi_pierce.toml calibration --corner CORNERS --samples 0`:

| Run | Change | S_I / I^2 at ff_cold (1/Hz) | ff_cold (dBc/Hz) | tt (dBc/Hz) | ss_hot (dBc/Hz) |
|---|---|---|---|---|---|
| before (loss on the pins still from a straight line, which does not enter the estimate) | IBIAS's diode 4 units of W = 2, L = 4 um; DAC sink 12 units | 1.71e-11 | -121.9 | -128.0 | -134.7 |
| attempt 1 | every VBN mirror four times the units: diode 16, sink 48, PMOS reference sink 8, detector sinks four wide | 8.7e-12 | -124.8 | -130.6 | -137.0 |
| attempt 2 | the same devices at L = 8 um | 5.2e-12 | -127.0 | -132.6 | -138.6 |
| attempt 3 | the same devices at L = 16 um | 3.6e-12 | -128.5 | -133.9 | -139.5 |

Before the change, .noise put 66% of the gain current's S_I / I^2 at ff_cold in IBIAS's diode and 22% in the DAC sink. Four times the units moved the diode into weak inversion, where gm / I is higher, and its share fell 2.3 times rather than four. Doubling L, and doubling it again, raised the gate area at a lower gm / I; bias_gen's share at ff_cold fell from 88% to 61% and then 44%. Attempt 2 met the stretch at the three corners that it ran (ss_cold and ff_hot had met it from attempt 1 on, at -129.3 and -132.1 dBc/Hz), but `python3 -m benches.crossing ff_cold_ibias_high` gave -124.85 dBc/Hz with IBIAS at 1.2 uA, where df/d(ln I) is larger still, so attempt 3 went on. The DAC's own reference and units in gm_dac (now over half of S_I / I^2) were not touched, because gm_dac is drawn. Attempt 3 is the design: the bias settles in 7.7 us at tt after enable (limit 50 us), and the trip level at tt is 0.639 Vpp against 0.641 Vpp before the change. The amplitude and the loss on the pins were not tried: the settled code is the floor, which the margin at ss_hot with IBIAS at 0.8 uA fixes, and df/d(ln I) rises with the code (161, 273 and 401 Hz at codes 6, 8 and 10 at ff_cold from the AC load), so more amplitude from a higher code raises the flicker FM by more than it lowers the white term; the loss on the pins only enters the white term, 15 dB or more below the flicker FM at ff_cold in every run.

## Frequency and supply pushing

The whole bench reads the frequency from its transient at 150 points a cycle and corrects it for trap's dispersion over the steps that the run took (frequency_mhz, with frequency_raw_mhz and trap_correction_ppm beside it); tests/test_trap_correction.py runs an ideal LC tank at the bench's step and checks the corrected frequency against 1 / (2 pi sqrt(L C)). frequency_offset_ppm is the corrected frequency against the crystal's nominal, its series arm with C0 and the 3.2 pF load.

`make pushing` (benches/pushing.py) runs the whole circuit at tt and 27 C at three supplies, each at the code that its own walk settles on, and with IBIAS 2% either side of 1 uA at 1.8 V, holding the code that the 1.8 V run settled on. It ran on 2026-12-26 on revision 6004154, before the wake modes and the clock gate, and wrote build/pushing.txt:

| Run | Held code | Frequency (MHz) | Raw (MHz) | Trap correction (ppm) | Offset from nominal (ppm) | XIN (Vpp) | Supply current (uA) | Calibration's df/d(ln I) (Hz) |
|---|---|---|---|---|---|---|---|---|
| 1.62 V | 8 | 14.481501 | 14.479474 | 140.0 | +2.81 | 0.570 | 19.0 | 144.7 |
| 1.80 V | 8 | 14.481503 | 14.479472 | 140.2 | +2.90 | 0.576 | 20.9 | 147.3 |
| 1.98 V | 8 | 14.481501 | 14.479467 | 140.4 | +2.78 | 0.577 | 23.4 | 148.9 |
| 1.80 V, IBIAS 0.98 uA | 8 | 14.481500 | 14.479470 | 140.2 | +2.73 | 0.561 | 20.7 | 141.5 |
| 1.80 V, IBIAS 1.02 uA | 8 | 14.481503 | 14.479473 | 140.2 | +2.93 | 0.588 | 21.2 | 153.1 |

The supply pushing over 1.62 to 1.98 V is -0.09 ppm/V from the corrected frequencies, which agree within 2 Hz (0.14 ppm), and -1.18 ppm/V from the raw ones, whose trap correction moves by 0.4 ppm over the range.

The whole circuit's df/d(ln I), fitted over the three IBIAS runs at code 8, is 72 Hz from the corrected frequencies and 97 Hz from the raw ones, against 147 Hz that the calibration takes from the small-signal load with the same 2% steps in the 1.8 V run (df_dlni_ac_hz). The 2% step moves the whole circuit's frequency by only about 1.5 Hz each way, close to the 2 Hz spread of its readings over the supply, so the whole circuit's slope is known to within a factor of about 2; it lies below the small-signal one, so the phase-noise estimate, which takes the small-signal slope, errs high, by about 6 dB in its current-FM term at tt. The frequency is printed to 1 Hz (eight digits in MHz); the slopes are fitted on the unrounded readings.

The first pass of this run failed and is kept in the record: each IBIAS run then walked to its own code, and with 0.98 uA the walk at tt ended on the release at code 9 instead of the floor, so the script refused the set (a code step would swamp a 2% step of the current). At tt the release sits within 2% of IBIAS of code 8's amplitude. The IBIAS runs now hold the 1.8 V run's code, passed to benches/whole.py, and start once that run has settled.

## Integration check

tests/test_crystal_decay.py runs the bench crystal alone with a 100 ohm total series resistance under trap integration and checks that it decays at R/(2 L1) within 2%. It runs in CI. With the core attached, trap integration at 50 points a cycle still damped the crystal (doc/failures.md), so the crystal benches use 150 points a cycle.

## Whole bench's truncation error

The clean-clone CI runs of acee4f2 and 8fca086 failed the function rows at ff_cold (-174.7 and -207.8 1/s). The whole deck of the 8fca086 run at ff_cold was rerun outside CI for 40 us (22 us for the CHGTOL runs) with one change each, and XIN's envelope rate read by fitting each cycle's peak-to-peak swing:

| Deck at ff_cold | Points a cycle | Rate over 20 to 40 us (1/s) | Rate over 17 to 22 us (1/s) |
|---|---|---|---|
| as in CI | 150 | -188.9 | -211.7 |
| READY tied low (gate closed) | 150 | -20.6 | |
| finer step | 200 | -76.0 | |
| finer step | 250 | -63.5 | |
| finer step | 300 | -30.3 | -28.4 |
| ITL4 = 50, or TRTOL = 1 | 150 | -188.9, as in CI to the last digit | |
| CHGTOL = 0.1 fC | 150 | | +1.1 |
| CHGTOL = 0.01 fC | 150 | | +6.5 |

The same two CHGTOL settings on the deck at tt read -23.2 and -18.8 1/s over 17 to 22 us against -40.9 1/s at the default, where the bias is still settling. At 0.1 fC ngspice took 1.55 times the steps at tt and 1.6 times at ff_cold. The whole bench now runs with CHGTOL at 0.1 fC over 20 to 40 us (benches/whole.py and benches/circuit.py say why), and `signoff sim signoff/wasabi_pierce.toml whole --corner C --samples 0` on the code of 9551171 (extracted, as in CI) gave +3.0 1/s at ff_cold with the calibration still at the default, and with the calibration at 0.1 fC too:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Envelope rate (1/s) | +16.8 | +6.9 | -3.9 | +15.1 | +11.0 |
| Code held | 9 | 9 | 8 | 9 | 8 |
| XIN, whole bench, against the model's amplitude (Vpp) | 0.641 against 0.630 | 0.641 against 0.630 | 0.585 against 0.575 | 0.608 against 0.599 | 0.561 against 0.548 |
| Supply current (uA) | 22.6 | 19.4 | 19.2 | 26.7 | 27.9 |

The calibration's drives step over the same nodes at T/30: one drive of code 8 at tt read 19.8 and 22.3 uA of supply at its two levels with the gate closed and 22.1 and 21.6 uA with it open, and 20.3 and 20.1 uA, and 21.9 and 21.7 uA, at 0.1 fC, where Rn also read 4% lower. The open gate's share of the supply read -0.8 to +1.4 uA over the corners in the CI run of 8fca086 and reads 1.44 to 1.88 uA at 0.1 fC (the runs in Wakes, above). The drives take 1.6 times as long at tt and the same at ff_cold.

## Open risks

These were seen while designing and are not covered by any row yet.

- With the bench crystal the walk ends on the floor code (8) at ss_hot and ff_hot and on the release one code above it at tt, ss_cold and ff_cold (the CI run of 903765f), so both exits run in CI. The release sits within a few percent of code 8's amplitude at several corners, so which exit ends the walk there hangs on small differences: at tt the walk from START_CODE 12 ended on the floor with four leaves as schematics and ends on the release with all six drawn.
- In the whole bench of the CI run of 903765f, DET falls after the detector's preset and stays low while the code is held at ss_cold, ss_hot, ff_cold and ff_hot (det_high_pct 0; codes 9, 8, 9 and 8), and stays high only at tt (code 9). The detector's static release level therefore lies above the held amplitude at those four corners, a few percent above the release that the calibration reads on its falling ramp (0.562 Vpp at tt), which DET's delay lowers. On the transistors the walk would then hold one code higher than the model there (10 at ss_cold and ff_cold, 9 at ss_hot and ff_hot). The FSM ignores DET in HOLD, and code 9 meets every row at the corners where the model holds it (code 10 was not run at ss_cold or ff_cold), but the model's settled code is not yet checked against a walk on the transistors.
- The comparator's hysteresis shrinks at low input common mode at ff, 105 C (1.7 mV at 0.35 V against 34 mV at 0.55 V, from its block deck). The detector's rest level was raised to keep the common mode at 0.51 to 0.67 V. The comparator's own row now holds at least 5 mV at 0.51 V at tt, ff_hot and ss_cold (11.0 mV at ff_hot on the drawn layout), but no run moves the detector's rest level with mismatch.
- A retained code is the one that held at the last wake's temperature, supply and IBIAS. A warm wake from a code below the right one climbs until DET rises at the trip level and holds there, with more current than a cold walk would settle on (`make esr-sweep` records warm wakes from two codes below and above). No run changes the temperature between wakes.
- The clock gate's metastability, with READY asynchronous to the crystal's clock, is not simulated: the runt bench steps READY at eight phases and a scratch sweep in 100 ps steps across the clock edge at tt found no runt, but no run holds the latch at its balance point.
- The detector's trip margin at ff, 105 C with the resistors high was not run with mismatch.
- XIN's lowest voltage over the cold wake reads -0.297 V at ss_hot in the CI run of 903765f, 3 mV inside its -0.3 V row, with START_CODE at 12, the lowest start_code_limit over the corners (12 at tt, ss_hot and ff_hot).
- CI took 90.9 minutes in the run of 903765f, over the 60-minute bound of the drawing issue; the run's first hour ran on a slow machine (above), and the estimate for a machine as fast as the one of 220a4df's run is about 58 minutes, with no margin. The whole bench at ff_cold, which starts only when the first calibrations end, sets it.
- The start-up time is the envelope model's, with the FSM's RTL in the loop. No transistor transient runs from 10 uV to READY, because it would take the crystal's millisecond time constant at 150 points a cycle.
