# wasabi-pierce datasheet

wasabi-pierce is a 14.5 MHz Pierce crystal oscillator macro for SKY130 that gives an SoC the reference clock for its PLL. It needs a crystal between XIN and XOUT, a 1 uA bias current, a 1.8 V supply and a 1 MHz always-on clock, and it delivers a rail-to-rail CLK_OUT and a READY flag. At enable it runs its gain device at full current for the fastest start, and once the amplitude is up it calibrates itself: a 1 MHz FSM walks the gm code down to the lowest current that keeps the amplitude above the detector's release level, never below a floor code that keeps five times the crystal's loss in negative resistance. It then holds that code until EN falls.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input | enable, and the FSM's only reset (asynchronous, synchronised inside). Low resets the code to 31 and READY to 0, equalises the detector and turns the bias off |
| IBIAS | input | 1 uA reference current into the macro, from VDD's side |
| CLK_AON | input | 1 MHz always-on clock for the FSM |
| XIN, XOUT | analog | crystal pins; XIN is the gain device's gate, XOUT its drain |
| CLK_OUT | output | rail-to-rail clock at the crystal's frequency, into 50 fF |
| READY | output | high once the amplitude has cleared the detector's trip level; CLK_OUT is valid only while READY is high |

CODE[4:0] (the DAC's code) and DET (the detector's output) run between the analog part and the FSM and are not pins of the macro.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Process | SKY130 tt, ss and ff, with the resistor and MIM corners that go with them |
| Bias current IBIAS | 1 uA |
| CLK_AON | 1 MHz |
| Crystal | C1 = 11 fF, L1 = 11 mH, R1 = 10 ohm, C0 = 3.0 pF, for a load of 3.2 pF; the calibration was run for R1 from 5 to 20 ohm |

## Operation

EN must be low until VDD and CLK_AON run. EN is the FSM's only reset, so an SoC that holds EN high through power-up leaves the FSM and the code in an unknown state.

When EN rises, the bias settles in a few microseconds and the DAC drives the gain device at full code (31, about 31 uA). The FSM ignores DET for its first 128 CLK_AON cycles, because the bias step itself briefly trips the detector, and the crystal grows during that time. Once DET has been seen high on four consecutive samples, READY rises. The FSM then steps the code down by one every 8192 cycles (8.2 ms). When DET is low at the end of a dwell it steps back up one code and holds there; when it reaches the floor code (8) with DET still high it holds the floor. The walk from 31 to 8 takes 23 dwells, about 0.19 s.

CLK_OUT is not gated by READY. Before the crystal has grown, the squarer amplifies whatever is on XIN, and runt pulses can reach the SoC, so CLK_OUT must be used only while READY is high.

XIN swings below VSS while the code is high, because the amplitude at the first codes of the walk reaches about 1.6 Vpp while the gate's DC level falls with the amplitude. A pad's ESD diode to VSS would clamp that swing and load the crystal during the first codes of the walk. At the settled code the trough comes down to about VSS (0.002 V at tt and 0.055 V at ff_cold, read from the calibration's drive of code 8 just above its settled amplitude in `signoff sim` runs of this revision's calibration).

## Characteristics

Every figure below is from one CI run of this revision: `.ci/run` on a clean clone, with `signoff run signoff/wasabi_pierce.toml` inside it (2026-12-25). The source column says what was simulated:

- extracted: xo_core and gm_dac from their layouts (capacitance only), the other four leaves as schematics with estimated wire loads, all on transistors in ngspice;
- model: the envelope model, with Rn(V), the load, the detector's levels and delays and the bias's settling all measured in the same run on the extracted netlists, and the FSM's RTL in the loop in Icarus;
- schematic: the block's schematic alone;
- RTL and flow: Icarus, and the stock OpenROAD flow on sky130hd.

Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 105 C), with the resistors and MIM capacitors high at ss and low at ff. Mismatch rows are ten fixed-seed samples at tt.

| Parameter | Limit | Typical (tt) | Worst | At | Source |
|---|---|---|---|---|---|
| Rn at full code (31) | at least 563 ohm | 1350 ohm | 933 ohm | ss_hot | extracted |
| Rn at the settled code | at least 188 ohm | 342 ohm | 221 ohm | ss_hot | extracted |
| Rn at the settled code, mismatch | at least 188 ohm | | 331 ohm | sample 3 | extracted |
| XIN amplitude at the settled code | 0.4 to 0.9 Vpp | 0.546 Vpp | 0.524 and 0.560 Vpp | ff_cold, ss_hot | model |
| XIN amplitude, mismatch | 0.4 to 0.9 Vpp | | 0.530 and 0.569 Vpp | samples 3, 4 | model |
| Enable to READY, from 10 uV at XIN | at most 2.5 ms (stretch 1.5 ms) | 0.92 ms | 1.15 ms | ss_hot | model |
| Phase noise at 1 kHz, Leeson estimate | stretch: at most -125 dBc/Hz | -104.6 dBc/Hz | -101.4 dBc/Hz | ff_cold | model |
| XIN envelope rate holding the settled code | -100 to +100 /s | -10.8 /s | -18.6 /s | ss_cold | extracted |
| CLK_OUT duty cycle into 50 fF | 45 to 55% | 51.1% | 52.2% | ss_cold | extracted |
| CLK_OUT duty cycle, squarer alone, mismatch | 45 to 55% | | 50.2 and 51.7% | samples 9, 6 | schematic |
| Supply current, holding the settled code | at most 100 uA at tt | 21.3 uA | 27.2 uA | ff_hot | extracted |
| Model growth rate against a transistor transient at full code | at most 15% | 3.6% | 5.6% | ff_cold | extracted and model |
| CLK_OUT and READY edges with the crystal reduced to C0 | 0 | 0 | 0 | every corner | extracted |
| Bias settling after enable, to 2% | at most 50 us | 4.3 us | 6.9 us | ss_hot | extracted |
| Phase margin of the core's bias loop | at least 45 deg | 89 deg | 88 deg | ss_cold | extracted |
| Phase margin of the squarer's bias loop | at least 45 deg | 80 deg | 77 deg | ff_cold | schematic |
| Code 31's own amplitude over the trip level | at least 1.1 | 2.53 | 2.38 | ss_hot | model |
| The same, mismatch | at least 1.1 | | 2.54 | sample 3 | model |
| FSM against its reference model | 0 failures | 0 | | 53 cases | RTL |
| X or Z on CODE and READY after reset | 0 | 0 | | | RTL |
| Routing violations of the FSM | 0 | 0 | | | flow |
| FSM setup and hold slack, 5% derates | at least 0 ns | | 0.737 and 0.246 ns | slow, fast | flow |

The supply current limit applies at tt; the other corners are given for the integrator. The only row that is not met is the phase-noise stretch goal (see below).

### Figures at each corner

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| Oscillation frequency (MHz) | 14.478956 | 14.478277 | 14.478279 | 14.479687 | 14.479676 | extracted |
| Load capacitance at the settled code (pF) | 3.45 | 3.85 | 3.84 | 3.07 | 3.09 | extracted |
| Settled code | 8 | 8 | 8 | 8 | 8 | model |
| Enable to READY (ms) | 0.92 | 0.99 | 1.15 | 0.80 | 0.90 | model |
| Trip and release levels (Vpp) | 0.637, 0.437 | 0.645, 0.458 | 0.649, 0.416 | 0.623, 0.454 | 0.599, 0.417 | extracted |
| Code 31's own amplitude (Vpp) | 1.61 | 1.65 | 1.54 | 1.60 | 1.52 | model |
| XIN's lowest voltage in the walk (V) | -0.75 | -0.79 | -0.70 | -0.74 | -0.67 | extracted |
| Supply current at rest, XIN quiet, code 31 (uA) | 48 | 41 | 44 | 58 | 78 | extracted |
| Supply current at rest, XIN quiet, settled code (uA) | 26 | 18 | 21 | 35 | 55 | extracted |
| Supply current holding the settled code (uA) | 21.3 | 18.0 | 19.1 | 25.7 | 27.2 | extracted |
| Envelope relaxation time, longest in the walk (ms) | 0.96 | 1.37 | 1.06 | 1.08 | 0.88 | model |

The crystal is pulled by the load's spread over the corners, by -47 to +50 ppm from tt, and the macro has no trim. The current during boost is that of code 31: with XIN quiet the macro draws 41 to 78 uA, of which the squarer's later stages take a large part while they sit near their trip points. Once the crystal runs, the squarer switches rail to rail and the total at the settled code falls to 18 to 27 uA. The dwell (8192 CLK_AON cycles) lasts about six of the longest relaxation times at ss_cold and more at the other corners, so DET at the end of a dwell reflects the new code. A dwell of 4096 cycles would fall just short of three at ss_cold.

### Crystal ESR

`make esr-sweep` ran the calibration on the model at every corner for crystals of R1 = 5, 10 and 20 ohm (2026-12-25, same revision, extracted netlists; doc/verification.md has every row). With 5 and 10 ohm the walk ends on the floor code; with 20 ohm it ends on the detector's release at code 9 or 10.

| R1 (ohm) | Settled code | XIN (Vpp) | Rn at the settled code (ohm) | Rn over that crystal's Re | Enable to READY (ms) |
|---|---|---|---|---|---|
| 5 | 8 | 0.60 to 0.68 | 221 to 520 | 14.0 to 26.6 | 0.80 to 1.10 |
| 10 | 8 | 0.52 to 0.56 | 221 to 520 | 7.0 to 13.3 | 0.80 to 1.13 |
| 20 | 9 or 10 | 0.46 to 0.51 | 255 to 591 | 4.0 to 7.5 | 0.82 to 1.21 |

Over 5 to 20 ohm the calibration holds the amplitude within 0.46 to 0.68 Vpp and Rn at 221 ohm or more. Five times the crystal's own Re holds up to 10 ohm at every corner; with 20 ohm the margin at ss_hot is 4.0 times, because the walk stops where the amplitude reaches the release level.

### Phase noise

The phase noise is a Leeson estimate, not a periodic noise analysis: L(fm) = 10 log10[(F k T / (2 Ps)) (1 + (f0 / (2 QL fm))^2) (1 + fc / fm)], single sideband. F is the noise factor of the circuit across the pins (every device and poly resistor, from .noise at the settled code with the crystal removed) against the crystal's own R1, Ps the power dissipated in R1 at the settled amplitude (0.26 to 0.37 uW), QL the crystal's Q loaded by the loss on the pins (34000 to 63000), and fc the gain device's own flicker corner (157 to 352 kHz). At 1 kHz the flicker term dominates, and the estimate is -101 to -107 dBc/Hz over the corners, 18 to 24 dB short of the -125 dBc/Hz stretch goal. The same figures without the flicker term give -127 to -130 dBc/Hz. Taking the device's flicker corner for Leeson's fc is the pessimistic convention.

## Plots

Start-up and the whole walk at the slowest corner (ss_hot), from the envelope model with the FSM's RTL in the loop: XIN's amplitude, DET, READY and the code.

![Start-up and walk on the model](startup.png)

Small-signal Rn against code at every corner (the dashed line is the full-code limit, the dotted one the settled limit), and Rn against XIN amplitude at tt for four codes, with the driven crossings against Re.

![Rn against code and amplitude](rn.png)

Duty cycle and frequency at each corner, whole circuit on transistors.

![Duty cycle and frequency](corners.png)

The plots are drawn by `make plots RUN=<run folder>` (benches/plots.py) from the CI run above.

## Layout

xo_core (163 x 95 um) and gm_dac (130 x 16 um) are drawn in Magic and pass DRC (KLayout and Magic) and LVS in the same CI run. The other four leaves and the FSM are not drawn yet; the FSM has been placed and routed alone by the stock flow.

| xo_core | gm_dac |
|---|---|
| ![xo_core layout](xo_core_layout.png) | ![gm_dac layout](gm_dac_layout.png) |
