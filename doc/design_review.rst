Design review
=============

The plan of the column was reviewed before design work by reading alone, against the specification.
Reviewers worked concrete cases through it by hand and with small Python models of the plan's own
equations. Nothing was simulated at that stage. Each finding below changed the plan, and the last
column names the bench, vector or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Row v+1 was selected during slot v's phi2, so a slot sampled the reset line of one pixel and the
       signal line of the next. Slot 0 at +15/16 and 0.8 V with dark neighbours gave D = 0 instead of 30,
       and the start-up offset depended on the image.
     - serious
     - Row v is held through both phases of its slot and changes at phi1. The bench pixel settles its
       lines within phi1. A zero coefficient bit samples one line (COLR) in both phases. The plan had
       VCM there, which transistor runs showed to shift the offset of a zero-weighted conversion away
       from that of an image (see the design failures).
     - column bench, vector ``bright`` (rows error, error_typical)
   * - R2
     - With ideal comparators every residue stays inside +/-Vr/2, and the full-scale sums give u = r = 0,
       so residue_span_v could never reach 0.8 V.
     - serious
     - The controller's test input force_mid sets d1 of cycle 1 to 0, which drives the adders to +/-Vr
       while R stays exact.
     - column bench, vectors ``forced_positive`` and ``forced_negative`` (row residue_range)
   * - R3
     - At ss, -40 C and 1.62 V a standard-Vt NMOS switch on a 0.75 V summing node is nearly off, and
       low-Vt transmission gates at 0.85 V sit in a dead zone where both devices are below threshold.
     - serious
     - The low-Vt amplifier input puts the summing node near 0.5 V. Summing-node switches are NMOS,
       low-Vt or standard-Vt at 0.15 um, and mid-rail switches are wide low-Vt transmission gates.
     - amp_ac and loops with the real switches at ss_cold (rows amp_phase_margin, stability), column
       bench at ss_cold (row error)
   * - R4
     - A bench pixel with a 1.8 V follower delivers only 0.35 to 0.58 V of line difference at 1.62 V,
       below the 0.8 V input range.
     - serious
     - The bench pixel uses native 3.3 V followers on a supply of its own. The column bench measures
       the delivered COLR - COLS.
     - column bench at ss_cold (row input_range)
   * - R5
     - Charge injected each slot lands on Cf, so the offset depends on the height code, and a height
       change mid-conversion would switch Cf between bit planes.
     - serious
     - Height and coefficients are latched at the start of each conversion. A height change starts a
       new calibration.
     - latching: controller smoke test; recalibration on a height change: rtl bench (row
       logic_bench) and the planted fault height_recalibration
   * - R6
     - The CPU budget left out the duplicate conversions of the agreement run and the reruns of planted
       faults, and came to about 125 minutes on 2 cores.
     - serious
     - The agreement run converts three vectors a corner, faults aim at short rows, and the column bench
       has a 45-minute limit. The CPU time of a conversion is printed.
     - column bench figure conversion_cpu_s, wall time printed by the CI script
   * - R7
     - Agreement read on quantized codes moves in 0.25 LSB steps, so a true difference of 0.01 LSB
       could read 0.5 LSB.
     - serious
     - The model and the transistors are compared on the unquantized F, which adds the last residue to
       the decisions.
     - column bench prints the unquantized error; agree bench (row model_agreement) compares the
       unquantized errors of the model and the transistors
   * - R8
     - A final decision on (VCM + r_8)/2 never fires, so R and R_0 each carried 1/8 LSB and the error
       stack reached 1.5 LSB with no margin.
     - minor
     - d_f is decided on r_8 itself at +/-Vr/4 with half weight, so R is in eighth-LSB units.
     - controller smoke test (R formula), column bench (row error)
   * - R9
     - At H = 1 all eight slots sampled at Cs/Cf = 1/2, which cost about 0.26 LSB of kT/C noise and
       0.54 LSB of finite-gain error.
     - minor
     - Slots at or beyond H stay idle with the accumulator holding.
     - column bench vectors run H = 4 with bright pixels and non-zero coefficients in the idle slots,
       noise bench at H = 1 and H = 4

A second review of the plan, again by reading alone, raised two more cases. Each was run or built
here as stated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The adders are ratio-independent but the accumulator gain is Cs/Cf. With a single 50 fF Cs,
       a 0.5 % error at H = 4 and four pixels at full scale costs 0.6 LSB and the error stack reaches
       about 1.7 LSB. The column bench has no mismatch, and the only mismatch run converts a
       zero-weighted input, where Cs/Cf has no effect.
     - serious
     - The unit capacitor is 100 fF, so that the kit's MIM matching gives a 3-sigma Cs/Cf error near
       0.2 %. The accumulator's full-scale gain is measured over a mismatch run.
     - accum bench, project row accumulator_gain (8 mismatch samples at tt)
   * - S2
     - With force_mid set on the +/-15/16 full-scale sums, any excess over Vr doubles each cycle. A
       raw offset of 3 LSB takes r_4 to 1.55 V, beyond the output swing at ss_cold, so R is no longer
       exact and error and residue_range fail on a good column.
     - serious
     - force_mid is set only on two vectors with every coefficient at +/-8/16, which reach +/-Vr in
       cycle 1 alone. The +/-15/16 sums are converted without it.
     - column bench, vectors ``forced_positive``, ``forced_negative``, ``full_positive`` and
       ``full_negative``

The first column, converting at all three corners on schematics, was reviewed again by reading its
netlists, benches and waveforms. The findings below come from that review. N6, N7 and N9 concern
the real-number model and the controller's own bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The bench pixel had no photodiode. Ideal sources drove its memories through 10 kOhm, so the
       reset and shutter charge and the memory kT/C of a real pixel never reached the lines.
     - serious
     - Each bench pixel has a kit n+/p-well photodiode with a photocurrent source, a reset switch and
       two shutter switches into its reset and signal memories, ahead of the native followers. The
       vectors give photocurrents, and a global-shutter exposure in phases 70 to 81 of the conversion
       before fills the memories.
     - column benches, delivered COLR - COLS measured on the lines (rows input_range, error);
       pixel_response bench for the photocurrent scale at each corner
   * - N2
     - At ss_cold the full-scale sum put the accumulator output at 1.26 V and the forced vectors held
       the adder outputs near 1.27 and 1.29 V, above the 1.25 V where amp_ac showed its gain. A
       full-scale sum came out 1.22 LSB low before rounding.
     - serious
     - Every amplifier is designed for its gain over VCM +/- 0.44 V at every corner. The raw offset,
       which doubles in r on the forced vectors, is cut at its source (the accumulator's feedback
       switch is a standard-Vt 3/0.15 device). The column benches save P beside u and r and print
       their settled extremes, and amp_ac measures the gain at 0.41 and 1.29 V and, for each locked
       corner, 30 mV beyond that corner's extremes.
     - amp_ac (rows amp_dc_gain, amp_phase_margin and the project rows amp_gain_swing_tt,
       amp_gain_swing_ss_cold and amp_gain_swing_ff_hot: 70.1, 70.8 and 68.0 dB at the worst
       temperature in the CI run of commit b2d4e0b); figures p_high_v to r_low_v and
       error_unquantized_lsb of the column benches (r within 0.405 to 1.315 V). The unquantized error
       meets the 0.5 LSB aim at every corner (0.48 LSB at most, CI run of commit 64f89a0)
   * - N3
     - CI used 183 CPU-minutes, and a two-core machine would need about 95 minutes before the layout
       and the model were added.
     - serious
     - The loops bench gets DC ties (N4), the switch drivers lose devices, and the vectors are split
       over the benches column, column_full and column_random, which run side by side.
     - CPU and wall time printed by the CI script; conversion_cpu_s of the column benches. Not yet
       closed: 186 to 199 CPU-seconds a conversion and 214.1 CPU-minutes for the CI run of commit
       b2d4e0b (32 min 59 s on eight cores), and 352.2 CPU-minutes and 61 min 25 s once the model,
       the controller's benches and the flow were added (commit 67a4524), because device bypass and
       the XSPICE trtol of 7 each gave wrong conversions
   * - N4
     - Every loops run reached its operating point only through ngspice's transient fallback.
     - moderate
     - DC ties for every floating plate in the static switch settings.
     - loops bench log; no run of commit b2d4e0b used gmin stepping or the transient fallback
   * - N5
     - The accumulator at H = 8 in phi2 had 60.8 degrees at ss_cold and 105 C.
     - moderate
     - Designed for 65 degrees at every corner and crossing.
     - loops (row stability): 67.0 degrees at the locked corners (CI run of commit b2d4e0b) and 64.5
       at ss with low resistors and capacitors (crossing X2). The adders' ph3 misses the target: 61.19
       degrees or more at every crossing of supply and temperature, 57.7 at X2 (amp_ac, X4).
   * - N6
     - Noise in the model turns offset_calibrated and the agreement into noise tails.
     - serious
     - The calibrated offset is the mean of 64 conversions per mismatch sample, taken after the
       controller's own start-up calibration with the model's seeded noise on, and the agreement
       runs the model with its noise off.
     - offset bench (row offset_calibrated, 16 samples), agree bench (row model_agreement)
   * - N7
     - The height-change case of the controller's bench cannot fail without a height-dependent
       offset in its model.
     - serious
     - The controller's bench gives its model a height-dependent test offset (10, 4, -3 and -7 mV
       at P for the four height codes, and a drifted set for the recalibration request).
     - rtl bench (rows logic_bench, logic_reset), with the cases of a calibration at h = 3 followed
       by a zero-weighted conversion at h = 0; the planted fault height_recalibration
   * - N8
     - The raw offset moved from 6 LSB at ss_cold to 15 LSB at ff_hot, so a calibration taken cold
       left several LSB after a warm-up.
     - serious
     - The summing-node switch charge is cut at its source: the adders' XSB cancels XSFB, and the
       accumulator's feedback switch is a standard-Vt 3/0.15 device, which took the raw offset from
       3 to 3.5 LSB to 0 to 0.5 LSB over 16 mismatch samples at tt. A bench of the project's own
       converts a zero-weighted input at -40, 27 and 105 C.
     - drift bench (project row offset_drift: 0.5 LSB in the CI run of commit b2d4e0b)
   * - N9
     - A fault aimed at offset_calibrated would rerun 16 transistor conversions a corner and would
       rarely be caught.
     - moderate
     - The model-moving fault aims at inl: the PMOS cascode gate device of the bias with its width and
       length swapped, which the model's adder block run reads as a 1.5 % gain error.
     - ramp bench (row inl), planted fault cascode_gate_swapped

Each block's shortest bench was also run outside CI at the crossings of process, supply, temperature
and passives that the locked corners leave out (the datasheet lists every run). Three cases failed.
The first is now a row of the project's own, and the other two are listed here, with a fourth
that the column itself showed later.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Fast devices at 1.62 V and 105 C: the amplifier gave 60.6 dB at 1.29 V out, because its PMOS
       source and cascode share 0.33 V there and the cascode gate left the cascode below saturation.
     - serious
     - Bias PMOS units at half the density, a 300/2 PMOS cascode and a cascode gate generator that
       splits the headroom gave 66.46 dB, and 64.6 dB once the load branch went to 8 uA for the
       accumulator's phi2 swing. A standard-Vt cascode, whose output conductance with 0.15 V across
       it is 2.2 uS against 14.7 uS for the low-Vt one, with a standard-Vt gate generator and a 40 um
       input, gives 69.99 dB with the extracted amplifier (CI run of commit b2d4e0b).
     - amp_ac, project row amp_dc_gain_fast_low_supply (ff_hot at 1.62 V, -40, 27 and 105 C)
   * - X2
     - Slow devices with low resistors and capacitors: with the 40 um input and the extracted
       amplifier, the adder's unity-feedback phase ph3 had 61.4 degrees at -40 C and 59.5 degrees
       at 105 C, because the 1 um summing-node switch and the input capacitance set a pole near
       the crossover.
     - moderate
     - Not met. With summing-node switches of 1.5 and 2.85 um, standard Vt at 0.15 um (X4), and
       each adder loaded as in the column, ph3 has 57.7 degrees at -40 C there. No row binds slow
       devices with low capacitors.
     - amp_ac at the crossing, run outside CI (datasheet); pending list
   * - X3
     - Fast devices at 1.62 V and 105 C: the column converts within 0.60 LSB, but the forced +8/16
       vector takes r to 1.310 V, where the amplifier has about 64 dB (66 dB up to about 1.29 V,
       54.8 dB at 1.346 V).
     - moderate
     - Not fixed. The forced vectors reach past VCM + Vr because the fast pixel delivers 7 % more
       than their nominal sum, and the amplifier's top headroom at 1.62 V is the limit that X1
       already met.
     - column and amp_ac at the crossing, run outside CI (datasheet); pending list
   * - X4
     - ph3 margin 58.8 deg (ff) and 59.9 (tt) at 1.62 V, 105 C; amp_ac loaded phases 1 to 3 with a
       next stage.
     - moderate
     - Standard-Vt summing-node switches at 0.15 um: 61.2 deg or more.
     - amp_ac, rows amp_phase_margin_fast_low_supply, _typical_low_supply

The column with its drawn core, model, calibration and controller flow was reviewed again after
its third landing. Its netlists were read device by device, and the waveforms of a CI run were read
at the three corners. The findings below come from that review and from short block runs on
schematics that checked them. T1, T3, T5 to T8, T14, T17 and T18 are closed or covered here; the
others are not taken yet and say so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Every Cf unit shared one far plate, and the height code switched only the near plates, so in
       every phi2 the idle units hung between P and VCM (1.4 pF at H = 1). At ss_cold and H = 1 the
       accumulator's block run read its full-scale gain as -2.7 %. No transistor bench converted at
       H = 1, 2 or 8.
     - serious
     - Each Cf branch has its own far plate, with a gate to the shared far plate when the height code
       selects it and to VCM when it is idle. agree converts +15/16 at full scale at H = 1 against a
       zero-weighted conversion at H = 1, and ``make column-heights`` converts sums at H = 1, 2 and 8
       outside CI.
     - accumulator block run in ramp, haar and agree (gain_error_h0 to h3 printed at each corner;
       -0.13 to -0.20 % at H = 1, over the 0.15 % share in some runs and in the pending list); agree,
       project row error_h1; loops, figure phase_margin_phi2_h8_deg (66.3 degrees or more at every
       corner and crossing); ``make column-heights``
   * - T2
     - The amplifiers slew on their class-A load current in every transfer phase; adder A's ph4 at
       ss_cold settles only after 170 of the 185 ns.
     - serious
     - Not taken yet.
     - col_adder row, pending
   * - T3
     - The column bench's zero-weighted reference conversion ran while the amplifiers' unity-feedback
       level still fell by 0.8 mV, and sixteen times its R became the offset word. Every signal
       conversion at tt carried about +0.4 LSB from it.
     - serious
     - The cause was the bench, not the bias. ngspice solved the operating point before d_cosim ran,
       with every controller output low, so the amplifiers sat at the rail, and closing their loops at
       the first clock edge pulled VBP down 44 mV. The rig now holds the controls that are high under
       reset through an OR with the reset line, so the operating point is the reset state that the
       controller's asynchronous reset gives on the chip, and the harness resets the controller at
       time zero. The unity-feedback level is then flat from t = 0, and the controller needs no wait.
     - column benches and agree (the signal vectors of agree at tt moved by -0.40 and -0.59 LSB); the start-up
       bench prints level_settle_us, the time after a supply ramp until the unity-feedback level stays
       within 0.1 mV (9.2 us at worst), which the datasheet gives as the least reset time after
       power-up
   * - T4
     - The adders' error follows their output level (about 1.3 mV per volt at 70 dB and a feedback
       factor of 0.24).
     - serious
     - Not taken yet.
     - col_adder row, pending
   * - T5
     - The model's adder fit tied each reference to two output levels, so a reference error went into
       the gain, and adder B took adder A's terms.
     - serious
     - The model's own adder deck (benches/model_adder.sp) crosses the three references with three
       output levels and two splits of Vin1 - Vin2 against Vin3 each, and gives adder B sets with
       both inputs on one node. Each addition in the model carries its own gains, an offset, a term
       for each reference against d = 0 and a curvature about VCM.
     - agree (row model_agreement), tests of the fit in tests/test_model.py
   * - T6
     - The accumulator's block deck loaded P with 300 fF in every phase, while in the column adder
       A's C1 and the comparators reach P only when they sample it.
     - serious
     - The deck loads P with adder A and both comparators, driven by the controller's own phases.
     - accum bench (row accumulator_gain), the model's accumulator block run in ramp, haar and agree
   * - T7
     - offset_calibrated read 0 to 0.141 LSB whatever the raw offset, because the ideal model placed a
       whole R exactly and the residual was read on zero-weighted conversions.
     - serious
     - The model carries each sample's unquantized zero-weighted result with the block terms of the
       typical corner, calibrates with noise on, and is read on 64 conversions of a zero-sum image
       with large partial products.
     - offset bench (row offset_calibrated), tests/test_offset_post.py
   * - T8
     - The model's tests passed copies of the model with a sign swapped, an offset doubled, adder B on
       adder A's terms, the noise doubled, a trip point swapped and an output limit ignored, and the
       ramp accepted 250 of 255 transitions.
     - serious
     - A known-answer test for each term against a Python copy of the cycle equations, and a ramp
       that fails unless it crosses all 255 transitions. Ten mutants of the model were each caught
       by the tests.
     - tests/test_model.py, ramp bench (row inl)
   * - T9
     - The controller's bench never changes an input during a conversion, never asserts force_mid and
       resets at one phase only.
     - serious
     - Not taken yet.
     - rtl bench, pending
   * - T10
     - CI converts 61 times and took 352 CPU-minutes.
     - serious
     - Not taken yet.
     - CI time, pending
   * - T11
     - Adder B's output drifts by 1.03 mV at 105 C over its 11-phase hold.
     - moderate
     - Not taken yet.
     - none yet
   * - T12
     - The plate resistor XRP hides a race of the row change against the summing-node switches, and
       costs noise; the MIM bottom plates sit on the summing nodes.
     - moderate
     - Not taken yet.
     - none yet
   * - T13
     - The README, datasheet and comments fall short of what a newcomer needs to adopt the IP.
     - moderate
     - Not taken yet.
     - none yet
   * - T14
     - Read on dark pixels, the offset row still measures only noise, because every decision and level
       equals those of the calibration.
     - serious
     - The row is read on an image of zero sum with large partial products (slots 0 and 1 at 0.7 V
       and +8/16, slots 2 and 3 at 0.8 V and -7/16). A test plants a term on every addition that
       takes VREFP. +2 mV moves that image by 0.28 LSB and leaves the calibration unchanged, and no
       zero-sum image gives VREFP enough weight for +2 mV to pass 0.5 LSB (0.44 LSB at most), so the
       test plants +4 mV (0.57 LSB) for the check that the figure exceeds 0.5 LSB.
     - offset bench, tests/test_offset_post.py
   * - T15
     - A conversion discarded after every reset would add about 42 CPU-minutes to CI.
     - serious
     - No conversion is discarded (see T3).
     - rtl bench, column benches
   * - T16
     - A preset to VCM cannot meet the settling budget on the forced vectors.
     - serious
     - Not taken yet.
     - none yet
   * - T17
     - Nothing took precedence over a wait after reset.
     - moderate
     - The controller has a start-up wait (a parameter, zero in the product), during which the column
       is idle, no request starts a calibration and no write is taken. The request left from reset
       is served by the start-up calibration, so the first height latched after reset is not a
       change, and calibrating stays high from reset release to its end.
     - rtl bench (rows logic_bench, logic_reset), run with a wait of zero and of two
   * - T18
     - A term linear in the adder's output level is the sum of its two gains, so the fit has a free
       direction.
     - moderate
     - The level term is a curvature about VCM, and each level gets two splits of Vin1 - Vin2
       against Vin3. Adder B's two gains cannot be told apart with both inputs on one node, so one
       gain is fitted for both.
     - tests of the fit in tests/test_model.py
