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

* Steps are held to 50 ps, because with longer ones the trapezoidal rule can
* flip the sign of the comparator latch's growing difference.
.control
set wr_singlescale
set wr_vecnames
tran 2n 9.5u 0 50p uic
linearize v(valid) v(ovr) v(cal_done) v(xconv.xana.vint)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
+ v(offset0) v(offset1) v(offset2) v(offset3) v(offset4) v(offset5)
+ v(offset6) v(offset7) v(offset8) v(offset9) v(offset10) v(offset11)
+ v(state0) v(state1) v(state2) v(state3)
let vint = v(xconv.xana.vint)
wrdata waves.txt valid ovr cal_done vint
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 offset8 offset9 offset10 offset11
+ state0 state1 state2 state3
.endc

.end
