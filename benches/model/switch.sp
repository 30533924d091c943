Tislope model block: input switch turn-on and charge left on rin
* ============================================================================
* switch.sp    input switch turn-on and charge left on rin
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
*   25   INT, S_in on
*   105  UP, S_in off and S_refn on
*   185  DOWN, S_refn off and S_refp on
*   265  FINE, S_refp off, S_refn and fine on
*   345  S_in on, 12-bit array, so that rin barely drains once S_in opens
*   425  S_in opens, every input switch open
vs_in    s_in_drv    0  pwl(0 0 25n 0 25.1n {vddd} 105n {vddd} 105.1n 0 345n 0 345.1n {vddd} 425n {vddd} 425.1n 0)
vs_cal   s_cal_drv   0  pwl(0 {vddd} 25n {vddd} 25.1n 0)
vs_az    s_az_drv    0  pwl(0 {vddd} 25n {vddd} 25.1n 0)
vs_refn  s_refn_drv  0  pwl(0 0 105n 0 105.1n {vddd} 185n {vddd} 185.1n 0 265n 0 265.1n {vddd} 345n {vddd} 345.1n 0)
vs_refp  s_refp_drv  0  pwl(0 0 185n 0 185.1n {vddd} 265n {vddd} 265.1n 0)
vfine    fine_drv    0  pwl(0 0 265n 0 265.1n {vddd} 345n {vddd} 345.1n 0)
vsel12   sel12_drv   0  pwl(0 0 345n 0 345.1n {vddd})
vcmp_en  cmp_en_drv  0  0

rs_in    s_in_drv    s_in_a    100
rs_cal   s_cal_drv   s_cal_a   100
rs_az    s_az_drv    s_az_a    100
rs_refn  s_refn_drv  s_refn_a  100
rs_refp  s_refp_drv  s_refp_a  100
rfine    fine_drv    fine_a    100
rsel12   sel12_drv   sel12_a   100
rcmp_en  cmp_en_drv  cmp_en_a  100

xbuf_s_in   s_in_a   0 0 vddd vddd s_in   sky130_fd_sc_hd__buf_2
xbuf_s_cal  s_cal_a  0 0 vddd vddd s_cal  sky130_fd_sc_hd__buf_2
xbuf_s_az   s_az_a   0 0 vddd vddd s_az   sky130_fd_sc_hd__buf_2
xbuf_s_refn s_refn_a 0 0 vddd vddd s_refn sky130_fd_sc_hd__buf_2
xbuf_s_refp s_refp_a 0 0 vddd vddd s_refp sky130_fd_sc_hd__buf_2
xbuf_fine   fine_a   0 0 vddd vddd fine   sky130_fd_sc_hd__buf_2
xbuf_sel12  sel12_a  0 0 vddd vddd sel12  sky130_fd_sc_hd__buf_2
xbuf_cmp_en cmp_en_a 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Integrator, array, comparator and bias
* ----------------------------------------------------------------------------

xint  vin vag vrefp vrefn rin vneg vint s_in s_cal s_refp s_refn s_az ibias vdda 0
+ tislope_integrator
xarr  rin vneg sel12 fine vdda 0 tislope_rarray
xcmp  vint vag clk cmp_en cmp cmpb vdda 0 tislope_comparator
xbias ibias vdda 0 tislope_bias
xload cmp 0 0 vddd vddd cmp_logic sky130_fd_sc_hd__buf_2

.save v(rin) v(vin) v(vrefp) v(vrefn) v(s_in_a) v(s_refn_a) v(s_refp_a) v(vddd)

.control
set num_threads=1
tran 1n 445n 0 200p

* turn-on, 50% of the new control at its buffer's input to rin half-way
let half_logic = v(vddd)[0] / 2
meas tran rin_int find v(rin) at=104.9n
meas tran rin_up find v(rin) at=184.9n
meas tran rin_down find v(rin) at=264.9n
meas tran level_up find v(vrefn) at=184.9n
meas tran level_down find v(vrefp) at=264.9n
meas tran level_fine find v(vrefn) at=344.9n
let mid_up = (rin_int + level_up) / 2
let mid_down = (rin_up + level_down) / 2
let mid_fine = (rin_down + level_fine) / 2
meas tran ctl_up when v(s_refn_a)=$&half_logic rise=1
meas tran ctl_down when v(s_refp_a)=$&half_logic rise=1
meas tran ctl_fine when v(s_refn_a)=$&half_logic rise=2
meas tran rin_cross_up when v(rin)=$&mid_up cross=1 td=105n
meas tran rin_cross_down when v(rin)=$&mid_down cross=1 td=185n
meas tran rin_cross_fine when v(rin)=$&mid_fine cross=1 td=265n
let on_up = rin_cross_up - ctl_up
let on_down = rin_cross_down - ctl_down
let on_fine = rin_cross_fine - ctl_fine
echo "switch_on_up_s = $&on_up"
echo "switch_on_down_s = $&on_down"
echo "switch_on_fine_s = $&on_fine"

* step of rin when S_in opens
meas tran rin_closed find v(rin) at=424.9n
meas tran rin_open find v(rin) at=435n
echo "rin_closed_v = $&rin_closed"
echo "rin_open_v = $&rin_open"
.endc

.end
