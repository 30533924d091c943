..
   ===========================================================================
   design_review.rst    findings of the design reviews and their coverage
   ===========================================================================

Tislope design review
=====================

1. Reviews
----------

The plan was reviewed before any design work by reviewers who had no part in
it and got only the specification and the plan. They worked concrete cases
by hand and reported only faults that they could show. A second reading of
the plan brought five more cases (S1 to S5). The phase sequence and the
arithmetic that came out of those cases changed the architecture, so the
changed plan was reviewed again in the same way (C1 to C4). The first
converter was then reviewed from its netlists, waveforms and cases that its
own testbenches did not run (F1 to F7), and the fine final crossing that one
of those findings called for was reviewed as a plan before it was built (V1
to V5). The converter with its model was reviewed at its third release (D1
to U1), the plan for a chopped integrator before it was built (P1 to P5),
and the plan for half-LSB counts in 12-bit mode before it was built (H1 to
H5).
No limit of the specification was eased by any fix.

2. Findings
-----------

The table below gives each finding with its failing case, its severity, the
fix, and the test or run that covers it. A run named as pending is listed in
``signoff/pending`` or in section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Polarity-odd delays are not removed by one offset code: 6-bit code -30
       reads -32 once comparator latency and op-amp lag are added.
     - serious
     - Every conversion starts and ends on a downward crossing made with
       vrefp, so the latency falls on both crossings.
     - convert testbench, levels on both sides of zero (function_typical,
       function_corners); logic testbench with offsets of both signs
       (``make logic-test``)
   * - R2
     - The array's substrate capacitance delays the 12-bit integrator current
       by several clocks, a polarity step of about 11 counts.
     - serious
     - Identical switch sequence for every conversion (C_int 20 pF, K = 32
       clocks past the upward crossing), bypass leakage budget of 20 pA.
     - 12-bit transistor record at tt, ss_cold and ff_hot on the drawn core
       (design notes 15); the model's array delay array_tau12_s, simulated
       in the model testbench at every corner (inl_12bit)
   * - R3
     - Transmission gates barely conduct near 0.9 V at ss, -40 C, 1.62 V.
     - serious
     - lvt devices in every switch, widened until the Ron spread over 0.5 to
       1.3 V fits 300 Ohm at ss_cold.
     - function_corners at ss_cold; Ron table at tt, ss_cold and ff_hot in
       the design notes, section 2
   * - R4
     - The integrator swing reaches 1.46 V at the passives-against-transistors
       crossing.
     - serious
     - Nominal R C of 1.4 FS clocks.
     - crossing runs outside CI (design notes, section 6); the model's
       op-amp transfer over vint 0.4 to 1.4 V, simulated in the model
       testbench at every corner (inl_12bit)
   * - R5
     - A coarse ZERO overshoot and a one-count c0 corrupt the gain term in
       6-bit mode.
     - serious
     - Nothing is removed from c0, calibration integrates 2 FS clocks (4 FS
       in 6-bit mode, design notes 1.5), w keeps four fractional bits.
     - convert testbench at codes -30 and +30 at every corner; logic testbench
       offset sweep; mismatch samples of these levels are pending
   * - R6
     - With silent devices the residual at vag would be fixed by the
       arithmetic.
     - serious
     - residual_lsb is the code plus the remainder between the held levels
       after ZERO and after DOWN, in fractional LSB.
     - calibrate testbench, whose ten samples differ (residual_offset)
   * - R7
     - The ZERO direction could flip between conversions.
     - moderate
     - PRESET always puts vint above the threshold first.
     - logic testbench with comparator offsets of both signs
   * - R8
     - Op-amp first-stage headroom at ss_cold with pfet_01v8 loads.
     - moderate
     - lvt PMOS mirror and second stage.
     - integrator_ac at ss_cold (opamp_gain)
   * - R9
     - Op-amp gain margin at ff_hot.
     - moderate
     - 76 dB at tt.
     - integrator_ac at ff_hot (opamp_gain)
   * - R10
     - An in-range full-scale input set ovr.
     - moderate
     - ovr only on a time-out or well beyond full scale, +FS reads FS-1.
     - startup testbench (full-scale input, ovr must stay low); logic
       testbench
   * - R11
     - Noise budget gave an ENOB of 10.1 to 10.5.
     - minor
     - Comparator at most 60 uV rms a decision.
     - model testbench, ENOB from a 12-bit sine with noise estimated from
       .noise (enob_12bit, a stretch row, not met: design notes 14.6)
   * - R12
     - Conversion-time sums left out the break clocks.
     - minor
     - Phase table recomputed.
     - startup testbench (startup_time)
   * - S1
     - The DEINT limit of FS + FS/16 turns vin = vag + 0.39 V with V = -20 mV
       into over-range in 12-bit mode.
     - serious
     - UP and DOWN limits of FS + FS/4 and more, ovr from the corrected
       result.
     - logic testbench, full scale of each sign with V = +/-30 mV
   * - S2
     - 12-bit PRESET and ZERO are too short for the budgeted offsets, so
       calibration starts off the threshold.
     - serious
     - PRESET ends when the comparator reads high plus K clocks, PRESET and
       ZERO time-outs of 640 and 24 clocks.
     - logic testbench, 12-bit calibration with the summed offsets at the
       slowest and fastest slope
   * - S3
     - A held-level residual alone passes whatever the calibration does.
     - serious
     - residual_lsb includes the corrected code, so a lost offset moves it by
       the whole code.
     - calibrate testbench; the logic testbench around the model at op-amp
       offsets of +/-15 and +/-30 mV, with the planted fault
       correction_dropped (logic_bench)
   * - S4
     - A short downward DEINT ends before the array settles, a step of about
       2 LSB below zero in 12-bit mode.
     - serious
     - After INT every conversion runs S_refn until vint is above the
       threshold plus K clocks, then S_refp down to the crossing, counted at
       their own rates.
     - logic testbench over both signs; the model's 12-bit sweep
       (inl_12bit) and the 12-bit transistor record (design notes 15)
   * - S5
     - A mode change during WAIT skips the settling time.
     - moderate
     - A mode12 change during WAIT updates the mode without leaving WAIT.
     - logic testbench, mode change during WAIT
   * - C1
     - Charge on rin drains into C_int in every whole-clock break, so INT is
       effectively FS + k clocks long (k = 0.5 to 0.8): code +30 reads +31
       with 500 fF on rin.
     - serious
     - Break-before-make inside each switch (about 1 ns), and no
       whole-clock break between phases.
     - convert testbench (function_typical, function_corners); logic
       testbench with R Cp of 20 ns on rin
   * - C2
     - Both ends of a conversion are crossings at arbitrary points in a
       clock, so quantisation is +/-1 count, not +/-0.5 (code -13 reads -12
       for V = 5.8 mV, comparator offset -7.5 mV).
     - serious
     - A FINE phase at 1/16 of the coarse rate follows ZERO and DOWN in
       6-bit mode (F2 below), so both ends are resolved to 1/16 clock.
     - convert testbench, nine levels (function_typical, function_corners);
       calibrate testbench (residual_offset)
   * - C3
     - Ovr at one count beyond full scale is set by a full-scale input once
       C1 and C2 are added (-33.6 reads -34).
     - moderate
     - ovr only on a time-out or at |D| of at least FS + FS/16.
     - startup testbench; logic testbench
   * - C4
     - The K clocks of UP push vint to 1.41 V at 1.62 V in 6-bit mode when
       offsets are included.
     - moderate
     - None yet. The crossing runs gave 55.1 dB of op-amp gain over the vint
       range at ff, 125 C, 1.62 V against the 60 dB budget (listed open).
     - crossing runs outside CI (design notes, section 6)

3. Review of the first converter
--------------------------------

The landed converter was read from its netlists and waveforms, and cases
that its own testbenches did not run were simulated. The table below gives
each finding in the same form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - 12-bit mode at tt read 1981 for ideal code +1997. In the long UP phase
       the comparator first read high 6.7 mV below the level at which every
       downward crossing ended, then toggled, so DOWN stopped 16 counts
       short.
     - serious
     - The history-dependent threshold came from the simulator, not the
       circuit. With steps of 80 to 160 ps the trapezoidal rule flipped the
       sign of the latch's regeneration (design notes 10). The 12-bit
       record holds steps to 50 ps, where the crossings agree within 24 uV
       whatever came before, and the 6-bit testbenches hold them to 100 ps,
       where the comparator alone decides within 65 uV, a ninth of one FINE
       step.
     - comparator testbench, threshold_shift_uv after long runs of each
       decision; ``make record-12bit`` at tt (design notes 10)
   * - F2
     - 6-bit codes were the fine reading truncated at a die-dependent phase,
       so at ff_hot every level read one low and at tt -30.02 read -31.
     - serious
     - FINE phases at 1/16 rate after ZERO and DOWN, counted into sixteenths,
       with w in 1/64 LSB and the code rounded from the full-precision
       result. Reviewed as a plan before it was built (section 4). On the
       drawn core the bypass swap is timed to the switches' slower turn-on
       (design notes 12.5).
     - convert testbench, five levels and four levels 3/8 LSB from a code
       centre (function_typical, function_corners); logic testbench
       (``make logic-test``)
   * - F3
     - S_az leaked 328 pA out of vneg at 125 C, about 5 LSB of 12-bit offset
       drift through the 2.87 MOhm array.
     - serious
     - A small auto-zero switch of its own (tislope_azswitch) with balanced
       n+ and p+ junctions on vneg and no dummies.
     - az_leakage testbench at tt, ss_cold and ff_hot, on the extracted core
       (design notes 7)
   * - F4
     - At full scale any result from 31 to 33 read 31, so the start-up
       testbench passed a wrong calibration.
     - moderate
     - The start-up measurement fails unless the first code is +31, the
       full-precision result rounds to +32 and ovr is low.
     - startup testbench (startup_time); measurement-script tests
   * - F5
     - vddd and vdda were equal at every corner, though each ranges over 1.62
       to 1.98 V.
     - moderate
     - Crossing runs with vddd 1.62 V and vdda 1.98 V hot, and the reverse
       cold.
     - crossing runs outside CI (design notes 11)
   * - F6
     - vag took a 95 mV kick when S_cal closed onto rin still charged to a
       reference.
     - minor
     - Shown not to disturb the calibration. The decoupling that vag needs is
       stated in the README.
     - calibrate testbench prints vag_kick_mv; a scratch run with 1 nF on vag
       (design notes 11)
   * - F7
     - ``make all`` stopped with a bare error when PDK_ROOT was unset.
     - minor
     - The Makefile names PDK_ROOT when it is unset or wrong, and the README
       gives the setting.
     - ``tests/test_build.py``

4. Review of the fine final crossing
------------------------------------

The plan for F2 (FINE at 1/8 rate, time-out 12, w in 1/16 LSB) was reviewed
by hand and with a behavioural model of the phase sequence, with no circuit
simulation. Its findings changed the plan before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A coarse crossing overshoots by 0.5 to 1.5 clocks because the
       comparator decides on the falling edge and the logic acts on the next
       rising one, so FINE at 1/8 needs up to 15 clocks against a time-out of
       12, and 15 to 18% of conversions would set ovr.
     - serious
     - FINE at 1/16 with a time-out of 48 clocks, after the simulated
       op-amp lag raised the longest in-range FINE to about 43 clocks
       (design notes 8.1).
     - logic testbench, FINE with the op-amp lag model and a FINE time-out;
       convert testbench
   * - V2
     - With 1/8 resolution the two quantised ends leave +/-0.125 LSB, so a
       level 3/8 from a code centre has no margin for the fine weight, the
       rounding of w or analog error (-13 - 3/8 read -13.61 at ss).
     - serious
     - 1/16 rate through a tap after unit 16, a fine bypass trimmed so the
       fine step is 1/16 of the coarse one within 0.2%, w in 1/64 LSB.
     - fine_weight testbench; convert testbench levels 3/8 LSB from a code
       centre
   * - V3
     - The start-up budget was understated, about 9.8 us worst with offsets
       of 30 mV.
     - moderate
     - WAIT cut from 64 to 32 clocks, and the 6-bit calibration back to 2 FS
       clocks, whose quantisation is small once crossings are fine.
     - startup testbench (startup_time)
   * - V4
     - A full-scale input rounds to +32, outside the 6-bit code range.
     - moderate
     - The code is clamped to -FS to FS-1 after rounding. The full-precision
       result is not clamped.
     - startup testbench (first code +31, result rounding to +32); logic
       testbench
   * - V5
     - A mode change during FINE would open both bypasses and stall FINE.
     - minor
     - The mode is latched for the conversion and changes only in WAIT or
       on the edge that restarts AZ.
     - logic testbench, a mode change in each FINE phase

5. Review of the converter with its model
-----------------------------------------

The converter at its third release was read from its netlists, a scratch deck
of the 6-bit switch sequence was run at eight corners with the comparator
off, one whole-converter run was made at a crossing, the model was run one
parameter at a time, and the project was read as a chip team would integrate
it. The table below gives each finding in the same form as section 2. A fix
marked open is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss, -40 C, 1.62 V the 6-bit coarse bypass conducts 3414 Ohm with
       the UP current and 2891 Ohm with the DOWN current, so DOWN runs 1.3
       to 2.1% faster, and with passives low +30 read 31 and -30 read -29.
       At ss_cold itself the readings bow by about +0.375 LSB near both ends.
     - serious
     - Open. A 40 um PMOS bypass with replica-timed swaps held the rate
       ratio within 1 +/- 0.0014 at every corner and crossing and read every
       code at both ss, -40 C crossings, but read -13.375 as -14 at ff_hot,
       so it was not kept (design notes 8.6 to 8.9).
     - down_up_ratio and fine_weight rows (fine_weight testbench, every
       corner); end_levels and reading_error rows (convert testbench,
       levels 3/8 LSB either side of -30 and +30). Those that fail are
       pending. The function at ss, -40 C, 1.62 V, passives low fails in a
       scratch run outside CI (design notes 8.10) and is pending.
   * - D2
     - The fine path closes up to 1.67 ns before S_refn and the FINE-to-INT
       swap moves a charge of its own, so every 6-bit conversion carries
       -0.08 to -0.16 clock.
     - moderate
     - Open. Edges from switch replicas and a balanced swap were tried
       (design notes 8.8). The constant error a conversion depends on the
       transitions' effective times, which must be set as in design notes
       8.9.
     - reading_error row (convert testbench, seventeen levels, every
       corner)
   * - O1
     - Inputs one and two LSB beyond either end read the clamped end code
       with ovr low.
     - moderate
     - ovr for any result more than half an LSB beyond the range, judged
       on result_fine (design notes 1.7).
     - logic testbench around the model (32.75 and 2051 LSB of both
       signs), make logic-test (just inside and just outside both ends in
       both modes), over_range_flag row (convert testbench, +/-32 and
       +/-33 LSB on transistors)
   * - D3
     - The finger merge writes m without mult, so a merged device draws the
       mismatch of one finger and the offset before calibration is
       overstated about 2.4 times.
     - minor
     - mult beside m (design notes 9.7).
     - test of the merge in the kit's tt_mm corner, which compares the
       schematic's fingers, the extracted fingers, m alone and the merge's
       output; offset_before_calibration samples in CI
   * - M1
     - The ENOB estimate leaves out the op-amp's own noise at vint (315 uV
       rms in the comparator's window at tt against the 132 uV added).
     - serious
     - v(vint) from .noise of the integrator as built, weighted by the
       comparator's window, added to the comparator's own noise, worst of
       five seeds (design notes 14.11). The design fix is a later release.
     - enob_12bit (stretch, unmet, printed as an estimate)
   * - M2
     - model_agreement sees only whole codes, and none of sixteen
       one-parameter changes moved one.
     - moderate
     - A row on the full-precision readings of the five levels, and the
       model testbench's decks run under signoff's settings (design notes
       14.9, 14.13).
     - model_fine_agreement row; pending where it fails
   * - M3
     - Under opamp_sink_diode the transistor run read four codes, the
       measurement stopped before any model figure, and the fault counted as
       a crash.
     - moderate
     - The model testbench prints the model's figures first and the
       agreement figure only when every level was read and none was
       flagged. A model level with ovr, or too few transistor codes, leaves
       out only code_diff_lsb, so model_agreement fails for want of it.
     - the planted fault opamp_sink_diode against inl_12bit (CI); tests of
       ``scripts/model_measure.py`` with four codes, ovr on a transistor
       level and ovr on a model level
   * - M4
     - With whole-clock crossings the polarity correction scales each count
       by about 1 + w/FS, so at -7.5 mV of op-amp offset 37 12-bit codes are
       missing and at -30 mV 132.
     - serious
     - Half-LSB counts in 12-bit mode, reviewed as a plan (section 7,
       design notes 1.8). The cause is the last vrefp step, not the
       scaling of each count (H1).
     - model_dnl and model_missing_codes rows and inl_12bit over sweeps at
       0, +/-7.5, +/-15 and +/-30 mV; the 12-bit transistor record after
       the change is pending
   * - M5
     - The drift is read from one whole-count conversion, so it resolves one
       LSB, while a 1/16 LSB sweep moves by -0.625 LSB at -40 C.
     - minor
     - The drift read from the transitions around vag in 1/16 LSB steps
       (design notes 14.12).
     - offset_drift (stretch)
   * - U1
     - The IP cannot be placed or driven as a hard macro: only the core is
       drawn, with no top symbol or abstract, the converter runs freely from
       reset, and the clock range, ground pins, reset sequence, reference
       range and the model's use are not documented.
     - moderate
     - Documents: ground pins, reset, clock range, reference range,
       decoupling from a run on the present design and the model's use
       with parameter files for three corners (datasheet sections 2, 3 and
       11). Open: the abstract of the macro and conversion on demand.
     - datasheet; the open part is pending

6. Review of the plan for the chopped integrator
------------------------------------------------

The plan for a chopped integrator was reviewed with the specification and
the landed design, by offsets in both chop states over 30 mismatch samples, a
charge-balance model of the 12-bit arithmetic and .noise of the integrator at
tt. The plan was fixed as below and has not been built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - An output chopper on the pair's drains leaves the mirror's offset, so
       the chopped residual keeps 0.74 of the unchopped spread.
     - serious
     - Each pair drain on its own PMOS, the chopper swapping which is the
       diode.
     - not built
   * - P2
     - Chopping inside INT breaks the calibration's algebra, with a 12-bit
       INL of 4.5 to 37 LSB for offsets of 1 to 7.5 mV.
     - serious
     - Global chop between conversions, one w for each state.
     - not built
   * - P3
     - A wider pair alone gives 38 uV a crossing of op-amp noise, because
       its 1/f noise and the bias noise mirrored into MO and MT remain.
     - moderate
     - The bias of MO and MT filtered, the pair given area, the op-amp term
       budgeted as its spectrum through the pole.
     - not built
   * - P4
     - The comparator testbench would read a preamplifier that has not
       settled behind a 2 MHz pole (-8.8 mV at the measured edge).
     - moderate
     - Each level held for 8 time constants, the threshold ramp read both
       ways, and a preamplifier row.
     - not built
   * - P5
     - Two calibrations before the first code take about 11.0 us at
       ss_cold against 10 us.
     - moderate
     - The first code after one state's calibration, the other state
       calibrated before its first conversion.
     - not built

7. Review of the plan for half-LSB counts in 12-bit mode
--------------------------------------------------------

The fix of M4 was reviewed as a plan before it was built, by one reviewer
who had no part in it and got the specification and the plan. The plan
doubles the 12-bit array to 128 units and every 12-bit phase length, so that
the counts are in half-LSB units while the swing stays the same. The
reviewer worked the cases through the charge balance by hand, through a
numpy script of the logic's phase order and through the real-number model
with a scratch copy of the logic widened and rescaled. Other options were
weighed: half-clock crossings from a second comparator, a FINE phase from a
reduced reference, a 12-bit FINE path by resistance, an analog offset trim,
the arithmetic alone, the phase order chosen by the sign of w, and three
counts for two LSB. The verdict was the plan with the fixes below, and it
was built so (design notes 1.8).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The plan put the missing codes on the positive half for w > 0. Both
       ends of a conversion are downward vrefp crossings, so the gap between
       reachable results is the last phase's step, (1 - w/FS) s for s LSB a
       count, and codes go missing only for w < 0 and below x = w. The
       model read 0 missing codes at +30 mV and 132 at -30 mV, matching
       (2047 - 154) 0.075 / 1.075.
     - moderate
     - The cause corrected in the design notes. A count factor of at least
       1.075 is needed, and the plan's 2 holds.
     - design notes 1.8
   * - H2
     - With the widths unchanged the doubled lengths wrap: the calibration's
       8192 clocks read 0, UP times out after 1032 clocks and DOWN after
       1160, so +600 LSB read -1 with ovr.
     - moderate
     - A count of 14 bits and phase lengths of 15, the clamp and ovr
       against a separate 2048, and the product rescaled. w stays in 1/64
       LSB in both modes, so the offset pin keeps its scale.
     - make logic-test (12-bit phase logs at both full scales), the logic
       testbench around the model, the logic_flow rows
   * - H3
     - Unequal reference steps with whole-clock crossings still let the
       code fall by one as the input rises (331 falls of 0.06 to 0.08 LSB at
       -30 mV, 4 of 0.39 LSB at +30 mV on a 1/16 LSB grid).
     - minor
     - No cheap fix in this scheme. The falls are counted and the
       datasheet claims no monotonic transfer.
     - scratch 1/16 LSB sweeps (design notes 14.16). The model testbench
       does not count falls, and the datasheet claims no monotonic transfer.
   * - H4
     - The bypass leakage acts as a voltage coefficient of the 12-bit path;
       with the current halved it doubles to about 732 ppm/V at ff_hot and
       adds about 1 LSB of INL.
     - minor
     - The 12-bit INL rerun at ff_hot with the new array's coefficient, and
       the 20 pA leakage held as a hard INL budget.
     - scratch model sweeps at ff_hot with 671 ppm/V (design notes 14.16),
       inl_12bit at ff_hot in CI
   * - H5
     - Testbench and model constants are tied to 2048: the model
       testbench's conversion bound, the model's noise window, the logic
       testbench's lag model and the 12-bit record's end.
     - minor
     - Each derived from the full scale.
     - make logic-test, the logic testbench around the model, the model
       testbench's sweeps

8. Open after review
--------------------

The swing of C4 stays open, listed with the crossing runs. The array delay
of R2 and the swing of R4 are parameters of the model and enter its 12-bit
INL at every corner. The noise estimate of R11 gives an ENOB below the
stretch row's 10.5 (design notes 14.6).
