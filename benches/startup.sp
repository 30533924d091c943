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

* the run ends after the first calibrated code
.param codes_needed = 1
.include $ROOT/benches/valid_count.sp

* Only the vectors that the figures use are kept, because at steps of 100 ps
* or less a run that stores every node of the extracted core needs gigabytes.
.save v(valid) v(ovr) v(cal_done) v(xconv.xana.vint) v(level) v(level_last) v(valid_late)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
+ v(result0) v(result1) v(result2) v(result3) v(result4) v(result5) v(result6) v(result7) v(result8) v(result9)
+ v(result10) v(result11) v(result12) v(result13) v(result14) v(result15) v(result16) v(result17) v(result18) v(result19)

* Steps held to 100 ps for the comparator latch (design notes 10.1)
.control
set wr_singlescale
set wr_vecnames
set keep = ( valid ovr cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ result10 result11 result12 result13 result14 result15 result16 result17 result18 result19 )
stop when v(level) > v(level_last) when v(valid) < 0.9 when v(valid_late) < 0.3
tran 2n 10.5u 0 100p uic
.endc

.include $ROOT/benches/waves_at_stop.sp

.end
