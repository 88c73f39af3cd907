# Verification records

These are the runs made outside CI, each with the command that made it. xo_core and gm_dac are drawn, and unless a row says otherwise their figures come from the netlists that signoff extracts from the layout (capacitance only). The other four leaves are schematics in xo_analog with the wire loads between blocks estimated from the floorplan. Amplitudes and the start-up estimate are the model's, solved on the transistors' drive runs.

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

Every device's model, W, L, nf and junction-area expressions were also compared one by one, and an operating point of each new netlist was run in ngspice. Two sizing changes went in after the proof: C1 and C2 of xo_core became 4 and 8 MIM units of 19.5 um (C1's area unchanged, C2's 6% smaller), and the DAC reference sink in bias_gen went from 8 to 12 units.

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

The ss_hot corner is the slowest, and it stays near 1.05 ms, inside the 1.5 ms stretch. BLANK_CYCLES stays 128: the trip comes 0.8 ms or more after enable, so the blanking ends long before and costs no time.

## Drawn blocks

`signoff run signoff/xo_core.toml` and `signoff run signoff/gm_dac.toml` take the two layouts through the KLayout deck and Magic's full rules, LVS against the xschem netlists, and their block rows at tt, ss_hot and ff_cold. xo_core is 163.0 by 94.6 um and gm_dac 129.6 by 15.9 um. Drawn wiring took about 10% of the core's Rn at tt (1093 ohm on the schematic against 985 ohm extracted, both at 21 uA, before the DAC grew). The figures of the final design are in the README.

## Crossings

`make crossings` runs every block's shortest bench and the calibration once at four crossings of the specification's ranges that no sign-off corner covers, from the repository alone (benches/crossing.py, model/crossing.py when the run was made, builds the kit's section with the passive corners swapped, as sign-off does, and takes xo_core and gm_dac from `signoff extract`). The fourth is the margin crossing, where slow devices at 105 C meet low resistors (less loss to compress against) and high capacitors (less Rn per unit of gm). The run writes build/crossings.txt.

| Figure (row's limit) | ff, 1.62 V, 105 C, R and C high | ff, 1.98 V, 105 C, R high, C low | ss, 1.98 V, -40 C, R and C low | ss, 1.62 V, 105 C, R low, C high |
|---|---|---|---|---|
| rn_ac: Rn at code 31 (at least 563 ohm) | 941 | 1437 | 1861 | 909 |
| core_loop: phase margin (at least 45 deg) | 90.3 | 90.6 | 88.6 | 91.7 |
| gm_dac_codes: full scale, smallest step (uA) | 30.5, 0.98 | 30.9, 0.99 | 30.5, 0.98 | 30.5, 0.98 |
| squarer_loop: phase margin (at least 45 deg) | 80.0 | 77.3 | 79.7 | 86.2 |
| squarer_block: duty from edges (45 to 55%) | 51.1 | 50.9 | 50.7 | 51.5 |
| detector_block: trip and release envelope (Vpp) | 0.631, 0.524 | 0.617, 0.514 | 0.547, 0.442 | 0.541, 0.409 |
| quiet: settling (at most 50 us), spurious edges (0) | 7.1, 0 | 2.4, 0 | 1.6, 0 | 5.7, 0 |
| calibration: settled code | 8 | 8 | 8 | 8 |
| calibration: Rn at the settled code (at least 188 ohm) | 228 | 358 | 510 | 202 |
| calibration: amplitude (0.4 to 0.9 Vpp) | 0.589 | 0.669 | 0.497 | 0.454 |
| calibration: trip and release with the core driving XIN (Vpp) | 0.659, 0.473 | 0.675, 0.483 | 0.594, 0.420 | 0.568, 0.363 |
| calibration: code 31's amplitude over the trip (at least 1.1) | 2.35 | 2.57 | 2.68 | 2.55 |
| calibration: ready_estimate_ms (stretch 1.5 ms) | 1.05 | 0.88 | 0.78 | 1.04 |

Every block works and meets its rows at every crossing, so no case was added as a row. The margin crossing is the tightest: the settled code keeps 5.4 Re and 0.454 Vpp, with the release level at 0.363 Vpp. The detector's block bench drives XIN from an ideal envelope, so its levels differ from the calibration's, which are measured with the core driving XIN.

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
| Enable to READY, model with the RTL (ms) | 0.919 | 0.994 | 1.148 | 0.798 | 0.898 |
| Closed-form estimate (ms) | 0.870 | 0.884 | 1.044 | 0.781 | 0.876 |
| Bias settling after enable (us) | 3.2 | 4.2 | 3.9 | 2.4 | 2.3 |
| DET's delay, rising and falling (us) | 1.36, 2.24 | 1.43, 2.31 | 1.61, 2.85 | 1.08, 1.74 | 1.27, 1.99 |
| Relaxation time at the settled code (ms) | 0.96 | 1.37 | 1.03 | 1.08 | 0.88 |
| Longest relaxation time in the walk (ms) | 0.96 | 1.37 | 1.06 | 1.08 | 0.88 |
| Exit of the walk | floor | floor | floor | floor | floor |

At the corners the model's time to READY is 2 to 12% longer than the closed form. The two differ in the detector's delay and in code 31's table, which the model scales to pass through code 31's driven crossing; how the difference splits between them was not measured. In the ten mismatch samples READY comes at 0.855 to 0.922 ms and the longest relaxation time is 1.05 ms. Three relaxation times at ss_cold are 4.11 ms, just over 4096 cycles, so DWELL_CYCLES stays 8192. The model's own amplitude after one dwell in HOLD equals the driven crossing at the held code to four digits at every corner, which checks that the table passes through its driven points.

tests/test_model.py holds the model's known answers: a core of constant Rn against the closed-form exponential, the settled amplitude and relaxation time of a power-law Rn(V) with and without loss and for R1 = 20 ohm, the detector's hysteresis and delays, two walks of the RTL whose codes are known (one ends on the release at code 10, one on the floor), and garbled tables, detector levels and a missing RTL, which must fail.

The planted detector fault (tests/faults/detector_offset_resistor.patch) moves the trip and release levels up by about 0.8 Vpp. In the CI run the walk then ended on the release at every corner, with 1.22 to 1.41 Vpp of amplitude, and the fault was caught by the amplitude row.

## Crystal ESR sweep

`make esr-sweep` runs the calibration on the model at every corner, once for each crystal series loss R1 = 5, 10 and 20 ohm (C0, L1, C1 and the load as the bench crystal). Each corner measures its transistors once in one ngspice session (the AC sweep, code 31's ramp, the detector's levels and delays, the bias's settling), then walks the FSM's RTL on the model for each R1 and drives the codes where the walk holds against that crystal's own Re. The run below is from this revision's code on 2026-12-25, with xo_core and gm_dac from `signoff extract`. ss_cold stopped at 5 ohm in the first run, because code 31's own amplitude (above 1.75 Vpp) lay past its ramp table, and was rerun alone after the drives were allowed to follow the table's last segment; the other corners never left the table, so the change does not touch their rows.

| Corner | R1 (ohm) | Code | Exit | XIN (Vpp) | Rn (ohm) | Re (ohm) | Rn/Re | READY (ms) |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 8 | floor | 0.643 | 342 | 17.5 | 19.56 | 0.898 |
| tt | 10 | 8 | floor | 0.546 | 342 | 35.0 | 9.78 | 0.919 |
| tt | 20 | 9 | release | 0.469 | 391 | 70.1 | 5.58 | 0.954 |
| ss_cold | 5 | 8 | floor | 0.656 | 327 | 15.8 | 20.61 | 0.965 |
| ss_cold | 10 | 8 | floor | 0.545 | 327 | 31.7 | 10.31 | 0.994 |
| ss_cold | 20 | 10 | release | 0.509 | 413 | 63.7 | 6.48 | 1.005 |
| ss_hot | 5 | 8 | floor | 0.675 | 221 | 15.8 | 13.97 | 1.098 |
| ss_hot | 10 | 8 | floor | 0.561 | 221 | 31.7 | 6.99 | 1.129 |
| ss_hot | 20 | 9 | release | 0.458 | 255 | 63.5 | 4.01 | 1.210 |
| ff_cold | 5 | 8 | floor | 0.598 | 520 | 19.6 | 26.60 | 0.804 |
| ff_cold | 10 | 8 | floor | 0.523 | 520 | 39.1 | 13.30 | 0.796 |
| ff_cold | 20 | 9 | release | 0.465 | 591 | 78.5 | 7.53 | 0.824 |
| ff_hot | 5 | 8 | floor | 0.625 | 331 | 19.4 | 17.03 | 0.881 |
| ff_hot | 10 | 8 | floor | 0.541 | 331 | 38.8 | 8.51 | 0.891 |
| ff_hot | 20 | 9 | release | 0.475 | 382 | 77.8 | 4.90 | 0.923 |

With 5 and 10 ohm the walk ends on the floor code, and with 20 ohm it ends on the detector's release one or two codes above it, at every corner. The amplitude stays within 0.46 to 0.68 Vpp and Rn at the settled code at 221 ohm or more over the whole range. Measured against each crystal's own Re, the margin is 7 times or more up to 10 ohm and falls to 4.0 times at ss_hot with 20 ohm, where the walk trades margin for amplitude as designed.

## Integration check

tests/test_crystal_decay.py runs the bench crystal alone with a 100 ohm total series resistance under trap integration and checks that it decays at R/(2 L1) within 2%. It runs in CI. With the core attached, trap integration at 50 points a cycle still damped the crystal (doc/failures.md), so the crystal benches use 150 points a cycle.

## Open risks

These were seen while designing and are not covered by any row yet.

- With the bench crystal the calibration ends on the floor code (8) at every corner and sample, so the settled margin and amplitude are set by the floor code and RLOSS rather than by the detector. The release exit is exercised by the ESR sweep at 20 ohm and by the detector-offset fault.
- The comparator's hysteresis shrinks at low input common mode at ff, 105 C (1.7 mV at 0.35 V against 34 mV at 0.55 V, from its block deck). The detector's rest level was raised to keep the common mode at 0.51 to 0.67 V, and no margin study of that has been run.
- With XIN quiet, before the crystal starts, the squarer's later stages sit near their trip points and draw 3 to 39 uA over the corners (first design, not rerun).
- The detector's trip margin at ff, 105 C with the resistors high was not run with mismatch.
- XIN swings about 0.75 V below VSS at the first codes of the walk (xin_lowest_v). A pad's ESD diode to VSS would clamp that swing and load the crystal while the code is high; no run includes a pad.
- The start-up time is the envelope model's, with the FSM's RTL in the loop. No transistor transient runs from 10 uV to READY, because it would take the crystal's millisecond time constant at 150 points a cycle.
