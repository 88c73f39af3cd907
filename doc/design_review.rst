Design review
=============

The plan was broken by reviewers who saw only the requirements and the plan, and the findings were folded into it before
any circuit was drawn. The table keeps each finding with its failing case, how bad it was, what was done about it, and the
bench or run that now covers it. A row whose cover reads "nothing yet" is open work, and it is listed in signoff/pending
where a locked row depends on it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With RBIAS straight from XOUT, XOUT's DC follows the gate's DC down in class C. At ff, 105 C the drain bottoms out
       and the amplitude clamps below the trip level, so READY never rises.
     - Blocking
     - RBIAS is fed from a level shifter (low-passed XOUT into an LVT NMOS follower with a triode load), so XOUT sits one
       follower VGS above the gate. C2 is about twice C1. The loop break points LS and RB are separate ports of xo_core.
     - calibration prints drain_trough_at_trip_v and dac_headroom_v at every corner; core_loop; function rows
   * - R2
     - A detector DC-coupled to XIN has no headroom once XIN's DC falls in class C.
     - Blocking
     - XIN is coupled into the detector through a MIM capacitor onto VB, and the replica follower sits at VB.
     - calibration measures trip_vpp and release_vpp with the core driving XIN, at every corner and sample
   * - R3
     - A squarer biased by a feedback resistor gives about 40% duty at ss_cold.
     - Blocking
     - The first stage is biased at its trip point by a matched replica inverter through res_high_po, with LVT devices.
     - whole (duty_cycle) at every corner; squarer_loop
   * - R4
     - At enable the bias step kicks XIN and the detector, and a 2 us DET pulse raises READY 1 ms early.
     - Wrong output
     - The FSM ignores DET for 128 cycles after reset release and wants four high samples in a row. The detector's hold
       capacitor is equalised while EN is low.
     - quiet (READY transitions counted in spurious_edges)
   * - R5
     - EN resets the code on every wake, so an SoC that wakes for 50 ms never reaches the settled current.
     - Degrades current
     - EN low no longer clears the code that the FSM held: a warm wake jumps to it on the trip and walks from
       there, and only RST_N clears it. A warm wake reaches HOLD in one or two dwells after READY instead of the
       cold walk's several, with its charge printed beside the cold wake's. EN stays the full stop of the analog part.
     - calibration (cold and warm wakes with the RTL in the loop: warm_hold_ms, warm_charge_nc, and the project rows
       warm_wake_code and warm_wake_code_mismatch); logic_bench (warm-wake and RST_N cases); make esr-sweep (warm
       wakes from two codes below and above)
   * - R6
     - The ss corners' high MIM takes a fifth of the margin, so the plan's gm missed rn_full at ss_hot.
     - Blocking
     - Full code is sized with the MIM high. FLOOR_CODE comes from the code sweep at ss_hot, and the load capacitance is
       measured at every corner.
     - rn_ac and calibration (the AC sweep of all codes) at every corner
   * - R7
     - The squarer's feedback resistor loads XIN through the Miller effect, 1.7 Re of loss uncounted.
     - Reduces margin
     - Replica bias removes the path. Every Rn figure is taken on xo_analog with all its loads.
     - rn_ac on xo_analog; calibration prints pin_loss_ohm
   * - R8
     - The function rows see the model's error: the envelope moves at -454/s for each Re of error at its start amplitude.
     - Can fail a healthy core
     - The drive runs use the same xo_analog as the whole bench, Rn is interpolated as ln Rn against ln V, the codes
       around the crossing are driven at two levels within 7% of it, and the whole bench prints its mean amplitude
       beside the model's.
     - whole (xin_mean_vpp against model_vpp); tests/test_measure.py (interpolation)
   * - R9
     - The calibration bench as first planned took 11 minutes a run, over CI's time.
     - Breaks CI time
     - One interactive ngspice session a run, one AC sweep over all codes, a single up and down ramp at code 31, and two
       levels at each of three codes. The drives save only the nodes they read.
     - CI's own run time
   * - R10
     - The Leeson figure in the plan was wrong by 20 dB.
     - Minor
     - The estimate takes its noise factor and the gain device's flicker corner from .noise at the settled code,
       the power in the resonator from the settled amplitude, and the loaded Q from the loss on the pins. In the CI run it
       gives -101 to -107 dBc/Hz, because the gain device's flicker corner (157 to 352 kHz) dominates at 1 kHz.
     - phase_noise (stretch) at every corner; the miss is listed in signoff/pending
   * - R11
     - Two statements in the plan were wrong (the cost of C3, and start-up at -40 C).
     - Minor
     - C3 is an on-chip 1 pF Miller capacitor counted in CL, with C1 and C2 resized. Full code is sized for margin well
       above 20 Re.
     - rn_ac at every corner; start_up on the envelope model at every corner
   * - D1
     - A 1024-cycle dwell is shorter than one envelope relaxation time.
     - Blocking
     - DWELL_CYCLES is 8192.
     - rtl/xo_cal_fsm.sv parameter; the FSM's own bench is not built yet
   * - D2
     - Without deliberate loss the amplitude and margin rows squeeze each other at 105 C.
     - Blocking
     - RBIAS, the detector and the squarer give a loss that does not compress. calibration prints it as pin_loss_ohm.
     - calibration: rn_settled and amplitude at every corner and sample
   * - D3
     - Full code at 15 Re misses the start-up row.
     - Blocking
     - Full code is sized well above 20 Re at every corner.
     - rn_ac; start_up once the envelope model exists
   * - D4
     - A row with samples runs at typical only, so one row cannot hold both corners and mismatch.
     - Blocking
     - Corner and mismatch rows are separate in the locked limits.
     - the locked limits
   * - D5
     - pfet_01v8's long-channel threshold leaves no room for stacked gate drops at ss_cold.
     - Blocking
     - LVT devices in the squarer, the follower and the detector where gate drops stack.
     - whole (duty_cycle) at ss_cold; calibration at ss_cold
   * - S1
     - With fast transistors, 105 C and high resistors the detector's offset resistor pushes the trip level up to the
       full-code amplitude cap, and READY never rises. No corner has that combination.
     - Blocking
     - The case did not arise in this design. At code 31 the driven core at ff_hot shows 3 Re at 1.0 Vpp and meets Re
       only near 1.3 Vpp (calibration ramp, schematic, signoff sim at ff_hot), so the full-code amplitude is not capped
       near 0.77 Vpp. The
       detector's threshold is set by a threshold-voltage step between an LVT and a regular follower, which moves little
       with the resistor corner. At ff, 1.98 V, 105 C with the resistors high, the trip level with the core driving XIN
       is 0.677 Vpp, and the calibration settles at code 12 with 0.69 Vpp (schematic, make crossings).
     - make crossings (benches/crossing.py), run once outside CI and recorded in doc/verification.md

Review of the first landed design
---------------------------------

The whole circuit on schematic transistors was read again as at a design review, with CI rerun on a clean clone and
the FSM taken through its mode changes in Icarus. These findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - Each leaf was a grid of unconnected devices with a label on every pin, typed out by a script, so no topology
       could be read in xschem.
     - Serious
     - The six leaves are drawn in xschem with wires, supplies at top and bottom, signal flow left to right, matched
       devices side by side and unit devices as instance arrays. Each new netlist was proved equal to the old one with
       netgen before two sizing changes went in. The generator and its device lists are gone.
     - LVS of xo_core and gm_dac against their schematics (signoff/xo_core.toml, signoff/gm_dac.toml); the netgen
       record in doc/verification.md
   * - W2
     - With the bench crystal the walk always ends on FLOOR_CODE, so the exit on the detector's release runs on no bench.
     - Weakens a claim
     - The calibration now walks the FSM's RTL on the envelope model and prints which exit ended the walk. make
       esr-sweep runs it at every corner for R1 = 5, 10 and 20 ohm. With 5 and 10 ohm the walk ends on the floor.
       With 20 ohm it ended on the detector's release at every corner before C1 and C2 shrank; since then it ends
       on the release at code 9 at ss_cold and ff_cold and on the floor elsewhere, with 0.42 to 0.48 Vpp and 3.8 to
       8.0 times that crystal's own Re. The FSM bench has a directed case for each exit.
     - calibration (walk_exit_release) at every corner and sample; make esr-sweep (doc/verification.md,
       doc/datasheet.md); logic_bench; the detector-offset fault, whose walk ends on the release
   * - W3
     - READY is shown only under a forced drive, and code 31's own amplitude was never compared with the trip level.
     - Can hide a READY that never comes
     - The calibration drives code 31 until two levels bracket the corner's Re and prints full_code_vpp and its ratio
       to the trip level.
     - project rows trip_margin (every corner) and trip_margin_mismatch (10 samples)
   * - W4
     - Enable to READY was estimated at 1.9 ms at ss_hot, over the 1.5 ms stretch.
     - Costs the stretch
     - The DAC's reference grows from 2 to 3 uA (1 uA a unit, 31 uA at full code) and FLOOR_CODE moves from 12 to 8,
       which keeps the supply current near 21 uA at tt and the settled margin at 5.9 Re at ss_hot. BLANK_CYCLES
       stays 128. The finding added the
       blanking to the growth time, but the DAC runs at full code from the enable edge, so the crystal grows while
       the FSM blanks DET, and the blanking costs nothing unless the trip comes before it ends.
     - start_up and start_up_stretch on the envelope model with the FSM's RTL in the loop, at every corner and
       mismatch sample (worst 1.15 ms at ss_hot in the CI run); ready_estimate_ms beside it as a closed-form
       check
   * - W5
     - The whole bench started the detector at rest, so DET read low while the FSM held.
     - Misleads the reader
     - The detector's hold capacitor starts 0.2 V above its reference, as the walk from above the trip leaves it,
       and the bench prints det_high_pct over the fit window.
     - whole (det_high_pct and its plot)
   * - W6
     - The function rows bound the envelope rate from below only, so a model amplitude that is too low passes.
     - Can pass a wrong model
     - The project row function_bounded holds the rate between -100/s and +100/s.
     - function_bounded at every corner
   * - W7
     - The settled amplitude was solved against a fixed 37.5 ohm while the corner's load puts Re between 34 and 42 ohm.
     - Biases the amplitude by 3 to 4%
     - Every crossing is solved against R1 (1 + C0/CL)^2 with the load capacitance measured at that code and corner.
     - calibration; whole (xin_mean_vpp beside model_vpp)
   * - W8
     - EN is the FSM's only reset, and nothing tells the SoC to hold it low through power-up.
     - Unknown state
     - The datasheet states that EN must be low until VDD and CLK_AON run. The reset test powers the FSM up with EN
       low in Icarus, releases it and counts X or Z bits on CODE and READY at every edge after.
     - logic_reset (logic.unknown_outputs); doc/datasheet.md
   * - W9
     - Lesser points: no frequency figure, the squarer's current with XIN quiet and CLK_OUT before READY, XIN's
       lowest voltage, the dwell length, the margin crossing, and the squarer's duty under mismatch.
     - Minor
     - The whole bench prints frequency_mhz. make crossings runs every block's shortest bench and the calibration at
       four crossings, the margin crossing included. The squarer's duty has a mismatch row on its block bench. The
       quiet bench gives the supply current at rest at full code and at the settled code (from its transient since
       X5), the calibration XIN's lowest voltage in the walk, and the datasheet gives them with the rule that CLK_OUT
       is valid only while READY is high. The
       model measures the relaxation time at every code of the walk. The longest, 1.37 ms at ss_cold, needs more
       than 4096 cycles for three of them, so DWELL_CYCLES stays 8192 (about six relaxation times at ss_cold and
       eight at tt).
     - whole (frequency_mhz); make crossings (doc/verification.md); squarer_duty_mismatch; quiet
       (idd_boost_quiet_ua, idd_settled_quiet_ua); calibration (xin_lowest_v, relaxation_walk_max_ms,
       dwell_relaxations); doc/datasheet.md
   * - X1
     - The settled margin rests on IBIAS being exactly 1 uA: at ss_hot with IBIAS at 0.85 uA the calibration gave
       rn_settled 181 ohm, below 188.
     - Can fail in the SoC
     - C1 and C2 shrank for the 3.2 pF load (X4), which raised Rn per unit of gm, and FLOOR_CODE stays 8; the
       detector's wider replica (Y1) ends the walk above the floor at the low end. In make crossings of 2026-12-26
       the least rn_settled over 0.8 to 1.2 uA is 236.9 ohm (ss, 1.62 V, 105 C, resistors low, capacitors high,
       0.8 uA), the largest amplitude 0.829 Vpp (ff, 1.98 V, 105 C, resistors high, capacitors low, 1.2 uA), and the
       trip ratio at least 1.85. The datasheet states the IBIAS range and the noise density that IBIAS must stay
       under.
     - make crossings (the screen's seven crossings at the ends of the IBIAS range; doc/verification.md);
       doc/datasheet.md
   * - X2
     - XIN swings 0.67 to 0.79 V below VSS for about 0.1 s after every enable, where a pad's ESD diode would clamp
       it and inject into the substrate.
     - Reliability
     - On the trip the FSM jumps to START_CODE (12), the highest code whose own amplitude keeps XIN's trough at
       -0.3 V or above at every corner with IBIAS at 1 uA, from the model's settled amplitudes and the troughs that
       the drives measure (calibration.start_code_limit), and walks down or up from there. The walk now takes a
       few dwells instead of 23. At 1.2 uA the limit is two codes lower (start_code_limit_ibias_max), so that end
       of the range is open.
     - calibration (cold_xin_lowest_v, project rows xin_lowest and xin_lowest_mismatch); logic_bench (jump, walk
       down and walk up cases)
   * - X3
     - The phase-noise estimate took Leeson's floor referred to R1 and the gain device's own flicker corner for fc,
       while the bias loop holds the gain current to the DAC's.
     - Wrong figure
     - The estimate is Leeson's regenerative term with F and Q derived for this core, times (1 + fc / fm), with fc
       where the flicker FM of the gain current (S_I / I^2 from .noise, df/d(ln I) from the load at neighbouring
       codes) meets it. The runs show the loop's 35 dB at 1 kHz, the gain device's flicker 59 dB down in the gain
       current, and bias_gen's IBIAS diode and DAC sink as the main sources. Three recorded attempts on the bias
       chain's gate area brought ff_cold from -121.9 to -124.8, -127.0 and -128.5 dBc/Hz, and -126.5 dBc/Hz with IBIAS at 1.2 uA.
     - phase_noise (stretch) at every corner, with every input printed; tests/test_leeson.py and tests/test_noise.py;
       core_loop (loop_gain_1k_db); doc/verification.md
   * - X4
     - The whole bench read the frequency 173 ppm low, 146 ppm of it trap's dispersion at T/150, and the load at tt
       was about 3.45 pF.
     - Misleads the PLL's budget
     - The whole bench corrects its reading for the step it forces (known answer on an ideal LC tank at the bench's
       step), and prints the offset from the crystal's nominal. C1 and C2 went from 19.5 to 18.3 um units, for
       3.18 pF at tt; xo_core's layout follows with DRC and LVS clean. make pushing gives the supply pushing.
     - whole (frequency_mhz, frequency_offset_ppm) at every corner; tests/test_trap_correction.py; calibration
       (load_pf); xo_core's DRC and LVS; make pushing (doc/verification.md); doc/datasheet.md
   * - X5
     - Lesser points: CODE is not an output and CLK_OUT is not gated; the quiet currents came from an operating point;
       no current with EN low, no behaviour with CLK_AON stopped, no supply pushing; IBIAS's wire not in the enable
       bench; the DAC's compliance tested at 0.4 V, not the 0.31 V left at ss_cold.
     - Minor
     - The quiet bench takes the boost and settled currents from its transient (a second macro held at the settled
       code), reads the current with EN low from rest, and carries 2 pF on IBIAS from an SoC-like mirror. The
       datasheet states the CLK_AON behaviour that the FSM bench's clock-stop cases check, and the supply pushing.
       gm_dac's bench runs at 0.30 V of headroom and at ss_cold. CODE[4:0] and SETTLED are macro outputs. The
       squarer is enabled by the FSM on the first DET sample, three CLK_AON cycles before READY, and a latch-based
       clock gate inside clock_squarer keeps CLK_OUT low until READY, with whole pulses, whatever READY's phase.
     - quiet (idd_en_low_na, idd_boost_quiet_ua with the squarer off, idd_settled_quiet_ua, startup with 2 pF on
       IBIAS); logic_bench (clock_stop and reset_without_clock cases, settled and squarer_en against the model);
       gm_dac's full_scale and min_step at ss_cold; squarer_runts (project row clock_runts, READY at eight phases)
   * - Y1
     - The IBIAS range fails at its low end with resistors low: at ss, 1.62 V, 105 C, resistors low, capacitors high
       and 0.8 uA the walk ran to the floor code with 174.5 ohm and 0.364 Vpp, and at -40 C with 0.360 Vpp.
     - Can fail in the SoC
     - No floor code mends it, because code 8 already settles at 0.828 Vpp at ff, 105 C, resistors high, capacitors
       low and 1.2 uA. The detector's LVT replica is 2.5 um wide instead of 1, which adds n UT ln 2.5 to the threshold,
       a part that neither IBIAS nor the resistors move, so the release holds the walk above the floor at the low end
       (0.453 Vpp there) and stays below the floor's amplitude at the high end. make crossings screens both ends of
       the range over every process, supply, temperature, resistor and capacitor corner (64 runs of the AC sweep and
       the detector's offset) and runs the calibration where each row bites hardest. Its run of 2026-12-26 met every
       row of the specification at all eleven crossings, with at least 236.9 ohm and 0.458 Vpp at the low end.
     - make crossings (doc/verification.md, Crossings); the datasheet's IBIAS table
   * - Y2
     - The phase-noise stretch holds only with a noiseless IBIAS; an SoC-like 1:1 PMOS mirror doubles S_I / I^2.
     - Misleads the PLL's budget
     - The calibration repeats its noise runs with the SoC-like mirror as IBIAS and prints
       phase_noise_soc_bias_1k_dbc. The wider replica makes the walk hold code 9 at ff_cold, where df/d(ln I) is
       329 Hz, and the figure there is -124.0 dBc/Hz (make crossings: -123.8 and -124.1 dBc/Hz at two cold
       crossings). Three recorded attempts (wider VBN mirrors, a narrower replica, a pseudo-resistor filter on the
       DAC sink's gates in .noise only) reached -124.2 dBc/Hz with a circuit that could be built; the filter, about -128.8 dBc/Hz, needs a bypass timer and a bound on its leakage first.
     - phase_noise_soc_bias (pending at ff_cold) and phase_noise_soc_bias_mismatch; doc/verification.md; the
       datasheet's IBIAS noise limit as a density relative to the current
   * - Y3
     - df/d(ln I) came from a one-code step of the small-signal load, and fc from the total S_I.
     - Wrong figure
     - The calibration steps IBIAS by 2% each way at the settled code in its AC session, and make pushing steps it the
       same way in the whole circuit. fc comes from the flicker part of S_I, and the figure at 1 kHz keeps the total.
       make pushing holds the 1.8 V run's code in its IBIAS runs; at tt it read 72 Hz against the small-signal
       147 Hz (2026-12-26).
     - tests/test_leeson.py, tests/test_calibration.py and tests/test_pushing.py; make pushing (doc/verification.md)
   * - Y4
     - The bias-settling figure watched node voltages, not VBN or the DAC's current.
     - Wrong figure
     - The quiet bench and the calibration both print settle_us over XIN, LS, the squarer's bias, VBN and the DAC's
       output current (through a probed top that make cells writes), each within 2% of its final value.
     - startup (quiet.settle_us) at every corner; tests/test_settling.py and tests/test_quiet.py
   * - Y5
     - CI took 65 to 70 minutes, with the detector fault rerunning the calibration at every corner and the whole
       bench at ff_cold starting 13 minutes in.
     - Blocks landing
     - The detector fault is caught by detector_release on the detector's block bench. The code-31 ramp falls fast to
       240 uA before its slow way down, both detector delays come from one run, and the whole bench leaves out the
       noise runs it never reads. CI prints every tool run's start and length after each sign-off. With the wake
       modes, code 31's ramp and the detector's delays run with the squarer off, as in boost, the whole bench fits
       40 us, the detector's bench ramps fast outside the bands where its levels lie, and the mismatch samples
       leave out the drive with CLK_OUT's gate open: the clean-clone run of 220a4df took 44.4 minutes, with the
       whole bench at ff_cold starting 16.1 minutes in (46.5 minutes for dfae28e, without the last two).
     - .ci/run's timing lines; the README's record of the clean-clone run
