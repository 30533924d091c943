..
   ===========================================================================
   design_notes.rst    design failures met on the way, cause and fix
   ===========================================================================

Tislope design notes
====================

Each note gives a failure seen in simulation or in the logic testbench, its
cause and the fix. Figures name the run that gave them.

1. Logic
--------

1.1 ZERO time-out too short in 12-bit mode
   After AZ, vint sits at the op-amp offset and the comparator threshold at
   its own offset, up to 50 mV apart. At 140 uV a clock ZERO needs 420 to 580
   clocks, so the plan's limit of 128 clocks left the start level off the
   threshold, and the behavioural testbench read calibration errors of up to
   170 LSB. ZERO now has the PRESET time-out, 640 and 24 clocks.

1.2 Over-range flagged at full scale
   The two crossings can put an in-range full-scale input one count beyond
   full scale (D = -2049 at -Vr with V = -30 mV), and quantisation of both
   crossings with the rin charge can add more (-33.6 in 6-bit mode in the
   review's case C3). ovr is now set only on an UP or DOWN time-out or at
   |D| of at least FS + FS/16 (34 in 6-bit, 2176 in 12-bit mode), and the
   code still saturates to -FS to FS-1.

1.3 Output bits above 31 misread through d_cosim
   ngspice 45's Verilator shim tests output bits with an int mask, so bit 31
   and above of a 38-bit vector came back wrong (offset[11] read s_cal). The
   wrapper now has two 19-bit output vectors, and ``make cosim`` checks the
   port list that vlnggen generates.

1.4 Calibration quantisation
   The ZERO and DOWN crossings each quantise to one clock, so after the 2 FS
   calibration w lies within about 0.5 (1 + |u|) LSB of the applied offset,
   and vin = vag reads -1, 0 or +1 in the behavioural testbench (3 of 13
   6-bit offsets). The testbench holds w to its own counts within a quarter
   LSB and to the applied offset within the two-crossing bound.

1.5 Calibration of 4 FS clocks in 6-bit mode
   The crossings that end the calibration quantise its count to about one
   clock, so with 2 FS clocks w could be half an LSB off in 6-bit mode,
   more than the op-amp offset it removes (note 5.3). The 6-bit calibration
   now integrates for 4 FS clocks (128), and 12-bit mode keeps 2 FS. With M
   FS clocks the division is w = -FS (T_a - n_r)/(M FS + T_a + n_r), which
   follows from the charge balance u M FS + (1 + u) T_a - (1 - u) n_r = 0. A
   first form with (M - 1) n_r in the denominator holds only at M = 2 and
   left 0.46 LSB of error in the behavioural testbench. The stored w now lies
   within 0.15 LSB of the applied offset there, and reset release to the
   first code at 6-bit full scale takes 7.2 us in the behavioural testbench.

1.6 Offset pin rounding
   The offset pin rounded ties upwards, so w = -1.75 LSB read -3 half-LSBs
   instead of -4. Ties now round away from zero.

1.7 Clamped codes without ovr
   With ovr set only from FS + FS/16 or on a time-out (note 1.2), inputs
   one and two LSB beyond either end read the clamped end code with ovr
   low, so a user who reads ovr was not told that the code was clamped.
   ovr is now also set whenever the unrounded result (result_fine, 1/64
   LSB) lies more than half an LSB beyond the range, above FS + 1/2 or below
   -FS - 1/2. +FS itself still reads FS - 1 with ovr low. In 12-bit mode an
   input at exactly -FS can read up to about 0.6 LSB beyond it with whole
   clock crossings at an op-amp offset of -30 mV (behavioural testbench,
   -2048.56), so there ovr follows the reading, and the behavioural
   testbench judges a level within its reading error of the edge by its own
   reading. The logic testbench around the model now converts 32.75 and
   2051 LSB of both signs (ovr high) beside both full scales (ovr low), and
   the convert testbench converts +/-32 and +/-33 LSB on transistors. At tt
   they read 31.984, -32.016, 33.000 and -33.016 with ovr low, low, high
   and high (signoff sim at commit 6fbe55c).

1.8 Missing 12-bit codes at negative op-amp offsets
   With one count an LSB, the model at tt skipped 37 codes at an op-amp
   offset of -7.5 mV and 132 at -30 mV, and none at +7.5 or +30 mV. Every
   conversion starts on the ZERO crossing and ends on the DOWN crossing,
   and both are downward ramps with vrefp. The charge balance gives
   D = x + r_s - r_e, where r_s and r_e are the overshoots of those two
   crossings in LSB and 0 <= r_e < (1 - w/FS) s, with s the LSB of one
   count. The gap between neighbouring results is therefore set by the
   vrefp step of the last crossing, whatever count carries the input. A
   code can be skipped only where that step exceeds one LSB, which with
   s = 1 means w < 0, and only below x = w, where T_a stays constant and
   n_r alone follows the input. The counts match
   (2047 + w) (-w/FS) / (1 - w/FS): 37.0 at -7.5 mV and 132.1 at
   -30 mV.

   In 12-bit mode the array is now 128 units in series (5.73 MOhm at tt)
   and every phase runs twice as long: INT 4096 clocks (8192 in the
   calibration), 64 clocks past a crossing, AZ 256, PRESET and ZERO
   time-outs 1280, UP and DOWN time-outs 5128 and 5256. vint still moves
   0.285 V over full scale, so the op-amp's swing and the comparator's
   range are unchanged. One count is then half an LSB, the last step is at
   most (1 + 0.075)/2 = 0.54 LSB at an op-amp offset of 30 mV, and no code
   can be skipped. The bypass now shorts units 2 to 128. The 6-bit path
   (unit 1 and the bypass) and the FINE path (units 1 to 16) are unchanged.

   The logic counts in clocks and reports in LSB. The counter is 14 bits
   and the phase lengths 15 bits, because at the old widths the 8192-clock
   calibration wrapped to zero and UP and DOWN timed out after 1032 and
   1160 clocks. The code is clamped, and ovr judged, against 2048 LSB
   held apart from the INT length. w stays in 1/64 LSB in both modes. In
   12-bit mode the summed product weights a count as 2^22 and w as 2^17 at
   INT and 2^5 a count, and the code and result_fine are taken from it at
   2^23 and 2^17. result_fine, the clamp, the ovr rule and the offset pin
   keep their LSB scales. Three counts for two LSB (96 units) would also
   reach every code in less time, but the divider and the summed steps
   would need a scale of 2/3 where the factor of 2 needs only shifts.

   The 6-bit behaviour is unchanged. The 561 lines of ``make logic-test``
   that carry no 12-bit result are identical before and after the change,
   as are the 130 such lines of the logic testbench around the model with
   the block parameters of commit 331a367. A scratch comparison of the old
   and new logic in Verilator, 20 million clocks of 6-bit mode with a
   random comparator and random resets, found no difference on any output
   at any clock in 216,980 results. That comparison is not part of the
   tests.

2. Transmission gate
--------------------

2.1 Switch width set by the Ron spread at ss_cold
   At ss, -40 C, 1.62 V the NMOS is off and the PMOS weak between about 0.80
   and 0.86 V. A switch of 1 kOhm at 0.9 V needs only 26 um of PMOS but
   spreads by more than 300 Ohm over 0.5 to 1.3 V, so both devices were
   widened until the spread fits (42 um lvt NMOS, 96 um lvt PMOS).

2.2 First sizes too large
   Sizes taken from a sweep of single-finger 1 um devices came out about 25%
   too large once fingered, and were cut after simulating the cell itself.

The Ron of the final cell, from a scratch deck with 1 mV across the switch
and en at the supply, is given below.

============  ========  ========  ========  ==================  ==========
Corner        0.5 V     0.9 V     1.3 V     peak                spread
============  ========  ========  ========  ==================  ==========
tt            28.9 Ohm  51.4 Ohm  68.9 Ohm  84.1 Ohm at 1.12 V  55 Ohm
ss_cold       33.9 Ohm  245.7 Ohm 70.4 Ohm  272.0 Ohm at 0.86 V 238 Ohm
ff_hot        28.4 Ohm  35.1 Ohm  59.7 Ohm  59.7 Ohm at 1.3 V   31 Ohm
============  ========  ========  ========  ==================  ==========

The half-size dummies turn the charge injected into 10 pF from -41 fC to
+99 fC over 0.5 to 1.3 V (tt, no dummies) into a nearly constant -10 to
-12 fC (tt, with dummies).

2.3 Break-before-make inside the switch
   To remove the whole-clock break of note 5.1, each gate now closes about
   1 ns after en rises and opens at once. en and a copy delayed by two
   long-channel inverters drive a NAND onto the PMOS switch and the NMOS
   dummies, and an inverter after it onto the NMOS switch and the PMOS
   dummies. The first chain (L 1.5 um) gave 2.5 ns at tt and 3.6 ns at
   ss_cold and was cut to L 0.6 um. With a 4 um NAND pull-up the gap between
   the gates' 50% points fell to about 0.3 ns at ff_hot, so the pull-ups were
   raised to 8 um. The gap from a scratch deck with two gates on 300 fF is
   given below.

============  =========  ==========  =======  ============  ============
Corner        turn-on    turn-off    gap      Ron at 0.9 V  Ron spread
============  =========  ==========  =======  ============  ============
tt            1.14 ns    0.31 ns     0.82 ns  50 Ohm        55 Ohm
ss_cold       1.71 ns    0.45 ns     1.26 ns  248 Ohm       232 Ohm
ff_hot        0.91 ns    0.28 ns     0.63 ns  35 Ohm        31 Ohm
============  =========  ==========  =======  ============  ============

3. Op-amp, bias and array
-------------------------

3.1 First op-amp cut at 64 dB
   The lvt PMOS mirror and output device at L 0.5 um had a high output
   conductance. Both are now L 1.5 um at equal current density, which gives
   76.8 dB at tt (integrator_ac, signoff sim at tt).

3.2 Tail source in triode
   With bias devices of W/L 1.3 the tail's saturation voltage was 0.23 V
   against 0.21 V across it, and the common-mode rejection fell to 58 dB.
   The bias units are now W/L 4 and the input pair is wider.

3.3 Bypass switch of the array
   The bypass NMOS does not conduct at ss_cold, and at 125 C its leakage is
   junction current (25 pA a terminal at W 2 um), not channel current. The
   bypass is now an 8/0.35 um lvt PMOS with a 1/0.15 um lvt NMOS whose
   junction leakage partly offsets the PMOS's (2.4 pA and 1.5 pA at ff_hot
   with 0.4 V across, from a scratch deck, not a configured testbench).

3.4 Gain of the auto-zero loop is not the op-amp's gain
   In the auto-zero loop both inputs follow vag, so the pin ratio picks up
   the common-mode response (68 to 117 dB). integrator_ac prints gain_db for
   the two integrating loops only and pm_deg for all four.

4. Comparator
-------------

4.1 First comparator too noisy
   A 16 um input pair with 10 um x 10 um MIM capacitors met the delay but
   its input-pair noise came to about 89 uV rms a decision by hand estimate.
   The pair is now 40 um and the capacitors 16 um x 16 um (47 uV at tt,
   57 uV at ff_hot, input pair only, not yet from .noise).

4.2 Kickback that grows with vint
   The 40 um dynamic input pair drew channel charge that rose by about
   52 fF/V with vint, so its kick on vint differed between the UP and DOWN
   phases and skewed the two reference rates (note 5.2). The pair is now
   20 um, each input carries a clocked NMOS dummy (4/1 um, gate on the input,
   source and drain on the eval node) that returns the pair's charge, and
   the precharge devices are 4 um so the internal nodes recover sooner. A
   first try with short dummies (L 0.15 um) over-cancelled at low vint,
   where their overlap charge dominates. In the integrator after auto-zero
   the disturbance of vint fell from 2.8 to 0.4 LSB at tt and from 2.3 to
   0.3 LSB at ss_cold (scratch runs of integrator, array, bias and
   comparator). The comparator testbench gives 1.24 to 1.29 ns at tt,
   1.78 to 1.88 ns at ss_cold and 0.94 to 0.99 ns at ff_hot, and 243 uW at
   tt. The input-pair noise estimate rose to 61 uV at tt and 81 uV at
   ff_hot against the 60 uV budget. These are transient estimates, not
   .noise figures.

4.3 Parameters are not visible in .control
   ngspice's control language cannot read .param values, so the testbench
   takes its half-supply levels from the supply nodes at time zero.

5. Whole converter
------------------

5.1 Gain error from the charge on rin
   The node rin between the four input switches and the array carries
   several hundred fF of switch junctions and dummies. In a whole-clock
   break it floats and drains through the 44.8 kOhm unit into C_int, so INT
   lasts effectively FS + k clocks (k of 0.5 to 0.8). The convert testbench
   at tt read -31 and +31 for the ideal -30 and +30. The whole-clock break
   was replaced by the switch's own break-before-make (note 2.3), and every
   phase now starts on the edge that ends the one before. The convert
   testbench then read the ideal codes at tt and ff_hot (signoff sim, one
   corner each).

5.2 Comparator kickback on vint at ss_cold
   The convert testbench at ss_cold read -32, -14, -1, 3, 31 for the ideal
   -30, -13, -1, 2, 30. With ideal buffers in front of both comparator inputs
   (a diagnostic copy, never part of the design) it read -30, -13, -1, 2, 31,
   and with vag alone buffered it stayed wrong. The kick on vint couples
   through C_int onto vneg and drives an error current through the array in
   every clock in which the comparator runs.

5.3 Calibration quantisation at vag
   Both ends of a conversion are crossings at any point inside a clock, so
   the calibration's count and every later count carry up to one count of
   quantisation. The stored w can then be half an LSB off in 6-bit mode, and
   the code at vag can read +1 with an analog remainder near zero (calibrate
   testbench at ss_cold with ten samples, a sample at 1.006 LSB, from a
   scratch run of signoff sim). residual_lsb is the code plus the analog
   remainder, so it also holds the rounding of the corrected result, up to
   half an LSB. raw_offset_lsb is the uncorrected count of the same
   conversion with the same remainder, that is, what the converter reads at
   vag without its calibration. In the CI run of
   the first whole-converter release the offset before calibration spread
   over -0.40 to 0.49 LSB and the residual after it over -0.85 to 1.006 LSB
   (ten samples at each of tt, ss_cold and ff_hot), so in 6-bit mode the
   quantisation of w outweighs the op-amp offset that it removes. Note 1.5
   gives the fix.

6. Crossings
------------

Each testbench except the calibration was run once outside CI at two
crossings of the specification's ranges (signoff sim on a scratch
configuration with these two corners). The runs used the switches and
comparator of notes 2.3 and 4.2 but still the 2 FS calibration of 6-bit
mode, so the 4 FS calibration of note 1.5 adds 64 clocks (1.28 us) to the
start-up times below. Every row held, as the table below shows. The op-amp's
lowest gain across the vint range at ff, 125 C, 1.62 V came to 55.1 dB
against the 60 dB budget, which stays open, and its unity-gain frequency at
ss, -40 C, passives low came to 20.9 MHz, just above the 10 to 20 MHz
budget.

=========================  ======================  ======================
Figure                     ss, -40 C, 1.62 V,      ff, 125 C, 1.62 V,
                           passives low            passives high
=========================  ======================  ======================
codes for -30 -13 -1 2 30  -30 -12 -1 2 30         -29 -13 -1 2 30
first code after ramp      6.68 us                 6.86 us
op-amp DC gain             76.4 dB                 71.9 dB
gain over the vint range   67.5 dB                 55.1 dB
phase margin, worst        83.6 deg                85.2 deg
comparator delay, worst    1.68 ns                 1.19 ns
bias settling after ramp   0 us                    0 us
analog power               0.255 mW                0.262 mW
=========================  ======================  ======================

7. Auto-zero switch
-------------------

7.1 Junction leakage of the old S_az
   S_az was a full transmission gate with 63 um of lvt NMOS and 144 um of
   lvt PMOS junction on vneg. With S_az open the current out of vneg was
   0.03 pA at 27 C but 328 pA at 125 C, about 5 LSB of 12-bit offset drift
   through the 2.87 MOhm array. S_az is now a switch of its own,
   tislope_azswitch, a 3.5/0.15 um lvt NMOS and an 80/0.5 um lvt PMOS (8
   fingers) driven by the gate's break-before-make chain. Its n+ junction
   leakage out of vneg and its p+ leakage into it cancel to a few pA.

7.2 PMOS channel leakage at 1.62 V
   With L 0.35 um at ss, 1.62 V, 125 C and vint at 1.3 V the PMOS gate is
   only 0.32 V beyond its source, and the channel leaked about 40 pA. L
   0.5 um gives 2.4 times less leakage for the same on-resistance.

7.3 Settling within AZ
   A 40 um PMOS settled C_int to 0.1 mV in 343 ns at ss_cold, longer than
   the 320 ns of the 6-bit AZ phase. 80 um gives 196 ns.

7.4 Dummies against the junction balance
   With half-size dummies the extracted switch leaked -178 pA. Magic gives a
   device whose source and drain are on one net the whole diffusion area of
   that net on top of each finger's share, which overstated the p+ junction
   on vneg by about 1.7 times. The switch has no dummies, and the NMOS was
   re-centred at 3.5 um. The charge injected when S_az opens is therefore
   not cancelled. It is -39 fC at tt, -14 fC at ss_cold and -79 fC at
   ff_hot (2 to 4 mV on vint), the same at every AZ, and ZERO starts after
   it.

The figures of the az_leakage testbench on the extracted core, at 125 C at
each corner's process and supply (signoff sim at commit 559f919), are
given below. The node figure adds the 12-bit array's bypass switches.

=========================  ================  ================  ================
Figure                     tt                ss_cold           ff_hot
=========================  ================  ================  ================
S_az, vint 0.5 to 1.3 V    0.15 to 0.77 pA   -8.8 to 2.2 pA    -0.71 to -0.65 pA
vneg node, with the array  2.5 to 3.1 pA     -6.3 to 4.7 pA    1.5 pA
AZ settling to 0.1 mV      69 ns             196 ns            53 ns
=========================  ================  ================  ================

7.5 Leakage testbench behind the array
   The az_leakage testbench had no row, so signoff never ran it, and it
   still drove the array with five nodes after the FINE port was added, so
   ngspice refused it. It now drives the FINE port low and prints the worst
   leakage over vint 0.5, 0.9 and 1.3 V at 125 C once for S_az alone
   (az_leak_pa) and once for vneg with the open 12-bit bypasses
   (vneg_leak_pa), which the project holds within 20 pA at every corner. At
   tt they read 0.77 and 10.4 pA (signoff sim at commit 6fbe55c).

7.6 Leakage on vneg with the bypasses of note 8.8
   With the bypasses of note 8.8 the p+ drains and dummies on vneg leak
   into it from vdda at 125 C, and an n+ junction (an lvt NMOS 1.85/0.15 um
   with drain and source on vneg, gate and body on vssa) balanced them.
   vneg_leak_pa read -1.2, -9.0 and -3.1 pA at tt, ss_cold and ff_hot,
   against 10.4, 12.3 and 8.6 pA with the present array (az_leakage, signoff
   sim on the copy of note 8.8).

7.7 Leakage at ff, 125 C, 1.62 V
   Two leakages appear only at the crossing of fast process, 125 C and
   1.62 V, and neither is covered by a row:

   - S_az leaks -716 pA at vint 1.3 V (az_leakage on a scratch configuration
     with that corner, either array). The PMOS of S_az is lvt
     and L 0.5 um, and at 1.62 V its gate is only 0.32 V beyond its source
     (note 7.2).
   - In 12-bit mode the open coarse bypass conducts through its channel when
     tap and vneg differ. With a at 1.3 V and b at 0.9 V it carries 4.5 nA
     for the 40 um PMOS of note 8.8 and 1.0 nA for the present 8 um PMOS,
     against 11 pA at tt, 8 pA at ff_hot and 51 pA at ss, 1.62 V (present
     array 21 pA), all at
     125 C (scratch DC deck of the array). The az_leakage testbench holds
     tap on vneg and does not see it. Against 139 nA through the 12-bit
     string at full scale (70 nA with the 128-unit array of note 1.8) this
     is a gross 12-bit error at that crossing with either array. L 0.5 um cuts it ten times but doubles the UP/DOWN
     asymmetry at ss, -40 C. A T-switch with its middle node held at vag in
     12-bit mode would remove it, and needs a vag port on the array.

8. Fine final crossing
----------------------

Each 6-bit conversion ends ZERO and DOWN with a FINE phase, which ramps vint
back up with S_refn through units 1 to 16 of the array at 1/16 of the
coarse rate until the comparator reads high. FINE after DOWN adds f/16 to
T_a, and FINE after ZERO only fixes the start level, so both ends of a
conversion are resolved to 1/16 clock and the code is rounded. 12-bit mode
skips FINE.

8.1 FINE time-out of 32 clocks too short
   At tt FINE after DOWN timed out on -12.625 and +2.375 (ovr set). When the
   ramp slows to 1/16 the op-amp's virtual-ground error (slope over 2 pi
   GBW, 0.54 of a coarse step at tt and 0.66 at ss_cold) collapses and drops
   vint by about 0.7 step, so FINE needs up to about 43 clocks. The time-out
   is now 48 clocks, and the logic testbench's lag model gives at most 41.

8.2 Fine step 1.6% too heavy
   The coarse path also carries the op-amp's apparent series resistance
   1/(C_int GBW), about 540 Ohm at tt, and the input switch, both sixteen
   times over against the fine path. A res_high_po trim (L 11.6 um) in
   series with the fine bypass brings the weight to within 0.2% of 1/16
   (fine_weight testbench, signoff sim at commit 0d9bef8: 0.9981 at tt,
   1.0016 at ss_cold, 0.9988 at ff_hot, against 1.016 to 1.017 untrimmed).

8.3 Bypass swap at the clock edge
   During each switch's break-before-make the old phase's current flowed
   through the new path, a constant error of about -0.2 clock a conversion.
   The swap is now delayed by two long-channel inverters to about the input
   switch's turn-on, which left about -0.11 clock at tt. Calibration cannot
   remove a fixed error per conversion, and it shows as readings 0.03 to
   0.08 LSB low at tt.

8.4 Start-up past 10 us at ss_cold
   With FINE and the 4 FS calibration, start-up read 10.16 us at ss_cold.
   With fine crossings the quantisation of a 2 FS calibration is about 0.03
   LSB, so 6-bit mode calibrates for 2 FS clocks again, and WAIT was cut to
   32 clocks because the bias settles within the supply ramp at every corner
   (bias_start). Start-up then read 8.54 us at ss_cold.

8.5 Margins at ss_cold
   At ss_cold the readings carry about +0.014 |x| LSB of gain-like error of
   both signs, so -12.625 read -12.500 and +30 read 30.453 on the schematic
   core (signoff run at commit 266fb46). The codes are right, but the margin
   of the -12.625 level is about one step of the full-precision result. The
   cause is not found. The op-amp's virtual-ground error differing between
   sourcing and sinking at 1.62 V and -40 C is suspected, not shown.

8.6 Coarse bypass that conducts differently in each direction
   At ss, -40 C, 1.62 V the old coarse bypass (8 um lvt PMOS with a 1 um lvt
   NMOS) read 3414 Ohm with the UP current and 2891 Ohm with the DOWN
   current, and 3491 and 2817 Ohm with passives low (scratch DC deck of the
   schematic array, 0.9 V on b, 0.5 or 1.3 V on a). The PMOS has about 0.15
   V of overdrive there, so the sign of its 30 mV drop moves its Vgs. The
   op-amp's virtual-ground error (vneg 4.5 mV below vag in UP and above it
   in DOWN) moves the source of the PMOS the same way and roughly doubles
   the effect. The asymmetry falls with the square of the on-resistance, so
   the bypass tried in note 8.8 was a 40 um lvt PMOS of 16 fingers of 2.5 um, with
   no NMOS, and the fine bypass one finger of the same device. It read 637
   and 609 Ohm at ss, -40 C, 1.62 V, passives low, and 260 Ohm both ways at
   tt (same deck).

8.7 Rates of the 6-bit path measured at one clock phase
   The fine_weight testbench read vint 5 ns after a rising clock edge. The
   comparator's kick seen at that phase grows with vint, and the windows
   started two clocks after a swap, inside the op-amp's settling tail
   (about 8 clocks at ff, 125 C, 1.62 V). A window crossing vag so read
   the DOWN/UP ratio 0.2 % low at tt, while the charge on C_int (vint -
   vneg) gave 0.9995 (scratch copy of the testbench at tt). The testbench
   now averages vint over a whole clock at each end of 13-clock windows
   that start 8 clocks after the swap and cross vag, and prints
   down_up_ratio beside fine_weight.

8.8 A wide bypass with switch replicas, tried and not kept
   A new 6-bit path was built and run on a copy of the project (commit
   7573254 with the array below, 2026-12-25) and is not in the design. Its
   coarse bypass was a 40 um lvt PMOS of 16 fingers and its fine bypass one
   finger of the same device, so the fine switch was exactly 1/16 of the
   coarse one, with RT at L 9.6 um (was 11.6 um), full-size dummies on vneg
   driven in antiphase, an off n+ junction on vneg to balance the p+
   leakage at 125 C, and each swap taken from a replica of the
   break-before-make chain of the switch that closes on the same edge (S_refn
   when fine rises, S_in or S_cal when it falls) through a latch. The
   findings of that work follow, and the design keeps the old array
   because, with the new one, ff_hot read -13.375 as -14 (-13.500), which
   the function rows do not allow.

   The bypasses swapped a fixed two-inverter delay after fine changed, so
   the fine path closed 1.38 ns before S_refn turned on at ss_cold and 0.21
   ns before at ff, 125 C, 1.62 V (scratch deck of the extracted core and
   the array, state change at a clock edge, rin half-way as the switch's
   turn-on). Each swap was taken from a replica of the break-before-make
   chain of the switch that closes on the same edge (S_refn when fine rises,
   S_in or S_cal when it falls), with the gate devices of the drawn switch
   and 66 fF and 22 fF of wiring on its gate and delay nodes. A latch kept
   the old path closed until the replica of the new switch has closed, and
   each swap was make-before-break by one gate. The lag of each swap behind
   the switch that closes on the same edge (bypass gate at half the supply
   against rin half-way, same scratch deck) is given below in ns.

   ==========================  ===============  ===============
   Corner                      DOWN to FINE     FINE to INT
   ==========================  ===============  ===============
   tt                          0.21             0.49
   ss_cold                     0.14             0.42
   ff_hot                      0.21             0.44
   ss, -40 C, 1.62 V, low      0.15             0.42
   ff, 125 C, 1.62 V, high     0.29             0.48
   ==========================  ===============  ===============

   A 40 um PMOS that turns on draws its channel charge mostly from vneg, the
   low-impedance side. With dummies of half the switch's width the swap
   moved 13.6 fC (0.081 clock) at tt with rin held at vrefn through the
   swap, so the dummies on vneg were made of the switch's own size and driven
   in antiphase. The swap then moved 0.4 fC (0.002 clock) at tt, -0.2 fC
   (-0.001 clock) at ff_hot and -1.1 fC (-0.005 clock) at ss, -40 C,
   1.62 V, passives low, against 5.0 fC (0.031 clock) and 11.0 fC (0.055
   clock) at tt and ff_hot with the old array (scratch deck, line fits of
   vint - vneg before and after the swap at S_in's turn-on).

   The fine_weight testbench (signoff sim on the copy named above) gave the figures below.
   The old array was run through the same testbench from a copy of the
   configuration that points at its netlist. The last two columns are the
   crossings ss, -40 C, 1.62 V, passives low (ss low) and ff, 125 C, 1.62
   V, passives high (ff 1.62 V), with vddd equal to vdd.

   ===================  ========  ========  ========  ========  ========
   Figure               tt        ss_cold   ff_hot    ss low    ff 1.62 V
   ===================  ========  ========  ========  ========  ========
   down_up_ratio, old   0.9997    1.0140    0.9994    1.0217    0.9997
   down_up_ratio, new   0.9998    1.0010    0.9995    1.0014    0.9997
   fine_weight, old     1.0016    1.0138    0.9987    1.0219    0.9999
   fine_weight, new     0.9995    1.0001    0.9993    1.0005    0.9999
   ===================  ========  ========  ========  ========  ========

   The convert testbench with the seventeen levels of main at 7573254 read
   every ideal code at both ss, -40 C, 1.62 V crossings and at ff, 125 C,
   1.62 V (signoff sim on a scratch configuration with those corners), and
   at tt. ss_cold is the second crossing itself. At ff_hot -13.375 read
   -13.500 and so code -14, with -1 at
   -1.141 and +2 at 1.859, the pattern of the constant error of note 8.9.
   The old array with the same levels read every ideal code at ff_hot,
   with -1.000, 2.000, -13.297 and a reading error of 0.078 LSB (signoff
   sim from a copy of the configuration that points at the old array's
   netlist), so the new array fails function_corners and reading_error at
   ff_hot where the old one met them.
   The old array read +30 as 31 (30.547), -30 as -29 (-29.453) and -12.625
   as -12 (-12.500) at ss, -40 C, 1.62 V, passives low, with a reading
   error of 0.672 LSB over the seventeen levels against 0.078 LSB with the
   new array. The full-precision readings are given below in LSB.

   ===========  ==========  ==========  ==========  ==========  ==========  ==========
   Level        old ss low  ss low      ss_cold     ff 1.62 V   tt          ff_hot
   ===========  ==========  ==========  ==========  ==========  ==========  ==========
   -30          -29.453     -29.922     -30.016     -30.000     -29.953     -30.047
   -13          -12.875     -12.938     -13.031     -13.047     -12.969     -13.063
   -1           -1.047      -1.016      -1.047      -1.063      -1.109      -1.141
   +2           2.016       1.984       1.953       1.938       2.016       1.859
   +30          30.547      30.016      29.984      30.000      29.984      29.953
   -13.375      -13.250     -13.313     -13.406     -13.422     -13.422     -13.500
   -12.625      -12.500     -12.563     -12.656     -12.672     -12.719     -12.625
   +1.625       1.578       1.609       1.578       1.563       1.625       1.547
   +2.375       2.328       2.359       2.328       2.313       2.266       2.297
   -30.375      -29.828     -30.297     -30.391     -30.375     -30.391     -30.484
   -29.625      -29.141     -29.547     -29.641     -29.625     -29.641     -29.672
   +29.625      30.172      29.641      29.609      29.625      29.609      29.578
   +30.375      30.984      30.391      30.359      30.375      30.359      30.391
   +32          32.609      32.078      31.984      32.000      31.984      31.891
   -32          -31.391     -31.922     -32.016     -32.000     -32.016     -32.047
   +33          33.672      33.078      33.000      33.016      33.063      32.953
   -33          -32.391     -32.922     -33.016     -33.000     -32.953     -33.047
   ===========  ==========  ==========  ==========  ==========  ==========  ==========

8.9 Constant error a conversion
   Aligning the swap edges with the switches' turn-on (note 8.8) does not by itself
   remove the constant error e of a conversion. A scratch deck that runs
   FINE, INT (vin 0.7 V), UP, DOWN and FINE for 15 clocks each gives the
   effective time of each transition, where the fitted lines of vint - vneg
   meet. e is the sum over the transitions of effective time times change
   of slope. It vanishes for every input only when FINE to INT has the
   effective time of INT to UP, and DOWN to FINE then needs 16/17 (2 t_UD -
   15/16 t_IU). The effective times with the array of note 8.8, in ns after the
   edge, are given below.

   ==========================  =========  ========  ========  ==========  ==========
   Corner                      FINE-INT   INT-UP    UP-DOWN   DOWN-FINE   e, clock
   ==========================  =========  ========  ========  ==========  ==========
   tt                          1.97       3.97      4.21      3.07        -0.116
   ss_cold                     3.32       6.09      6.11      5.14        -0.113
   ff_hot                      1.67       3.18      3.45      2.07        -0.119
   ss, -40 C, 1.62 V, low      4.30       5.87      5.73      4.89        -0.072
   ff, 125 C, 1.62 V, high     1.66       4.66      4.84      3.00        -0.172
   ==========================  =========  ========  ========  ==========  ==========

   With the present array the same deck gave e of -0.098 clock at tt, -0.072 at
   ff_hot and -0.109 at ss, -40 C, 1.62 V, passives low. FINE to INT must
   move about 1.5 ns later at every corner. The DOWN-to-FINE effective time
   moves earlier when that swap is delayed (2.07 to 1.88 ns at ff_hot with
   the replica's sensing inverters at L 1.0 um), so that swap must move
   earlier than the switch's turn-on, not later. A scratch variant with the
   coarse replica sensed through an L 2.0 um inverter and the fine replica
   sensed at its gate_p moved FINE to INT to 2.73 and 3.04 ns and DOWN to
   FINE to 2.27 and 3.16 ns at ff_hot and tt, which leaves e at -0.085 and
   -0.087 clock. The charge of each swap enters the effective times as
   well, so the old array's DOWN-to-FINE time (3.90 ns at ff_hot) owed part
   of its value to the uncancelled charge of its coarse switch turning off.
   None of these variants was run on the whole converter.

8.10 Function at ss, -40 C, 1.62 V, passives low, on the present array
   The whole converter was run in 6-bit mode at ss, -40 C, vdda = vddd =
   1.62 V, with res_high_po and the MIM capacitors at their low corner, in
   a scratch deck outside CI on the circuit of commit 302405e. The deck
   holds the extracted integrator core with the array, comparator and bias
   on their schematics, and tislope_ctrl in d_cosim with every control, the
   clock and cmp through sky130_fd_sc_hd__buf_2 on vddd. vag, vrefp and
   vrefn come through 100 Ohm with 1 nF to vssa at each pin and vin through
   100 Ohm with 100 pF. The supplies ramp in 1 us, rst_n is released at the
   end of the ramp, and the largest step is 100 ps. The power-up
   calibration read vag as 0.000 LSB, so the calibration itself works. The
   codes after it are given below.

   ============================  =======  ====  =====  =================
   Level (LSB)                   Reading  Code  Ideal  ovr
   ============================  =======  ====  =====  =================
   +32 (vrefp, first code)       32.69    31    31     set, expected low
   -30                           -29.44   -29   -30    low
   +30                           30.63    31    30     low
   -32                           -31.38   -31   -32    low
   ============================  =======  ====  =====  =================

   The readings bow away from zero by about 0.02 LSB for every LSB of
   input. This is the direction-dependent bypass of note 8.6 at its worst,
   with a DOWN/UP ratio of 1.0217 at this crossing (note 8.8, whose 6-bit
   path is that of the present array, note 1.8). No testbench of CI runs a
   crossing, so the failure is listed as pending until the bypass of note
   8.8 or another fix is built.

9. Drawn core
-------------

The integrator core is drawn by layout/tislope_integrator.tcl with the kit's
Magic device generators, as one row of devices with one metal-3 track a net,
and C_int (a 4 x 4 array of MIM units) and the Miller capacitor beside the
row. The input pair is placed A B B A between dummies. The core measures
about 830 um x 114 um (94,566 um2), and the extraction adds 2,929 fF of
wiring. Failures met on the way are listed below.

9.1 Generator widths are per finger
   The kit's generators take w per finger, so the first layout was nf times
   too wide and failed LU.2.

9.2 One-directional via enclosure
   Via pads broke the one-direction enclosure rules until the metal around
   them was stretched along y.

9.3 Single MIM unit with no top-plate stub
   The Miller capacitor has no top-plate stub of its own, so LVS split
   vzero. The script takes a stub from the plate contact.

9.4 Capacitor bars crossing via stacks
   The C_int and Miller capacitor bars crossed each other's via stacks,
   which shorted vzero to vint, and a plate sat too close to metal-3 tracks
   (capm.11). Drop positions and capacitor placement were changed.

9.5 Codes sensitive to the wiring on rin
   The first drawn layout read -32, -14, -1, 2, 28 at tt with whole-clock
   crossings. rin carries 266 fF of wiring, 36 to 39 fF of it to each of the
   vin, vag, vrefp and vrefn tracks. Later drawings, and the fine crossing,
   removed the error (section 12).

9.6 Extraction for the testbenches
   Magic extracts each finger as a transistor, so the extracted core had
   281 transistors against the schematic's 85, and a whole-converter run
   took 2.4 times as long as on the schematic. layout/tislope_integrator_extract.tcl
   now extracts a flat copy of the core, and scripts/merge_fingers.py writes
   the fingers of each device as one instance with m = n, with each net's
   junction area and perimeter kept. The merged netlist holds the same
   552 um2 of PMOS and 389 um2 of NMOS junction as signoff's own extraction
   and 2,927 fF of wiring against its 2,929 fF, and signoff matches it to
   the schematic (signoff run of signoff/tislope_integrator.toml, SIGNOFF
   PASS). Magic's own merge was tried first and rejected: it put up to 16
   times the junction on some nets (961 um2 of PMOS junction on rin against
   205 um2), and a hierarchical extraction gave each net only part of its
   junction (408 um2 of PMOS in all). With the merge a 2 us stretch of the
   calibrate testbench at tt took 77 s against 143 s, and 49 s with steps
   held to 100 ps (note 10.1).

9.7 Merged devices with the mismatch of one finger
   The kit scales its mismatch with the mult parameter and not with SPICE's
   m, so the merged core (note 9.6), written with m = n alone, drew the
   mismatch of one finger for each whole device. The merge now writes mult =
   n beside m = n. Its tests run one operating point of 40 copies of a
   four-finger NMOS (W 1 um a finger, L 0.5 um, Vgs 0.7 V) in each form in
   the kit's tt_mm corner: the merge's output carries the current of four
   separate fingers within 3% and their spread within 40%, and m alone
   spreads 1.4 to 2.9 times as much. In that run the schematic's form
   (nf = 4, W 4 um) drew about 21% less current than four separate fingers
   of the same total width, and the same spread; this difference between
   the kit's finger forms was not studied further.

10. Comparator threshold and simulator step
-------------------------------------------

10.1 Threshold that remembered earlier decisions
   In a 12-bit conversion at tt the comparator read high 6.7 mV below the
   level at which every downward crossing ended and then toggled, and ideal
   code +1997 read 1981. The circuit was not the cause. The trapezoidal rule
   multiplies a growing difference by (1 + h/2 tau)/(1 - h/2 tau) a step,
   which turns negative for steps h longer than 2 tau, and the latch's tau
   is about 20 to 30 ps by estimate. At tran 2n with reltol 1e-3 the
   accepted steps through regeneration were 80 to 160 ps, so the latch could
   fall either way depending on the step history. The comparator alone at
   tt read high in 90% of clocks at -2 mV with the testbenches' old setting,
   at +/-65 uV with steps held to 100 ps and at +/-5 uV (the ramp's step)
   with 50 ps. On the integrator in 12-bit mode with steps held to 50 ps
   the three crossings down, up and down sat at -8.077, -8.101 and -8.085
   mV, the same within 24 uV whatever came before. The -8.1 mV is a
   constant offset from the kick and cancels in the dual slope. The 12-bit
   record holds steps to 50 ps. The 6-bit testbenches (convert, calibrate,
   startup) hold them to 100 ps, where the comparator's +/-65 uV is a ninth
   of one FINE step (0.56 mV at tt) and 0.007 LSB. At tt on the drawn core
   the convert testbench at 100 ps read the same codes as the CI run of
   commit d5f5c79 at 50 ps, and the same full-precision results within 1/64
   LSB except -30, which read 1/16 LSB lower (signoff sim at commit
   178156d). reltol is the default.

10.2 Threshold case in the comparator testbench
   The comparator testbench has a second comparator that ramps slowly
   through the threshold after a long run of low decisions and back after a
   long run of high ones, and prints threshold_shift_uv. It read 6.4 uV at
   tt, 7.1 uV at ss_cold and -14.0 uV at ff_hot (signoff sim at commit
   79a4403), against 195 uV for one 12-bit LSB.

10.3 12-bit record out of memory
   The first 12-bit record run was stopped by the kernel at 7.6 GB, because
   ngspice kept every node at every 50 ps step. The record testbench now
   saves only the signals it writes and interpolates onto the output grid
   (146 MB a run).

The 12-bit record (``make record-12bit``, one conversion after the power-up
calibration, mode12 high from reset) at tt, on the schematic core and the
logic before the fine crossing (commit 79a4403, 67 to 74 minutes a level),
is given below. Two reruns on the drawn core were stopped unfinished: the
+1997 level at commit 89f392c after 88 minutes, and all three levels at
commit 4d09e47 after 122 minutes, when a rate measured on the calibrate
testbench showed that with a transistor a finger (note 9.6) one 195 us run
needs about five and a half hours. With the fingers merged a run needs an
estimated one and a half to two hours of one core, and the record on the
present design is still to be made. 12-bit mode keeps both bypasses of the array open, so the swap
timing of note 12.5 does not enter it.

==========  ======  ======  =====  ===
vin         Ideal   Code    Error  ovr
==========  ======  ======  =====  ===
0.509961 V  -1997   -1997   0      0
0.900586 V  3       3       0      0
1.290039 V  1997    1997    0      0
==========  ======  ======  =====  ===

10.4 Steps of 5 ns on the whole converter
   The deck of note 8.10 was run at ss_cold and ff_hot with the largest
   step at 5 ns and at 100 ps (scratch runs outside CI on the circuit of
   commit 302405e). With 5 ns +1.625 LSB read 1.27 LSB at ss_cold and 1.31
   LSB at ff_hot, code 1 at both, and at ss_cold the FINE phases ended 13
   to 23 clocks sooner than with 100 ps and the first code came at 7.57
   us, 1.3 us early. With 100 ps the same runs read 1.609 and 1.5625 LSB,
   code 2, and the first code at ss_cold came at 8.85 us. The long steps
   misplace the latch's decisions as in note 10.1, so datasheet section 3.1
   asks every transistor run of the converter to hold the step to 100 ps or
   less, as the convert, calibrate and startup testbenches do.

11. Supplies, analog ground and crossings
-----------------------------------------

11.1 Kick on vag when S_cal closes
   S_cal closes onto rin while rin still sits at a reference, at the start
   of the calibration's INT and at every DONE. Behind the testbenches' 100
   Ohm with no decoupling vag was kicked by 95.3 to 96.3 mV for about a
   nanosecond (calibrate testbench, vag_kick_mv, ten samples at tt, commit
   0e8c537). A scratch copy of the same run with 1 nF from vag to ground
   read 0.38 mV, and the ten samples' offsets before calibration moved by at
   most 0.075 LSB, part of which is the comparator's own kick on vag. Every
   residual stayed within -0.69 to 0.79 LSB either way, so the kick does not
   disturb the calibration beyond its row. The README states the decoupling
   that vag needs for its other users.
   In the CI run of commit a11408e (fingers merged, steps held to 100 ps,
   swap of note 12.5) the kick read 110 to 113 mV over the ten samples at
   tt.

11.2 Split supplies
   The shortest testbenches were run once outside CI with the two supplies
   apart (signoff sim on a scratch configuration at commit 9de3ccc, on the
   extracted core, startup with steps held to 50 ps and reltol 1e-4): vddd
   1.62 V with vdda 1.98 V at ff, 125 C, passives low, and vddd 1.98 V with
   vdda 1.62 V at ss, -40 C, passives high. Every row held, as the table
   below shows.

=============================  ==================  ==================
Figure                         vddd 1.62 V,        vddd 1.98 V,
                               vdda 1.98 V, hot    vdda 1.62 V, cold
=============================  ==================  ==================
comparator delay, 150 uV       0.93 to 0.98 ns     1.78 to 1.88 ns
comparator threshold shift     -14.0 uV            7.1 uV
comparator power, enabled      293.8 uW            209.4 uW
bias settling after ramp       0 us                0 us
bias current                   15.5 uA             7.2 uA
op-amp DC gain                 73.4 dB             76.2 dB
phase margin, worst loop       74.3 deg            89.4 deg
fine weight (1 is 1/16)        0.9985              0.9980
first code after 1 us ramp     7.92 us (+31)       8.64 us (+31)
full-precision first result    31.922              32.422
=============================  ==================  ==================

11.3 Calibration at the crossings of section 6
   The calibrate testbench was run again at ss, -40 C, 1.62 V, passives low
   and at ff, 125 C, 1.62 V, passives high with the calibration as it now
   is (2 FS clocks, fine crossings), on the extracted core at commit
   9de3ccc, with the nominal sample only. The residual offset read -0.109
   and -0.188 LSB, the offset before calibration -0.234 and -0.268 LSB, and
   the code at vag 0 at both. Mismatch samples were not run there, because
   one run takes about 11 minutes of a core.

12. Whole converter on the drawn core
-------------------------------------

The function rows ask for exactly the ideal code at nine levels, four of
them 3/8 LSB from a code centre, at every corner. The attempts are listed
below.

12.1 Whole-clock crossings
   Release 1 truncated each code at a die-dependent phase, up to 1 LSB off
   (CI run of commit b6a41ea).

12.2 FINE phases on the schematic core
   Every level read its ideal code at tt, ss_cold and ff_hot (signoff run
   at commit 266fb46, reltol 1e-4). The full-precision readings, in LSB, are
   given below.

==============  ========  ========  ========
Level           tt        ss_cold   ff_hot
==============  ========  ========  ========
-30             -30.016   -29.609   -30.016
-13             -13.031   -12.875   -13.031
-1              -1.063    -1.016    -1.063
+2              1.938     1.984     1.938
+30             29.984    30.453    29.984
-13.375         -13.422   -13.250   -13.422
-12.625         -12.672   -12.500   -12.672
+1.625          1.563     1.609     1.563
+2.375          2.328     2.359     2.328
==============  ========  ========  ========

12.3 FINE phases on the extracted core
   With the drawn core at tt (signoff sim at commit 6489d6c, reltol 1e-4,
   default steps) the readings were -30.016, -13.078, -1.125, 1.875,
   29.984, -13.453, -12.703, 1.500 and 2.266, so +1.625 read code 1. The
   error is -0.125 LSB near zero, -0.078 at 13 and -0.016 at 30 for both
   signs. This is the pattern of a constant error e a conversion, which
   the 2 FS calibration takes into w and then scales by (FS + T_a + n_r) /
   FS, leaving e (1 - k g) with k = FS / (2 FS + T_a0 + n_r0) and g = (FS +
   T_a + n_r) / FS. The three readings fit e of about -0.28 clock, against
   about -0.11 clock on the schematic core (note 8.3). The extraction adds
   266 fF of wiring on rin and slows the switches' gates, so the bypass swap
   of note 8.3 no longer lands on the input switch's turn-on. The next step
   is to remove e at its source, by timing the swap to the drawn switches or
   by moving less charge at the FINE-to-coarse swap at the start of INT.
   A calibration that measures e as well as the offset would need a second
   conversion at vag, about 2.2 us, which the start-up row does not leave.

12.4 Steps held to 50 ps on the extracted core
   The CI run of commit d5f5c79 (steps held to 50 ps, default reltol) read
   the same pattern. At tt the readings matched 12.3 to within 1/64 LSB,
   so +1.625 read 1.500 and code 1. At ss_cold +1.625 read 1.4375 (code 1)
   and the other eight levels their ideal codes. At ff_hot every level read
   its ideal code. Both function rows stay open with this figure.

12.5 Bypass swap timed to the drawn switches
   A scratch testbench that wrote rin, vint and the array's swap nodes
   through the calibration at tt found the cause of e. On the drawn core
   each input and reference switch turns on (rin half-way to its new level)
   3.2 to 3.7 ns after the state changes, against 1.4 to 1.5 ns on the
   schematic: the gate wiring of each switch (55 to 78 fF on gate_p and
   gate_n, 20 to 25 fF on en_late and en_late_b) slows its long-channel
   break-before-make inverters. The bypass still swapped about 1.1 ns after
   the edge, as note 8.3 set it for the schematic. At the start of INT the
   coarse path therefore opened while rin still floated at vrefn, and at
   the start of FINE after DOWN the fine path took over while rin still
   floated at vrefp. The effective switching time of each transition, where
   the straight lines of vint before and after it meet, is given below in
   ns after the state change.

=====================  ==============  ===============  ==============
Transition             schematic core  drawn, L 1.0 um  drawn, L 2.0 um
=====================  ==============  ===============  ==============
INT to UP              2.12            4.25             4.25
UP to DOWN             2.20            4.46             4.46
DOWN to FINE           2.26            2.52             4.00
=====================  ==============  ===============  ==============

   The error of a conversion is the sum over its transitions of the
   effective time times the change of slope, which is zero when the times
   are equal. With the swap delay inverters at L 1.0 um the DOWN-to-FINE
   term and the early swap at the start of INT (0.10 clock of charge, from
   the same testbench) add to about -0.2 clock. The swap delay inverters are
   now L 2.0 um, which puts the swap at 3.5 ns at tt against the switches'
   3.2 ns, and at 5.2 ns at ss_cold against 5.2 ns. The convert testbench at
   tt then read every level's ideal code, with the full-precision results
   -30.016, -13.031, -1.047, 1.953, 29.984, -13.422, -12.656, 1.5625 and
   2.328 (signoff sim at commit 178156d with the change, steps held to 100
   ps). The swap delay now follows the drawn core, not the schematic. On
   the schematic alone the swap lands about 2 ns after its faster switches
   turn on; no schematic-only convert run was made with it, and every
   whole-converter testbench simulates the drawn core.

12.6 Result at every corner
   In the CI run of commit a11408e every level read its ideal code at tt,
   ss_cold and ff_hot. The readings closest to a rounding boundary are
   +1.625, which read 1.5625 at every corner, and -12.625, which read
   -12.5625 at ss_cold. Both are 1/16 LSB inside the boundary, so the
   function rows hold with a margin of one FINE step. A rerun of ff_hot with
   a longer run (36 us) read -1.016 and 2.422 for -1 and +2.375 where the CI
   run read -1.125 and 2.250, so readings at ff_hot move by up to 1/8 LSB
   with the simulator's step sequence. The CI run of commit 8939574 (the
   result summed as the counts run, section 13) read every ideal code again,
   with +1.625 at 1.5469 at ff_hot, 3/64 LSB inside the boundary.

13. Logic through the flow
--------------------------

tislope_ctrl goes through the kit's stock OpenROAD flow on sky130hd with
flow/run.sh, and the logic_flow testbench prints its violations and slacks
from OpenSTA on the routed result at the slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) cell corners with a 5% derate. At 1.6 V the kit's cells
are slower cold than hot (inv_2 0.264 ns at -40 C against 0.220 ns at 100
C), and the kit has no 125 C or 1.98 V library, so these are the nearest
corners to the specification's range. cmp is timed from the falling edge,
on which the comparator decides, with at most 5 ns, its decision limit.

13.1 Result multiplier missed setup
   The product of w and (span + 16 FS) was formed in one clock at the start
   of DONE, and at the slow corner it took 24.4 ns against 20.6 ns. The
   product is now summed as the counts run: INT loads w times the
   full-scale term, and each UP, DOWN and FINE clock adds a registered step.
   The logic testbench still passes (618 cases), and a scratch comparison of
   the old and new logic in Icarus over three million clocks (fixed seed,
   both modes, offsets of both signs, resets) found no difference in 20,459
   results. That comparison is not part of the tests.

13.2 Settling of w before INT
   The sum needs w settled a clock before INT. The divider writes it 20
   clocks after the calibration's DONE, and the next INT starts at least 23
   clocks after DONE in 6-bit mode, so a longer division or a shorter AZ or
   PRESET would break the sum. The logic notes this beside the sum.

13.3 Run time
   With one core and the single-clock multiplier the flow took 21 minutes,
   15 of them in detailed routing. Parallel-prefix adders
   (SWAP_ARITH_OPERATORS) made setup worse (-1.96 ns after global routing,
   7,646 cells). With the summed product and two cores the flow takes about
   7 minutes (logic_flow at commit 4d76640): no violations, setup slack
   +0.613 ns slow and +3.847 ns fast, hold slack +0.327 ns slow and +0.119
   ns fast, 26,074 um2 of cells and 3,476 cells without fill.

13.4 Wider counter and phase lengths
   With the 14-bit counter, the 15-bit phase lengths and the shifts of
   12-bit mode the flow reads no violations, setup slack +0.758 ns slow and
   +3.804 ns fast, hold slack +0.335 ns slow and +0.111 ns fast, 27,266 um2
   of cells and 3,588 cells without fill (flow/run.sh and
   scripts/flow_measure.py on the tree of commit ce5be4f before it was
   merged, 371 s on up to eight cores).

14. Real-number model
---------------------

The model (model/tislope_analog_model.sv) runs the real tislope_ctrl in
Verilator and works out each clock at its falling edge from the blocks'
equations: the op-amp's simulated DC transfer (gain, offset and swing in one
table of vneg - vag against vint) and its unity-gain frequency as a series
resistance, the array's resistance with its voltage coefficients and a
first-order delay equal to its charge deficit, the switches' turn-on time,
on-resistance against voltage and charge, rin floating between switches,
the S_az charge, the fine and coarse paths with the bypass swap time, and
the comparator's threshold in place, its memory of earlier decisions, its
kick and its noise. Verilator was chosen because the 12-bit sweep alone is
about 90 million clocks, which it runs in about 50 s, and because it already
compiles the logic for d_cosim. The model testbench simulates the blocks at
27, -40 and 125 C at each corner (scripts/model_blocks.py, benches/model/),
converts the five function levels on transistors in the same run and
prints the model's figures (scripts/model_bench.py, scripts/model_measure.py).
The kit's ngspice model of res_high_po has no voltage coefficient, so the
array's coefficients come from its switches alone: 0.0 ppm/V at tt, 19 ppm/V
at ss_cold and 366 ppm/V at ff_hot on the 12-bit path (bypass leakage at
125 C). The failures met on the way are listed below.

14.1 Transistor deck without the logic
   The first model testbench wrote its transistor deck with $ROOT replaced
   in its own lines only. ngspice takes $ROOT from the environment in an
   .include but not inside the d_cosim model's string, so the logic never
   loaded, no code came and the log named no error. The testbench now
   writes the included decks in place, as signoff does, and fails on
   "cannot open" or "failed" in the ngspice log.

14.2 Kick read from a settling hold
   The comparator's kick was first read as the difference of vint's drift
   over a hold with cmp_en high (one deck) and low (another). It gave -0.6
   fC a clock at tt and a 12-bit INL of 7.4 LSB in the model. Both holds
   came 30 ns after S_az opened, where vint still drifted by 303 uV a clock,
   against 0.3 uV a clock 60 ns later. The kick is now the change of vint's
   slope in one run, with every decision high (S_refn) and every decision
   low (S_refp), after the ramp has settled: -0.15 and -0.53 fC a clock at
   tt, -0.11 and -0.70 fC at ss_cold, +0.12 and -0.82 fC at ff_hot (signoff
   sim of the model testbench at commit 331a367). On the 6-bit path this
   reproduces the transistors' gain-like error at ss_cold of note 8.5: the
   model reads -29.688 and 30.422 for -30 and +30, the transistors -29.688
   and 30.375 (CI run of commit 8939574). The cause of note 8.5 is taken to
   be this kick, which is larger for low decisions.

14.3 Kick on the 12-bit path
   Scaled to the 12-bit path by the array's conductance, as charge driven
   through the array by the kick's disturbance of vneg would be, the kick
   gave the model +1999 to +2006 for ideal +1997 and an INL of 3.5 to 5.7 LSB.
   The transistors read 1997 at every corner (section 15), so the scaling is
   wrong. Read directly on a 12-bit ramp (10-clock windows after a coarse
   start) the slope changed by about 10 uV a clock when the comparator
   started, which would move +1997 by some 100 LSB, and could not be told
   from the comparator's start-up step of about 1.6 mV, which relaxes
   through the 12-bit array's long time constant. The model takes no kick on
   the 12-bit path, and the FINE path takes the 6-bit kick scaled by the
   conductance, an upper bound. With that the model reads -1997, 3, 1997 at
   tt, -1996, 3, 1997 at ss_cold and -1997, 3, 1996 at ff_hot, within one
   count of the transistors (section 15). The start-up step itself is not in
   the model.

14.4 Threshold ramps that missed
   The in-place threshold was read on fixed FINE ramps of 26 and 16 clocks
   from the auto-zero level. An op-amp offset of 3 to 5 mV, or a larger
   kick, put the threshold outside them and stopped the fit. The script now
   moves the start by a coarse clock (8 to 10 mV) and runs the deck again,
   at most six times, and both ramps are 26 clocks.

14.5 Sweep that missed the end codes
   The first sweep ran from -2048.5 to +2047.5 LSB. With a gain error of
   0.2% (an op-amp gain of 300 in a trial) the codes -2047 and +2047 were
   never reached and the end-point INL could not be measured. The sweep now
   runs from -2100 to +2100 LSB, past full scale and below the over-range
   limit of 2176.

14.6 ENOB below the stretch row
   With the comparator noise estimated from .noise (132 uV rms a decision
   at tt, 96 uV at ss_cold, 174 uV at ff_hot) and the integrator's white
   noise from .noise at 1 kHz, the 12-bit sine gives an ENOB of 9.8 to 10.0
   against the stretch row's 10.5. The estimate takes the input pair alone
   with its full tail current and its drains at the supply, over a bandwidth
   of 1/(2 T) with T the decision time, and is probably pessimistic. It is
   an estimate, not a transient noise simulation.

14.7 Drift at the converter's own resolution
   drift_lsb is read from one 12-bit conversion at vag a temperature after a
   calibration at 27 C. In 12-bit mode the crossings are whole clocks, and
   at every corner the three conversions read the same result, so the
   figure is 0 with a resolution of one LSB: the drift is below one LSB, and
   it was not resolved further.

14.8 Planted op-amp fault not caught
   The planted fault opamp_sink_diode joins the gate of MO, the output
   stage's sink, to the output. With its block parameters the model alone
   gave an INL of 3.2 LSB at tt, 21 at ss_cold and 9 at ff_hot (scratch runs
   of the model on a patched copy). In the CI run of commit 8b822af the
   model testbench under the fault stopped at every corner, because the
   transistor run of the broken converter read only four of its five codes
   within its 21.2 us and the measurement failed before any model figure.
   The model's figures now come first, and code_diff_lsb follows only when
   every level was read and no model or transistor level was flagged, so a
   broken converter fails model_agreement for want of that figure and is
   still judged on the rest. The note that the measurement prints then is
   not an error line, because signoff takes an error line as a failed run
   and judges none of its figures. At the same time the model's 6-bit levels
   under the fault set ovr at ss_cold, which also stopped the measurement.
   That check moved to the agreement figure. On a patched copy at commit
   db0c6a9 (signoff sim of the model testbench at all three corners, outside
   signoff's fault run) inl_12bit read 3.22, 21.4 and 8.97 LSB, and
   model_agreement had no value at ss_cold.

14.9 Transistor decks and block runs without signoff's settings
   The model testbench wrote its own .spiceinit into each deck folder, and
   the block runs into theirs, with only ``set num_threads=1``. ngspice
   reads a .spiceinit in the working folder in place of the one that
   signoff points it to (SPICE_USERINIT_DIR), so these runs lacked
   ``ngbehavior=hsa``, ``ng_nomodcheck``, ``norefvalue`` and ``numdgt=10``,
   which every deck of signoff's own gets. The transistor readings of the
   five levels differed from the convert testbench's by up to 1/32 LSB at tt
   (-1.016, 1.984 and 29.953 against -1.047, 1.953 and 29.984). Both now
   copy signoff's file and add one thread, and a run without
   SPICE_USERINIT_DIR fails. The decks then read -30.016, -13.031, -1.047,
   1.953 and 29.984 at tt and -29.688, -12.938, -1.063, 1.938 and 30.375 at
   ss_cold, the convert testbench's readings in the CI run of commit 4c244b9
   to the last printed digit. At ff_hot they read -30.016, -13.031, -1.016,
   1.922 and 29.953, up to 0.156 LSB (at +2) from that CI run, within the
   spread with the step sequence and the extraction order of notes 12.6 and
   16.5.

   Of the four settings only ngbehavior=hsa moves the block parameters. At
   tt the op-amp's unity-gain frequency went from 15.66 to 14.75 MHz, the
   comparator's integration time from 1.170 to 1.225 ns and the pair's
   density at 100 MHz from 4.07e-17 to 3.71e-17 V2/Hz (comparator_noise_v
   132 to 123 uV). The largest change is the kick read in place at ss_cold
   with every decision low. The integrator_low block deck, run alone with
   each setting in turn, gave -0.70 fC a clock without hsa and -2.61 fC with
   it, and no other setting moved it. With the larger kick the model reads
   +30 as 30.83 (code 31) at ss_cold against the transistors' 30.375, so
   code_diff_lsb reads 1, the limit of model_agreement, and fine_diff_lsb
   0.45 LSB. With the block parameters of ss_cold made without hsa (a
   scratch run of scripts/model_blocks.py at -40 C and of the levels task,
   outside signoff) the model read -29.688, -12.797, -0.859, 2.125 and
   30.422, within 0.20 LSB of the same transistor readings. The kick's
   sensitivity to the simulator's compatibility mode is not explained.

14.10 Linearity at op-amp offsets up to 30 mV
   The 12-bit INL was read only at the model's own op-amp offset (about
   -40 uV at tt), where the calibration corrects almost nothing. The model
   testbench now sweeps the 12-bit transfer after the power-up calibration
   at op-amp offsets of 0, +/-7.5, +/-15 and +/-30 mV (set_offset), noise
   off, and prints per offset the INL, the worst DNL and the count of
   missing codes (codes -2047 to +2046 never read), for example
   inl_lsb_m7p5mv. inl_lsb and dnl_lsb are the worst over the seven sweeps
   and missing_codes is their sum.

   With whole-clock crossings the last vrefp step of a conversion is
   (1 - w/FS) of a count (note 1.8), so a code can be far narrower than an
   LSB (0.39
   LSB at +30 mV in a scratch sweep of 30 codes in 1/64 LSB steps), and a
   fixed grid can step over a code that exists and count it missing. Each
   sweep therefore converts on a whole-LSB grid from -2100 to +2100 LSB and
   halves every step whose codes differ down to 1/4 LSB, and every step
   that skips a code down to 1/256 LSB. Only a code narrower than 1/256 LSB
   is counted missing. A transition is read midway between the conversions
   around it, within 1/8 LSB, the resolution of the former 1/4 LSB grid.
   The script fails a sweep whose grid is incomplete or whose steps were not
   closed in. No state but the calibration carries from one conversion to
   the next in the model, so the halvings can be converted in any order. A
   sweep costs 12,100 to 13,900 conversions and 44 to 50 s of one core.
   Halving only to 1/2 LSB would save about 15 s a sweep and read each
   transition within 1/4 LSB.

   A transfer that does not reach an end code within the sweep has the
   transitions beyond it taken at the sweep's end, so its INL reads tens of
   LSB. Under the planted fault opamp_sink_diode at ss_cold the sweeps at
   +15 and +30 mV stopped at codes -2040 and -2026, and the measurement
   stopped with an error before this was added (a run on a patched copy of
   the tree before commit 14b8dd6).

   The figures at the three corners are given below (INL and worst DNL in
   LSB, then missing codes).

   =========  ==================  ==================  ==================
   Offset     tt                  ss_cold             ff_hot
   =========  ==================  ==================  ==================
   0          0.23  0.25  0       0.14  0.25  0       0.64  0.25  0
   +7.5 mV    1.08  1.00  0       0.75  1.00  0       1.56  1.00  0
   -7.5 mV    0.76  1.08  37      0.84  1.08  37      1.44  1.09  37
   +15 mV     0.63  1.00  0       1.01  1.00  0       1.06  1.00  0
   -15 mV     0.92  1.04  71      0.76  1.05  71      0.98  1.05  74
   +30 mV     0.77  0.75  0       0.68  1.00  0       1.09  1.00  0
   -30 mV     1.00  1.00  159     0.86  1.00  131     1.70  1.00  132
   =========  ==================  ==================  ==================

   The worst INL meets the specification's 2 LSB at every corner: 1.08 LSB
   at tt, 1.01 at ss_cold and 1.70 at ff_hot, where -30 mV leaves 0.30 LSB
   of margin. The missing codes at negative offsets are the design failure
   of finding M4 of the design review, and the design fix is still to be
   made. The review's model read 37 at -7.5 mV and 132 at -30 mV at tt. The
   count at -30 mV at tt was 132 with the block parameters made without
   signoff's settings and is 159 with them (14.9).

14.11 Noise of the integrator in the decision window
   The ENOB estimate took the comparator pair's noise and the integrator's
   input-referred white noise over the INT window, but not the op-amp's own
   noise at vint. A block deck now runs .noise of v(vint) on the integrator
   as built, in the configuration in which a 12-bit crossing is decided: its
   own bias generator and sources, S_refn closed through the 12-bit array,
   the comparator on vint, option sparse, 1 kHz to 100 GHz at 20 points a
   decade. The density is weighted by sinc^2 of the comparator's integration
   time from its own block run (falling clock edge to di_p at half supply)
   and integrated, and the model adds the result in power to the
   comparator's own noise at every decision. Every decision draws it
   afresh, although the part of vint's noise below the clock rate is
   correlated from one clock to the next. The part below 100 kHz adds under
   1% at tt, so the lower end of the span does not matter.

   The same deck puts 1 uA into one array unit alone (res_high_po_0p35, L =
   44.06) and the fit fails unless its .noise density is within 10% of
   4kTR. It read 44.80 kOhm and 1.000 of 4kTR at tt, so the kit's poly
   resistors make noise.

   The results are given below (uV rms a decision).

   =============================  ======  =======  ======
   Term                           tt      ss_cold  ff_hot
   =============================  ======  =======  ======
   Integration window (ns)        1.225   1.946    0.861
   vint in the window             310     243      388
   vint below 30 MHz alone        172     142      203
   Comparator pair                123     93       161
   =============================  ======  =======  ======

   The review's hand estimate at tt read 315 uV in the window and 170 uV
   below 30 MHz. The sine now runs with five seeds, and enob is the worst
   and enob_best the best: 8.707 and 8.839 at tt (seeds 1 to 5: 8.759,
   8.707, 8.820, 8.818, 8.839), 8.867 and 8.949 at ss_cold, 8.699 and 8.828
   at ff_hot, against 9.87, 10.01 and 9.78 before. The review read 8.76 and
   a spread of 0.2 bit at tt. ngspice has no periodic noise analysis and its
   devices are silent in transient, so the ENOB is an estimate.

14.12 Drift read from the transitions
   drift_lsb was read from one whole-count conversion at vag a temperature
   and printed 0 at a resolution of one LSB. The model is now calibrated
   with the 27 C parameters and swept from -6 to +6 LSB around vag in 1/16
   LSB steps with the parameters of 27, -40 and 125 C in turn. The two
   transitions on either side of vag at 27 C are found again at each other
   temperature, the mean of their shifts is that temperature's drift, and
   drift_lsb is the larger magnitude of the two. Each transition is read
   within 1/32 LSB. A transition that leaves the sweep is taken at its end
   and the shift printed as a lower bound. With the tt block parameters made
   without signoff's settings the sweep read -0.625 LSB at -40 C and
   -0.5625 LSB at 125 C, the review's figures. With signoff's settings it
   read +0.0625 and +0.6875 LSB at tt, -0.375 and -0.125 LSB at ss_cold,
   and -0.0625 and -0.0625 LSB at ff_hot.

14.13 Full-precision agreement
   code_diff_lsb compares whole 6-bit codes, and none of sixteen
   one-parameter changes in the review moved one. fine_diff_lsb is the
   largest difference of the model's and the transistors' full-precision
   readings (result_fine, 1/64 LSB) of the five levels, printed only when
   every level was read and none set ovr, like code_diff_lsb. It read
   0.125 LSB at tt (level -1), 0.453 LSB at ss_cold (+30, see 14.9) and
   0.1875 LSB at ff_hot (+2 and +30). Against 1/4 LSB the model fails at
   ss_cold.

14.14 Planted op-amp fault with the offset sweeps
   Under opamp_sink_diode (signoff sim of the model testbench at each corner
   on a patched copy of the tree of commit 14b8dd6, outside signoff's fault run) the
   bench printed the model's own figures and inl_12bit failed at every
   corner: inl_lsb read 4.03 LSB at tt, 27.6 at ss_cold and 11.4 at ff_hot.
   Both agreement figures were left out, because the model's fifth level
   set ovr at tt, its first level at ss_cold, and the first transistor deck
   read one of its two codes at ff_hot, so model_agreement has no value.
   The runs took 1,132, 1,094 and 1,108 s of CPU.

The model's figures are given below (signoff sim of the model testbench
at each corner on the tree of commit 14b8dd6, before it was merged).

=============================  ==========  ==========  ==========
Figure                         tt          ss_cold     ff_hot
=============================  ==========  ==========  ==========
12-bit INL, worst of 7 offsets 1.08 LSB    1.01 LSB    1.70 LSB
12-bit DNL, worst              1.08 LSB    1.08 LSB    1.09 LSB
Missing codes, all sweeps      267         239         243
6-bit codes against transistors 0          1           0
Full-precision readings        0.125 LSB   0.453 LSB   0.188 LSB
vag at +/-15, +/-30 mV         0.28 LSB    0.47 LSB    -0.47 LSB
ENOB, estimate, worst of 5     8.71        8.87        8.70
ENOB, estimate, best of 5      8.84        8.95        8.83
Drift after 27 C calibration   0.69 LSB    0.38 LSB    0.06 LSB
=============================  ==========  ==========  ==========

The INL and DNL are read from transitions closed in to 1/4 LSB, the drift
from transitions closed in to 1/16 LSB.

14.15 Run time of the model testbench
   Measured with /usr/bin/time around signoff sim, with other work on the
   machine, so the wall times vary by tens of seconds.

   ==========================  ===========  ===========
   Run                         Wall         CPU (user)
   ==========================  ===========  ===========
   tt, before (b5f75ff)   3 min 08 s   738 s
   tt, after                   4 min 04 s   1,148 s
   tt, after, second run       4 min 28 s   1,016 s
   ss_cold, after              4 min 43 s   1,071 s
   ff_hot, after               3 min 17 s   974 s
   ==========================  ===========  ===========

   signoff's settings also slow the transistor decks. The deck of level 5 at
   tt, run alone twice side by side outside signoff, took 139 s of CPU with
   signoff's .spiceinit and 119 s with ``set num_threads=1`` alone, 17% more,
   which on the three decks is roughly 80 to 100 s a run.

   The model runs take about 350 s of one core at each corner (seven sweeps of
   44 to 50 s, five sines of 3.5 s, levels, offsets and drift), against 68 s
   before, and run three at a time beside the three transistor decks, so the
   testbench still keeps at most six cores busy. The longest transistor deck
   still sets the wall time, and the last sweep ended 17 s before it at tt.

14.16 12-bit linearity with half-LSB counts
   The 12-bit transfer was swept in 1/4 LSB steps from -2100 to +2100 LSB
   after the power-up calibration, with the op-amp offset set to 0,
   +/-7.5, +/-15 and +/-30 mV (set_offset). The results are given below
   (INL and DNL in LSB from the transitions, as the model testbench reads
   them, and the offset pin in half-LSB units).

   =========  ========  =====  =====  =====  ====  =====  =====  =====  ====
   Offset     Pin       tt                         ff_hot
   ---------  --------  -------------------------  -------------------------
   (mV)                 INL    DNL    Falls  Miss  INL    DNL    Falls  Miss
   =========  ========  =====  =====  =====  ====  =====  =====  =====  ====
   0          0         0.15   0.25   0      0     1.22   0.25   0      0
   +7.5       +77       0.59   0.50   0      0     1.56   0.50   0      0
   -7.5       -76       0.44   0.50   0      0     1.50   0.50   36     0
   +15        +154      0.50   0.50   0      0     1.41   0.50   0      0
   -15        -154      0.58   0.50   142    0     1.17   0.50   50     0
   +30        +307      0.55   0.50   0      0     1.40   0.50   0      0
   -30        -307      0.57   0.50   294    0     1.29   0.50   165    0
   =========  ========  =====  =====  =====  ====  =====  =====  =====  ====

   With the model's own op-amp offset (about -40 uV, the model
   testbench's sweep task on the same tree, 108 s of one core at tt and
   116 s at ff_hot against about 60 s before) the INL reads 0.72 LSB at tt
   and 0.99 LSB at ff_hot, DNL 0.50 and 0.25 LSB, no code missing and no
   fall.

   No code is missing at either corner. The DNL is within +/-0.50 LSB,
   the resolution of the grid being 1/4 LSB. Falls are the steps of the
   sweep at which the code drops while the input rises. The transfer is
   not monotonic for negative offsets: when T_a steps up, n_r can step up
   by one or two counts at once. A 1/16 LSB sweep from 200 to 230 LSB at tt
   read 5 falls at -30 mV, 2 at -15 mV, 1 at -7.5 mV and none at 0 or at
   the positive offsets, with result_fine dropping by at most 0.078 LSB.
   The transitions of the INL and DNL figures are taken through a running
   maximum, which hides these falls. They are static and far below the
   decision noise.

   The first 12-bit code after reset release takes 17,654 to 20,222 clocks
   at tt (x = -2100 LSB, offsets above), and one conversion at most 10,149
   clocks (+30 mV). vint stayed within 0.589 to 1.193 V at tt and 0.526
   to 1.253 V at ff_hot.

   The bypass leakage at 125 C acts on the 12-bit path as a voltage
   coefficient, and halving the signal current doubles it. The block runs
   of the 128-unit array read 0 ppm/V at tt and 671 ppm/V at ff_hot,
   against 366 ppm/V on the 64-unit array (this section's introduction).
   At ff_hot the INL is 1.56 LSB at worst (+7.5 mV), 0.44 LSB inside the
   specification's 2 LSB. With the coefficient set to zero in the same
   parameters it reads 0.18, 0.68, 0.54 and 0.44 LSB at 0, +7.5, -30 and
   +30 mV, so the leakage adds about 0.8 to 1 LSB. The bypass must be held
   to its 20 pA at 125 C, and the INL at ss_cold was not run.

   The tt parameters of the logic testbench (model/params_tt.txt) were made
   again for the 128-unit array. The same block runs on a copy of the tree
   with the 64-unit array reproduce the old file to the last digit, so
   every change in it comes from the array. array_r12_ohm doubled to 5.734
   MOhm and array_tau12_s went from 52 to 199 ns (147 ns at ff_hot). The
   bypassed tail, whose substrate capacitance now doubles on vneg, also
   slows the 6-bit path (array_tau6_s 96 to 171 ps), moves the fine path by
   0.03% (746.2 to 746.4 kOhm) and the kick read on the 6-bit path
   (-0.154 to -0.130 fC high, -0.533 to -0.554 fC low). The 6-bit readings
   of the logic testbench around the model moved by up to 0.08 LSB. Its 212
   checks pass with both parameter files, worst reading error 0.48 LSB.

   On transistors the convert testbench at tt (signoff sim, schematic
   array, extracted core) read the same codes at all 17 levels with the
   128-unit array as with the 64-unit one on a copy of the same tree, and
   every reading lower by 1/64 to 3/64 LSB, by 1/32 at 14 of them
   (-30.047, -13.062, -1.078, 1.922 and 29.953 against -30.016, -13.031,
   -1.047, 1.953 and 29.984). The reading-error figure went from -0.0625
   to -0.0781 LSB against its +/-0.125 LSB row, and power stayed at 0.352
   mW. The shift is constant, like the charge moved at the switch changes
   that the calibration does not remove, and is taken to come from the
   bypassed tail's capacitance on vneg. The convert testbench was not run at
   ss_cold or ff_hot, where that row may have less margin.
   The integrator's noise density referred to the input rose from 8.8e-14
   to 1.5e-13 V2/Hz at tt, and over the doubled INL window the ENOB of the
   model's sine (noise on, seed 1) read 10.11 at tt.

15. 12-bit record on the drawn core
-----------------------------------

``make -j3 record-12bit`` was run at tt, ss_cold and ff_hot at commit 843ad3c
(the drawn core with merged fingers, steps held to 50 ps), all nine runs at
once at low priority beside other work, 113 to 125 minutes each. The model
columns are the codes at the same inputs in the model testbench's sweep at
commit 331a367.

==========  ======  ====  ========  ====  =======  ====  ======
vin         Ideal   tt    model tt  ss    model    ff    model
                                    cold  ss_cold  hot   ff_hot
==========  ======  ====  ========  ====  =======  ====  ======
0.509961 V  -1997   -1997 -1997     -1996 -1996    -1996 -1997
0.900586 V  3       3     3         3     3        3     3
1.290039 V  1997    1997  1997      1997  1997     1997  1996
==========  ======  ====  ========  ====  =======  ====  ======

No run set ovr. The largest error is one count, at -1997 at ss_cold and
ff_hot.

16. CI time
-----------

CI aims at 30 minutes on 8 cores and has not met it. Nearly all of its time
is whole-converter transient at steps held to 100 ps (note 10.1). One such
run costs about 18 s of one core a simulated microsecond alone and 22 s with
eight side by side (calibrate testbench at tt, signoff sim at commit
8783751: 8.6 us in 191 s with eight samples at once). ngspice's rusage over
1.5 us of the calibrate deck counted 17,495 time points (86 ps on average,
set by the step limit), 2.7 iterations a point and 71% of the time in device
evaluation, so the cost is set by the 195 transistors at every step. The CI
run of commit 8b822af took 2,495 s, of which 1,652 s were testbenches and
761 s planted faults. The attempts to bring it down are listed below.

16.1 Cheaper steps
   KLU, device bypass and steps held to 200 ps were timed at the third
   release. Only the longer steps helped (1.26 times faster), and they risk
   the comparator's decisions (note 10.1). On 1.5 us
   of the calibrate deck at tt, leaving out 56 of the 59 bridge outputs of
   the logic saved 4% and the array as plain resistors 5% (scratch runs at
   commit 8783751). Neither was kept, because both outputs and the kit's
   resistors are needed.

16.2 Runs that end on their last code
   Each whole-converter testbench ran to a fixed end 0.9 us after the latest
   code seen in earlier CI runs. The testbenches now count valid pulses
   (benches/valid_count.sp) and stop 17 ns after the last code that their
   figures read, and the fixed end stays as the latest stop. A calibrate
   sample at tt now ends at 7.36 us instead of 8.6 us, and the convert
   testbench at tt at 32.2 us instead of 33.5 us (signoff sim at commit
   db0c6a9, codes and readings the same as in the CI run of commit 8939574).
   linearize fills the tran span past a stop with zeros, so the waveforms
   are cut at the last time point before they are written.

16.3 Model testbench side by side
   The model testbench ran its block runs and model tasks one after the
   other beside one transistor run of 21.2 us, and a planted fault reruns
   it two corners at a time. The five levels now run in three decks (levels
   1 and 2, 3 and 4, and 5), each after its own power-up calibration and
   each with its own latest end, and the block runs at the three
   temperatures and the five model tasks run at once. The three decks cost
   about 9 us more simulation a corner. In the CI run of commit 8bc5fde the
   testbenches took 1,669 s and the planted faults 483 s, of which the
   op-amp fault took 482 s (270 s for tt and ss_cold together, 206 s for
   ff_hot). CI took 2,243 s.

16.4 The flow at the end
   In that run signoff started the testbenches in the order of the locked
   rows that use them, so the logic flow started last, at 1,164 s into the
   testbenches, and ran alone on two cores for its last six minutes. The
   flow now takes every core. A run of flow/run.sh alone on 8 cores took
   289 s against 501 s in CI on 2 cores, with the same violations, slacks,
   area and cell count. The drawn core's configuration, about a minute of
   one or two cores, now runs beside the converter's. The first CI run with
   this change (commit 5a5f6c6) took 2,559 s, because signoff sets
   OMP_NUM_THREADS=1 for its testbenches and nproc obeys it, so the flow ran
   on one core (769 s). The cores are now counted without that variable. In
   the CI run of commit 224a966 the flow started at 1,176 s into the
   testbenches, while the three model testbenches still ran, and took 453
   s. The testbenches took 1,633 s, the planted faults 492 s and CI 2,203 s.
   The CI run of commit 4c244b9, with the same testbenches, took 2,151 s
   (1,588 s and 492 s), the best so far and 351 s over the aim.

16.5 Readings that move with the extraction
   Magic writes the extracted capacitors in a different order from one build
   to the next, with the same values. Between the CI runs of commits 224a966
   and 4c244b9, whose testbenches simulate the same circuit, the readings at
   ff_hot moved by up to 1/8 LSB (-13.375 read -13.422 and then -13.500,
   exactly on its rounding boundary, and still code -13), and the residual
   offsets by up to 1/16 LSB. This is the step-sequence spread of note 12.6,
   now seen between builds, so the margin of the function rows at ff_hot can
   be zero.

16.6 CI time of the fourth release
   The CI run of commit 302405e took 4,228 s against 2,151 s for commit
   4c244b9: 2,956 s of testbenches and 1,095 s of planted faults. The
   convert testbench now converts seventeen levels instead of nine (about
   60 us of simulated time instead of 33 us a corner), and its runs at tt
   and ss_cold were still running 44 minutes after they started, beside the
   flow on every core and three model testbenches. The model testbench
   sweeps the 12-bit transfer at seven op-amp offsets, each sweep twice as
   long as before with half-LSB counts, and its decks run under signoff's
   settings, 17% slower (note 14.15). The planted op-amp fault reruns it at
   three corners. No attempt to shorten CI was made in this release.
