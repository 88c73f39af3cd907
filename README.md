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

Figures from the schematic (no block is drawn yet) and from the calibration bench's model of the amplitude. Each names the command that made it. Rows that are still open are listed in signoff/pending, which CI prints.

| Row | Limit | tt | Worst corner | Source | Run |
|---|---|---|---|---|---|
| rn_full (Rn at code 31) | at least 563 ohm | 1038 ohm | 674 ohm (ss_hot) | schematic | `signoff sim signoff/wasabi_pierce.toml rn_ac --corner X` and calibration |
| rn_settled (Rn at the settled code) | at least 188 ohm | 368 ohm | 237 ohm (ss_hot) | schematic | calibration, `signoff sim ... calibration --corner X --samples 0` |
| amplitude (XIN at the settled code) | 0.4 to 0.9 Vpp | 0.57 Vpp | 0.70 Vpp (ff_cold) | model on schematic drives | calibration |
| model_agreement (growth at code 31) | at most 15% | 3.0% | | schematic against model | `signoff sim ... growth --corner tt` |
| stability (spurious edges) | 0 | 0 | | schematic | `signoff sim ... quiet --corner tt` |
| startup (bias settling) | at most 50 us | 4.8 us | | schematic | quiet |
| core_bias_stability | at least 45 deg | 88 deg | | schematic | `signoff sim ... core_loop --corner tt` |
| squarer_stability | at least 45 deg | 80 deg | 77 deg (ff_cold) | schematic | `signoff sim ... squarer_loop --corner X` |

The tt, ss_hot and ff_cold figures of calibration come from single `signoff sim` runs of the bench at those corners. The whole-circuit figures (function, duty cycle and supply current) come from the whole bench, which CI runs at every corner.

## Getting started

The project needs the machine's EDA tools on PATH (ngspice, xschem, Icarus Verilog, make) and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

On a fresh machine, the main job (the whole circuit on transistors at typical with its figures and plot, about 8 minutes) is:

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
| model/ | the command benches (calibration, whole, growth), the measurements and the crystal model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest known-answer tests |
| doc/ | design review, design failures and plots |
