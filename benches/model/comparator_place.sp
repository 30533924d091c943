Tislope model block: comparator threshold in place
* ============================================================================
* comparator_place.sp    comparator threshold in place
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
*   15                S_az opens, S_cal holds rin on vag
*   25                cmp_en rises
*   105               a coarse step through the 6-bit array, none at first
*   @DOWN@ to @UP@   S_refp through the FINE path ramps vint down, 0.5 mV a clock
*   @UP@ to @END@   S_refn through the FINE path ramps it back up
* model_blocks.py writes the times and the step. Where the threshold lies
* outside the ramps it moves the start by a coarse clock, 8 to 10 mV, and runs
* again, so offsets of the op-amp or the comparator do not stop the fit.
* Every corner sits 5 ns after a rising clock edge, away from the decisions.
vs_cal   s_cal_drv   0  pwl(0 {vddd} 105n {vddd} 105.1n 0)
vs_az    s_az_drv    0  pwl(0 {vddd} 15n {vddd} 15.1n 0)
vs_refp  s_refp_drv  0  pwl(@REFP@)
vs_refn  s_refn_drv  0  pwl(@REFN@)
vfine    fine_drv    0  pwl(0 0 @DOWN@n 0 @DOWN_EDGE@n {vddd})
vcmp_en  cmp_en_drv  0  pwl(0 0 25n 0 25.1n {vddd})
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

.save v(vint) v(vag) v(cmp) v(vdda)

.control
set num_threads=1
tran 1n @END@n 0 100p

* decisions on the slow ramps, vint - vag 0.3 ns before each falling edge
* and the latch 8 ns after it
let x_in = v(vint) - v(vag)
let supply = v(vdda)[0]
echo "supply_v = $&supply"
let k = 0
repeat 26
  let t_edge = @DOWN_FIRST@n + k * 20n
  let t_read = @DOWN_READ@n + k * 20n
  meas tran xk find x_in at=$&t_edge
  meas tran qk find v(cmp) at=$&t_read
  echo "ramp_down_x_v = $&xk"
  echo "ramp_down_q_v = $&qk"
  let k = k + 1
end
let k = 0
repeat 26
  let t_edge = @UP_FIRST@n + k * 20n
  let t_read = @UP_READ@n + k * 20n
  meas tran xk find x_in at=$&t_edge
  meas tran qk find v(cmp) at=$&t_read
  echo "ramp_up_x_v = $&xk"
  echo "ramp_up_q_v = $&qk"
  let k = k + 1
end
.endc

.end
