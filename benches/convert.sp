Tislope testbench convert.sp: nine 6-bit levels after the power-up calibration
* ============================================================================
* convert.sp    nine 6-bit levels after the power-up calibration
* ============================================================================

.include $ROOT/benches/converter_fixture.sp

.param t_ramp     = 100n
.param t_reset    = 300n
.param mode12_pin = 0
.include $ROOT/benches/converter_sources.sp

* ----------------------------------------------------------------------------
* Input levels, one for each conversion
* ----------------------------------------------------------------------------

* The level changes at the end of DONE, with S_in open until the next INT, so
* each conversion gets the next level whatever its length.
.param codes_needed = 17
.include $ROOT/benches/valid_count.sp

* Codes -30, -13, -1, +2, +30, levels 3/8 LSB either side of the centres of
* -13, +2, -30 and +30, then both full scales and one LSB beyond each, at
* 12.5 mV an LSB around vag
bvin vin_source 0 v = 0.9 + 0.0125 * (
+   v(level) < 0.5  ? -30     :
+   v(level) < 1.5  ? -13     :
+   v(level) < 2.5  ? -1      :
+   v(level) < 3.5  ? 2       :
+   v(level) < 4.5  ? 30      :
+   v(level) < 5.5  ? -13.375 :
+   v(level) < 6.5  ? -12.625 :
+   v(level) < 7.5  ? 1.625   :
+   v(level) < 8.5  ? 2.375   :
+   v(level) < 9.5  ? -30.375 :
+   v(level) < 10.5 ? -29.625 :
+   v(level) < 11.5 ? 29.625  :
+   v(level) < 12.5 ? 30.375  :
+   v(level) < 13.5 ? 32      :
+   v(level) < 14.5 ? -32     :
+   v(level) < 15.5 ? 33      : -33)
rvin vin_source vin 100

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* Only the vectors that the figures use are kept, because at steps of 100 ps
* or less a run that stores every node of the extracted core needs gigabytes.
.save v(valid) v(ovr) v(cal_done) v(xconv.xana.vint) v(level) v(level_last) v(valid_late)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
+ v(state0) v(state1) v(state2) v(state3)
+ v(vdda) i(vsup_a)
+ v(result0) v(result1) v(result2) v(result3) v(result4) v(result5) v(result6) v(result7) v(result8) v(result9)
+ v(result10) v(result11) v(result12) v(result13) v(result14) v(result15) v(result16) v(result17) v(result18) v(result19)

* Steps held to 100 ps for the comparator latch (design notes 10.1)
.control
set wr_singlescale
set wr_vecnames
set keep = ( valid ovr cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ state0 state1 state2 state3
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ result10 result11 result12 result13 result14 result15 result16 result17 result18 result19 vint )

* The seventeenth code came by 59.8 us at tt, so a run that has not stopped on
* it by 68 us ends there.
stop when v(level) > v(level_last) when v(valid) < 0.9 when v(valid_late) < 0.3
tran 2n 68u 0 100p uic

* analog supply power over four whole conversions
let analog_power = -v(vdda) * i(vsup_a)
meas tran t_second when v(valid)=0.8 rise=2
meas tran t_fifth  when v(valid)=0.8 rise=5
meas tran power_w avg analog_power from=t_second to=t_fifth
let power = power_w * 1000
echo "power_mw = $&power"

let vint = v(xconv.xana.vint)
.endc

.include $ROOT/benches/waves_at_stop.sp

.end
