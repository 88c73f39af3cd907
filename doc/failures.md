# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. The figures come from the schematic, in scratch runs made while designing that are not kept in the repository, except where a bench is named.

## Bias loop oscillated with the crystal removed

The first core had no capacitor of its own between XIN and XOUT. With the crystal's C0 present the bias loop (gate, XOUT, low-pass, follower, RBIAS) was stable, because C0 acts as a Miller capacitor across the gain device. The drive runs take the crystal away, and there the loop oscillated near 330 kHz with XOUT reaching 20 mV, so the measured Rn was meaningless. The core now carries its own 1 pF MIM capacitor C3 across the pins, and C1 and C2 were made smaller to keep the load capacitance at 3.2 pF. The loop is then stable with or without the crystal (core_loop bench, 88 degrees at tt with C0).

## Long-channel NMOS load did not simulate at ss

The level shifter's load was first one nfet_01v8 of W = 0.42 um and L = 50 um. The kit's models stop at L = 20 um, so ngspice found no model. Three devices of L = 20 um in series at W = 0.42 um then hit a bin whose PCLM is negative at the ss corner, and ngspice stopped with a fatal parameter check. The load is now three devices of W = 0.55 um and L = 20 um in series.

## Schematic generator swapped PMOS drain and source

The first version of cells/draw_schematic.py placed the drain label at the top pin of every transistor symbol. The PMOS symbols have their source at the top, so every PMOS came out with drain and source exchanged in the netlist. The generator now knows the pin positions of each symbol, and tests/test_schematics.py checks that every committed schematic is what the generator types out.

## Calibration always ended on the floor code with too much amplitude

With only the bias resistor and the detector and squarer couplings as loss, the first calibration at tt walked all the way down to the floor code (8 then) and settled at 0.97 Vpp, above the 0.9 Vpp limit, while ss_hot at the same floor missed 5 Re. The cause is the spread of Rn per code over the corners. Weak-inversion gm goes as 1/(n UT) and the ss corners also carry the MIM high, so one code is worth 2.5 times more Rn at ff_cold than at ss_hot. A floor that keeps 5 Re at ss_hot then leaves so much margin at the fast and cold corners that the amplitude runs away before the detector releases. A loss that does not compress narrows the ratio between small-signal margin and amplitude. RLOSS (75 kohm through 1 pF from XIN to VSS) now adds about 1.5 Re of loss, the floor code is 12, and the settled amplitude is 0.55 to 0.70 Vpp over the corners run so far.

## Squarer loaded XIN more than its bias resistor suggested

The squarer's first cut looked light on XIN (1.5 to 2.9 Mohm of loss resistance), but that AC operating point had EN low. Enabled, the first stage's gate-drain capacitance times its gain put about 500 kohm on XIN. The first stage is now longer (L = 4.5 um) with a smaller coupling capacitor (100 fF), and the block bench measures the loss on an enabled copy of the cell.

## Detector trip level spread with the resistor corners

A threshold made only by a current in res_high_po spread the trip level from 0.57 to 0.77 Vpp over the corners, half of it from the resistor corners and half from the rectifier's own temperature drift. The replica follower is now an LVT device against a regular main follower, and runs at four times the current density. The threshold step between the two thresholds moves by only 7 mV over the corners and the density step cancels the drift, so the trip level stays within 0.60 to 0.69 Vpp at every corner and at ff, 105 C with the resistors high.

## Whole-circuit envelope decayed from numerical damping

At ff_cold the first whole-circuit transient decayed at -4500/s while the drive runs gave the settled code an Rn that should have held the amplitude. The bench crystal alone decays correctly with trap integration, but with the core in class C ngspice rejects and cuts many steps, and the crystal's stored energy leaked away numerically. At 50 points a cycle a static-code run from 0.53 Vpp decayed at -1900/s, at 100 points at -119/s, and at 150 and 200 points it grew slowly at +14/s and +10/s. The crystal benches (whole, growth, rm-search) now use 150 points a cycle. The drive runs, which carry no crystal, keep 30 points a cycle.

## Calibration took a scaled guess where the drives did not bracket Re

Code 31's Rn(A), scaled to a lower code by its small-signal Rn, misjudged the settled amplitude by 50 to 500%, because the gain device is in moderate inversion at full code and compresses differently at 12 codes. The first calibration drove two levels around that guess and fell back to the scaled value whenever they did not bracket Re, which put the whole bench's start at 0.70 Vpp at ff_cold against a true 0.53 Vpp. The calibration now drives the settled code and the code below it until two levels bracket Re, and reports the scaled guess's error beside the result.

## Snake resistors extracted short

The first layout of xo_core drew RBIAS as twelve segments of 35 um, and Magic extracted 417.3 um instead of 420 um. A four-segment snake of 105 um came out at 102.3 um. Magic reads a snake resistor 2.7 to 3.4 um shorter than the sum of its segments, because the bends count differently from straight body. LVS allows 1%, so RBIAS passed, but RLP and RLOSS (four segments each) did not. layout/xo_core.tcl now sets each segment's length from the wanted total and the measured shortfall, and the extracted lengths are 420.03, 105 and 75 um.

## The start-up estimate first missed the stretch at ss_hot

Integrating the envelope over code 31's measured Rn(A) from 10 uV to the trip level gave 1.53 ms from enable to READY at ss_hot with the first DAC (0.67 uA a unit, 21 uA at full code), just over the 1.5 ms stretch and with nothing left for mismatch. The DAC's reference now sinks 3 uA from twelve units in bias_gen, so one unit is 1 uA and full code is 31 uA. Rn at full code rose by 1.48 times at ss_hot and the estimate fell to 1.02 ms. FLOOR_CODE moved from 12 to 8 so that the settled code keeps the same current and margin.

## Code 31's Rn table went through zero at the fast corners

The envelope model needs code 31's Rn(A) up to its own settled amplitude (about 1.6 Vpp), so the calibration's ramp now reaches 480 uA of drive. At ff_hot the first run stopped with "amplitudes and values must be positive". Above about 1.2 Vpp XOUT's trough reaches VSS, the gain device leaves saturation for part of each cycle, and the measured Rn falls through zero at 1.87 Vpp. A table that is interpolated as ln Rn against ln A cannot hold that. Every code settles well below it, so the table now ends at the first point where the device's Rn (the measured Rn plus the loss on the pins) is no longer positive, and the closed-form start-up check stops where the net Rn does.

## The walk on the model kept landing on codes that were not driven

Scaling code 31's Rn(A) to a low code by its small-signal Rn misjudges the settled amplitude by 20 to 75%. When the walk ended on the detector's release (first seen with the detector-offset fault, and in the ESR sweep at 20 ohm), each round drove the code where the walk held and the one below, corrected only those two, and the next walk held one code further on. Four rounds ran out at tt. Each driven code's correction is now interpolated between driven codes and held beyond them, so a round of drives also moves the codes around the hold, and six rounds are allowed. With that, the faulty detector's walk at tt held on code 21 with six codes driven in all (31, 21, 20, 19, 17 and 16).

## The whole bench timed out in CI at ff_cold

An earlier CI run failed: at ff_cold the whole bench had not finished after its 25-minute time-out, so function, duty_cycle and function_bounded had no value there. On this machine the same bench had taken 21 minutes at ff_cold under CI's load (9 for the calibration it runs first, 12 for 180 us of the whole circuit) against 15 at the other corners. The squarer is what makes ff_cold slow: in a 10 us drive at ff_cold the macro took 7.6 Newton iterations a time point and rejected 17% of its steps; with the squarer taken out of a diagnostic copy it took 2.7 and rejected almost none, 4.6 times faster. With it, the code-31 ramp at ff_cold took steps down to 16 ps in every 10 us of its run, where the forced step is 2.3 ns. The whole bench now fits over 20 to 80 us instead of 30 to 180 us, which the waveforms of the earlier CI run showed to give the same envelope rate within 2.5 1/s and the same duty, current, amplitude and frequency within 0.1% at every corner, and its time-out is 40 minutes. At ff_cold alone it now takes 13.7 minutes and printed -17.34 1/s, as that check predicted. .ci/run prints the machine's core count.

## The README's main command stopped on a fresh clone

`make whole` on a fresh clone stopped at once with "there is no file build/layout/xo_core.gds": the macro's configuration had gained layout keys for xo_core and gm_dac, and the benches read their extracted netlists, but the whole, test and signoff targets did not build the layouts. CI hid it by running `make all` first. Those targets now depend on layout, and tests/test_makefile.py dry-runs each README target from a clean tree and fails if it does not build every file that the configuration points at; a copy of the Makefile with whole's layout prerequisite taken out must fail that test.

## The settled margin fell below 5 Re at ss_hot with IBIAS 15% low

With the bench crystal the walk ends on FLOOR_CODE at every corner, so the settled Rn is open-loop in IBIAS. At ss_hot with IBIAS at 0.85 uA the calibration gave rn_settled 181 ohm, below 188. The load resize below (C1 and C2 from 19.5 to 18.3 um units) raised Rn per unit of gm, because Rn of a Pierce core goes as gm / (w^2 C1 C2): at tt rn_settled rose from 342 to 399 ohm. With FLOOR_CODE kept at 8, `python3 -m benches.crossing ss_hot_ibias_low` (ss, resistors and capacitors high, 1.62 V, 105 C, IBIAS 0.8 uA) gave rn_settled 196.5 ohm.

## The load at tt was 3.45 pF, not 3.2 pF

C1 and C2 were sized for the crystal's 3.2 pF from the MIM units alone. The gain device's gate and drain, the detector's and squarer's couplings, the wiring of the drawn array and C3 add to them, and the calibration's AC port read 3.45 pF at the settled code at tt, which pulls the crystal by some 60 ppm. The units went from 19.5 to 18.3 um (4 on XIN and 8 on XOUT, ratio kept), and the port now reads 3.18 pF at tt (`signoff sim signoff/wasabi_pierce.toml calibration --corner tt --samples 0`). xo_core's layout follows the unit size, and its DRC and LVS pass (`signoff run signoff/xo_core.toml`).

## The whole bench read the frequency 173 ppm low

The whole bench's frequency at tt was 173 ppm below the crystal's nominal. Trap integration at 150 points a cycle lengthens a lossless LC's period by (w h)^2 / 12, 146 ppm at that step; the rest is the crystal pulled by the load of 3.45 pF (above). The bench now corrects its reading for the step it forces, and tests/test_trap_correction.py checks the correction on an ideal LC tank simulated at the bench's step.

## The current with EN low kept falling, and an ideal IBIAS source forced the pin above VDD

The first enable bench with a current reading ramped the supplies and read VDD's current with EN low 10 to 20 us later. It fell from 34 to 22 nA over that window, because leakage charges XIN and the squarer's bias node for milliseconds after a ramp. With EN low, the ideal 1 uA source on IBIAS also drove the pin to 2.35 V, 0.55 V above VDD, where the gate switch's PMOS conducts into VBN. The bench now starts at its operating point with EN low (the rest state), and IBIAS comes from a PMOS mirror on a supply of its own, as an SoC's bias output, which saturates at its rail. The reading then holds within 10% over the window and gives 2.5 nA at tt in the CI run.

## The calibration stopped at ff_cold with IBIAS at 1.2 uA

The first crossing run with IBIAS at 1.2 uA at ff_cold (1.98 V, -40 C, resistors and capacitors low) stopped with "amplitudes and values must be positive". The loss on the pins was estimated as minus the intercept of a straight line through the small-signal Rn of codes 4 to 16. With 1.2 uA the gain device leaves weak inversion as the code rises, Rn's steps shrink from 118 ohm a code at code 1 to about 90 ohm at code 16, and the line's intercept gave 4.9 ohm of loss where code 1's net Rn was -7.1 ohm, so code 1's device Rn came out negative and the envelope model refused its table. Even at 1 uA the line read 37 ohm at ff_cold against 121 ohm from a quadratic. The estimate is now minus Rn at code 0 from a quadratic in code fitted to codes 1 to 16 (tests/test_calibration.py has a straight line, a bent line that the old fit reads as no loss, and garbled tables), and the crossing ran through.

## The phase-noise stretch missed at ff_cold by 3.1 dB

With the estimate taken from this oscillator's physics, the flicker FM of the gain current sets the figure at 1 kHz, and at ff_cold it gave -121.9 dBc/Hz against the -125 dBc/Hz stretch (`signoff sim signoff/wasabi_pierce.toml calibration --corner ss_cold,ss_hot,ff_cold,ff_hot --samples 0`). .noise of the gain current put 66% of its S_I / I^2 in IBIAS's diode in bias_gen (four units of W = 2, L = 4 um at 1 uA) and 22% in the DAC reference sink's twelve units. Four times the units on every VBN mirror (16 in the diode, 48 in the sink, the detector's sinks four wide) gave -124.8 dBc/Hz: the diode moved into weak inversion, where gm / I is higher, and its share fell only 2.3 times. Doubling L to 8 um on the same devices gave -127.0 dBc/Hz at ff_cold, but -124.85 dBc/Hz at ff_cold with IBIAS at 1.2 uA; L = 16 um gives -128.5 dBc/Hz at ff_cold, -126.5 dBc/Hz there with 1.2 uA, and -133.9 dBc/Hz at tt. doc/verification.md has the runs.

## The settled amplitude and margin fell out of range with IBIAS 0.8 uA and resistors low

The IBIAS range's low end had been run with resistors high. With resistors low at ss, 1.62 V and 105 C, 0.8 uA settled on the floor code 8 with 174.5 ohm and 0.364 Vpp, and at -40 C with 0.360 Vpp, below the 188 ohm and 0.4 Vpp rows. The detector's release was 0.309 Vpp there, so the walk ran down to the floor. No floor code could mend it: at ff, 105 C with resistors high, capacitors low and 1.2 uA code 8 already settles at 0.828 Vpp, and the floor amplitude spans 2.27 times over the two ends against the window's 2.25. The release, which scales with IBIAS through ROFF, spans less. ROFF at 108 um instead of 70 lifted the low end's release to 0.385 Vpp but the high end's with it. The fix widens the detector's LVT replica from 1 to 2.5 um, which adds n UT ln 2.5 to the threshold, a part that IBIAS and the resistors leave alone and that grows with temperature where the low end is weakest. The release is now 0.453 Vpp at the low end (the walk holds code 10 with 0.471 Vpp and 237 ohm), and 0.671 Vpp at ff, -40 C, resistors high, 1.2 uA, below that corner's floor amplitude of 0.792 Vpp, so the walk there still ends on the floor. The detector's screen and the crossings are in doc/verification.md.

## The phase-noise estimate with an SoC's bias source missed at ff_cold

With IBIAS from an SoC-like 1:1 PMOS mirror (W = 4, L = 4 um) in place of the ideal source, the calibration's estimate at ff_cold with IBIAS at 1.2 uA gave -123.55 dBc/Hz, 1.45 dB outside -125 dBc/Hz (`python3 -m benches.crossing --calibration ff_cold_ibias_high`, an option and a crossing that benches/crossing.py has since replaced with the screen). The mirror's noise reaches the DAC's current one for one and doubles S_I / I^2, and df/d(ln I) is largest there (366 Hz). At 1 uA every corner held it then, ff_cold at -125.70 dBc/Hz, but once the detector's wider replica (above) made the walk hold code 9 at ff_cold, where df/d(ln I) is 329 Hz against 268 Hz at code 8, ff_cold at 1 uA gave -123.97 dBc/Hz in the CI run. Three recorded attempts (the verification records, Attempts on the estimate with the SoC-like source at ff_cold) reached -124.16 dBc/Hz with a circuit that could be built, and the row stands in signoff/pending. The fix is not in. A low-pass on the bias line into the DAC's sink would remove the mirror's share, but its resistor must be 3.3 Gohm or more with 10 pF to keep its own noise below what it removes (the verification records, Phase noise from the oscillator's physics, have the estimate).

## make pushing refused its IBIAS runs, which settled on different codes

The first run of `make pushing` with IBIAS stepped 2% either way let each run walk to its own code. At tt the walk with 0.98 uA ended on the release at code 9, while 1.0 and 1.02 uA ended on the floor, code 8: the release sits within 2% of IBIAS of code 8's amplitude there. The script refused the set, since a code step swamps a 2% step of the current. Fix: benches/whole.py takes the code to hold, and the IBIAS runs hold the code that the 1.8 V run settled on, starting once it has settled.

## The crossings record left out the detector's own rows

The bench runner read only lines of the form 'name = number', and ngspice prints a .measure's result with the points it was taken at or over ('trip_vpp = 0.756 from= ... to= ...'). `make crossings` therefore printed the detector block bench's envelope levels but not trip_vpp and release_vpp, the figures of the detector_trip and detector_release rows. Sign-off reads those lines itself, so its rows were not affected. Fix: the runner's parser takes a value followed by from=, to=, at=, targ= or trig= points, with tests for each form and for garbled tails; the record's detector figures were read from the same run's logs with it.

## CI timed out at ff_cold on a machine twice as slow

The clean-clone CI run of 6004154 (2026-12-26) failed: at ff_cold the calibration had not finished after its 30-minute time-out, nor the whole bench after its 40. The circuits and the sign-off benches were those of 4fc0e16, whose clean-clone run had passed in 43.8 minutes; this machine ran the same benches about twice as slowly (the calibration at tt took 14 minutes against 5.4 to 7.0, the detector's block bench up to 4.8 minutes against 2.4). In that run sign-off started the benches in the order in which the rows first name them (rn_ac, calibration, whole, growth, quiet and then the block benches), and the locked rows name the calibration before the whole bench, so the whole bench at ff_cold started 29 minutes in, after both waves of the calibration's 15 runs, and its own calibration alone took 35 minutes. Fix: time-outs of 50 minutes for the calibration and 80 for the whole bench. The CI time on such a machine stays over the 45-minute target until the calibration or the whole bench at ff_cold is made shorter.

## The walk to code 31 held at 30 in the two-cycle build

The first logic bench run on the wake modes had one failure, in the build with a dwell of two cycles, floor 29 and start code 30 (`make logic`). DET was held high until READY and low after it, so the walk should have climbed from 30 to 31 and held. It held at 30, and the RTL and the reference model agreed on it. DET reaches the walk three edges after it changes, so at the end of that short first dwell the FSM still saw the high samples from BOOST, stepped down to the floor and then back up, and held where it turned. The case's expectation on the final code now applies only to dwells longer than three cycles, as the release cases already did. The RTL's dwell of 8192 cycles leaves the first direction to DET at the start code.

## The squarer's bias never settled within 2% on a large XIN

The first runt bench took the squarer's settling after SQ_EN from the bias node itself and reported that it still left its 2% band in the microsecond before READY. With XIN near 1.3 Vpp, the swing on in1 reaches the bias node through the 400 kohm resistor and the replica's 1/gm, so the node carries a ripple of about 77 mV peak to peak at f0 around 0.8 V (tt), about 10% of its level. The bias that the first stage sees is its mean over a cycle, and the bench now settles that mean (0.14 us at tt with `signoff sim signoff/wasabi_pierce.toml squarer_runts --corner tt --samples 0`).

## The runt bench took eight minutes at typical

Its first cut grew XIN with a 6 us time constant, so the detector's trip fell at 18.5 us, and it ran 24.5 us at a 0.2 ns maximum step with ten squarers on the deck. It took 7.9 minutes at tt, most of it before SQ_EN, where the squarers are off but every device is still evaluated at each step of the sine. With a 4 us time constant (the trip at 12.4 us), 18.5 us in all and a 0.4 ns maximum step, it takes about 3 minutes at ff_cold and ss_hot, and its figures at tt stayed the same (no runts, first pulse 50.1% of a period).

## XIN fell to -0.49 V with the first start code

The first calibrations of the wake modes ran the RTL with its placeholder START_CODE of 16 (`signoff sim signoff/wasabi_pierce.toml calibration --corner C --samples 0`, at every corner). The walk jumped to code 16 on the trip and settled there at 1.13 Vpp, with XIN's trough at -0.42 to -0.49 V, so the xin_lowest row missed at every corner. Code 16's amplitude was never the constraint's input, only a guess. Fix: the calibration prints the highest code whose own settled amplitude keeps the trough at -0.3 V or above (start_code_limit, 11 at ss_hot and ff_hot, 13 at tt, 14 at ss_cold in those runs), and START_CODE is the lowest of them, 11.

## The quiet currents read 40 uA high at five codes

The first calibration with the wake modes took each code's supply current with the squarer off from an operating point (`signoff sim signoff/wasabi_pierce.toml calibration --corner ss_cold --samples 0`). At ss_cold codes 31, 30, 21, 16 and 15 read 60 to 76 uA where their neighbours read 15 to 36 uA, and the running currents built on them came out negative, so the cold wake's charge read 1064 nC against about 1900 nC at the other corners. An operating point can land with a latch part-way, here the clock gate's, and the quiet bench's transient at ss_cold gave 36.6 uA in boost. Fix: boost's quiet current is read at the end of the enable transient with the squarer off, and the other codes follow it by the differences of the operating points taken with the squarer on.

## The calibration timed out at ff_cold once CLK_OUT was gated

With the clock gate in the squarer, the calibration at ff_cold had not finished after 50 minutes on a machine shared by eight runs: code 31's ramp took 18 minutes and each two-level drive 4 to 4.7 minutes, against 2.5 minutes and under one minute at tt. Trap at the drives' T/30 steps over the gate's and the output driver's edges, which take about 0.1 ns at ff_cold, and ngspice rejected and retried steps at every edge (about 13 iterations a point against 4.5 at tt). A run at a 50 ps step showed no oscillation, and XIN's and XOUT's amplitudes equal to the last digit with READY low. Fix: every drive runs with READY low, so that the gate stays closed and CLK_OUT still, as READY is in boost; the squarer itself keeps running. The settled code is driven once more with the gate open for its share of the supply current. The growth bench also runs with the gate closed. The calibration's runs at ff_cold then took 16 minutes with the machine as loaded. That run stopped at its last drive, because the open gate's share read -1.5 uA at ff_cold (and -0.86 uA at tt) against a lower bound of -1 uA: at T/30 the driver's edges leave about a microamp of noise in each mean current, while the running current at tt summed to within 0.1 uA of the whole bench's. The bound is now -5 uA.

## The clock gate's latches could not be written at ss_cold

In the clean-clone CI run of acee4f2 the runt bench failed at ss_cold ("the gate passed 12 pulses while READY was high, fewer than 26"), and the whole bench drew 36.6 uA at ss_cold where the calibration's drives at the same code read 18.1 uA. Meters on each leaf's supply in the whole bench's deck at ss_cold put 17.3 uA in the gate's latches: with READY high, the first latch's node reached only 0.54 V while its pass gate was open, and the second latch's node 0.48 V, so both held the states that the operating point had left. The keepers (L = 1 um, W = 0.42 um) were too strong for the minimum pass gates (W = 0.42 um) with the slow devices at 1.62 V and -40 C, and each open phase fought them, pulling READY's driver down to 1.3 V. Fix: keepers of L = 4 um and pass gates of W = 0.84 um, eight times the ratio; the runt bench at every corner and the whole bench's deck at ss_cold were rerun (doc/verification.md).

## The whole bench lost its envelope at ff_cold with CLK_OUT gated

Both clean-clone CI runs with the clock gate (acee4f2 and 8fca086) failed the function rows at ff_cold: holding code 9 with the gate open, the whole circuit's envelope decayed at -174.7 and -207.8 1/s, where the limit is -100 1/s and the other corners read -33 to -27 1/s. The same deck read -21.2 1/s with READY held low, and with the gate open -76, -64 and -31 1/s at 200, 250 and 300 points a cycle over 20 to 40 us, so the loss was numerical. ngspice never holds the truncation error on a capacitor's charge tighter than CHGTOL, 10 fC by default, and most of the clock gate's nodes hold less than that, so trap stepped over their 0.1 ns edges at the bench's T/150 step wherever Newton converged; tighter TRTOL and ITL4 changed nothing. With CHGTOL at 0.1 fC, at T/150, the deck read +1.1 1/s over 17 to 22 us at ff_cold (+6.5 1/s at 0.01 fC) and -23 1/s at tt, where the default read -41 1/s, for about 1.55 times the steps. Fix: the whole bench runs with CHGTOL at 0.1 fC and fits 20 to 40 us, which costs what 20 to 60 us cost at the default. The calibration's drives were stepping over the same edges: at tt one drive's two levels read 19.8 and 22.3 uA of supply with the gate closed, against 20.3 and 20.1 uA at 0.1 fC, which was the microamp of noise in the open gate's share (above), and Rn 4% high; they now run at 0.1 fC too.

## The comparator's port jogs left notches in met2

The first drawing of hyst_comparator (`signoff run signoff/hyst_comparator.toml`) failed Magic's met2.2 at VBP's jog to its port: the jog's met2 was 0.26 um wide between two via2 pads 0.5 um apart, so the pads stood out of the line and left notches narrower than the 0.14 um spacing. KLayout's deck flagged the same two places. Fix: the jogs to the ports are drawn as wide as the via pads (0.42 um).

## bias_gen's switch vias were too close on met1

The first layout of bias_gen put the via1 of each enable switch's source and drain at the centre of its contact strip, 0.22 um either side of the gate (`signoff run signoff/bias_gen.toml --only drc,lvs`). Both of Magic's and KLayout's decks flagged met1 spacing on MGATEN and MGATEP, the two switches with a stub on each strip. A via1 carries a met1 pad of 0.32 um across its long side, so the two pads stood 0.12 um apart against a minimum of 0.14 um. The vias now sit 0.3 um either side of the gate, still on their strips, which leaves 0.28 um between the pads.

## bias_gen's switch row failed DRC again once it moved beside the cascodes

To save 10.7 um of height, the enable switches moved into the row of the cascodes, and their terminals reach the port lines through met3 drops onto met4 (`signoff run signoff/bias_gen.toml --only drc,lvs` on that draft). Two rules failed. The PMOS switches had been spaced 3 um apart so that their drops stayed 0.3 um apart on met3, and the one n-well painted over them covered only their common height, so the taller wells of MENP and the reference diode left notches narrower than the 1.27 um n-well spacing. The well now covers the whole group. On MVBPOFF the drop from its drain to the VBP line is 0.6 um long, and the via2 and via3 pads, each wider than the 0.34 um drop, left a notch of 0.275 um on each side against met3's 0.3 um spacing. Every drop is now 0.42 um wide, which holds both pads.

## The detector's ports came too close to its MIM plates

The first layout of peak_detector started the met3 ports of XIN, VPK and VTH 0.3 um beyond the bottom plates of their capacitors, and the VBP port line passed 0.7 um below CIN. KLayout's deck asks for 1.2 um between a MIM bottom plate and other met3 (capm.2b_a) and Magic's rules for 1.34 um (capm.11), so DRC failed at all four places (`signoff run signoff/peak_detector.toml --only drc,lvs`). The same run found met1 notches under 0.14 um where the small switches' drains were brought out sideways, because the jog was shorter than the drain strip. The ports now start 1.4 um from the plates, CIN sits 0.8 um higher, the jogs cover the strip's full height, and DRC and LVS pass.

## The detector's levels rose 2% once drawn

With its extracted layout in place of the schematic, the detector alone (`signoff sim signoff/peak_detector.toml peak_detector_cross --corner tt`, with and without `--schematic`) crossed at 0.742 Vpp instead of 0.724 Vpp, and the detector chain's bench at tt (`signoff sim signoff/wasabi_pierce.toml detector_block --corner tt --samples 0`) read a trip of 0.741 against 0.724 Vpp and a release of 0.614 against 0.601 Vpp. The schematic puts CIN's bottom plate on G, and Magic extracts 6.9 fF from that plate to the substrate, so the 0.2 pF coupling delivers about 2% less of XIN's swing to MFOL's gate. Both macro rows keep their margin (1.05 and 0.8 Vpp), so the layout stays as drawn. Swapping CIN's plates would move that capacitance onto XIN and needs a schematic change.

## The squarer's coupling capacitor sat too close to its port tracks

The first drawing of clock_squarer failed DRC on two MIM rules (capm.11 in Magic, capm.2b_a in KLayout). SQ_EN's track ran 0.7 um under the coupling capacitor's bottom plate on its way to the right edge, and XIN's met3 port sat 0.4 um above the plate. Unrelated met3 must keep 1.2 um from a MIM's bottom plate and 1.34 um from its capm. Fix: the capacitor moved up by 0.6 um, and XIN's port moved to the right of the plate, 1.3 um from it, reached on met4 over the plate's side strap.

## RTIE as a two-segment snake broke the poly resistor rules

RTIE (L = 1 um) was first drawn as two segments, so that both terminals would land at the bottom as RBIAS's do. With the length correction for Magic's extraction each segment came to 2.3 um, about one contact head long, and the generator drew a broken snake that Magic flagged (licon.1c, P+poly.1a). Fix: one straight segment of L = 1 um standing across the gate_rep and bias tracks, with one terminal below them and one above. Magic extracts it at l = 1.

## The squarer's loop bench could not run on the extracted netlist

With the squarer's layout key in place, squarer_loop stopped at tt with "no such device or model name r.xa.xrtie.rbody", because the bench opened the replica's tie by its schematic instance name and the extracted netlist numbers its devices. The tie sits across the injection source in both copies, so it takes no part in either injection. Fix: the bench leaves the tie in. On the schematic the phase margin is 79.96 deg with the tie opened and with it left in.

## The top cell's first vias missed three of the core's pins

The first drawing of xo_analog (`signoff run signoff/xo_analog.toml`) failed LVS: XOUT, LS and the core's VDD each came out as two nets, because the vias that were to reach them from below landed on bare space inside the core. Their places had been read off a dump of xo_core's met2 merged into regions, where a region's outline spans the gaps between the net's own pieces. The same run failed met3's minimum area at the two via stacks of the RB to LS link, where a via2 under a via3 leaves only a small met3 pad. Fix: the vias sit on the met2 pieces themselves, read from the unmerged shapes (XOUT at 8.5 um, LS at 65.6 um, VDD at 8.21 um in the core's own frame), and each stack carries a 0.7 um met3 pad.
