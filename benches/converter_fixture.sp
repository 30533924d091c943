* ============================================================================
* converter_fixture.sp    whole converter with its logic, for testbenches
* ============================================================================

* The analog part is transistors from the leaf cells up. The logic runs in
* d_cosim behind the bridges and kit buffers of tislope_logic.

.include $ROOT/spice/tislope_analog.sp
.include $ROOT/spice/tislope_logic.sp

.subckt converter_fixture vin vag vrefp vrefn clk rst_n mode12 vdda vddd valid ovr cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 offset8 offset9 offset10 offset11
+ state0 state1 state2 state3
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ result10 result11 result12 result13 result14 result15 result16 result17 result18 result19

xana vin vag vrefp vrefn clk s_in s_cal s_refp s_refn s_az sel12 fine cmp_en cmp vdda 0
+ tislope_analog

xlog clk rst_n mode12 cmp s_in s_cal s_refp s_refn s_az sel12 fine cmp_en valid ovr cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 offset8 offset9 offset10 offset11
+ state0 state1 state2 state3
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ result10 result11 result12 result13 result14 result15 result16 result17 result18 result19
+ vddd 0 tislope_logic

.ends converter_fixture
