Tislope testbench fine_weight.sp: FINE rate against the coarse rate of the 6-bit array
* ============================================================================
* fine_weight.sp    FINE rate against the coarse rate of the 6-bit array
* ============================================================================

.include $ROOT/spice/tislope_integrator.sp

* ----------------------------------------------------------------------------
* Supply, analog ground and references, each through 100 Ohm
* ----------------------------------------------------------------------------

vdda      vdda       0  {vdd}
vag_src   vag_src    0  0.9
rag       vag_src    vag     100
vin_src   vin_src    0  0.9
rin_src   vin_src    vin     100
vrefp_src vrefp_src  0  1.3
rrefp     vrefp_src  vrefp   100
vrefn_src vrefn_src  0  0.5
rrefn     vrefn_src  vrefn   100

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* Auto-zero to 1 us, then S_refp and S_refn in turn, so that the coarse ramp
* (S_refn, clocks 3 to 9) and the FINE ramp (clocks 5 to 95) both cross vag
* within about 30 mV either side. S_az leaks in proportion to vint - vneg,
* so both rates are taken where FINE runs in a conversion.
vclk_src  clk_src    0  pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk      clk_src    clk     100
ven_src   en_src     0  {vdd}
ren       en_src     en      100
voff_src  off_src    0  0
roff      off_src    off     100

vaz_src   az_src     0  pwl(0 {vdd} 1u {vdd} 1.0001u 0)
raz       az_src     s_az    100
rcal      az_src     s_cal   100
vrefp_on  refp_src   0  pwl(0 0 1u 0 1.0001u {vdd} 1.12u {vdd} 1.1201u 0
+                           1.36u 0 1.3601u {vdd} 1.54u {vdd} 1.5401u 0)
rrefp_on  refp_src   s_refp  100
vrefn_on  refn_src   0  pwl(0 0 1.12u 0 1.1201u {vdd} 1.36u {vdd} 1.3601u 0
+                           1.54u 0 1.5401u {vdd})
rrefn_on  refn_src   s_refn  100
vfine_src fine_src   0  pwl(0 0 1.54u 0 1.5401u {vdd})
rfine     fine_src   fine    100

* ----------------------------------------------------------------------------
* Integrator, 6-bit array, comparator load and bias
* ----------------------------------------------------------------------------

xint  vin vag vrefp vrefn rin vneg vint off s_cal s_refp s_refn s_az ibias vdda 0
+ tislope_integrator
xarr  rin vneg off fine vdda 0 tislope_rarray
xcmp  vint vag clk en q qb vdda 0 tislope_comparator
xbias ibias vdda 0 tislope_bias

.control
set num_threads=1
tran 1n 3.5u uic

* vint 5 ns after a rising clock edge, where the comparator is idle
meas tran coarse_a find v(vint) at=1.185u
meas tran coarse_b find v(vint) at=1.305u
meas tran fine_a   find v(vint) at=1.645u
meas tran fine_b   find v(vint) at=3.445u

let coarse_mv = (coarse_b - coarse_a) / 6 * 1000
let fine_mv   = (fine_b - fine_a) / 90 * 1000
let weight    = 16 * fine_mv / coarse_mv
echo "coarse_step_mv = $&coarse_mv"
echo "fine_step_mv = $&fine_mv"
echo "fine_weight = $&weight"
.endc

.end
