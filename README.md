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

All six leaves are drawn in Magic (layout/), each from a short script with the matching that it needs, and the top cell xo_analog (325 x 173 um) places them and wires them in a channel between the leaves' column and the core. Every bench simulates the leaves' extracted netlists with the top cell's extracted wires between them (spice/xo_analog_wiring.spice, written by `make wiring`). Magic writes xo_analog's LEF into build/layout/; its pins are in the datasheet (Layout).

![xo_analog, the drawn analog macro](doc/xo_analog_layout.png)

| Leaf | Size | Matching |
|---|---|---|
| xo_core | 156 x 93 um | gain device of 32 fingers, C1 and C2 arrays of equal units |
| gm_dac | 130 x 16 um | 31 units and the reference in one common-centroid row with dummies |
| bias_gen | 147 x 51 um | the VBN mirror's 72 units in common-centroid rows with dummies, its cascodes interleaved |
| peak_detector | 95 x 74 um | follower and replica side by side, their 20 sink units common-centroid with dummies |
| hyst_comparator | 63 x 19 um | input pair A B B A in its own well between dummies, latch and diodes interleaved about the row's centre |
| clock_squarer | 98 x 23 um | first stage and its replica side by side between dummies |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this revision's code with an empty HOME (2026-12-26, revision 220a4df, 44.4 minutes on 8 cores; every figure of the macro's rows equal to the last digit to those of the run of dfae28e before it). It ended in SIGNOFF PASS for gm_dac and xo_core and in SIGNOFF OPEN for the macro, with 32 of its 33 spec items met and its three planted faults caught. The one unmet item is the project's row on the phase noise with an SoC-like IBIAS source at ff_cold, which stands in signoff/pending. In the macro's rows, xo_core and gm_dac are their extracted layouts (capacitance only) and the other four leaves are schematics with estimated wire loads ("extracted"). "Model" rows come from the envelope model, fed in the same run by those transistors' drive runs, with the FSM's RTL in the loop in Icarus. [doc/datasheet.md](doc/datasheet.md) gives every figure with its corner, the figures at each corner, the wakes, the IBIAS range, the crystal ESR sweep and the plots.

| Row | Limit | tt | Worst (where) | Source |
|---|---|---|---|---|
| rn_full: Rn at code 31, squarer off | at least 563 ohm | 1533 ohm | 1073 ohm (ss_hot) | extracted |
| rn_settled: Rn at the settled code | at least 188 ohm | 399 ohm | 259 ohm (ss_hot); 389 ohm in mismatch | extracted |
| amplitude: XIN at the settled code | 0.4 to 0.9 Vpp | 0.557 Vpp | 0.549 to 0.631 Vpp; 0.545 to 0.643 in mismatch | model |
| start_up: enable to READY from 10 uV | at most 2.5 ms (stretch 1.5 ms) | 0.94 ms | 1.14 ms (ss_hot) | model |
| phase_noise (stretch): Leeson's form at 1 kHz from this oscillator | at most -125 dBc/Hz | -134.1 dBc/Hz | -127.0 dBc/Hz (ff_cold) | model |
| function: envelope rate holding the settled code | -100 to +100 /s | +13.7 /s | -4.9 /s (ss_hot) to +13.7 /s (tt) | extracted |
| duty_cycle: CLK_OUT into 50 fF | 45 to 55% | 48.9% | 47.9% (ss_cold) to 49.5% (ff_cold) | extracted |
| supply_current at the settled code | at most 100 uA | 21.5 uA | | extracted |
| model_agreement: growth at code 31 | at most 15% | 4.1% | 6.1% (ff_cold) | extracted against model |
| stability, startup, core_bias_stability, squarer_stability | 0 edges, 50 us, 45 deg, 45 deg | 0, 7.4 us, 89 deg, 80 deg | 0, 8.6 us (ss_cold), 89 deg, 77 deg | extracted (squarer loop: schematic) |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | RTL in Icarus |
| flow: violations, setup and hold slack | 0, at least 0 ns | 0, 0.725 ns, 0.243 ns | | OpenROAD flow, slow and fast |
| trip_margin (project): code 31's amplitude over the trip | at least 1.1 | 2.13 | 1.99 (ss_hot); 1.98 in mismatch | model |
| detector_release, detector_trip (project): the detector chain alone | at most 0.8 Vpp, at most 1.05 Vpp | 0.601 Vpp, 0.724 Vpp | 0.622 Vpp (ss_cold), 0.753 Vpp (ss_hot) | schematic |
| phase_noise_soc_bias (project): the estimate with IBIAS from an SoC-like PMOS mirror | at most -125 dBc/Hz | -131.2 dBc/Hz | -124.0 dBc/Hz (ff_cold, pending); -128.9 dBc/Hz in mismatch | model |
| xin_lowest (project): XIN's lowest voltage over the cold wake | at least -0.3 V | -0.226 V | -0.289 V (ss_hot); -0.245 V in mismatch | model |
| warm_wake_code (project): the warm wake's code less the cold wake's | 0 | 0 | 0 at every corner and in mismatch | model |
| clock_runts (project): CLK_OUT pulses under 40% of a period | 0 | 0 | 0 at every corner | schematic |

A cold wake reaches HOLD 41.8 to 42.1 ms after EN and draws 919 to 1281 nC from VDD on the way; a warm wake, from the code that the cold wake left retained, reaches HOLD after 9.1 to 17.4 ms with 202 to 468 nC. The walk from 31 to the floor used to take 23 dwells, about 0.19 s, with XIN down to -0.79 V; the jump to START_CODE (12) leaves five or six dwells and keeps XIN at -0.29 V or above. The datasheet's Wakes table has each corner, and the timing diagram below draws both wakes at tt.

![Cold and warm wake at tt](doc/wakes.png)

The walk ends on the floor code (8) at tt, ss_hot and ff_hot and on the detector's release one code above it (9) at ss_cold and ff_cold. The detector's LVT replica is 2.5 um wide, which adds n UT ln 2.5 to its threshold, a part that neither IBIAS nor the resistor corner moves: with IBIAS at 0.8 uA and resistors low the release now holds the walk above a floor that would settle at 0.36 Vpp, and with 1.2 uA and resistors high it stays below the floor's own amplitude (doc/verification.md, Crossings, has the screen of both ends of the IBIAS range and the calibration where each row bites). In `make crossings` on revision 6004154 (2026-12-26, outside CI, before the wake modes and the clock gate, not rerun since) every row of the specification holds at all eleven crossings, with at least 236.9 ohm at the settled code, 0.458 to 0.829 Vpp and READY by 1.41 ms. The price is at ff_cold, where holding code 9 raises df/d(ln I) to 329 Hz and the estimate with the SoC-like source misses -125 dBc/Hz by 1.0 dB, as it does at two cold crossings (-123.8 and -124.1 dBc/Hz); three recorded attempts and the analysis are in doc/verification.md. The startup figure waits for bias_gen's VBN and the DAC's output current too, and the calibration prints the same figure under the same name. df/d(ln I) comes from a 2% step of IBIAS at the settled code.

The load at tt is 3.18 pF, and the whole circuit's frequency, corrected for the integration step, is +2.5 ppm from the crystal's nominal at tt and -44 to +54 ppm from it over the corners. The four planted faults are caught: a range typo in bias_gen that starves the DAC (rn_full collapses), a typo in the DAC's column order (LVS), the dwell's floor compare written as >= in the FSM (failures in the FSM bench), and the detector's offset resistor typed 370 um long, for which the detector's block bench reads a release of 1.22 to 1.31 Vpp against its 0.8 Vpp limit. The phase-noise estimate takes its inputs from this oscillator: the flicker FM of the DAC's current (bias_gen's IBIAS diode and DAC sink, gm_dac's reference and units, and the SoC's IBIAS source where one is modelled) sets it at 1 kHz, not the gain device, whose flicker the bias loop holds out of the current; the datasheet gives every input.

![Start-up and walk on the model at ss_hot](doc/startup.png)

The plot above is the model's start-up at ss_hot, the slowest corner, drawn by `make plots` from the CI run. The whole circuit holds its amplitude with the FSM co-simulated in HOLD and runs at 14.48082 to 14.48225 MHz over the corners, corrected for the integration step; the plot below is the CI run's whole bench at tt:

![XIN envelope, DET and CLK_OUT at tt](doc/whole_tt.png)

In that plot DET falls after the bench's preset and stays low while the code is held, because XIN's amplitude at code 8 sits just under the detector's static release level at tt. The FSM ignores DET in HOLD. The calibration reads the release on a falling ramp (0.556 Vpp at tt), and the static level lies above it, so on the transistors the walk would hold code 9 at tt, ss_hot and ff_hot, where the model holds 8, and code 10 at ff_cold, where it holds 9 (DET stays high only at ss_cold). Code 9's rows are met at the corners that hold it; code 10 was not run at ff_cold.

The CI run took 44.4 minutes on 8 cores: installing, building and `make test` (369 tests) 31 s, gm_dac's sign-off 7 s, the macro's 43.6 minutes (2400 s for its rows, 217 s for its three planted faults) and xo_core's 7 s. CI prints the start and length of every tool run after each sign-off. The longest run is the whole bench at ff_cold, which starts 16.1 minutes into the rows, once the calibrations at the corners and in the mismatch samples have freed workers, and runs 23.9 minutes (its own calibration, then 40 us of the whole circuit with CLK_OUT's gate open); it sets the rows' length. The longest run of each bench: whole 23.9 min (ff_cold; 16.8 to 18.7 min elsewhere), calibration 17.7 min (ff_cold; 7.3 to 9.4 min at the other corners, 6.8 to 8.9 min in the samples), quiet 4.8 min (ff_cold), squarer_runts 4.1 min (ff_cold), the detector fault's stage 3.6 min, flow 1.9 min, growth 1.7 min, detector_block 1.4 min, and the other benches under 1 min. That is within the 60-minute bound of the wake modes and the 45-minute aim of the IBIAS issue, by 37 seconds for the latter. Against the run of 8fca086 (64.4 minutes), code 31's ramp and the detector's delays now run with the squarer off, as in boost, the whole bench fits 40 us instead of 60 us with every node's charge under truncation-error control, the detector's block bench ramps five times as fast outside the bands where its levels lie, and the mismatch samples leave out the calibration's drive with the gate open, whose supply figures no sample row reads. The run of dfae28e, without the last two, took 46.5 minutes. A clean-clone rerun of 965f244, whose benches differ from 220a4df only in where the charge tolerance is defined, ended with the same verdicts and every row's figure equal, in 47.2 minutes, while `make whole` on another fresh clone shared the machine for its first 22 minutes.

## Getting started

The project needs the machine's EDA tools on PATH (ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD, make), OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command that judges every row of the specification, the drawn blocks' DRC and LVS, and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

On a fresh machine, the main job (the whole circuit on transistors at typical with its figures and plot; the same bench at tt took 17.7 minutes in the CI run above, and `make whole` on a fresh clone of 965f244 with an empty HOME took 22.2 minutes while a CI run shared the machine) is:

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
