# wasabi-pierce

wasabi-pierce is a self-calibrating 14.5 MHz Pierce crystal oscillator macro for SKY130 that gives an SoC the reference clock for its PLL. A single NMOS gain device sits between the crystal pins, biased through a level shifter and loaded by MIM capacitors, and a 5-bit PMOS current DAC sets its gm. At enable the core runs at full code (31 uA) for the fastest start. A peak detector and a comparator with hysteresis tell a 1 MHz calibration FSM when the amplitude is large enough, READY rises, and the FSM walks the code down to the lowest one that keeps the amplitude above the detector's release level, never below a floor code (8) that keeps 5 Re of margin. A self-biased squarer turns XIN into a rail-to-rail clock.

The main figure is the oscillation margin: the negative resistance Rn that the core shows the crystal, against the crystal's effective loss Re = R1 (1 + C0/CL)^2 = 37.5 ohm for the bench crystal (C1 = 11 fF, L1 = 11 mH, R1 = 10 ohm, C0 = 3.0 pF, CL = 3.2 pF). The calibration solves each corner against its own CL.

```
 XIN ----+------------+---------------------------+------------- XOUT
         |  C1 4 x 0.78p  MGAIN 160/0.5, 32 fingers  |  C2 8 x 0.78p
         |            +--- C3 1p (XIN-XOUT) -------+
         +-- RLOSS 75k + 1p (loss that does not compress)
         +-- RBIAS 420k -- LS <- LVT follower <- RLP/CLP <- XOUT
         |                          gm_dac (31 PMOS units of 1 uA) -> XOUT
         |                                       ^ CODE[4:0]   ^ IDAC 3 uA
         +-- 0.2p --> peak_detector --VPK/VTH--> hyst_comparator --DET--> xo_cal_fsm --> CODE, READY
         +-- 0.1p --> clock_squarer (replica-biased LVT inverter) --> CLK_OUT (50 fF)
                          bias_gen <-- IBIAS (1 uA), EN
```

xo_core and gm_dac are drawn in Magic (layout/), and every bench simulates their extracted netlists. The other four leaves are xschem schematics with estimated wire loads.

| xo_core (163 x 95 um) | gm_dac (130 x 16 um) |
|---|---|
| ![xo_core layout](doc/xo_core_layout.png) | ![gm_dac layout](doc/gm_dac_layout.png) |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this revision's code (the `signoff run` inside it, 2026-12-25). In the macro's rows, xo_core and gm_dac are their extracted layouts (capacitance only) and the other four leaves are schematics with estimated wire loads ("extracted + schematic"). Amplitude and the start-up estimate are the model's, solved on those transistors' drive runs. Rows that are still open are listed in signoff/pending, which CI prints.

| Row | Limit | tt | Worst (where) | Source |
|---|---|---|---|---|
| rn_full: Rn at code 31 | at least 563 ohm | 1350 ohm | 933 ohm (ss_hot) | extracted + schematic |
| rn_settled: Rn at the settled code | at least 188 ohm | 342 ohm | 221 ohm (ss_hot) | extracted + schematic |
| rn_settled_mismatch: 10 samples at tt | at least 188 ohm | | 331 ohm (sample 3) | extracted + schematic |
| amplitude: XIN at the settled code | 0.4 to 0.9 Vpp | 0.547 Vpp | 0.523 to 0.560 Vpp over the corners | model on extracted + schematic drives |
| amplitude_mismatch: 10 samples at tt | 0.4 to 0.9 Vpp | | 0.532 to 0.570 Vpp | model on extracted + schematic drives |
| function: envelope rate, whole circuit holding the settled code | at least -100 /s | -21 /s | -27 /s (ss_cold) | extracted + schematic |
| duty_cycle: CLK_OUT into 50 fF | 45 to 55% | 51.1% | 52.2% (ss_cold) | extracted + schematic |
| supply_current at the settled code | at most 100 uA | 21.3 uA | | extracted + schematic |
| model_agreement: growth at code 31 | at most 15% | 3.6% | 5.6% (ff_cold) | extracted + schematic against model |
| stability: spurious edges, crystal reduced to C0 | 0 | 0 | 0 | extracted + schematic |
| startup: bias settling after enable | at most 50 us | 4.3 us | 6.9 us (ss_hot) | extracted + schematic |
| core_bias_stability: phase margin | at least 45 deg | 89 deg | 88 deg (ss_cold) | extracted + schematic |
| squarer_stability: phase margin | at least 45 deg | 80 deg | 77 deg (ff_cold) | schematic |
| start_up: enable to READY | at most 2.5 ms | | | not built (envelope model with the FSM) |
| phase_noise (stretch) | at most -125 dBc/Hz | | | not built |

The project's own rows and the drawn blocks' configurations:

| Row | Limit | tt | Worst (where) | Source |
|---|---|---|---|---|
| trip_margin: code 31's own amplitude over the trip level | at least 1.1 | 2.57 | 2.35 (ss_hot) | model on extracted + schematic drives |
| trip_margin_mismatch: 10 samples at tt | at least 1.1 | | 2.56 (sample 3) | model on extracted + schematic drives |
| function_bounded: envelope rate from both sides | -100 to +100 /s | -21 /s | -27 /s (ss_cold) | extracted + schematic |
| squarer_duty_mismatch: squarer alone, 10 samples | 45 to 55% | | 50.2 to 51.7% | schematic |
| xo_core rn_core: the core alone at 31 uA | at least 563 ohm | 1401 ohm | 957 ohm (ss_hot) | extracted |
| gm_dac full_scale, min_step | at least 28 uA, 0.1 uA | 30.5 uA, 0.98 uA | 30.5 uA, 0.98 uA (ss_hot) | extracted |

Both drawn blocks pass signoff's DRC (KLayout and Magic's full rules) and LVS. The three planted faults that exist so far are caught: a range typo in bias_gen that starves the DAC (rn_full falls to 132 ohm), and a typo in the DAC's column order that puts two units on the wrong code line (LVS).

The calibration settles on code 8, the FSM's floor code, at every corner and in every mismatch sample. With the core driving XIN the detector trips between 0.56 and 0.64 Vpp over the corners and mismatch samples, and releases between 0.43 and 0.47 Vpp at the corners. The calibration bench's start-up estimate (ready_estimate_ms, the envelope equation over code 31's Rn(A), not yet the model with the FSM) gives 0.87 ms at tt and 1.05 ms at ss_hot, the slowest corner. The whole circuit holds its amplitude with the FSM co-simulated in HOLD and DET high throughout, and runs at 14.4783 to 14.4797 MHz over the corners. The plot below is from `make whole` on the same revision:

![XIN envelope, DET and CLK_OUT at tt](doc/whole_tt.png)

That CI run took about 27 minutes on 8 cores, of which signoff reported 1538 s for the macro's spec check. The whole bench dominates: each corner runs the calibration again and then 180 us of the whole circuit with the crystal at 150 points a cycle.

## Getting started

The project needs the machine's EDA tools on PATH (ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, make) and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command that judges every row of the specification, the drawn blocks' DRC and LVS, and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

On a fresh machine, the main job (the whole circuit on transistors at typical with its figures and plot, about 15 minutes) is:

```
make whole
```

and the tests pass with:

```
make test
```

Both install the Python packages they import (pytest, numpy, matplotlib) with pip. CI runs `.ci/run`, which builds everything from source (the xschem netlists, the FSM and both layouts), runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending. `make crossings` and `make rm-search` run outside CI, and their results are in doc/verification.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the six leaves |
| layout/ | Magic scripts that draw xo_core and gm_dac |
| spice/ | xo_analog, the level above the leaves, with the wire loads between blocks |
| rtl/ | the calibration FSM |
| benches/ | ngspice decks, the command benches (calibration, whole, growth, quiet) with their ngspice runner and measurements, the FSM's co-simulation wrapper, and the crossing and series-loss runs |
| model/ | the envelope model: its equations, the Rn(V) table and the crystal |
| signoff/ | the sign-off configurations (the macro, xo_core and gm_dac), the locked limits and the pending list |
| tests/ | pytest known-answer tests, and the planted faults in tests/faults |
| doc/ | design review, design failures, verification records and plots |
