# wasabi-pierce

wasabi-pierce is a self-calibrating 14.5 MHz Pierce crystal oscillator macro for SKY130 that gives an SoC the reference clock for its PLL. A single NMOS gain device sits between the crystal pins, biased through a level shifter and loaded by MIM capacitors, and a 5-bit PMOS current DAC sets its gm. At enable the core runs at full code (31 uA) for the fastest start. A peak detector and a comparator with hysteresis tell a 1 MHz calibration FSM when the amplitude is large enough, READY rises, and the FSM walks the code down to the lowest one that keeps the amplitude above the detector's release level, never below a floor code (8) that keeps 5 Re of margin. A self-biased squarer turns XIN into a rail-to-rail clock.

The main figure is the oscillation margin: the negative resistance Rn that the core shows the crystal, against the crystal's effective loss Re = R1 (1 + C0/CL)^2 = 37.5 ohm for the bench crystal (C1 = 11 fF, L1 = 11 mH, R1 = 10 ohm, C0 = 3.0 pF, CL = 3.2 pF). The calibration solves each corner against its own CL.

```
 XIN ----+------------+---------------------------+------------- XOUT
         |  C1 4 x 0.68p  MGAIN 160/0.5, 32 fingers  |  C2 8 x 0.68p
         |            +--- C3 1p (XIN-XOUT) -------+
         +-- RLOSS 75k + 1p (loss that does not compress)
         +-- RBIAS 420k -- LS <- LVT follower <- RLP/CLP <- XOUT
         |                          gm_dac (31 PMOS units of 1 uA) -> XOUT
         |                                       ^ CODE[4:0]   ^ IDAC 3 uA
         +-- 0.2p --> peak_detector --VPK/VTH--> hyst_comparator --DET--> xo_cal_fsm --> CODE, READY
         +-- 0.1p --> clock_squarer (replica-biased LVT inverter) --> CLK_OUT (50 fF)
                          bias_gen <-- IBIAS (0.8 to 1.2 uA), EN
```

xo_core and gm_dac are drawn in Magic (layout/), and every bench simulates their extracted netlists. The other four leaves are xschem schematics with estimated wire loads.

| xo_core (156 x 93 um) | gm_dac (130 x 16 um) |
|---|---|
| ![xo_core layout](doc/xo_core_layout.png) | ![gm_dac layout](doc/gm_dac_layout.png) |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this revision's code (the `signoff run` inside it, 2026-12-25), which ended in SIGNOFF PASS for all three configurations. In the macro's rows, xo_core and gm_dac are their extracted layouts (capacitance only) and the other four leaves are schematics with estimated wire loads ("extracted"). "Model" rows come from the envelope model, fed in the same run by those transistors' drive runs, with the FSM's RTL in the loop in Icarus. [doc/datasheet.md](doc/datasheet.md) gives every figure with its corner, the figures at each corner, the crystal ESR sweep and the plots.

| Row | Limit | tt | Worst (where) | Source |
|---|---|---|---|---|
| rn_full: Rn at code 31 | at least 563 ohm | 1533 ohm | 1073 ohm (ss_hot) | extracted |
| rn_settled: Rn at the settled code | at least 188 ohm | 399 ohm | 259 ohm (ss_hot); 393 ohm in mismatch | extracted |
| amplitude: XIN at the settled code | 0.4 to 0.9 Vpp | 0.563 Vpp | 0.533 to 0.581 Vpp; 0.555 to 0.586 in mismatch | model |
| start_up: enable to READY from 10 uV | at most 2.5 ms (stretch 1.5 ms) | 0.88 ms | 1.05 ms (ss_hot) | model |
| phase_noise (stretch): Leeson's form at 1 kHz from this oscillator | at most -125 dBc/Hz | -133.9 dBc/Hz | -128.5 dBc/Hz (ff_cold) | model |
| function: envelope rate holding the settled code | at least -100 /s | -14 /s | -24 /s (ff_hot) | extracted |
| duty_cycle: CLK_OUT into 50 fF | 45 to 55% | 51.1% | 52.1% (ss_cold) | extracted |
| supply_current at the settled code | at most 100 uA | 21.2 uA | | extracted |
| model_agreement: growth at code 31 | at most 15% | 4.1% | 6.1% (ff_cold) | extracted against model |
| stability, startup, core_bias_stability, squarer_stability | 0 edges, 50 us, 45 deg, 45 deg | 0, 7.4 us, 89 deg, 80 deg | 0, 8.8 us (ss_cold), 89 deg, 77 deg | extracted (squarer loop: schematic) |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | RTL in Icarus |
| flow: violations, setup and hold slack | 0, at least 0 ns | 0, 0.737 ns, 0.246 ns | | OpenROAD flow, slow and fast |
| trip_margin (project): code 31's amplitude over the trip | at least 1.1 | 2.54 | 2.48 (ss_hot); 2.38 in mismatch | model |
| detector_release, detector_trip (project): the detector chain alone | at most 0.8 Vpp, at most 1.1 Vpp | 0.477 Vpp, 0.597 Vpp | 0.495 Vpp, 0.612 Vpp (ss_cold) | schematic |

The startup figure and the detector's rows came after that CI run, from `signoff sim signoff/wasabi_pierce.toml quiet` and `signoff sim signoff/wasabi_pierce.toml detector_block` at all five corners on this revision. The startup figure now also waits for bias_gen's VBN and the DAC's output current, which settles last at four corners. The detector's block bench drives XIN on a slow ramp from 0.25 to 2.0 Vpp and back, and its two rows bound the release from the amplitude window and the trip from the trip margin (doc/verification.md gives the derivations).

The calibration settles on code 8, the FSM's floor, at every corner and in every mismatch sample with the bench crystal, and with IBIAS anywhere from 0.8 to 1.2 uA (`make crossings`: 197 ohm at ss_hot with 0.8 uA, 0.645 Vpp at ff_cold with 1.2 uA). The load at tt is 3.18 pF, and the whole circuit's frequency, corrected for the integration step, is 2.8 ppm above the crystal's nominal at tt and -45 to +54 ppm from it over the corners. The four planted faults are caught: a range typo in bias_gen that starves the DAC (rn_full collapses), a typo in the DAC's column order (LVS), the dwell's floor compare written as >= in the FSM (failures in the FSM bench), and the detector's offset resistor typed 370 um long, which moved the walk's exit so that the amplitude settled far above 0.9 Vpp. That last fault is now aimed at the detector's own release row: in a patched copy the block bench read a release of 1.18 to 1.30 Vpp at the five corners, against its limit of 0.8 Vpp. The phase-noise estimate takes its inputs from this oscillator: the flicker FM of the DAC's current (bias_gen's IBIAS diode and DAC sink, gm_dac's reference and units) sets it at 1 kHz, not the gain device, whose flicker the bias loop holds out of the current; the datasheet gives every input.

![Start-up and walk on the model at ss_hot](doc/startup.png)

The plot above is the model's start-up at ss_hot, the slowest corner. The whole circuit holds its amplitude with the FSM co-simulated in HOLD and runs at 14.48081 to 14.48224 MHz over the corners, corrected for the integration step; the plot below is from `make whole` on a fresh clone of this revision, which printed the same figures at tt as the CI run:

![XIN envelope, DET and CLK_OUT at tt](doc/whole_tt.png)

That CI run took 65 minutes on 8 cores: signoff reported 2074 s for the macro's rows, which ran with the machine to themselves, and 1815 s for its planted faults, which shared it with `make crossings` and `make pushing` started by hand. The calibration dominates: it runs at every corner and mismatch sample, the whole bench runs it again at every corner before 80 us of the whole circuit with the crystal at 150 points a cycle, the quiet bench runs two macros for 220 us, and the detector fault reran the calibration at every corner, where its walk ended on the release after extra drives. That fault now reruns the detector's block bench instead, which took 107 to 132 s a corner on this machine while other simulations shared it. The run before this issue's changes took 38 minutes (1268 s for the rows, 971 s for the faults); the rows' time grew by 13 minutes, and how that splits between the benches was not measured. The submission before that failed CI when the whole bench, then 180 us long, passed its 25-minute time-out at ff_cold on the CI machine; doc/failures.md tells how it was shortened.

## Getting started

The project needs the machine's EDA tools on PATH (ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD, make), OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command that judges every row of the specification, the drawn blocks' DRC and LVS, and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

On a fresh machine, the main job (the whole circuit on transistors at typical with its figures and plot, 15 minutes on a fresh clone while the machine ran other simulations) is:

```
make whole
```

and the tests pass with:

```
make test
```

Both install the Python packages they import (pytest, numpy, matplotlib, cocotb) with pip. CI runs `.ci/run`, which builds everything from source (the xschem netlists, the FSM and both layouts), runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending. `make logic` and `make flow` run the FSM's bench and its flow alone. `make esr-sweep`, `make crossings` (with IBIAS at both ends of its range), `make pushing` (supply pushing and df/d(ln I) of the whole circuit) and `make rm-search` run outside CI, and their results are in doc/verification.md; `make plots RUN=<run folder>` draws the datasheet's plots from a finished sign-off run, and `make layout-plots` the layout pictures.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the six leaves |
| layout/ | Magic scripts that draw xo_core and gm_dac |
| spice/ | xo_analog, the level above the leaves, with the wire loads between blocks |
| rtl/ | the calibration FSM |
| flow/ | the FSM's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks, the command benches (calibration, whole, growth, quiet, logic, flow) with their ngspice runner and measurements, the FSM's reference model and cocotb checks, the co-simulation wrapper, the ESR, crossing and series-loss runs, and the plots |
| model/ | the envelope model: its equations, the Rn(V) table, the detector, the crystal, Leeson's equation, and the walk that runs the FSM's RTL under cocotb |
| signoff/ | the sign-off configurations (the macro, xo_core and gm_dac), the locked limits and the pending list |
| tests/ | pytest known-answer tests, and the planted faults in tests/faults |
| doc/ | the datasheet, design review, design failures, verification records and plots |
