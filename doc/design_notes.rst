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
   full scale (D = -2049 at -Vr with V = -30 mV). ovr is now set only beyond
   one extra count or on an UP or DOWN time-out, and the code still
   saturates to -FS to FS-1.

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

3. Comparator
-------------

3.1 First comparator too noisy
   A 16 um input pair with 10 um x 10 um MIM capacitors met the delay but
   its input-pair noise came to about 89 uV rms a decision by hand estimate.
   The pair is now 40 um and the capacitors 16 um x 16 um (47 uV at tt,
   57 uV at ff_hot, input pair only, not yet from .noise).

3.2 Parameters are not visible in .control
   ngspice's control language cannot read .param values, so the testbench
   takes its half-supply levels from the supply nodes at time zero.
