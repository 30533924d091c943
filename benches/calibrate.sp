Tislope testbench calibrate.sp: residual offset at vag after the power-up calibration
* ============================================================================
* calibrate.sp    residual offset at vag after the power-up calibration
* ============================================================================

.include $ROOT/benches/converter_fixture.sp

.param t_ramp     = 100n
.param t_reset    = 300n
.param mode12_pin = 0
.include $ROOT/benches/converter_sources.sp

* input on analog ground, from its own 100 Ohm source
vvin vin_source 0 pwl(0 0 {t_ramp} 0.9)
rvin vin_source vin 100

* the run ends after the first calibrated code
.param codes_needed = 1
.include $ROOT/benches/valid_count.sp

* Only the vectors that the figures use are kept, because at steps of 100 ps
* or less a run that stores every node of the extracted core needs gigabytes.
.save v(valid) v(ovr) v(cal_done) v(xconv.xana.vint) v(level) v(level_last) v(valid_late)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
+ v(offset0) v(offset1) v(offset2) v(offset3) v(offset4) v(offset5) v(offset6) v(offset7) v(offset8) v(offset9) v(offset10) v(offset11)
+ v(state0) v(state1) v(state2) v(state3)
+ v(vag)
+ v(result0) v(result1) v(result2) v(result3) v(result4) v(result5) v(result6) v(result7) v(result8) v(result9)
+ v(result10) v(result11) v(result12) v(result13) v(result14) v(result15) v(result16) v(result17) v(result18) v(result19)

* Steps held to 100 ps for the comparator latch (design notes 10.1)
.control
set wr_singlescale
set wr_vecnames
set keep = ( valid ovr cal_done vint
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 offset8 offset9 offset10 offset11
+ state0 state1 state2 state3
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ result10 result11 result12 result13 result14 result15 result16 result17 result18 result19 )

* In the CI runs the code at vag came by 7.7 us in every sample at every
* corner, so a run that has not stopped on it by 8.6 us ends there.
stop when v(level) > v(level_last) when v(valid) < 0.9 when v(valid_late) < 0.3
tran 2n 8.6u 0 100p uic

* vag disturbance after the reset, when S_cal closes onto a charged rin
meas tran vag_mean avg v(vag) from=1u
meas tran vag_high max v(vag) from=1u
meas tran vag_low  min v(vag) from=1u
let vag_kick = (vag_high - vag_mean) * 1000
if vag_mean - vag_low > vag_high - vag_mean
  let vag_kick = (vag_mean - vag_low) * 1000
end
echo "vag_kick_mv = $&vag_kick"

let vint = v(xconv.xana.vint)
.endc

.include $ROOT/benches/waves_at_stop.sp

.end
