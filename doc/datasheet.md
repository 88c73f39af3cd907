# wasabi-pierce datasheet

wasabi-pierce is a 14.5 MHz Pierce crystal oscillator macro for SKY130 that gives an SoC the reference clock for its PLL. It needs a crystal between XIN and XOUT, a bias current of 0.8 to 1.2 uA (1 uA nominal), a 1.8 V supply and a 1 MHz always-on clock, and it delivers a gated rail-to-rail CLK_OUT, a READY flag and its settled gm code. At enable it runs its gain device at full current for the fastest start, and once the amplitude is up it calibrates itself: a 1 MHz FSM jumps to a start code and walks the gm code to the lowest current that keeps the amplitude above the detector's release level, never below a floor code that keeps five times the crystal's loss in negative resistance. It then holds that code until EN falls, and keeps it for the next wake.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input | enable (asynchronous, synchronised inside). Low stops the oscillator, sets the code to 31 and READY, SETTLED and CLK_OUT low, equalises the detector and turns the bias off. The retained code is kept |
| RST_N | input | always-on reset, active low (asynchronous, synchronised inside). Low clears the retained code and resets the FSM, so that the next wake is cold. It is the FSM's power-up reset |
| IBIAS | input | 0.8 to 1.2 uA reference current into the macro, from VDD's side. While EN is low the macro takes none of it, and a source that keeps running pulls the pin to its own rail |
| CLK_AON | input | 1 MHz always-on clock for the FSM |
| XIN, XOUT | analog | crystal pins; XIN is the gain device's gate, XOUT its drain |
| CLK_OUT | output | rail-to-rail clock at the crystal's frequency, into 50 fF, gated inside the macro: low until READY, its first pulse whole, and it stops low when READY falls |
| READY | output | high once the amplitude has cleared the detector's trip level |
| CODE[4:0] | output | the gm code that the FSM drives into the DAC (31 while EN is low); settled while SETTLED is high |
| SETTLED | output | high while the FSM holds its code (HOLD) |

DET (the detector's output) and the squarer's enable run between the analog part and the FSM and are not pins of the macro.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Process | SKY130 tt, ss and ff, with the resistor and MIM corners that go with them |
| Bias current IBIAS | 0.8 to 1.2 uA (1 uA nominal) |
| IBIAS current noise at 1 kHz | at most 0.86e-6 of the current per sqrt(Hz) (0.86 pA/sqrt(Hz) at 1 uA), for the phase-noise figure (see IBIAS noise) |
| CLK_AON | 1 MHz |
| Crystal | C1 = 11 fF, L1 = 11 mH, R1 = 10 ohm, C0 = 3.0 pF, for a load of 3.2 pF; the calibration was run for R1 from 5 to 20 ohm |

## Operation

RST_N must be low until VDD and CLK_AON run. It is the FSM's power-up reset, and it clears the retained code, so the first wake after it is cold. EN low stops the oscillator and resets the walk, but keeps the retained code.

A wake starts when EN rises. The bias settles in a few microseconds and the DAC drives the gain device at full code (31, about 31 uA). The FSM ignores DET for its first 128 CLK_AON cycles, because the bias step itself briefly trips the detector, and the crystal grows during that time. The squarer stays off, drawing only leakage, until the FSM sees DET high for the first time. It then enables the squarer, and READY rises three samples later, once DET has been high on four consecutive samples. By then the squarer's bias has settled (within 0.21 us of its enable, and its own clock is clean within 0.27 us, at every corner in the runt bench), and the clock gate inside the squarer lets CLK_OUT through from the next whole low phase of the crystal's clock.

On the trip the code jumps to a start code: START_CODE (12) on a cold wake, the retained code on a warm one. At the end of each dwell of 8192 cycles (8.2 ms) the FSM steps down one code while DET is high and up one code while DET is low. It holds where the direction turns (down and then DET low steps back up one code and holds; up and then DET high holds), at the floor code (8) with DET still high, and at 31 with DET still low. SETTLED is high while it holds, CODE[4:0] then gives the settled code, and that code is retained for the next wake.

START_CODE is the highest code whose own settled amplitude keeps XIN's trough at -0.3 V or above at every corner, where a pad's ESD diode to VSS would start to conduct. The calibration prints that limit at each corner (start_code_limit: 12 to 14, with code 12 driven on its own) and again with IBIAS at 1.2 uA, where every unit carries 20% more current (start_code_limit_ibias_max: 9 to 11). At ss_hot and ff_hot code 12 is the limit, and XIN's lowest voltage over the cold walk is -0.289 and -0.288 V there. With IBIAS at 1.2 uA the model therefore puts XIN's trough below -0.3 V for a while after the jump at every corner; that end of the range was not run with the start code. Against START_CODE 11, the start code of 12 adds one dwell (8.2 ms) and about 200 nC to a cold wake. Over the walk XIN's lowest voltage is now set by the start code's own amplitude, or by the boost's overshoot past the trip level at full code.

A warm wake repeats the boost, then jumps straight to the retained code and holds it after one dwell at the floor, or after two when the walk ended on the release. It therefore reaches HOLD 9.1 to 17.4 ms after EN instead of the cold wake's 41.8 to 42.1 ms, with 219 to 509 nC against 942 to 1433 nC (see Wakes). Those figures are for a crystal that has died away to 10 uV while EN was low, which takes milliseconds. After a shorter time with EN low the crystal still rings near its held amplitude, and the boost takes XIN from there toward code 31's own amplitude before READY and the jump, so the warm wake's trough then lies below the one under Wakes. A retained code is only as good as the conditions it was found in. If the SoC changes temperature or supply while asleep, the code that held before may now sit above or below the right one. From above, the walk simply steps down as on a cold wake. From below, the amplitude may start under the release level, and the walk then climbs one code a dwell until DET rises at the trip level, so it holds a code whose amplitude clears the trip rather than the release. That costs more current until the next cold wake, and `make esr-sweep` records what warm wakes from two codes below and above the right one hold. An SoC that sleeps through large changes can pulse RST_N before EN to force a cold wake.

If CLK_AON stops, the FSM stops where it is: CODE, READY, SETTLED and the walk's state hold, and the analog part goes on running at the held code (at code 31, with the boost current, if the clock stops before the walk begins). When the clock comes back the walk carries on from where it stopped. EN low still resets the walk without a clock (code 31, READY low, bias off), and after EN rises the FSM stays in reset until CLK_AON has given two rising edges. The FSM bench checks this against the reference model with the clock held high and held low in each state (clock-stop cases) and with EN and RST_N pulsed low while the clock is stopped.

With EN low the macro draws only leakage from VDD (see Characteristics). IBIAS's source then sees only leakage as well: 32 pA at tt at the quiet bench's operating point, with the pin at 1.80 V.

CLK_OUT is gated inside the macro. It is low while READY is low, its first pulse after READY is whole, and when READY falls it stops low after a whole pulse. The runt bench drives eight gated squarers from one growing XIN with READY rising and falling at eight phases of the crystal's cycle and counts no pulse shorter than 40% of a period at any corner.

## Characteristics

Every figure below is from one CI run of this revision: `.ci/run` on a clean clone, with `signoff run signoff/wasabi_pierce.toml` inside it (2026-12-27, revision 903765f, 90.9 minutes on 8 cores; the macro's sign-off ended in SIGNOFF OPEN, with only the pending row on the phase noise with an SoC-like IBIAS source unmet, and every leaf's and the top cell's in SIGNOFF PASS). The source column says what was simulated:

- extracted: the six leaves from their layouts (capacitance only), with the wires between them from the top cell's extraction, all on transistors in ngspice;
- model: the envelope model, with Rn(V), the load, the detector's levels and delays and the bias's settling all measured in the same run on the extracted netlists, and the FSM's RTL in the loop in Icarus;
- RTL and flow: Icarus, and the stock OpenROAD flow on sky130hd.

Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 105 C), with the resistors and MIM capacitors high at ss and low at ff. Mismatch rows are ten fixed-seed samples at tt.

| Parameter | Limit | Typical (tt) | Worst | At | Source |
|---|---|---|---|---|---|
| Rn at full code (31), squarer off as in boost | at least 563 ohm | 1534 ohm | 1074 ohm | ss_hot | extracted |
| Rn at the settled code | at least 188 ohm | 457 ohm | 260 ohm | ss_hot | extracted |
| Rn at the settled code, mismatch | at least 188 ohm | | 398 ohm | sample 5 | extracted |
| XIN amplitude at the settled code | 0.4 to 0.9 Vpp | 0.633 Vpp | 0.552 and 0.638 Vpp | ff_hot, ss_cold | model |
| XIN amplitude, mismatch | 0.4 to 0.9 Vpp | | 0.558 and 0.638 Vpp | sample 5, sample 6 | model |
| Enable to READY, from 10 uV at XIN | at most 2.5 ms (stretch 1.5 ms) | 0.95 ms | 1.17 ms | ss_hot | model |
| Phase noise at 1 kHz, Leeson's form from this oscillator | stretch: at most -125 dBc/Hz | -132.3 dBc/Hz | -127.0 dBc/Hz | ff_cold | model |
| The same, with IBIAS from an SoC-like PMOS mirror | project row: at most -125 dBc/Hz | -129.3 dBc/Hz | -124.0 dBc/Hz (missed, pending) | ff_cold | model |
| The same, SoC-like mirror, mismatch | project row: at most -125 dBc/Hz | | -129.2 dBc/Hz | sample 2 | model |
| XIN envelope rate holding the settled code | -100 to +100 /s | -0.3 /s | -22.7 and +3.8 /s | ss_hot, ff_cold | extracted |
| CLK_OUT duty cycle into 50 fF | 45 to 55% | 49.3% | 47.7 and 49.6% | ss_cold, ff_cold | extracted |
| CLK_OUT duty cycle, squarer alone, mismatch | 45 to 55% | | 48.5 and 49.6% | sample 1, sample 7 | extracted |
| Supply current, holding the settled code | at most 100 uA at tt | 24.6 uA | 30.7 uA | ff_hot | extracted |
| Model growth rate against a transistor transient at full code | at most 15% | 4.1% | 6.1% | ff_cold | extracted and model |
| CLK_OUT, the squarer's own clock and READY edges with the crystal reduced to C0 | 0 | 0 | 0 | every corner | extracted |
| Bias settling after enable, to 2% (XIN, LS, the squarer's bias, VBN, the DAC's current), with 2 pF on IBIAS | at most 50 us | 7.8 us | 8.9 us | ss_cold | extracted |
| Phase margin of the core's bias loop | at least 45 deg | 91 deg | 89 deg | ss_cold | extracted |
| Phase margin of the squarer's bias loop | at least 45 deg | 83 deg | 81 deg | ff_cold | extracted |
| Code 31's own amplitude over the trip level | at least 1.1 | 2.07 | 1.93 | ss_hot | model |
| The same, mismatch | at least 1.1 | | 1.98 | sample 2 | model |
| Detector release level, detector chain alone | at most 0.8 Vpp | 0.612 Vpp | 0.634 Vpp | ss_cold | extracted |
| Detector trip level, detector chain alone | at most 1.05 Vpp | 0.744 Vpp | 0.772 Vpp | ss_hot | extracted |
| XIN's lowest voltage over the cold wake's walk | project row: at least -0.3 V | -0.231 V | -0.297 V | ss_hot | model |
| The same, mismatch | project row: at least -0.3 V | | -0.249 V | sample 8 | model |
| Warm wake's code less the cold wake's | project row: 0 | 0 | 0 | every corner and sample | model |
| CLK_OUT pulses under 40% of a period, READY at eight phases | project row: 0 | 0 | 0 | every corner | extracted |
| FSM against its reference model | 0 failures | 0 | | 185 cases in six builds | RTL |
| X or Z on CODE, READY, SETTLED and the squarer's enable after reset | 0 | 0 | | | RTL |
| Routing violations of the FSM | 0 | 0 | | | flow |
| FSM setup and hold slack, 5% derates | at least 0 ns | | 0.725 and 0.243 ns | slow, fast | flow |

The detector's two levels (detector_block) are read on the detector chain alone, with XIN driven from an ideal envelope that ramps slowly from 0.25 to 2.0 Vpp and back. Their limits come from the amplitude window and the trip margin: a release of 0.8 Vpp lets one code near the floor (1/8 of the amplitude) reach 0.9 Vpp, and code 31's least settled amplitude (1.27 Vpp, at the low end of the IBIAS range with resistors low) over 1.1 allows a trip of 1.15 Vpp, which this bench reads about 5% lower. The calibration's own levels, with the core driving XIN, are under Figures at each corner. Bias settling now waits for bias_gen's VBN and the DAC's output current as well as XIN, the level shifter's output and the squarer's bias; the calibration prints the same figure under the same name (settle_us, 9.3 to 10.1 us over the corners, without the 2 pF and with the squarer off), and the quiet bench's value is the one the row holds.

The supply current limit applies at tt; the other corners are given for the integrator. Every row of the specification is met, the two stretch goals included. Holding the settled code with CLK_OUT's gate open, the whole circuit's envelope moves at -22.7 to +3.8 /s over the corners; the whole bench starts XIN at the model's amplitude, 1.4 to 2.2% under the mean that it then reads. The clean-clone runs of acee4f2 and 8fca086 read -175 and -208 /s at ff_cold, a numerical loss of the integration over the gate's edges that the bench no longer has (doc/verification.md, Whole bench's truncation error). The project's row on the phase noise with an SoC-like IBIAS source misses at ff_cold and stands in signoff/pending (see IBIAS noise).

### Figures at each corner

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| Oscillation frequency, corrected for the integration step (MHz) | 14.481503 | 14.480819 | 14.480834 | 14.482243 | 14.482217 | extracted |
| Offset from the crystal's nominal at 3.2 pF (ppm) | +2.9 | -44.3 | -43.3 | +54.0 | +52.2 | extracted |
| Load capacitance at the settled code (pF) | 3.18 | 3.54 | 3.55 | 2.81 | 2.86 | extracted |
| Settled code on the model (on the transistors) | 9 | 9 (10) | 8 (9) | 9 (10) | 8 (9) | model |
| Enable to READY (ms) | 0.95 | 1.01 | 1.17 | 0.87 | 0.95 | model |
| Trip and release levels, read on the calibration's ramps (Vpp) | 0.787, 0.562 | 0.796, 0.590 | 0.815, 0.557 | 0.755, 0.565 | 0.748, 0.540 | extracted |
| Code 31's own amplitude (Vpp) | 1.63 | 1.68 | 1.57 | 1.59 | 1.52 | model |
| Highest start code for XIN at -0.3 V or above, at 1 uA and at 1.2 uA | 12, 10 | 14, 11 | 12, 9 | 14, 11 | 12, 9 | model |
| Phase noise at 1 kHz (dBc/Hz) | -132.3 | -133.2 | -139.8 | -127.0 | -135.0 | model |
| Phase noise at 1 kHz, SoC-like IBIAS mirror (dBc/Hz) | -129.3 | -130.1 | -137.3 | -124.0 | -132.3 | model |
| df/d(ln I) at the settled code, IBIAS stepped 2% (Hz) | 186 | 163 | 72 | 329 | 133 | extracted |
| Bias settling in the calibration, no capacitance on IBIAS, squarer off (us) | 10.1 | 9.8 | 10.5 | 9.7 | 10.2 | extracted |
| Supply current with EN low (nA) | 3.78 | 0.344 | 30.8 | 1.15 | 1128 | extracted |
| Supply current in boost, XIN quiet, squarer off, code 31 (uA) | 37.1 | 36.6 | 36.6 | 38.0 | 38.7 | extracted |
| Supply current at rest, XIN quiet, squarer on, floor code (uA) | 24.5 | 17.1 | 19.7 | 34.1 | 46.9 | extracted |
| Supply current holding the settled code (uA) | 24.6 | 20.9 | 21.0 | 29.0 | 30.7 | extracted |
| Envelope relaxation time, longest in the walk (ms) | 0.73 | 0.96 | 0.87 | 0.66 | 0.69 | model |

The trip and release levels are read on the calibration's ramps with the core driving XIN, where DET's delay raises the trip and lowers the release. The detector chain's own levels (the detector rows under Characteristics), read on a slower ramp, lie nearer the static ones.

The settled code is the envelope model's, and the figures at the settled code in this table, in Wakes and in Phase noise are at the model's code. The model takes the release read on the falling ramp, but the FSM decides at the end of an 8.2 ms dwell with XIN at the code's own amplitude, where the detector's static release decides. In the whole bench DET falls and stays low while the model's code is held at ss_cold, ss_hot, ff_cold and ff_hot, because the static release lies above that code's amplitude there. On the transistors the walk therefore holds one code higher at those four corners (10, 9, 10 and 9), and the model's code (9) at tt. One code higher gives more amplitude, Rn and supply current, and 1 to 2 dB more phase noise (Phase noise). At ss_cold and ff_cold the cold wake's walk then turns at code 9 instead of 8 and reaches HOLD one dwell sooner. At ss_hot and ff_hot the walk then ends on the release instead of the floor, and the warm wake takes one dwell more.

### Wakes

Each wake starts from 10 uV at XIN with EN rising, and ends when the FSM enters HOLD. The cold wake follows RST_N, and the warm wake follows eight CLK_AON cycles with EN low after the cold one. The charge is drawn from VDD over that time, from the calibration's supply currents per code measured on the transistors in the same run, with the squarer off until the FSM enables it (doc/verification.md, Wakes). All figures are from the envelope model with the FSM's RTL in the loop, at the model's settled code. On the transistors the walk holds one code higher at ss_cold, ss_hot, ff_cold and ff_hot (Figures at each corner), with more amplitude and supply current, one dwell less to the cold wake's HOLD at ss_cold and ff_cold, and one dwell more to the warm wake's at ss_hot and ff_hot.

The warm wake's figures are for a crystal that has died away to 10 uV while EN was low, which takes milliseconds. After a shorter time with EN low the boost starts from the amplitude that is still there and takes XIN toward code 31's own amplitude (Figures at each corner), so the warm wake's trough then lies below the table's.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Cold wake: code held, model | 9 | 9 | 8 | 9 | 8 |
| Cold wake: EN to READY (ms) | 0.95 | 1.01 | 1.17 | 0.87 | 0.95 |
| Cold wake: EN to HOLD (ms) | 41.9 | 42.0 | 42.1 | 41.8 | 41.9 |
| Cold wake: XIN's lowest voltage (V) | -0.231 | -0.163 | -0.297 | -0.146 | -0.293 |
| Cold wake: charge from EN to HOLD (nC) | 1094 | 942 | 1000 | 1274 | 1433 |
| Warm wake: code held, model | 9 | 9 | 8 | 9 | 8 |
| Warm wake: EN to HOLD (ms) | 17.3 | 17.4 | 9.4 | 17.3 | 9.1 |
| Warm wake: XIN's lowest voltage (V) | -0.196 | -0.132 | -0.264 | -0.128 | -0.240 |
| Warm wake: charge from EN to HOLD (nC) | 436 | 375 | 219 | 509 | 303 |
| Supply current in boost, squarer off (uA) | 38.1 | 37.7 | 37.6 | 39.0 | 40.1 |
| Supply current at the settled code, squarer running (uA) | 24.8 | 21.0 | 21.4 | 29.4 | 32.3 |

The running current at the settled code is the calibration's sum of the parts measured on its drives; the whole bench's current at the same code, with the crystal and the FSM, is in the table above. The open clock gate's own share of it reads 2.02 to 3.30 uA over the corners (clock_gate_ua), where CLK_OUT's 50 fF alone takes about 1.4 uA at 1.8 V; the drawn squarer's wiring and the top cell's 10.7 fF on CLK_OUT add the rest (1.42 to 1.71 uA in the run of 220a4df, with the squarer's schematic and estimated loads). The drives hold every node's charge to 0.1 fC of truncation error; at ngspice's default of 10 fC the gate's and driver's edges left about a microamp of numerical noise in each mean, and the share read -0.8 to 1.4 uA (doc/verification.md, Whole bench's truncation error). The warm wake holds the cold wake's code at every corner and in every mismatch sample, and where the walk ended on the release it takes one dwell more than at the floor.

The crystal's nominal is its series arm with C0 and a 3.2 pF load, 14.481461 MHz. The whole bench integrates at 150 points a cycle, where trap lowers an LC's frequency by about 140 ppm, and its reading is corrected for the steps it took (doc/verification.md). The load spreads from 2.81 to 3.55 pF over the corners and pulls the crystal from -45 to +56 ppm, and the macro has no trim. The supply pushing at tt over 1.62 to 1.98 V is -0.09 ppm/V: the corrected frequencies at 1.62, 1.8 and 1.98 V agree within 2 Hz (`make pushing`, run of 2026-12-26 on revision 6004154, before the wake modes and the clock gate, doc/verification.md).

The currents at rest and with EN low come from the quiet bench's transient: the first macro's VDD current over 170 to 220 us in boost at code 31, with the FSM co-simulated and driving READY and the squarer's enable as in the SoC (with no crystal DET never trips, so the squarer stays off), a second macro's with its code lines driven to the floor code (8) and its squarer enabled with EN, over the same window, and the first macro's over 10 to 19.5 us with EN low, from a start at rest. With EN low the current is leakage, and it grows steeply with temperature at the fast corner (1128 nA at ff_hot). With the squarer off, boost draws 37 to 39 uA over the corners, most of it the DAC's 31 units. The squarer alone, enabled with XIN quiet, draws 2.9 to 32.3 uA while its stages sit near their trip points, and 0.041 to 655 nA when off (runt bench). Once the crystal runs, the squarer switches rail to rail and the total at the settled code is 20.9 to 30.7 uA. The dwell (8192 CLK_AON cycles) lasts 9 or more of the longest relaxation times in the walk, so DET at the end of a dwell reflects the new code.

### IBIAS range

The macro holds its rows for IBIAS from 0.8 to 1.2 uA. `make crossings` screens both ends of that range at every process, supply, temperature, resistor and capacitor corner on the calibration's AC sweep and the detector's offset (64 runs), then runs the calibration and every block's shortest bench at the seven crossings where a row bites hardest: four at 0.8 uA (ss, 1.62 V, resistors low) and three at 1.2 uA (ff, resistors high, capacitors low). The worst figure at each end, from the run of 2026-12-26 on revision 6004154, before the wake modes and the clock gate, and not rerun since (doc/verification.md, Crossings, has every figure and why each crossing was chosen):

| Figure (row's limit) | 0.8 uA, worst of four | 1.2 uA, worst of three |
|---|---|---|
| Settled code | 9 to 11, where the release ends the walk | 8, the floor |
| Rn at the settled code (at least 188 ohm) | 236.9 ohm (105 C, capacitors high) | 512.8 ohm (1.98 V, 105 C) |
| XIN amplitude (0.4 to 0.9 Vpp) | 0.458 Vpp (105 C, capacitors low) | 0.829 Vpp (1.98 V, 105 C) |
| Code 31's amplitude over the trip level (at least 1.1) | 1.85 (105 C, capacitors high) | 2.18 (1.98 V, 105 C) |
| Enable to READY (at most 2.5 ms, stretch 1.5 ms) | 1.41 ms (105 C, capacitors high) | 0.86 ms (1.98 V, 105 C) |
| Phase noise at 1 kHz (stretch -125 dBc/Hz) | -129.8 dBc/Hz (-40 C, capacitors low) | -126.9 dBc/Hz (1.98 V, -40 C) |
| Phase noise at 1 kHz, SoC-like IBIAS source (project rows -125 dBc/Hz) | -126.7 dBc/Hz (-40 C, capacitors low) | -123.8 dBc/Hz (1.98 V, -40 C), missed |
| Bias settling after enable, 2 pF on IBIAS (at most 50 us) | 9.8 us (105 C, capacitors low) | 8.6 us (1.98 V, 105 C) |

At the low end the floor code alone would leave 174.5 ohm at ss, 1.62 V, 105 C, resistors low and capacitors high, below the 188 ohm row; the detector's release ends the walk above the floor at every crossing there, and that crossing holds code 10 with 236.9 ohm and 0.471 Vpp. At the high end the walk ends on the floor with at most 0.829 Vpp. With the SoC-like IBIAS source the estimate misses -125 dBc/Hz at ff, 1.98 V, -40 C with 1.2 uA, where df/d(ln I) is 355 Hz, as it does at ff_cold and at the 1 uA crossing ss, 1.98 V, -40 C, resistors and capacitors low (-124.1 dBc/Hz); that project row is pending (IBIAS noise, below). IBIAS's current noise must stay below the limit under Operating conditions for the phase-noise figure.

### Crystal ESR

`make esr-sweep` ran the cold and warm wakes on the model at every corner for crystals of R1 = 5, 10 and 20 ohm (run of 2026-12-26 on the code of acee4f2, extracted netlists, with START_CODE 11 and the drives at ngspice's default charge tolerance; not rerun since; doc/verification.md has every row). The warm wake from the cold wake's code holds that code at every corner and loss. With 5 ohm the walk ends on the floor code, with 10 ohm on the floor or on the release at code 9, and with 20 ohm on the release at code 10 or 11.

| R1 (ohm) | Settled code | XIN (Vpp) | Rn at the settled code (ohm) | Rn over that crystal's Re | Enable to READY (ms) |
|---|---|---|---|---|---|
| 5 | 8 | 0.61 to 0.71 | 259 to 605 | 15.3 to 28.5 | 0.85 to 1.11 |
| 10 | 8 or 9 | 0.56 to 0.64 | 259 to 686 | 7.6 to 16.1 | 0.86 to 1.16 |
| 20 | 10 or 11 | 0.56 to 0.61 | 375 to 844 | 5.5 to 9.8 | 0.90 to 1.26 |

With 20 ohm a warm wake from a retained code two above the right one walks down to it in 34 ms, and one from two below climbs until the amplitude clears the trip level and holds three or four codes higher, after 50 to 59 ms and 1029 to 1556 nC (doc/verification.md, Crystal ESR sweep).

### Phase noise

The phase noise is an estimate in Leeson's form with its inputs taken from this oscillator (model/leeson.py writes the derivation out), not a periodic noise analysis. Single sideband at an offset fm:

L(fm) = L_white(fm) + L_I(fm), with L_white(fm) = (2 F k T / Ps) (f0 / (2 Q fm))^2 and L_I(fm) = (df/d(ln I))^2 (S_I / I^2) / (2 fm^2)

- F, the noise factor of the circuit across the pins referred into the crystal's motional arm, against R1: every device and poly resistor from .noise at the settled code with the crystal removed (17.3 to 38.6 over the corners, 27.6 at tt).
- Ps, the power dissipated in R1 at the settled amplitude (0.28 to 0.45 uW), and Q = 2 pi f0 L1 / R1, the crystal's own (100000); the loss on the pins enters through F.
- L_I, the FM of the gain current's noise. S_I / I^2 is the relative noise of the current that the DAC delivers to the gain device at 1 kHz, from .noise in the closed circuit (3.0e-12 to 3.6e-12 per Hz, 3.2e-12 at tt, 71 to 81% of it flicker, with the ideal IBIAS). df/d(ln I) is the slope of the loaded crystal's frequency against the log of that current, with IBIAS stepped 2% either way at the settled code, as the bias chain's flicker moves every unit's current at once.

The white part of S_I adds to the 1 / fm^2 floor, and its flicker part makes L(fm) turn to 1 / fm^3 below the corner fc, where the two meet. The figures below come from the CI run named under Characteristics (the verification records, Phase noise from the oscillator's physics, have every input):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Settled code, model | 9 | 9 | 8 | 9 | 8 |
| Phase noise at 1 kHz, ideal IBIAS (dBc/Hz) | -132.3 | -133.2 | -139.8 | -127.0 | -135.0 |
| Phase noise at 1 kHz, SoC-like IBIAS source (dBc/Hz) | -129.3 | -130.1 | -137.3 | -124.0 | -132.3 |
| df/d(ln I) (Hz) | 186 | 163 | 72 | 329 | 133 |
| fc, ideal and SoC-like source (kHz) | 2.5, 4.3 | 3.3, 5.5 | 1.2, 2.3 | 3.7, 6.0 | 1.6, 2.9 |

The gain device's own flicker does not set fc: the bias loop holds its current to the DAC's with 34 to 36 dB of gain at 1 kHz at code 31 (core_loop), and its flicker reaches the gain current -62 to -55 dB from its own at the settled code. What modulates the frequency is the bias chain's current noise: at tt, bias_gen's IBIAS diode and DAC sink give 45% of S_I / I^2, gm_dac's reference diode 40% and its active units 15%. bias_gen's VBN mirrors carry 16 units of W = 2, L = 16 um in the diode and 48 in the DAC sink for that reason (doc/verification.md has the three attempts that got there from -121.9 dBc/Hz at ff_cold). At 1 kHz the current's FM is 5 to 17 dB above L_white. df/d(ln I) comes from the small-signal load, and it rises with the code: where the walk ends on the release one code above the floor (ss_cold and ff_cold), the figure is 1 to 2 dB worse than at the floor. In the whole circuit at tt, IBIAS stepped 2% each way at code 8 (`make pushing`, run of 2026-12-26) moves the corrected frequency by a slope of 72 Hz (97 Hz from the raw readings), against 147 Hz from the small-signal load in the same run, so L_I may read about 6 dB high. The step moves the whole circuit's frequency by only about 1.5 Hz each way, close to the 2 Hz spread of its readings over the supply, so that ratio is known to within a factor of about 2.

The same circuit with the older convention, Leeson's floor term referred to R1 and the gain device's own flicker corner (157 to 405 kHz) for fc, would read -106.9 to -100.7 dBc/Hz (calibration.phase_noise_device_fc_1k_dbc): that figure compares the circuit's noise with the carrier across R1 rather than across the pins, and takes a flicker that the bias loop suppresses.

#### IBIAS noise

The bench of the specification feeds IBIAS from an ideal source, and the phase_noise row uses that figure. An SoC's bias output has noise of its own, and IBIAS's relative noise reaches the gain current one for one (ibias_transfer 0.99 to 1.00). The calibration therefore also runs its noise analyses with IBIAS from an SoC-like source, a 1:1 PMOS mirror of W = 4, L = 4 um on a supply of its own, fed by an ideal current equal to the bench's IBIAS (calibration.phase_noise_soc_bias_1k_dbc, in the table above). That mirror puts 1.85e-6 of the current per sqrt(Hz) at 1 kHz into the gain current at tt, half of S_I / I^2, so L_I rises by 3 dB. The project's rows hold that figure to -125 dBc/Hz at every corner and in the mismatch samples. The mismatch samples meet it (-128.9 dBc/Hz at worst); ff_cold, where the walk holds code 9, misses it at -124.0 dBc/Hz, and so do two crossings of `make crossings`, ff, 1.98 V, -40 C with 1.2 uA (-123.8 dBc/Hz) and ss, 1.98 V, -40 C at 1 uA (-124.1 dBc/Hz); that row stands in signoff/pending after three recorded attempts (doc/verification.md): a low-pass on the DAC sink's gates would remove the mirror's share, but it needs a pseudo-resistor of some 1e11 ohm, a bypass timed from EN and a bound on its leakage at 105 C, which this revision does not have. An SoC that needs -125 dBc/Hz at ff_cold must keep the relative noise density of IBIAS at 1 kHz to about three quarters of that mirror's (1.4e-6 per sqrt(Hz)) or less, and at every crossing to about 0.7 of it (1.3e-6 per sqrt(Hz)).

For the estimate with an ideal source to rise by at most 1 dB, the relative current noise of IBIAS at 1 kHz must stay below 0.86e-6 per sqrt(Hz), which is about half the macro's own relative noise density. The calibration prints that limit as calibration.ibias_noise_limit_ppm_rthz: 0.94 to 1.02e-6 over the corners at 1 uA in the CI run, and 0.87 to 1.10e-6 over the eleven crossings of `make crossings` (run of 2026-12-26), the lowest at ff, 1.98 V, 105 C, resistors high and capacitors low with 1.2 uA. In absolute terms 0.86e-6 is 0.69 pA/sqrt(Hz) at 0.8 uA, 0.86 pA/sqrt(Hz) at 1 uA and 1.03 pA/sqrt(Hz) at 1.2 uA. The SoC-like mirror above gives about twice the limit.

## Plots

Start-up and the whole walk at the slowest corner (ss_hot), from the envelope model with the FSM's RTL in the loop: XIN's amplitude, DET, READY and the code.

![Start-up and walk on the model](startup.png)

Small-signal Rn against code at every corner (the dashed line is the full-code limit, the dotted one the settled limit), and Rn against XIN amplitude at tt for four codes, with the driven crossings against Re.

![Rn against code and amplitude](rn.png)

A cold wake and a warm one at tt, from the envelope model with the FSM's RTL in the loop: RST_N, EN, READY, SETTLED, CODE and CLK_OUT, each wake drawn from its own EN rising.

![Cold and warm wake](wakes.png)

Duty cycle and frequency at each corner, whole circuit on transistors.

![Duty cycle and frequency](corners.png)

The plots are drawn by `make plots RUN=<run folder>` (benches/plots.py) from the CI run above.

## Layout

The analog part is one hard macro, xo_analog, of 324.9 x 173.2 um (56,273 um2), drawn in Magic from layout/xo_analog.tcl. The four smaller leaves stand in a column on the left with their ports on their right edges, the core sits over the DAC on the right, and their wires run in a 21 um channel between them on met2 (vertical) and met3, with XIN on met4. Magic writes its LEF (build/layout/xo_analog.lef, CLASS BLOCK); the FSM is a separate block from the OpenROAD flow, which gives its own LEF and GDS. Each pin is labelled on the cell's boundary:

| Pin | Side | Layer | Position (um) |
|---|---|---|---|
| VSS | bottom | met2 | x 148.5 to 150.5 |
| VDD | bottom | met2 | x 151.0 to 153.0 |
| IBIAS | bottom | met2 | x 154.2 to 154.6 |
| EN | bottom | met2 | x 159.0 to 159.4 |
| DET | bottom | met2 | x 162.6 to 163.0 |
| SQ_EN | bottom | met2 | x 163.8 to 164.2 |
| READY | bottom | met2 | x 165.0 to 165.4 |
| CLK_OUT | bottom | met2 | x 166.2 to 166.6 |
| XIN | bottom | met4 | x 168.5 to 170.0 |
| XOUT | bottom | met4 | x 211.0 to 212.0 |
| CODE0 to CODE4 | right | met3 | y 16.8 to 17.2, then 1.2 um apart up to 21.6 to 22.0 |

XIN and XOUT go to the crystal's pads; keep their routes short and away from CLK_OUT, because every femtofarad on them is part of the crystal's load. Inside the macro XIN carries 8.2 fF of wiring and 0.55 fF of coupling to CLK_OUT (spice/xo_analog_wiring.spice).

Every leaf and the top cell pass DRC (the KLayout deck on one thread and Magic's full rules) and LVS in CI, each in its own configuration with one row on that block alone (doc/verification.md, The other four leaves and the top cell drawn). The pictures are drawn from the built GDS by `make layout-plots` (layout/snapshot.py, KLayout with the kit's layer colours).

![xo_analog](xo_analog_layout.png)

| xo_core | gm_dac | bias_gen |
|---|---|---|
| ![xo_core layout](xo_core_layout.png) | ![gm_dac layout](gm_dac_layout.png) | ![bias_gen layout](bias_gen_layout.png) |

| peak_detector | hyst_comparator | clock_squarer |
|---|---|---|
| ![peak_detector layout](peak_detector_layout.png) | ![hyst_comparator layout](hyst_comparator_layout.png) | ![clock_squarer layout](clock_squarer_layout.png) |
