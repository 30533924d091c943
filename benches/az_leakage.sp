Tislope testbench az_leakage.sp: auto-zero switch leakage at 125 C and settling
* ============================================================================
* az_leakage.sp    auto-zero switch leakage at 125 C and settling
* ============================================================================


* ----------------------------------------------------------------------------
* Sources, all through 100 Ohm
* ----------------------------------------------------------------------------

vdda       vdda       0  {vdd}

vag_src    vag_src    0  0.9
rag        vag_src    vag     100
vin_src    vin_src    0  0.9
rin_src    vin_src    vin     100
vrefp_src  vrefp_src  0  1.3
rrefp      vrefp_src  vrefp   100
vrefn_src  vrefn_src  0  0.5
rrefn      vrefn_src  vrefn   100

von_src    von_src    0  {vdd}
ron        von_src    on      100
voff_src   voff_src   0  0
roff       voff_src   off     100

vclk_src   clk_src    0  {vdd}
rclk       clk_src    clk     100
ven_src    en_src     0  {vdd}
ren        en_src     en      100

* ----------------------------------------------------------------------------
* Leakage, S_az open with vneg and vint forced
* ----------------------------------------------------------------------------

* The op-amp gets no bias, so its output gives way to the vint source. S_cal
* holds rin on vag, so no current crosses the array and the 12-bit array
* adds only its open bypass to the node.
vneg_src   neg_src    0  0.9
rneg_sw    neg_src    vneg_sw   100
vint_src   int_src    0  0.9
rint_sw    int_src    vint_sw   100
vnobias    nobias_src 0  0
rnobias    nobias_src nobias    100

xint_sw    vin vag vrefp vrefn rin_sw vneg_sw vint_sw off on off off off
+ nobias vdda 0 tislope_integrator

vnode_src  node_src   0  0.9
rneg_node  node_src   vneg_node 100
vnint_src  nint_src   0  0.9
rint_node  nint_src   vint_node 100

xint_node  vin vag vrefp vrefn rin_node vneg_node vint_node off on off off off
+ nobias vdda 0 tislope_integrator
xarr_node  rin_node vneg_node on off vdda 0 tislope_rarray

* ----------------------------------------------------------------------------
* Settling, 6-bit array
* ----------------------------------------------------------------------------

* Auto-zero to 1 us, then vrefp for 1 us takes vint about 0.45 V down, and
* auto-zero again from 2.02 us to 3.02 us. S_cal opens 20 ns before S_refp
* closes, as the logic does it.
vaz_src    az_src     0  pwl(0 {vdd} 1u {vdd} 1.001u 0 2.02u 0 2.021u {vdd} 3.02u {vdd} 3.021u 0)
raz        az_src     s_az     100
vcal_src   cal_src    0  pwl(0 {vdd} 1u {vdd} 1.001u 0 2.02u 0 2.021u {vdd})
rcal       cal_src    s_cal    100
vrefp_on   refp_src   0  pwl(0 0 1.02u 0 1.021u {vdd} 2u {vdd} 2.001u 0)
rrefp_on   refp_src   s_refp   100

xint_az    vin vag vrefp vrefn rin_az vneg_az vint_az off s_cal s_refp off s_az
+ ibias_az vdda 0 tislope_integrator
xarr_az    rin_az vneg_az off off vdda 0 tislope_rarray
xcmp_az    vint_az vag clk en q_az qb_az vdda 0 tislope_comparator
xbias_az   ibias_az vdda 0 tislope_bias

.control
set num_threads=1

* settling and charge injection at the corner's own temperature
tran 1n 3.6u
let across = v(vint_az) - v(vneg_az)
meas tran start_mv find across at=2.02u >> meas.log
meas tran final find across at=3.01u >> meas.log
let error = abs(across - final)
meas tran settled when error=100u fall=last from=2.02u to=3.01u >> meas.log
let settle = (settled - 2.02u) * 1e9
let start = start_mv * 1000
meas tran before find v(vint_az) at=3.019u >> meas.log
meas tran after find v(vint_az) at=3.06u >> meas.log
let step = (after - before) * 1000
let charge = step * 20
echo "az_start_mv = $&start"
echo "az_settle_ns = $&settle"
echo "az_step_mv = $&step"
echo "az_charge_fc = $&charge"

* leakage at 125 C whatever the corner's temperature, worst over vint. Each
* op makes a new plot, so the worst is carried in variables.
set temp = 125
set switch_worst = 0
set node_worst = 0
foreach level 0.5 0.9 1.3
  alter vint_src dc = $level
  alter vnint_src dc = $level
  op
  let switch = -i(vneg_src) * 1e12
  let node = -i(vnode_src) * 1e12
  if abs(switch) > abs($switch_worst)
    set switch_worst = "$&switch"
  end
  if abs(node) > abs($node_worst)
    set node_worst = "$&node"
  end
end
echo "az_leak_pa = $switch_worst"
echo "vneg_leak_pa = $node_worst"
.endc

.end
