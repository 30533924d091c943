Tislope testbench model_convert.sp: the five function levels on transistors, for the model
* ============================================================================
* model_convert.sp    five 6-bit levels on transistors, for the model
* ============================================================================

* The model testbench puts the corner's models and cells ahead of this deck
* and replaces $ROOT with the project's root.

.include $ROOT/benches/converter_fixture.sp

.param t_ramp     = 100n
.param t_reset    = 300n
.param mode12_pin = 0
.include $ROOT/benches/converter_sources.sp

* ----------------------------------------------------------------------------
* Input levels, one for each conversion
* ----------------------------------------------------------------------------

* A ripple counter advances on every valid pulse, as in the convert
* testbench, so each conversion gets the next level.
avalid [valid] [valid_logic] level_adc
.model level_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p)
acount0 count0_n valid_logic   null null count0 count0_n level_dff
acount1 count1_n count0_n      null null count1 count1_n level_dff
acount2 count2_n count1_n      null null count2 count2_n level_dff
.model level_dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=100p fall_delay=100p)
acount_dac [count0 count1 count2] [level0 level1 level2] level_dac
.model level_dac dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

* Codes -30, -13, -1, +2, +30 at 12.5 mV an LSB around vag
bvin vin_source 0 v = 0.9 + 0.0125 * (
+   v(level) < 0.5 ? -30 :
+   v(level) < 1.5 ? -13 :
+   v(level) < 2.5 ? -1  :
+   v(level) < 3.5 ? 2   : 30)
blevel level 0 v = v(level0) + 2 * v(level1) + 4 * v(level2)
rvin vin_source vin 100

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(valid) v(ovr) v(cal_done) v(xconv.xana.vint)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
+ v(state0) v(state1) v(state2) v(state3)
+ v(result0) v(result1) v(result2) v(result3) v(result4) v(result5) v(result6) v(result7) v(result8) v(result9)
+ v(result10) v(result11) v(result12) v(result13) v(result14) v(result15) v(result16) v(result17) v(result18) v(result19)

* Steps held to 100 ps as in the convert testbench. In the CI run of commit
* 8939574 the convert testbench's fifth code came by 20.6 us at every
* corner, so the run ends at 21.2 us.
.control
set wr_singlescale
set wr_vecnames
tran 2n 21.2u 0 100p uic
linearize
let vint = v(xconv.xana.vint)
wrdata waves.txt valid ovr cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ state0 state1 state2 state3
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ result10 result11 result12 result13 result14 result15 result16 result17 result18 result19 vint
.endc

.end
