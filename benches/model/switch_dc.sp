Tislope model block: on-resistance of the input switch and capacitance of rin
* ============================================================================
* switch_dc.sp    on-resistance of the input switch and capacitance of rin
* ============================================================================

vdda       vdda       0  {vdd}
vddd       vddd       0  {vddd}

vag_src    vag_src    0  0.9
rag        vag_src    vag     100
vin_src    vin_src    0  0.9
rin_src    vin_src    vin     100
vrefp_src  vrefp_src  0  1.3
rrefp      vrefp_src  vrefp   100
vrefn_src  vrefn_src  0  0.5
rrefn      vrefn_src  vrefn   100

vclk_src   clk_src    0  {vddd}
rclk       clk_src    clk     100

* ----------------------------------------------------------------------------
* Controls through the logic's buffers
* ----------------------------------------------------------------------------

voff       off_drv    0  0
von        on_drv     0  {vddd}
roff       off_drv    off_a   100
ron        on_drv     on_a    100
xbuf_off   off_a 0 0 vddd vddd off sky130_fd_sc_hd__buf_2
xbuf_on    on_a  0 0 vddd vddd on  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* On-resistance: S_in and S_az on, 1 uA drawn from rin, 12-bit array
* ----------------------------------------------------------------------------

xint_r  vin vag vrefp vrefn rin_r vneg_r vint_r on off off off on ibias_r vdda 0
+ tislope_integrator
xarr_r  rin_r vneg_r on off vdda 0 tislope_rarray
xcmp_r  vint_r vag clk off cmp_r cmpb_r vdda 0 tislope_comparator
xbias_r ibias_r vdda 0 tislope_bias
idraw   rin_r 0 1u

* ----------------------------------------------------------------------------
* rin with every input switch open, driven through 100 Ohm from a probe
* ----------------------------------------------------------------------------

* The admittance of a lone array with the same bias is taken off, because
* the array's own capacitance is in its delays.
xint_c  vin vag vrefp vrefn rin_c vneg_c vint_c off off off off on ibias_c vdda 0
+ tislope_integrator
xarr_c  rin_c vneg_c on off vdda 0 tislope_rarray
xcmp_c  vint_c vag clk off cmp_c cmpb_c vdda 0 tislope_comparator
xbias_c ibias_c vdda 0 tislope_bias
vprobe     probe_src  0  dc 0.9 ac 1
rprobe     probe_src  rin_c   100

vprobe_arr probe_arr_src 0 dc 0.9 ac 1
rprobe_arr probe_arr_src a_lone 100
vb_lone    b_lone_src 0  0.9
rb_lone    b_lone_src b_lone  100
xarr_lone  a_lone b_lone on off vdda 0 tislope_rarray

.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1

foreach level 0.5 0.9 1.3
  alter vin_src dc = $level
  op
  let drop = v(vin) - v(rin_r)
  let current = -i(vin_src)
  echo "ron_level_v = $level"
  echo "ron_drop_v = $&drop"
  echo "ron_current_a = $&current"
end
alter vin_src dc = 0.9

ac lin 1 1meg 1meg
let y_rin = (v(probe_src) - v(rin_c)) / 100 / v(rin_c)
let y_lone = (v(probe_arr_src) - v(a_lone)) / 100 / v(a_lone)
let c_rin = imag(y_rin - y_lone) / (2 * pi * frequency)
let c_lone = imag(y_lone) / (2 * pi * frequency)


echo "rin_cap_f = $&c_rin"
echo "lone_array_cap_f = $&c_lone"
.endc

.end
