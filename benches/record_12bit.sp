Tislope testbench record_12bit.sp: one 12-bit conversion after the power-up calibration
* ============================================================================
* record_12bit.sp    one 12-bit conversion after the power-up calibration
* ============================================================================

.include $ROOT/benches/converter_fixture.sp

.param t_ramp     = 100n
.param t_reset    = 300n
.param mode12_pin = 1
.include $ROOT/benches/converter_sources.sp

* ideal code, set for each run with --at ideal_code=N
.param ideal_code = 0

* vin at 0.4 V / 2048 an LSB around vag, ramped with the supply
vvin vin_source 0 pwl(0 0 {t_ramp} {0.9 + 0.4 * ideal_code / 2048})
rvin vin_source vin 100

* ----------------------------------------------------------------------------
* Run and waveforms
* ----------------------------------------------------------------------------

* The 2 FS calibration and one conversion take about 355 us at these levels
* in the model at tt, and up to 405 us at either end of the range with 30 mV
* of op-amp offset.
* Only the written signals are kept, on the 2 ns output grid, because a run
* that stores every node at every 50 ps step needs more than 8 GB.
.save v(vddd) v(valid) v(ovr) v(cal_done) v(xconv.xana.vint)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
+ v(state0) v(state1) v(state2) v(state3)
.options interp
* Steps held to 50 ps for the comparator latch (design notes 10.1)
.control
set wr_singlescale
set wr_vecnames
tran 2n 410u 0 50p uic
linearize v(vddd) v(valid) v(ovr) v(cal_done) v(xconv.xana.vint)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
+ v(state0) v(state1) v(state2) v(state3)
let vint = v(xconv.xana.vint)
wrdata waves.txt vddd valid ovr cal_done vint
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ state0 state1 state2 state3
.endc

.end
