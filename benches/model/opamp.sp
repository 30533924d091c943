Tislope model block: op-amp DC transfer and unity-gain frequency in place
* ============================================================================
* opamp.sp    op-amp DC transfer and unity-gain frequency in place
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, analog ground, references and input, each through 100 Ohm
* ----------------------------------------------------------------------------

vdda       vdda       0  {vdd}
vddd       vddd       0  {vddd}

vag_src    vag_src    0  dc 0.9 ac 1
rag        vag_src    vag     100
vin_src    vin_src    0  0.9
rin_src    vin_src    vin     100
vrefp_src  vrefp_src  0  1.3
rrefp      vrefp_src  vrefp   100
vrefn_src  vrefn_src  0  0.5
rrefn      vrefn_src  vrefn   100

* comparator clock held high and enabled, between decisions
vclk_src   clk_src    0  {vddd}
rclk       clk_src    clk     100

* ----------------------------------------------------------------------------
* Controls through the logic's buffers, every switch open, 12-bit array
* ----------------------------------------------------------------------------

voff       off_drv    0  0
von        on_drv     0  {vddd}
roff       off_drv    off_a   100
ron        on_drv     on_a    100
xbuf_off   off_a 0 0 vddd vddd off sky130_fd_sc_hd__buf_2
xbuf_on    on_a  0 0 vddd vddd on  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Integrator, array, comparator and bias
* ----------------------------------------------------------------------------

xint  vin vag vrefp vrefn rin vneg vint off off off off off ibias vdda 0
+ tislope_integrator
xarr  rin vneg on off vdda 0 tislope_rarray
xcmp  vint vag clk on cmp cmpb vdda 0 tislope_comparator
xbias ibias vdda 0 tislope_bias

* Battery in the feedback: at DC the inductor closes the loop and vbattery
* sets vint - vneg; above a few hertz the loop is open.
lbreak     vint       shift   1e9
vbattery   shift      vneg    0

.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1

* DC transfer, vint and vneg - 0.9 at each battery value
dc vbattery -0.6 0.6 0.02
let n = length(v(vint))
let k = 0
repeat $&n
  let out = v(vint)[k]
  let input = v(vneg)[k] - 0.9
  echo "dc_vint_v = $&out"
  echo "dc_input_v = $&input"
  let k = k + 1
end

* open-loop gain vint / (vag - vneg) at the operating point
ac dec 20 1k 1g
let gain = mag(v(vint) / (v(vag) - v(vneg)))
meas ac unity when gain=1 fall=last
echo "unity_hz = $&unity"
.endc

.end
