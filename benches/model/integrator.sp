Tislope model block: S_az charge, C_int and comparator kick with every decision high
* ============================================================================
* integrator.sp    S_az charge, C_int and kick with decisions high
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, analog ground, references and input, each through 100 Ohm
* ----------------------------------------------------------------------------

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

vclk_src   clk_src    0  pulse(0 {vddd} 0 100p 100p 9.9n 20n)
rclk       clk_src    clk     100

* ----------------------------------------------------------------------------
* Controls through the logic's buffers
* ----------------------------------------------------------------------------

* Phases, in ns from the auto-zero operating point:
*   15          S_az opens, S_cal holds rin on vag
*   105 to 445  S_refn through the 6-bit array ramps vint up by about 8 mV a clock
*   225 to 345  two windows of 3 clocks with the comparator off
*   345         cmp_en rises, and its first decisions are let pass
*   365 to 425  3 clocks with the comparator clocked, every decision high
* The kick is the change of slope from the second window to the third, so it
* is read at the overdrive of UP and DOWN, not near the threshold. The first
* window shows how far the ramp has settled after rin's charge.
vs_cal   s_cal_drv   0  pwl(0 {vddd} 105n {vddd} 105.1n 0)
vs_az    s_az_drv    0  pwl(0 {vddd} 15n {vddd} 15.1n 0)
vs_refn  s_refn_drv  0  pwl(0 0 105n 0 105.1n {vddd})
vs_refp  s_refp_drv  0  0
vfine    fine_drv    0  0
vcmp_en  cmp_en_drv  0  pwl(0 0 345n 0 345.1n {vddd})
vs_in    s_in_drv    0  0
vsel12   sel12_drv   0  0

rs_cal   s_cal_drv   s_cal_a   100
rs_az    s_az_drv    s_az_a    100
rs_refp  s_refp_drv  s_refp_a  100
rs_refn  s_refn_drv  s_refn_a  100
rfine    fine_drv    fine_a    100
rcmp_en  cmp_en_drv  cmp_en_a  100
rs_in    s_in_drv    s_in_a    100
rsel12   sel12_drv   sel12_a   100

xbuf_s_cal  s_cal_a  0 0 vddd vddd s_cal  sky130_fd_sc_hd__buf_2
xbuf_s_az   s_az_a   0 0 vddd vddd s_az   sky130_fd_sc_hd__buf_2
xbuf_s_refp s_refp_a 0 0 vddd vddd s_refp sky130_fd_sc_hd__buf_2
xbuf_s_refn s_refn_a 0 0 vddd vddd s_refn sky130_fd_sc_hd__buf_2
xbuf_fine   fine_a   0 0 vddd vddd fine   sky130_fd_sc_hd__buf_2
xbuf_cmp_en cmp_en_a 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2
xbuf_s_in   s_in_a   0 0 vddd vddd s_in   sky130_fd_sc_hd__buf_2
xbuf_sel12  sel12_a  0 0 vddd vddd sel12  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Integrator, 6-bit array, comparator and bias
* ----------------------------------------------------------------------------

xint  vin vag vrefp vrefn rin vneg vint s_in s_cal s_refp s_refn s_az ibias vdda 0
+ tislope_integrator
xarr  rin vneg sel12 fine vdda 0 tislope_rarray
xcmp  vint vag clk cmp_en cmp cmpb vdda 0 tislope_comparator
xbias ibias vdda 0 tislope_bias
xload cmp 0 0 vddd vddd cmp_logic sky130_fd_sc_hd__buf_2

.save v(vint) v(vneg) v(vag) v(cmp) i(vrefn_src)

.control
set num_threads=1
* Steps held to 100 ps while the comparator decides, as in the converter
* testbenches
tran 1n 445n 0 100p

* S_az charge, vint - vneg before the opening and 40 ns after it
let across = v(vint) - v(vneg)
meas tran az_before find across at=14.9n
meas tran az_after find across at=55n
echo "az_across_before_v = $&az_before"
echo "az_across_after_v = $&az_after"

* ramp windows against vag, 3 clocks each
let ramp = v(vint) - v(vag)
meas tran window_a_start find ramp at=225n
meas tran window_a_end find ramp at=285n
meas tran window_b_end find ramp at=345n
meas tran window_c_start find ramp at=365n
meas tran window_c_end find ramp at=425n
echo "window_a_start_v = $&window_a_start"
echo "window_a_end_v = $&window_a_end"
echo "window_b_end_v = $&window_b_end"
echo "window_c_start_v = $&window_c_start"
echo "window_c_end_v = $&window_c_end"

* C_int, charge into vrefn over the 6 clocks with the comparator off
let q_refn = integ(i(vrefn_src))
meas tran q_a find q_refn at=225n
meas tran q_b find q_refn at=345n
meas tran vint_a find v(vint) at=225n
meas tran vint_b find v(vint) at=345n
let ramp_charge = q_b - q_a
let ramp_step = vint_b - vint_a
echo "ramp_charge_c = $&ramp_charge"
echo "ramp_vint_step_v = $&ramp_step"
.endc

.end
