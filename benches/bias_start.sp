Tislope testbench bias_start.sp: bias generator start-up from supply ramps
* ============================================================================
* bias_start.sp    bias generator start-up from supply ramps
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and analog ground
* ----------------------------------------------------------------------------

vfast  vdd_fast  0  pwl(0 0 1u {vdd})
vslow  vdd_slow  0  pwl(0 0 100u {vdd})
vag    vag_src   0  0.9
rag    vag_src   vag  100

* ----------------------------------------------------------------------------
* 1 us ramp
* ----------------------------------------------------------------------------

xbias_fast  bias_fast  vdd_fast  0  tislope_bias
vsense_fast bias_fast  ibias_fast  0
* load: the integrator's op-amp in unity gain through S_az
xint_fast   vag vag vag vag vag neg_fast out_fast 0 0 0 0 vdd_fast ibias_fast vdd_fast 0
+ tislope_integrator

* ----------------------------------------------------------------------------
* 100 us ramp
* ----------------------------------------------------------------------------

xbias_slow  bias_slow  vdd_slow  0  tislope_bias
vsense_slow bias_slow  ibias_slow  0
xint_slow   vag vag vag vag vag neg_slow out_slow 0 0 0 0 vdd_slow ibias_slow vdd_slow 0
+ tislope_integrator

.control
set num_threads=1
tran 2n 150u 0 5n uic

meas tran ifast_end find i(vsense_fast) at=150u >> meas.log
meas tran islow_end find i(vsense_slow) at=150u >> meas.log
let error_fast = abs(i(vsense_fast) / ifast_end - 1)
let error_slow = abs(i(vsense_slow) / islow_end - 1)
meas tran enter_fast when error_fast=0.02 cross=last >> meas.log
meas tran enter_slow when error_slow=0.02 cross=last >> meas.log

* A current that is already within 2 % when the ramp ends settles at 0 us,
* so the time after the ramp is clipped at zero rather than printed negative.
let settle_fast = (enter_fast - 1e-6) * 1e6
let settle_slow = (enter_slow - 100e-6) * 1e6
if settle_fast < 0
  let settle_fast = 0
end
if settle_slow < 0
  let settle_slow = 0
end
let ibias = ifast_end * 1e6

echo "settle_us = $&settle_fast"
echo "settle_us = $&settle_slow"
echo "ibias_ua = $&ibias"
.endc

.end
