# wasabi-pierce

wasabi-pierce is a self-calibrating 14.5 MHz Pierce crystal oscillator macro for SKY130 that gives an SoC the reference clock for its PLL. A single NMOS gain device sits between the crystal pins, biased through a level shifter and loaded by MIM capacitors, and a 5-bit PMOS current DAC sets its gm. At enable the core runs at full code for the fastest start. A peak detector and a comparator with hysteresis tell a 1 MHz calibration FSM when the amplitude is large enough, READY rises, and the FSM walks the code down to the lowest one that keeps the amplitude above the detector's release level, never below a floor code that keeps 5 Re of margin. A self-biased squarer turns XIN into a rail-to-rail clock.

The main figure is the oscillation margin: the negative resistance Rn that the core shows the crystal, against the crystal's effective loss Re = R1 (1 + C0/CL)^2 = 37.5 ohm for the bench crystal (C1 = 11 fF, L1 = 11 mH, R1 = 10 ohm, C0 = 3.0 pF, CL = 3.2 pF).

```
 XIN ----+------------+---------------------------+------------- XOUT
         |  C1 3.0p   |  MGAIN 160/0.5 (weak inv.) |  C2 6.5p
         |            +--- C3 1p (XIN-XOUT) -------+
         +-- RLOSS 75k + 1p (loss that does not compress)
         +-- RBIAS 420k -- LS <- LVT follower <- RLP/CLP <- XOUT
         |                                  gm_dac (31 PMOS units) -> XOUT
         |                                       ^ CODE[4:0]   ^ IDAC
         +-- 0.2p --> peak_detector --VPK/VTH--> hyst_comparator --DET--> xo_cal_fsm --> CODE, READY
         +-- 0.1p --> clock_squarer (replica-biased LVT inverter) --> CLK_OUT (50 fF)
                          bias_gen <-- IBIAS (1 uA), EN
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this revision (the `signoff run` inside it, 2026-12-25). No block is drawn yet, so every transistor figure is from the schematic with estimated wire loads. Amplitude is the model's (the calibration bench solves where the driven transistors' large-signal Rn meets Re). Rows that are still open are listed in signoff/pending, which CI prints.

| Row | Limit | tt | Worst (where) | Source |
|---|---|---|---|---|
| rn_full: Rn at code 31 | at least 563 ohm | 1002 ohm | 674 ohm (ss_hot) | schematic |
| rn_settled: Rn at the settled code | at least 188 ohm | 368 ohm | 237 ohm (ss_hot) | schematic |
| rn_settled_mismatch: 10 samples at tt | at least 188 ohm | | 357 ohm (sample 3) | schematic |
| amplitude: XIN at the settled code | 0.4 to 0.9 Vpp | 0.545 Vpp | 0.524 to 0.557 Vpp over the corners | model on schematic drives |
| amplitude_mismatch: 10 samples at tt | 0.4 to 0.9 Vpp | | 0.530 to 0.572 Vpp | model on schematic drives |
| function: envelope rate, whole circuit holding the settled code | at least -100 /s | +15 /s | -30 /s (ff_hot) | schematic |
| duty_cycle: CLK_OUT into 50 fF | 45 to 55% | 51.1% | 52.2% (ss_cold) | schematic |
| supply_current at the settled code | at most 100 uA | 20.1 uA | | schematic |
| model_agreement: growth at code 31 | at most 15% | 2.1% | 3.6% (ff_cold) | schematic against model |
| stability: spurious edges, crystal reduced to C0 | 0 | 0 | 0 | schematic |
| startup: bias settling after enable | at most 50 us | 2.8 us | 5.8 us (ss_hot) | schematic |
| core_bias_stability: phase margin | at least 45 deg | 88 deg | 87 deg (ss_cold) | schematic |
| squarer_stability: phase margin | at least 45 deg | 80 deg | 77 deg (ff_cold) | schematic |
| start_up: enable to READY | at most 2.5 ms | | | not built (envelope model) |
| phase_noise (stretch) | at most -125 dBc/Hz | | | not built |

The calibration settles on code 12, the FSM's floor code, at every corner and in every mismatch sample, and the detector trips between 0.57 and 0.69 Vpp with the core driving XIN (corners and mismatch samples). The whole circuit at typical holds its amplitude with the FSM co-simulated in HOLD (doc/whole_tt.png, from the same run):

![XIN envelope, DET and CLK_OUT at tt](doc/whole_tt.png)

That CI run took 18 minutes 22 seconds on 8 cores, nearly all of it in `signoff run`. The whole bench dominates: each corner runs the calibration again and then 180 us of the whole circuit with the crystal at 150 points a cycle.

## Getting started

The project needs the machine's EDA tools on PATH (ngspice, xschem, Icarus Verilog, make) and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

On a fresh machine, the main job (the whole circuit on transistors at typical with its figures and plot, about 15 minutes) is:

```
make whole
```

and the tests pass with:

```
make test
```

Both install the Python packages they import (pytest, numpy, matplotlib) with pip. CI runs `.ci/run`, which builds everything from source, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the six leaves, typed out by draw_schematic.py from the device lists in cells/src |
| spice/ | xo_analog, the level above the leaves, with estimated wire loads |
| rtl/ | the calibration FSM |
| benches/ | ngspice decks and the FSM's co-simulation wrapper |
| model/ | the command benches (calibration, whole, growth, quiet), the measurements, the crystal model, and the crossing and series-loss runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest known-answer tests |
| doc/ | design review, design failures, verification records and plots |
