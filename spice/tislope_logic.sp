* ============================================================================
* tislope_logic.sp    control logic in d_cosim behind bridges
* ============================================================================

.subckt tislope_logic clk rst_n mode12 cmp s_in s_cal s_refp s_refn s_az sel12 fine cmp_en
+ valid ovr cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 offset8 offset9 offset10 offset11
+ state0 state1 state2 state3
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ result10 result11 result12 result13 result14 result15 result16 result17 result18 result19
+ vddd vssd

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

ainputs [clk rst_n mode12 cmp] [clk_d rst_n_d mode12_d cmp_d] logic_input
.model logic_input adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)

* ----------------------------------------------------------------------------
* Verilated tislope_ctrl
* ----------------------------------------------------------------------------

* The shim maps the first node of each list to the vector's MSB. Inputs are
* in_vec[3:0], then the outputs out_vec[19:0], status_vec[18:0] and
* debug_vec[19:0].
acosim [cmp_d mode12_d rst_n_d clk_d]
+ [code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  fine_d cmp_en_d sel12_d s_az_d s_refn_d s_refp_d s_cal_d s_in_d
+  state3_d state2_d state1_d state0_d
+  offset11_d offset10_d offset9_d offset8_d offset7_d offset6_d offset5_d offset4_d
+  offset3_d offset2_d offset1_d offset0_d
+  cal_done_d ovr_d valid_d
+  result19_d result18_d result17_d result16_d result15_d result14_d result13_d result12_d
+  result11_d result10_d result9_d result8_d result7_d result6_d result5_d result4_d
+  result3_d result2_d result1_d result0_d]
+ logic_core
.model logic_core d_cosim(simulation="$ROOT/build/cosim/tislope_cosim.so" delay=100p)

* ----------------------------------------------------------------------------
* Switch and comparator controls, buffered on vddd
* ----------------------------------------------------------------------------

acontrols [s_in_d s_cal_d s_refp_d s_refn_d s_az_d sel12_d fine_d cmp_en_d]
+ [s_in_a s_cal_a s_refp_a s_refn_a s_az_a sel12_a fine_a cmp_en_a] logic_output

xbuf_s_in   s_in_a   vssd vssd vddd vddd s_in   sky130_fd_sc_hd__buf_2
xbuf_s_cal  s_cal_a  vssd vssd vddd vddd s_cal  sky130_fd_sc_hd__buf_2
xbuf_s_refp s_refp_a vssd vssd vddd vddd s_refp sky130_fd_sc_hd__buf_2
xbuf_s_refn s_refn_a vssd vssd vddd vddd s_refn sky130_fd_sc_hd__buf_2
xbuf_s_az   s_az_a   vssd vssd vddd vddd s_az   sky130_fd_sc_hd__buf_2
xbuf_sel12  sel12_a  vssd vssd vddd vddd sel12  sky130_fd_sc_hd__buf_2
xbuf_fine   fine_a   vssd vssd vddd vddd fine   sky130_fd_sc_hd__buf_2
xbuf_cmp_en cmp_en_a vssd vssd vddd vddd cmp_en sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Result and debug outputs, read by testbenches
* ----------------------------------------------------------------------------

aresults [valid_d ovr_d cal_done_d
+ code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d code10_d code11_d
+ offset0_d offset1_d offset2_d offset3_d offset4_d offset5_d offset6_d offset7_d
+ offset8_d offset9_d offset10_d offset11_d
+ state0_d state1_d state2_d state3_d
+ result0_d result1_d result2_d result3_d result4_d result5_d result6_d result7_d result8_d result9_d
+ result10_d result11_d result12_d result13_d result14_d result15_d result16_d result17_d
+ result18_d result19_d]
+ [valid ovr cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7
+ offset8 offset9 offset10 offset11
+ state0 state1 state2 state3
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ result10 result11 result12 result13 result14 result15 result16 result17 result18 result19]
+ logic_output

* dac_bridge drives against ground, so vssd must be the ground node
.model logic_output dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)

.ends tislope_logic
