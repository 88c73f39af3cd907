# wasabi-pierce

wasabi-pierce is a self-calibrating 14.5 MHz Pierce crystal oscillator macro for SKY130 that gives an SoC the reference clock for its PLL. A single NMOS gain device sits between the crystal pins, biased through a level shifter and loaded by MIM capacitors, and a 5-bit PMOS current DAC sets its gm. At enable the core runs at full code (31 uA) for the fastest start. A peak detector and a comparator with hysteresis tell a 1 MHz calibration FSM when the amplitude is large enough, READY rises, and the FSM jumps to a start code whose amplitude keeps XIN above -0.3 V, then walks the code down to the lowest one that keeps the amplitude above the detector's release level, never below a floor code (8) that keeps 5 Re of margin. It holds that code (SETTLED, CODE[4:0]) and keeps it while EN is low, so that the next wake starts there; RST_N clears it. A self-biased squarer, enabled only once the detector has tripped, turns XIN into a rail-to-rail clock, and a clock gate inside it keeps CLK_OUT low until READY, with whole pulses.

The main figure is the oscillation margin: the negative resistance Rn that the core shows the crystal, against the crystal's effective loss Re = R1 (1 + C0/CL)^2 = 37.5 ohm for the bench crystal (C1 = 11 fF, L1 = 11 mH, R1 = 10 ohm, C0 = 3.0 pF, CL = 3.2 pF). The calibration solves each corner against its own CL.

```
 XIN ----+------------+---------------------------+------------- XOUT
         |  C1 4 x 0.68p  MGAIN 160/0.5, 32 fingers  |  C2 8 x 0.68p
         |            +--- C3 1p (XIN-XOUT) -------+
         +-- RLOSS 75k + 1p (loss that does not compress)
         +-- RBIAS 420k -- LS <- LVT follower <- RLP/CLP <- XOUT
         |                          gm_dac (31 PMOS units of 1 uA) -> XOUT
         |                                       ^ CODE[4:0]   ^ IDAC 3 uA
         +-- 0.2p --> peak_detector --VPK/VTH--> hyst_comparator --DET--> xo_cal_fsm --> CODE[4:0], READY, SETTLED
         |                                                       EN, RST_N, CLK_AON --^    | SQ_EN, READY
         +-- 0.1p --> clock_squarer (replica-biased LVT inverter, clock gate) <-------------+
                          |                                       --> CLK_OUT (50 fF)
                          bias_gen <-- IBIAS (0.8 to 1.2 uA), EN
```

All six leaves are drawn in Magic (layout/), each from a short script with the matching that it needs, and the top cell xo_analog (325 x 173 um) places them and wires them in a channel between the leaves' column and the core. Every bench simulates the leaves' extracted netlists with the top cell's extracted wires between them (spice/xo_analog_wiring.spice, written by `make wiring`). Magic writes xo_analog's LEF into build/layout/; its pins are below, and with their places in the datasheet (Layout).

![xo_analog, the drawn analog macro](doc/xo_analog_layout.png)

| Pins of xo_analog | Side | Layer |
|---|---|---|
| VSS, VDD (2 um wide), IBIAS, EN, DET, SQ_EN, READY, CLK_OUT | bottom, x 148.5 to 166.6 um | met2 |
| XIN, XOUT | bottom, x 168.5 to 170.0 and 211.0 to 212.0 um | met4 |
| CODE0 to CODE4 | right, y 16.8 to 22.0 um | met3 |

| Leaf | Size | Matching |
|---|---|---|
| xo_core | 156 x 93 um | gain device of 32 fingers, C1 and C2 arrays of equal units |
| gm_dac | 130 x 16 um | 31 units and the reference in one common-centroid row with dummies |
| bias_gen | 147 x 51 um | the VBN mirror's 72 units in common-centroid rows with dummies, its cascodes interleaved |
| peak_detector | 95 x 74 um | follower and replica side by side, their 20 sink units common-centroid with dummies |
| hyst_comparator | 63 x 19 um | input pair A B B A in its own well between dummies, latch and diodes interleaved about the row's centre |
| clock_squarer | 98 x 23 um | first stage and its replica side by side between dummies |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this revision's code with an empty HOME (2026-12-27, revision 903765f, 90.9 minutes on 8 cores; see below for the time). It ended in SIGNOFF PASS for each of the six leaves and for the top cell xo_analog, and in SIGNOFF OPEN for the macro, with 32 of its 33 spec items met and its three planted faults caught. The one unmet item is the project's row on the phase noise with an SoC-like IBIAS source at ff_cold, which stands in signoff/pending. In the macro's rows all six leaves are their extracted layouts (capacitance only), with the wires between them from the top cell's extraction ("extracted"). "Model" rows come from the envelope model, fed in the same run by those transistors' drive runs, with the FSM's RTL in the loop in Icarus. [doc/datasheet.md](doc/datasheet.md) gives every figure with its corner, the figures at each corner, the wakes, the IBIAS range, the crystal ESR sweep and the plots.

| Row | Limit | tt | Worst (where) | Source |
|---|---|---|---|---|
| rn_full: Rn at code 31, squarer off | at least 563 ohm | 1534 ohm | 1074 ohm (ss_hot) | extracted |
| rn_settled: Rn at the settled code | at least 188 ohm | 457 ohm | 260 ohm (ss_hot); 398 ohm in mismatch | extracted |
| amplitude: XIN at the settled code | 0.4 to 0.9 Vpp | 0.633 Vpp | 0.552 to 0.638 Vpp; 0.558 to 0.638 in mismatch | model |
| start_up: enable to READY from 10 uV | at most 2.5 ms (stretch 1.5 ms) | 0.95 ms | 1.17 ms (ss_hot) | model |
| phase_noise (stretch): Leeson's form at 1 kHz from this oscillator | at most -125 dBc/Hz | -132.3 dBc/Hz | -127.0 dBc/Hz (ff_cold) | model |
| function: envelope rate holding the settled code | -100 to +100 /s | -0.3 /s | -22.7 /s (ss_hot) to +3.8 /s (ff_cold) | extracted |
| duty_cycle: CLK_OUT into 50 fF | 45 to 55% | 49.3% | 47.7% (ss_cold) to 49.6% (ff_cold) | extracted |
| supply_current at the settled code | at most 100 uA | 24.6 uA | | extracted |
| model_agreement: growth at code 31 | at most 15% | 4.1% | 6.1% (ff_cold) | extracted against model |
| stability, startup, core_bias_stability, squarer_stability | 0 edges, 50 us, 45 deg, 45 deg | 0, 7.8 us, 91 deg, 83 deg | 0, 8.9 us (ss_cold), 89 deg, 81 deg | extracted |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | RTL in Icarus |
| flow: violations, setup and hold slack | 0, at least 0 ns | 0, 0.725 ns, 0.243 ns | | OpenROAD flow, slow and fast |
| trip_margin (project): code 31's amplitude over the trip | at least 1.1 | 2.07 | 1.93 (ss_hot); 1.98 in mismatch | model |
| detector_release, detector_trip (project): the detector chain alone | at most 0.8 Vpp, at most 1.05 Vpp | 0.612 Vpp, 0.744 Vpp | 0.634 Vpp (ss_cold), 0.772 Vpp (ss_hot) | extracted |
| phase_noise_soc_bias (project): the estimate with IBIAS from an SoC-like PMOS mirror | at most -125 dBc/Hz | -129.3 dBc/Hz | -124.0 dBc/Hz (ff_cold, pending); -129.2 dBc/Hz in mismatch | model |
| xin_lowest (project): XIN's lowest voltage over the cold wake | at least -0.3 V | -0.231 V | -0.297 V (ss_hot); -0.249 V in mismatch | model |
| warm_wake_code (project): the warm wake's code less the cold wake's | 0 | 0 | 0 at every corner and in mismatch | model |
| clock_runts (project): CLK_OUT pulses under 40% of a period | 0 | 0 | 0 at every corner | extracted |

Each drawn block also has its own configuration with one row on that block alone (tt and the two corners where the row bites), and the top cell one on the whole drawn macro:

| Block: row | Limit | tt | Worst (where) |
|---|---|---|---|
| bias_gen: IDAC from 1 uA | 2.71 to 3.3 uA | 3.001 uA | 2.991 uA (ss_cold), 3.009 uA (ff_hot) |
| peak_detector: XIN amplitude where VPK meets VTH | at most 1.05 Vpp | 0.742 Vpp | 0.811 Vpp (ff, -40 C, resistors high) |
| hyst_comparator: hysteresis at 0.51 V common mode | at least 5 mV | 28.0 mV | 11.0 mV (ff_hot) |
| clock_squarer: duty cycle into 50 fF | 45 to 55% | 49.3% | 48.6% (ss_hot) |
| xo_analog: Rn at code 31 on the top cell's own flat extraction | at least 563 ohm | 1534 ohm | 1074 ohm (ss_hot) |
| gm_dac: full scale, smallest step | at least 28 uA, at least 0.1 uA | 30.34 uA, 0.979 uA | 29.74 uA, 0.959 uA (ss_cold) |
| xo_core: Rn of the core alone at full code | at least 563 ohm | 1593 ohm | 1102 ohm (ss_hot) |

A cold wake reaches HOLD 41.8 to 42.1 ms after EN and draws 942 to 1433 nC from VDD on the way; a warm wake, from the code that the cold wake left retained, reaches HOLD after 9.1 to 17.4 ms with 219 to 509 nC. The walk from 31 to the floor used to take 23 dwells, about 0.19 s, with XIN down to -0.79 V; the jump to START_CODE (12) leaves five or six dwells and keeps XIN at -0.297 V or above, 3 mV inside its row at ss_hot. The datasheet's Wakes table has each corner, and the timing diagram below draws both wakes at tt.

![Cold and warm wake at tt](doc/wakes.png)

On the model, the walk ends on the floor code (8) at ss_hot and ff_hot and on the detector's release one code above it (9) at tt, ss_cold and ff_cold; with the drawn detector the chain's levels sit about 2% higher than on its schematic, which moved tt from the floor to the release. The detector's LVT replica is 2.5 um wide, which adds n UT ln 2.5 to its threshold, a part that neither IBIAS nor the resistor corner moves: with IBIAS at 0.8 uA and resistors low the release now holds the walk above a floor that would settle at 0.36 Vpp, and with 1.2 uA and resistors high it stays below the floor's own amplitude (doc/verification.md, Crossings, has the screen of both ends of the IBIAS range and the calibration where each row bites). In `make crossings` on revision 6004154 (2026-12-26, outside CI, before the wake modes and the clock gate, not rerun since) every row of the specification holds at all eleven crossings, with at least 236.9 ohm at the settled code, 0.458 to 0.829 Vpp and READY by 1.41 ms. The price is at ff_cold, where holding code 9 raises df/d(ln I) to 329 Hz and the estimate with the SoC-like source misses -125 dBc/Hz by 1.0 dB, as it does at two cold crossings (-123.8 and -124.1 dBc/Hz); three recorded attempts and the analysis are in doc/verification.md. The startup figure waits for bias_gen's VBN and the DAC's output current too, and the calibration prints the same figure under the same name. df/d(ln I) comes from a 2% step of IBIAS at the settled code.

The load at tt is 3.18 pF, and the whole circuit's frequency, corrected for the integration step, is +2.9 ppm from the crystal's nominal at tt and -44 to +54 ppm from it over the corners. The planted faults are caught in CI: a slip in bias_gen's layout script that leaves 36 of the 48 DAC mirror units off the DAC's cascodes (rn_full falls to 254 to 591 ohm, under its limit at four corners, and bias_gen's own IDAC row fails), a typo in the DAC's column order (LVS), the dwell's floor compare written as >= in the FSM (failures in the FSM bench), the detector's offset resistor drawn 370 um long (the detector's block bench reads a release of 1.23 to 1.32 Vpp against its 0.8 Vpp limit), and the comparator's cross-coupled NMOS drawn with its gate on its own drain (LVS). The phase-noise estimate takes its inputs from this oscillator: the flicker FM of the DAC's current (bias_gen's IBIAS diode and DAC sink, gm_dac's reference and units, and the SoC's IBIAS source where one is modelled) sets it at 1 kHz, not the gain device, whose flicker the bias loop holds out of the current; the datasheet gives every input.

![Start-up and walk on the model at ss_hot](doc/startup.png)

The plot above is the model's start-up at ss_hot, the slowest corner, drawn by `make plots` from the CI run. The whole circuit holds its amplitude with the FSM co-simulated in HOLD and runs at 14.48082 to 14.48224 MHz over the corners, corrected for the integration step; the plot below is the CI run's whole bench at tt:

![XIN envelope, DET and CLK_OUT at tt](doc/whole_tt.png)

In that plot DET stays high while code 9 is held at tt, as the model expects. At the other four corners DET falls after the bench's preset and stays low, because XIN's amplitude at the held code sits just under the detector's static release level there. The FSM ignores DET in HOLD. The calibration reads the release on a falling ramp (0.562 Vpp at tt), and the static level lies above it, so on the transistors the walk would hold one code more than the model at ss_cold, ss_hot, ff_cold and ff_hot (10, 9, 10 and 9). Code 9's rows are met where the model holds it; code 10 was not run at ss_cold or ff_cold.

The CI run took 90.9 minutes on 8 cores, over the 60 minutes that drawing the macro allowed and the 45-minute aim: installing and building 19 s, `make test` (380 tests, with the extractions that check the committed wiring) 53 s, then the macro's sign-off in 89.7 minutes (4984 s for its rows, 395 s for its three planted faults), with the leaves', the top cell's, gm_dac's and xo_core's sign-offs beside it in its first 5 minutes. The machine ran slowly for the run's first hour: the calibrations at the corners took 32.9 to 51.7 minutes, against 7.3 to 17.7 in the run of 220a4df, and the same calibration at tt on the unchanged revision b96acd6 took 24.4 minutes alone (`signoff sim ... calibration --corner tt --samples 0 -j 1`, with three other runs on the machine) against 8.9 minutes in that CI run. In the run's second hour the flow bench, which nothing here changed, took 1.6 minutes against 1.9, and the benches that simulate the drawn leaves took 1.2 to 1.3 times as long as before (growth 1.8 to 2.1 minutes against 1.4 to 1.7, detector_block 1.7 against 1.4, the whole bench 22.7 to 30.3 minutes against 16.8 to 23.9). The longest run is the whole bench at ff_cold, which starts once the first calibrations have freed workers (52.7 minutes in) and runs 30.3 minutes; it sets the rows' length. The longest run of each bench: calibration 51.7 min (ff_cold; 14.6 to 20.0 min in the samples), whole 30.3 min (ff_cold), quiet 6.6 min (ff_cold), the detector fault's stage 6.4 min, squarer_runts 6.1 min (ss_cold), growth 2.1 min, detector_block 1.7 min, flow 1.6 min, and the other benches under 1 min. On a machine as fast as the run of 220a4df's, the same queue would put the whole bench's start near 21 minutes and the run near 58 minutes, which is not a measurement and leaves no margin on 60; the drawn squarer's extracted netlist makes every bench that runs it about 1.2 to 1.7 times slower (doc/verification.md).

## Getting started

The project needs the machine's EDA tools on PATH (ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD, make), OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command that judges every row of the specification, the drawn blocks' DRC and LVS, and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

On a fresh machine, the main job (the whole circuit on transistors at typical with its figures and plot; `make whole` on a fresh clone of 903765f with an empty HOME took 25.8 minutes alone on the machine, with the same figures at tt as the CI run above, where the same bench took 25.0 minutes with the machine full) is:

```
make whole
```

and the tests pass with:

```
make test
```

Both install the Python packages they import (pytest, numpy, matplotlib, cocotb) with pip. CI runs `.ci/run`, which builds everything from source (the xschem netlists, the FSM, the six leaves' layouts and the top cell), runs `make test`, then `signoff run` on each configuration in signoff/ (the macro's in the background, the leaves' and the top cell's beside it), and prints signoff/pending. `make wiring` extracts the top cell and its leaves again and rewrites spice/xo_analog_wiring.spice, and a test fails when the committed file differs from what it would write. `make logic` and `make flow` run the FSM's bench and its flow alone. `make esr-sweep`, `make crossings` (with IBIAS at both ends of its range), `make pushing` (supply pushing and df/d(ln I) of the whole circuit) and `make rm-search` run outside CI, and their results are in doc/verification.md; `make plots RUN=<run folder>` draws the datasheet's plots from a finished sign-off run, and `make layout-plots` the layout pictures.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the six leaves |
| layout/ | Magic scripts that draw the six leaves and the top cell xo_analog, the shared drawing helpers, and the generator of the top cell's wiring |
| spice/ | xo_analog, the level above the leaves, and its wiring as extracted from the top cell (generated) |
| rtl/ | the calibration FSM |
| flow/ | the FSM's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks, the command benches (calibration, whole, growth, quiet, logic, flow) with their ngspice runner and measurements, the FSM's reference model and cocotb checks, the co-simulation wrapper, the ESR, crossing and series-loss runs, and the plots |
| model/ | the envelope model: its equations, the Rn(V) table, the detector, the crystal, Leeson's equation, and the walk that runs the FSM's RTL under cocotb |
| signoff/ | the sign-off configurations (the macro, each of the six leaves and the top cell), the locked limits and the pending list |
| tests/ | pytest known-answer tests, and the planted faults in tests/faults |
| doc/ | the datasheet, design review, design failures, verification records and plots |
