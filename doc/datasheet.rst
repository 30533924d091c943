..
   ===========================================================================
   datasheet.rst    Tislope datasheet
   ===========================================================================

Tislope datasheet
=================

12-bit dual-slope integrating ADC with a 6-bit fast mode and offset
self-calibration at power-up, for SKY130.

1. Description
--------------

Tislope converts vin - vag over +/-0.4 V into a two's complement code of 12
bits, or of 6 bits in its fast mode. It integrates the input for a fixed time
and then counts the clocks that the references take to bring the integrator
back to the comparator's threshold. After every reset and every mode change
it converts analog ground once, stores the op-amp offset as w and removes
from every later result both that offset and the gain difference between the
two references that the offset causes. It is intended for slow bridge and
thermocouple signals on an industrial sensor-interface chip, beside a 1.8 V
logic core, over 1.62 to 1.98 V and -40 to 125 C.

The converter is an analog macro, tislope_analog, and control logic,
tislope_ctrl, which the chip's logic flow synthesises. The block diagram is
given below.

::

     vin ---[S_in ]--+
     vag ---[S_cal]--+ rin          C_int 20 pF (cap_mim_m3_1)
    vrefp --[S_refp]-+--[R array]--+----||----+
    vrefn --[S_refn]-+    sel12    | vneg      |            clk, cmp_en
                                   +--[S_az]---+               |
                                   |           |        +------+-----+
                                   +-(-)\      | vint   |  comparator | cmp   +-------------+
                             vag ----(+) op-amp >-------+-(+)  NOR SR |------>| tislope_ctrl|--> code, valid,
                                       /  ibias         |  (-) latch  |       | phases,     |    ovr, cal_done,
                                       ^                +------+------+       | counts,     |    offset,
                                       |                 vag --+              | calibration |    result_fine
                                 bias (beta multiplier,                       +-------------+
                                 start-up leg)                     switch controls, sel12, fine ^ clk rst_n mode12

The blocks of the macro are listed below. Every device is a kit device
(res_high_po, cap_mim_m3_1 and the kit's FETs).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Content
   * - Integrator core
     - Two-stage Miller op-amp with an NMOS input pair in common centroid,
       C_int of 20 pF, the four input and reference switches (lvt
       transmission gates with half-size dummies and their own
       break-before-make) and the auto-zero switch S_az. This block is drawn.
   * - Array
     - 128 res_high_po units of 44.8 kOhm. In 6-bit mode a bypass leaves one
       unit in the path, and in FINE a second bypass after unit 16 gives
       1/16 of the coarse rate.
   * - Comparator
     - Clocked double-tail regenerative latch that evaluates on the falling
       clock edge while cmp_en is high, followed by a NOR SR latch.
   * - Bias
     - Beta multiplier with a start-up leg, 10 uA into the op-amp.

2. Pins
-------

The pins of the converter (macro and logic together) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 22 48

   * - Pin
     - Direction
     - Range
     - Function
   * - vin
     - input
     - 0.5 to 1.3 V
     - analog input, vag +/- 0.4 V
   * - vag
     - input
     - 0.9 V
     - analog ground, decoupled as in section 3.3
   * - vrefp, vrefn
     - input
     - 1.3 V, 0.5 V
     - references, decoupled as in section 3.3
   * - clk
     - input
     - 50 MHz
     - clock of the logic and the comparator
   * - rst_n
     - input
     - logic
     - asynchronous reset, released synchronously
   * - mode12
     - input
     - logic
     - high for 12-bit mode, synchronised in the logic
   * - code[11:0]
     - output
     - -FS to FS-1
     - two's complement, 6-bit codes sign-extended
   * - valid
     - output
     - logic
     - one-clock pulse with each new code
   * - ovr
     - output
     - logic
     - the last result lies more than 1/2 LSB beyond -FS or FS, or a phase
       timed out
   * - cal_done
     - output
     - logic
     - calibration stored
   * - offset[11:0]
     - output
     - logic
     - stored w in half-LSB units, ties rounded away from zero
   * - result_fine[19:0]
     - output
     - logic
     - unrounded and unclamped result in 1/64 LSB, for testbenches
   * - vdda, vssa
     - supply
     - 1.62 to 1.98 V
     - analog supply and ground of the macro
   * - vddd, vssd
     - supply
     - 1.62 to 1.98 V
     - logic supply and ground of tislope_ctrl and the control buffers

FS is 2048 in 12-bit mode and 32 in 6-bit mode, and one LSB is 0.4 V / FS
(195 uV and 12.5 mV).

3. Integration
--------------

3.1 Macro and logic
~~~~~~~~~~~~~~~~~~~

tislope_analog holds the integrator core, the array, the comparator and the
bias. tislope_ctrl is SystemVerilog that the chip's logic flow synthesises on
sky130_fd_sc_hd cells. Each switch and array control leaves a flop of
tislope_ctrl and reaches the macro through a sky130_fd_sc_hd__buf_2 on vddd,
as in every whole-converter testbench. The signals between the two are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Signal
     - Direction
     - Function
   * - s_in, s_cal, s_refp, s_refn
     - to macro
     - input and reference switches onto rin, at most one asserted at a time
   * - s_az
     - to macro
     - auto-zero switch across C_int, asserted in WAIT, AZ and reset
   * - sel12
     - to macro
     - array mode, high for 12-bit. It changes only in WAIT or on the edge
       that starts AZ.
   * - fine
     - to macro
     - FINE path of the array, asserted only in the 6-bit FINE phases
   * - cmp_en
     - to macro
     - comparator clock gate, asserted in PRESET, ZERO, UP, DOWN, FINE and
       the last clock of INT
   * - cmp
     - to logic
     - comparator decision, from the NOR SR latch
   * - clk
     - to both
     - the comparator evaluates on the falling edge of the same clock

Transistor runs of the converter must hold the time step to 100 ps or less,
because longer steps misplace the comparator's decisions (design notes 10.1
and 10.4).

3.2 Timing
~~~~~~~~~~

Every control is registered on the rising clock edge from the next phase, so
no decode glitch reaches a switch, and the next phase's switch is asserted on
the edge that ends the last phase. There is no whole-clock break between
phases. Each transmission gate instead closes about 1 ns after its enable
rises and opens at once (break-before-make inside the cell), so two sources
never meet on rin and rin never floats for a clock. The figures of the gate
alone, from a scratch deck with two gates on 300 fF (schematic), are given
below.

============  =========  ==========  =======
Corner        turn-on    turn-off    gap
============  =========  ==========  =======
tt            1.14 ns    0.31 ns     0.82 ns
ss_cold       1.71 ns    0.45 ns     1.26 ns
ff_hot        0.91 ns    0.28 ns     0.63 ns
============  =========  ==========  =======

On the drawn core the gate wiring slows each switch, and rin is half-way to
its new source 3.2 to 3.7 ns after the state changes at tt. The array delays
its bypass swap by two long-channel inverters to match (about 3.5 ns at tt
and 5.2 ns at ss_cold), so the swap follows the drawn switches and not the
schematic ones.

The comparator decides on the falling edge, and tislope_ctrl reads cmp on the
next rising edge with no synchroniser, because a flop would add a clock to
every crossing. The path from the falling edge through the comparator to the
logic's flops must therefore fit in half a clock (10 ns). The comparator
takes at most 5 ns (the specification's limit, 1.88 ns worst in section 6),
and the logic flow times cmp as an input 5 ns after the falling edge.

The logic through the kit's stock OpenROAD flow on sky130hd gave the figures
below (logic_flow testbench, CI run of commit 8939574, slow corner ss, -40 C,
1.60 V, fast corner ff, -40 C, 1.95 V, 5% derate). The kit has no 125 C or
1.98 V library, so these are the nearest corners to the specification's
range.

===============================  ===================  ===================
Figure                           slow                 fast
===============================  ===================  ===================
worst setup slack                +0.613 ns            +3.847 ns
worst hold slack                 +0.327 ns            +0.119 ns
routing and DRC violations       0
standard-cell area, no fill      26,074 um2
cells with tap cells, no fill    3,476
===============================  ===================  ===================

3.3 Analog ground and references
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vag is the chip's analog ground. The converter draws a charge from it each
time S_cal closes onto rin while rin still sits at a reference, at the start
of the calibration's INT and at every DONE, and vrefp and vrefn take the
same kind of charge when their switches close. rin carries a few hundred fF
of switch junctions and wiring, and the comparator also kicks vag on every
clock in which it runs. The table below gives the disturbance of each pin
behind the testbenches' 100 Ohm, with and without 1 nF to vssa on each of
the three, from two scratch runs of the calibrate testbench at tt on the
nominal sample (commit 7573254). The peak-to-peak figures of the references
include their steady shift of about 0.8 mV under the conversion's current.

====================================  ==============  ===========
Figure                                no decoupling   1 nF each
====================================  ==============  ===========
vag, largest excursion                111 mV          0.47 mV
vrefp, peak to peak after 1 us        212 mV          1.07 mV
vrefn, peak to peak after 1 us        204 mV          1.19 mV
offset before calibration             -0.083 LSB      -0.068 LSB
residual offset after calibration     -0.063 LSB      -0.063 LSB
====================================  ==============  ===========

The converter's own result is not disturbed beyond a few hundredths of an
LSB either way, because each kick is over within a few nanoseconds and
lands alike in every conversion. Other users of vag and of the references
on the chip will see the kicks, so each of the three pins must be decoupled
to vssa with at least 1 nF close to the macro.

Only vrefp 1.3 V, vrefn 0.5 V and vag 0.9 V were simulated on transistors.
One LSB is (vrefp - vrefn) / (2 FS), and the integrator's swing scales with
the span vrefp - vrefn as it does with the clock period (section 3.6). UP
runs on vag - vrefn and DOWN on vrefp - vag. The calibration integrates vag
and so sees no difference between the two spans. A difference
d = vrefp + vrefn - 2 vag bows the transfer, because a positive input is
counted in UP and a negative one in DOWN: the end-point INL at mid-scale is
about FS d / (vrefp - vrefn), one 12-bit LSB for each 0.39 mV of d. The model
with vrefp at 1.3008 V and the tt parameters read an INL of 2.12 LSB over the
12-bit sweep, against 0.26 LSB with the references as above (scratch run of
the model's sweep task, commit 6fbe55c). vag must therefore sit at the
midpoint of vrefp and vrefn, for example taken from a divider between them,
within about 0.2 mV for a 12-bit INL within half an LSB of this term. In
6-bit mode the same d costs 1/64 of that.

3.4 Input resistance and source impedance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input is connected to the array only during INT and is open otherwise.
During INT it draws (vin - vag) / R_in, and the code is the mean of vin over
the INT window (0.64 us in 6-bit, 81.92 us in 12-bit mode). When S_in closes,
the source also takes the charge of rin from its previous level (vrefn in
6-bit, vrefp in 12-bit mode). The
input resistance in each mode is given below, with the source resistance
that keeps the gain error within 1/4 LSB at full scale.

.. list-table::
   :header-rows: 1
   :widths: 12 40 20 28

   * - Mode
     - Path from vin
     - R_in
     - Source resistance for 1/4 LSB
   * - 12-bit
     - S_in, 128 units in series
     - about 5.73 MOhm
     - at most 700 Ohm
   * - 6-bit
     - S_in, unit 1 and the coarse bypass
     - about 44.8 kOhm plus switches
     - at most 350 Ohm

These source resistances are a calculation, not a simulation. A source
resistance Rs in series with R_in lowers the input current by Rs / R_in, so
it adds a gain error of about Rs / R_in, that is 2048 Rs / R_in LSB at 12-bit
full scale and 32 Rs / R_in at 6-bit full scale. 1/4 LSB then needs Rs at
most 5.73 MOhm / 8192 (700 Ohm) in 12-bit and 44.8 kOhm / 128 (350 Ohm) in
6-bit mode. The 12-bit figure is twice the 6-bit one because each 12-bit LSB
spans two clocks of INT. The switches on the path (29 to 84 Ohm for the
transmission gate at tt, up to 272 Ohm at ss_cold, and the bypass, about
3 kOhm at ss_cold) add to R_in and relax the 6-bit figure slightly. The
references see the same rule, because their own source resistance changes
the de-integration current in the same ratio. res_high_po varies with the
process corner, so R_in is given at tt.

3.5 Supplies, grounds and reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vssa and vssd must be at the same potential at the macro. Every testbench
ties both to one ground, and the control buffers, the comparator's output
and the references are all taken against it, so no offset between the two
grounds was simulated. vdda and vddd may differ within 1.62 to 1.98 V: the
shortest testbenches were run with them 0.36 V apart either way (design
notes 11.2).

rst_n clears every flop of tislope_ctrl at once and is released through a
two-flop synchroniser, so its rising edge needs no timing against clk. It
must be held low until vdda and vddd are within range and clk runs, because
the calibration that follows the release converts vag and must see settled
references and bias. The bias settles by the end of a 1 us supply ramp
(bias_start testbench). The testbenches release rst_n 200 ns after a 100 ns
ramp (convert, calibrate) and at the end of a 1 us ramp (startup). Reset
pulses of about three clocks, asserted between clock edges while a phase
runs, were simulated in the logic testbench (in PRESET, INT, UP and FINE)
and in the reset test in Icarus, both on the RTL. The shortest pulse that the kit's reset flops accept was not
characterised, so a pulse of at least three clocks is required.

3.6 Clock
~~~~~~~~~

Every testbench runs the clock at 50 MHz, and no other frequency was
simulated. The clock period T sets the integrator's swing, because a
full-scale INT moves vint by 0.4 V FS T / (R C_int), about 0.29 V at 50 MHz
(FS of 4096 clocks with R of 5.73 MOhm in 12-bit mode and 32 clocks with
about 47 kOhm in 6-bit mode, C_int 20 pF,
both at tt). The swing grows as 1/f and with the low corner of R and C, and
it must stay within the op-amp's linear range (vint 0.475 to 1.325 V around
a threshold near 0.9 V), so a clock below about 35 MHz leaves that range.
Towards higher frequencies the comparator's decision must reach the logic
within half a clock, the switches' turn-on of 3 to 5 ns on the drawn core
must stay a small part of a clock, and the K clocks past every crossing must
cover the array's delay of about 200 ns in 12-bit mode. The logic was timed
at 50 MHz with 0.6 ns of setup slack at its slow corner. Both bounds are
estimates, not simulations.

4. Operation
------------

4.1 Phases
~~~~~~~~~~

Every conversion follows the same sequence of switches, whatever the sign of
the input. ZERO ramps vint down with vrefp to the threshold, INT integrates
the input for FS clocks, UP ramps vint up with vrefn until it is above the
threshold and K clocks more, and DOWN ramps it down with vrefp to the
threshold again. Both ends of the count are downward crossings, so the
comparator's offset and latency, the op-amp's lag and the array's delay fall
on two alike crossings and cancel. In 6-bit mode ZERO and DOWN are each
followed by a FINE phase, which ramps vint back up with vrefn through units 1
to 16 of the array at 1/16 of the coarse rate until the comparator reads high.
Both ends of a 6-bit conversion are then resolved to 1/16 clock, and the code
is rounded rather than truncated. 12-bit mode skips FINE, so its crossings
are whole clocks. In 12-bit mode the array is 128 units long and every phase
runs twice as long as a 2048-clock scale would need, so each count is half
an LSB and every code can be reached for op-amp offsets up to 30 mV. The
code, result_fine, ovr and the offset pin are in LSB in both modes. The phases are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 26 29 29

   * - Phase
     - Switches
     - 6-bit
     - 12-bit
   * - WAIT
     - S_cal, S_az
     - 32 clocks, after reset only
     - 32 clocks, after reset only
   * - AZ
     - S_cal, S_az
     - 16 clocks
     - 256 clocks
   * - PRESET
     - S_refn
     - until cmp is high (time-out 24), then K = 4 clocks
     - until cmp is high (time-out 1280), then K = 64 clocks
   * - ZERO
     - S_refp
     - until cmp is low, time-out 24
     - until cmp is low, time-out 1280
   * - FINE
     - S_refn, fine
     - until cmp is high, time-out 48
     - skipped
   * - INT
     - S_in (S_cal when calibrating)
     - 32 clocks (64 when calibrating)
     - 4096 clocks (8192 when calibrating)
   * - UP
     - S_refn
     - until cmp is high, then 4 clocks, time-out 48
     - until cmp is high, then 64 clocks, time-out 5128
   * - DOWN
     - S_refp
     - until cmp is low, time-out 56
     - until cmp is low, time-out 5256
   * - FINE
     - S_refn, fine
     - as above, counted in sixteenths
     - skipped
   * - DONE
     - S_cal
     - 2 clocks
     - 2 clocks

With T_a clocks of UP plus f/16 for the FINE clocks after DOWN, n_r clocks of
DOWN and the stored w, the code is

.. math::

   D = \mathrm{round}\left(T_a - n_r + w \, \frac{FS + T_a + n_r}{FS}\right)

which equals FS (vin - vag) / 0.4 V for any op-amp offset. Here FS is the
INT length in clocks (32 or 4096) and the counts are in clocks. In 12-bit
mode the result is halved before it is rounded, so that the code is
2048 (vin - vag) / 0.4 V. The code saturates
at -FS and FS-1. ovr is set on an UP, DOWN or FINE time-out and whenever the
unrounded result lies more than half an LSB beyond the input range (above
FS + 1/2 or below -FS - 1/2), so every code clamped by more than that carries
it. An input at +FS itself reads FS-1 with ovr low at every corner of
section 6 (not at ss, -40 C, 1.62 V with passives low, section 10). valid
pulses for one clock at the end of DONE, and the outputs hold until the next
code.

4.2 Conversion time
~~~~~~~~~~~~~~~~~~~

The conversion time depends on the input, because UP or DOWN runs for about FS
(vin - vag) / 0.4 V clocks in magnitude, and in 6-bit mode also on where the
crossings fall within a clock, because that sets the FINE lengths. The plot
below gives the time from the start of AZ to the end of DONE against the input
in both modes, computed by ``scripts/datasheet_plots.py`` from the phase rules
of tislope_ctrl on the behavioural integrator of the logic testbench (the
op-amp and comparator offsets, R C of 1.4 FS clocks, and the op-amp's lag of
0.54 clock at tt, by which the comparator sees every coarse crossing late).
The light band covers the logic testbench's ranges (op-amp offset +/-30 mV,
comparator offset +/-20 mV, R C from 0.71 to 1.4 of nominal, lag 0 to 0.66
clock). In 6-bit mode each curve is drawn as its range over each LSB.

.. figure:: tislope_conversion_time.png
   :alt: conversion time against input in both modes

   Conversion time against vin - vag, made by scripts/datasheet_plots.py
   (``make plots``).

The times from the same script at zero and full scale are given below. The
first code after reset release adds the reset synchroniser, WAIT and the
calibration.

.. list-table::
   :header-rows: 1
   :widths: 12 12 24 24 28

   * - Mode
     - Input
     - No offsets, lag 0.54
     - Longest, testbench ranges
     - First code after reset release
   * - 6-bit
     - -FS
     - 174 clocks, 3.48 us
     - 187 clocks, 3.74 us
     - 7.64 us
   * - 6-bit
     - 0
     - 142 clocks, 2.84 us
     - 149 clocks, 2.98 us
     - 7.00 us
   * - 6-bit
     - +FS
     - 174 clocks, 3.48 us
     - 195 clocks, 3.90 us
     - 7.64 us
   * - 12-bit
     - -FS
     - 8,714 clocks, 174.3 us
     - 10,482 clocks, 209.6 us
     - 349.4 us
   * - 12-bit
     - 0
     - 4,624 clocks, 92.5 us
     - 6,054 clocks, 121.1 us
     - 267.6 us
   * - 12-bit
     - +FS
     - 8,720 clocks, 174.4 us
     - 10,450 clocks, 209.0 us
     - 349.5 us

The formula was checked against the logic testbench. With that testbench's
conditions for its phase log (op-amp offset +30 mV, comparator offset
-20 mV, nominal R C, no lag) the script gives 134 clocks at +FS and 147 at
-FS in 6-bit mode, phase by phase the same as the log that ``make
logic-test`` prints, and 315 clocks (6.30 us) from reset release to the first
code at +FS against the testbench's 6.300 us. With no offsets and a lag of
0.54 clock it gives 172 clocks at -30 and +30 LSB, against 171 and 173 clocks
for the same levels on transistors (convert testbench at tt, CI run of commit
8939574), where the FINE phases took 30 to 34 clocks. At 12 bits, with the
logic testbench's conditions, the script gives 8,937 clocks at +FS and
10,171 at -FS, phase by phase the same as the 12-bit log that ``make
logic-test`` prints.

5. Calibration
--------------

The calibration runs after every reset (after WAIT) and after every change
of mode12, which restarts the sequence at AZ. It is one conversion with S_cal
on during INT, so vag is converted, and INT lasts 2 FS clocks in both modes.
A 20-step division then gives

.. math::

   w = -FS \, \frac{T_a - n_r}{2 FS + T_a + n_r}

which is the op-amp offset in LSB. It is stored in 1/64 LSB, and cal_done is
asserted 20 clocks after the calibration's DONE. The offset pin shows w in
half-LSB units. No code is given for the calibration conversion, and the
first code follows one conversion later. The calibration does not run again
until the next reset or mode change.

The offset Vos on vneg enters a conversion twice. The input is integrated as
vin - vag - Vos, and the references as 0.4 V + Vos in UP and 0.4 V - Vos in
DOWN, so the two polarities see different reference rates. The charge
balance gives FS (vin - vag) / 0.4 V = T_a - n_r + w (FS + T_a + n_r) / FS, in
which the term w removes the offset and w (T_a + n_r) / FS removes the gain
difference between the polarities. The comparator's offset needs no
calibration, because both ends of the count are downward crossings. A
constant error in every conversion (charge moved at the switch changes) is
not removed by the calibration and shows as readings a few hundredths of an
LSB low at tt.

6. Characteristics
------------------

The corners are given below.

============  =========  ======  =======  ========  ==========
Corner        Process    vdda    vddd     Temp      Passives
============  =========  ======  =======  ========  ==========
tt            tt         1.8 V   1.8 V    27 C      typical
ss_cold       ss         1.62 V  1.62 V   -40 C     high
ff_hot        ff         1.98 V  1.98 V   125 C     low
============  =========  ======  =======  ========  ==========

The characteristics at each corner are given below, all from the CI run of
commit 302405e (``.ci/run`` in a clean clone, 4,228 s, SIGNOFF OPEN for the
converter with every failure on the pending list, SIGNOFF PASS for the drawn
core), except the comparator decision, which is the slower direction from
the CI run of commit 729ea55 (3,471 s, the same verdicts). Extracted means a
whole-converter or integrator testbench on the extracted integrator core,
with the array, comparator and bias on their schematics. Pending marks a project row that is unmet and listed as open.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Characteristic
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Nine 6-bit levels, worst code error
     - 0 LSB
     - 0
     - 0
     - 0
     - extracted
   * - Levels near both ends, full scales and one LSB beyond, worst code error
     - 0 LSB
     - 0
     - 1
     - 0
     - extracted, pending
   * - Full-precision readings of seventeen levels, largest error
     - within +/-1/8 LSB
     - -0.063 LSB
     - 0.453 LSB
     - -0.109 LSB
     - extracted, pending
   * - Levels with the wrong ovr
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Residual offset after calibration, 6-bit, 10 mismatch samples
     - within +/-1 LSB
     - -0.11 to -0.02 LSB
     - -0.06 to 0 LSB
     - -0.13 to 0 LSB
     - extracted
   * - Offset before calibration, 6-bit, 10 mismatch samples
     - reported
     - -0.41 to 0.12 LSB
     - -0.40 to 0.23 LSB
     - -0.36 to 0.11 LSB
     - extracted
   * - Analog power during conversion, logic excluded
     - at most 0.8 mW at tt
     - 0.352 mW
     - 0.262 mW
     - 0.510 mW
     - extracted
   * - First calibrated code after a 1 us supply ramp, 6-bit, full scale
     - at most 10 us
     - 8.68 us
     - 8.84 us
     - 8.12 us
     - extracted
   * - Op-amp DC gain in place, integrating loops
     - at least 66 dB
     - 76.8 dB
     - 76.2 dB
     - 73.4 dB
     - extracted
   * - Loop phase margin, worst of four loops
     - at least 55 deg
     - 80.8 deg
     - 89.4 deg
     - 74.3 deg
     - extracted
   * - Leakage on vneg at 125 C
     - within +/-20 pA
     - 9.4 pA
     - 11.2 pA
     - 7.6 pA
     - extracted
   * - DOWN/UP rate ratio of the 6-bit path
     - 1 +/- 0.002
     - 0.9997
     - 1.0139
     - 0.9994
     - extracted, pending
   * - FINE weight against 1/16 of the UP rate
     - 1 +/- 0.005
     - 1.0016
     - 1.0136
     - 0.9986
     - extracted, pending
   * - Comparator decision on 150 uV, worst direction
     - at most 5 ns
     - 1.29 ns
     - 1.88 ns
     - 0.99 ns
     - schematic
   * - Bias within 2% after the supply ramp ends
     - at most 1 us
     - 0 us
     - 0 us
     - 0 us
     - schematic
   * - 12-bit INL after calibration, worst over op-amp offsets of 0, +/-7.5, +/-15 and +/-30 mV
     - within +/-2 LSB
     - 0.64 LSB
     - 0.58 LSB
     - 1.54 LSB
     - model
   * - 12-bit DNL, same sweeps
     - within +/-1 LSB
     - 0.50 LSB
     - 0.50 LSB
     - 0.50 LSB
     - model
   * - 12-bit missing codes, same sweeps
     - 0
     - 0
     - 0
     - 0
     - model
   * - Model against transistors, 6-bit codes of five levels
     - within +/-1 LSB
     - 0
     - 1
     - 0
     - model
   * - Model against transistors, full-precision readings of five levels
     - at most 1/4 LSB
     - 0.219 LSB
     - 0.438 LSB
     - 0.188 LSB
     - model, pending
   * - 12-bit ENOB, worst of five seeds (stretch)
     - at least 10.5 bit
     - 8.94
     - 9.02
     - 8.94
     - model, estimate
   * - Offset drift after a 27 C calibration, -40 to 125 C, 12-bit (stretch)
     - within 2 LSB
     - 0.13 LSB
     - 0.13 LSB
     - 0.38 LSB
     - model, 1/16 LSB steps
   * - Residual offset, 12-bit, op-amp offset of -30, -15, +15 and +30 mV
     - within +/-1 LSB
     - 0.27 LSB
     - 0.30 LSB
     - -0.27 LSB
     - model

The full-precision readings of the seventeen levels of the convert testbench
are given below in LSB (extracted, same CI run). At ss_cold the readings bow
upwards near both ends, so -29.625 and +30.375 read the neighbouring codes
(section 10). The levels at +/-32 read ovr low and those at +/-33 ovr high at
every corner.

=========  ========  ========  ========
Level      tt        ss_cold   ff_hot
=========  ========  ========  ========
-30        -30.016   -29.672   -29.922 
-13        -13.031   -12.938   -12.938 
-1         -1.047    -0.953    -1.016  
+2         1.953     1.984     2.047   
+30        29.984    30.391    29.891  
-13.375    -13.422   -13.312   -13.375 
-12.625    -12.656   -12.562   -12.625 
+1.625     1.562     1.609     1.547   
+2.375     2.328     2.359     2.422   
-30.375    -30.391   -30.047   -30.422 
-29.625    -29.641   -29.297   -29.547 
+29.625    29.609    30.016    29.703  
+30.375    30.359    30.766    30.328  
+32        31.984    32.453    32.016  
-32        -32.016   -31.609   -31.922 
+33        33.000    33.453    33.016  
-33        -33.016   -32.609   -32.922 
=========  ========  ========  ========

A 12-bit conversion of three levels on transistors gave the codes below
(``make record-12bit`` on the extracted core at commit 843ad3c), beside the
model's codes at the same inputs (CI run of commit 8b822af). No run set ovr.
Both were made on the 64-unit array with one count an LSB, before 12-bit
mode counted half-LSB clocks, and the record has not been made on the
present design.

==========  ======  ====  ========  =======  ========  ======  ========
vin         Ideal   tt    model tt  ss_cold  model     ff_hot  model
==========  ======  ====  ========  =======  ========  ======  ========
0.509961 V  -1997   -1997 -1997     -1996    -1996     -1996   -1997
0.900586 V  3       3     3         3        3         3       3
1.290039 V  1997    1997  1997      1997     1997      1997    1996
==========  ======  ====  ========  =======  ========  ======  ========

7. Linearity
------------

The 12-bit transfer and INL are taken from the real-number model, because a
transistor sweep of 4,096 codes is far too long to simulate. The model runs
the real tislope_ctrl and models each analog block by equations whose
parameters come from block simulations at the same corner. After the
power-up calibration its transfer is swept with noise off at op-amp offsets
of 0, +/-7.5, +/-15 and +/-30 mV, on a whole-LSB grid from -2100 to +2100
LSB, with every step whose codes differ closed in to 1/4 LSB and every step
that skips a code to 1/256 LSB. The transition T(k) is the first x at which
the code is k or more, and INL is the deviation of T(k) from the end-point
line through T(-2047) and T(+2047), in LSB of that line, over codes -2047 to
+2047. DNL is the step from T(k) to T(k+1) less one LSB. A code never read
is missing. The figures of section 6 are the worst over the seven sweeps.
With half-LSB counts the transfer reaches every code, but for negative
offsets it is not monotonic: the code can fall back by one over a few
hundredths of an LSB as the input rises (design notes 14.16). The running
maximum in T(k) hides these falls.

The plots below are the model's sweep at tt at the model's own op-amp
offset, from the CI run of commit 302405e (INL 0.20 LSB, DNL 0.25 LSB, no
missing code).

.. figure:: tislope_transfer_12bit.png
   :alt: 12-bit transfer of the model at tt

   12-bit transfer and code error, model, tt, made by
   scripts/datasheet_plots.py from the model testbench's sweep.

.. figure:: tislope_inl_12bit.png
   :alt: 12-bit INL and DNL of the model at tt

   12-bit INL and DNL, end-point fit, model, tt, made by
   scripts/datasheet_plots.py from the model testbench's sweep.

8. Integrator waveform
----------------------

The plot below shows vint through one 6-bit conversion of +30 LSB (vin =
1.275 V) on transistors, with the phases shaded. It is the fifth level of
the convert testbench at tt on the extracted core, from the CI run of commit
302405e. INT ramps vint down from the threshold by about 0.24 V, UP brings it
back and K clocks above, and DOWN and the FINE phase after it end the
conversion just above the threshold again. The ripple in PRESET, ZERO, FINE,
UP and DOWN is the comparator's kick on every enabled clock, and the spikes
at the phase changes are the switches' charge. The conversion read 29.984
LSB.

.. figure:: tislope_conversion_vint.png
   :alt: vint through one 6-bit conversion with the phases marked

   vint of one 6-bit conversion, extracted core, tt, made by
   scripts/datasheet_plots.py from the convert testbench's waveforms.

9. Layout
---------

The integrator core is drawn with the kit's Magic device generators as one
row of devices with one metal-3 track a net, and C_int (a 4 x 4 array of MIM
units) and the Miller capacitor beside the row. The input pair is placed A B
B A between dummies. The core measures about 830 um x 114 um (94,566 um2),
and its extraction adds 2,927 fF of wiring. Every CI run checks DRC and LVS
of the core and simulates its extraction. The array, comparator and bias are
not drawn yet and are simulated from their schematics with estimated wire
loads.

.. figure:: tislope_integrator.png
   :alt: integrator core layout

   Integrator core layout, made by ``make picture``.

10. Not verified
----------------

The following was not verified, or only in part.

- 12-bit linearity is a model figure. On transistors only three 12-bit
  levels were converted at each corner, at commit 843ad3c, outside CI, on
  the 64-unit array with one count an LSB. The present design with
  half-LSB counts has not been run on transistors in 12-bit mode.
- The model takes no comparator kick on the 12-bit path, because it could
  not be measured apart from the comparator's start-up step there (design
  notes 14.3); the three 12-bit levels on transistors agree with it within
  one count. The start-up step itself is not modelled.
- Noise is only estimated. ngspice has no periodic noise analysis and its
  devices are silent in transient, so the ENOB comes from .noise of the
  integrator as built, weighted by the comparator's decision window (vint
  243 to 388 uV rms a decision), and of the comparator pair (93 to 161 uV
  rms), drawn afresh at every decision. It reads well below the stretch
  row's 10.5 bits (section 6). The op-amp's own noise at vint dominates, and
  its design fix is a later release.
- The offset drift is a model figure, read from the transitions around vag
  in 1/16 LSB steps with the block parameters of -40, 27 and 125 C.
- CI took 4,228 s on 8 cores at commit 302405e and 3,471 s at commit
  729ea55 against its aim of 30 minutes (design notes 16).
- CI runs no crossing of the specification's ranges and no split supply.
  In this release the convert testbench was run at ss, -40 C, 1.62 V with
  passives low on the present bypass (with the 64-unit array), where +30
  read 31, -30 read -29 and -12.625 read -12, and with the wider bypass of
  design notes 8.8 at that crossing and at ff, 125 C, 1.62 V with passives
  high, where every level read its ideal code. On the present design the
  converter fails at ss, -40 C, 1.62 V with passives low (see the bullet on
  the bow below). The other crossings were not run on it. The split
  supplies (vddd and vdda 0.36 V apart either way) were run on earlier
  designs only (design notes 11.2), and so was the calibration at the
  other crossings (design notes 11.3).
- The op-amp's lowest gain over the vint range at ff, 125 C, 1.62 V is
  55.1 dB against the 60 dB budget (crossing run outside CI). It misses no row
  and stays open.
- Mismatch samples were run only for the residual offset and the offset
  before calibration (ten a corner). The function levels were simulated on
  the nominal sample alone.
- The margin of the function rows is one FINE step or less (+1.625 read 1/16
  LSB inside its boundary at tt and ss_cold, and 3/64 LSB inside at ff_hot in
  the CI run of commit 8939574), and readings at ff_hot move by up to 1/8 LSB
  with the simulator's step sequence and with the order of the extracted
  capacitors. In the CI run of commit 4c244b9 -13.375 read -13.500 at
  ff_hot, on its rounding boundary (design notes 16.5).
- At ss_cold the readings read high by about 0.014 LSB for every LSB of
  input magnitude, for both signs, so levels 3/8 LSB off a code centre near
  both ends read the neighbouring code, and at ss, -40 C, 1.62 V with
  passives low -30, +30 and -32 read the neighbouring code, and +FS reads
  FS-1 with ovr set (design notes 8.10). The cause is the 6-bit bypass,
  which conducts differently in each direction there (DOWN/UP rate ratio
  1.014 at ss_cold and 1.022 at that crossing). A wider bypass removed the
  bow but moved the readings at ff_hot across a code boundary and was not
  kept (design notes 8.6 to 8.9). The rows on the end levels, the reading
  error, the rate ratio and the fine weight are unmet at ss_cold, the
  function at that crossing fails, and all are pending.
- At ff, 125 C, 1.62 V the open 12-bit bypass conducts about 1 nA through
  its channel and S_az leaks about 0.7 nA, both gross 12-bit errors there
  (design notes 7.7). They are pending.
- The decoupling was simulated at tt on the nominal sample only. The
  source-impedance figures of section 3.4 and the clock range of section
  3.6 are calculations, and the reference asymmetry of section 3.3 was run
  on the model only.
- The conversion times of section 4.2 come from the phase rules on a
  behavioural integrator, checked against the logic testbench and against
  two 6-bit conversions on transistors at tt.
- The logic was timed at -40 C only (ss, 1.60 V and ff, 1.95 V), because the
  kit has no 125 C or 1.98 V library.
- Only the integrator core is drawn. The array's substrate capacitance and
  the wiring of the array, comparator and bias are schematic estimates.
- The swap delay of the array is timed to the drawn core. No schematic-only
  convert run was made with it.

11. Model for chip simulation
-----------------------------

tislope_model (``model/tislope_model.sv`` with ``model/tislope_analog_model.sv``
and ``logic/tislope_ctrl.sv``) is a real-number SystemVerilog model of the
whole converter around the real logic, for chip simulations in Verilator or
another simulator with real ports. It was run only in Verilator 5.046 with
``--timing``. Its ports are those of section 2, with vin, vag, vrefp and
vrefn as real volts and vint as an extra real output. Its parameters are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Parameter
     - Default
     - Meaning
   * - CLOCK_PERIOD_S
     - 20e-9
     - clock period that the model assumes for its switch timing and noise
       window. It must match the clock that drives clk, and it must stay
       above twice the switches', the array's and the comparator's delays,
       which the model checks when it loads its parameters.
   * - PARAMETER_FILE
     - empty
     - path of a parameter file, loaded at time zero. Left empty, the
       parameters must be loaded with ``analog.load(path)`` before the first
       falling clock edge, or the model stops.

The parameter files ``model/params_tt.txt``, ``model/params_ss_cold.txt``
and ``model/params_ff_hot.txt`` hold the block parameters of each corner at
the corner's own temperature. They are written by
``scripts/model_blocks.py`` inside the model testbench (block runs of the
op-amp, array, switches and comparator on the extracted core and the
schematics, then a fit) and were copied from the model testbench's runs at
commit 4f85b14, as each file's first lines say. A corner with other
conditions is made by ``signoff sim signoff/tislope.toml model --corner
NAME`` with a corner of that name in the configuration, and its
``blocks_TEMP/params.txt`` is the file. Three tasks of the instance analog
change a run: ``set_offset(volts)`` replaces the simulated op-amp offset,
``set_noise(on, seed)`` turns on the estimated noise of section 6 with a
seed, and ``set_supply(volts)`` sets vdda for the supply-dependent terms.
The model's limits are those of section 10: it takes no comparator kick on
the 12-bit path, its noise is an estimate, and its 12-bit INL is its own
figure, checked on transistors at three levels only.

