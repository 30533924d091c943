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

* The model testbench runs the five levels in parallel decks, each after its
* own power-up calibration, and sets first_level, codes_needed and run_end
* for each. The level changes at the end of DONE, with S_in open until the
* next INT.
.param first_level  = 0
.param codes_needed = 5
.param run_end      = 21.2u
.include $ROOT/benches/valid_count.sp
brun_end run_end 0 v = {run_end}

* Codes -30, -13, -1, +2, +30 at 12.5 mV an LSB around vag
bvin vin_source 0 v = 0.9 + 0.0125 * (
+   v(level) + first_level < 0.5 ? -30 :
+   v(level) + first_level < 1.5 ? -13 :
+   v(level) + first_level < 2.5 ? -1  :
+   v(level) + first_level < 3.5 ? 2   : 30)
rvin vin_source vin 100

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(valid) v(ovr) v(cal_done) v(xconv.xana.vint) v(level) v(level_last) v(valid_late) v(run_end)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
+ v(state0) v(state1) v(state2) v(state3)
+ v(result0) v(result1) v(result2) v(result3) v(result4) v(result5) v(result6) v(result7) v(result8) v(result9)
+ v(result10) v(result11) v(result12) v(result13) v(result14) v(result15) v(result16) v(result17) v(result18) v(result19)

* Steps held to 100 ps as in the convert testbench. A run that has not
* stopped on its last code by run_end ends there.
.control
set wr_singlescale
set wr_vecnames
set keep = ( valid ovr cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ state0 state1 state2 state3
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ result10 result11 result12 result13 result14 result15 result16 result17 result18 result19 vint )
stop when v(level) > v(level_last) when v(valid) < 0.9 when v(valid_late) < 0.3
stop when time > v(run_end)
tran 2n 21.2u 0 100p uic

let vint = v(xconv.xana.vint)
.endc

.include $ROOT/benches/waves_at_stop.sp

.end
