Tislope testbench startup.sp: 1 us supply ramp to the first calibrated code
* ============================================================================
* startup.sp    1 us supply ramp to the first calibrated code
* ============================================================================

.include $ROOT/benches/converter_fixture.sp

* rst_n is released at the end of the ramp
.param t_ramp     = 1u
.param t_reset    = 1u
.param mode12_pin = 0
.include $ROOT/benches/converter_sources.sp

* full-scale input, vag + 0.4 V, ramped with the supply
vvin vin_source 0 pwl(0 0 {t_ramp} 1.3)
rvin vin_source vin 100

* Steps are held to 50 ps, because with longer ones the trapezoidal rule can
* flip the sign of the comparator latch's growing difference.
.control
set wr_singlescale
set wr_vecnames
tran 2n 10.5u 0 50p uic
linearize v(valid) v(ovr) v(cal_done)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
wrdata waves.txt valid ovr cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
.endc

.end
