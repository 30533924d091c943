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

* Auto-zero to 1 us, then 13 clocks of S_refp, 26 of S_refn, 26 of S_refp and
* 10 of S_refn, and FINE from 2.5 us. The UP and DOWN rates are taken over 13
* clocks that cross vag, from 8 clocks after the swap, because the op-amp
* settles with a slow tail at ff, 125 C, 1.62 V. S_az leaks in proportion to
* vint - vneg, so every rate is taken where a conversion runs it.
vclk_src  clk_src    0  pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk      clk_src    clk     100
ven_src   en_src     0  {vdd}
ren       en_src     en      100
voff_src  off_src    0  0
roff      off_src    off     100

vaz_src   az_src     0  pwl(0 {vdd} 1u {vdd} 1.0001u 0)
raz       az_src     s_az    100
rcal      az_src     s_cal   100
vrefp_on  refp_src   0  pwl(0 0 1u 0 1.0001u {vdd} 1.26u {vdd} 1.2601u 0
+                           1.78u 0 1.7801u {vdd} 2.3u {vdd} 2.3001u 0)
rrefp_on  refp_src   s_refp  100
vrefn_on  refn_src   0  pwl(0 0 1.26u 0 1.2601u {vdd} 1.78u {vdd} 1.7801u 0
+                           2.3u 0 2.3001u {vdd})
rrefn_on  refn_src   s_refn  100
vfine_src fine_src   0  pwl(0 0 2.5u 0 2.5001u {vdd})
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
tran 1n 4.65u uic

* vint averaged over a whole clock at each end of a window, because the
* comparator's kick seen at one phase of the clock grows with vint
meas tran coarse_a avg v(vint) from=1.42u to=1.44u
meas tran coarse_b avg v(vint) from=1.68u to=1.70u
meas tran down_a   avg v(vint) from=1.94u to=1.96u
meas tran down_b   avg v(vint) from=2.20u to=2.22u
meas tran fine_a   avg v(vint) from=2.80u to=2.82u
meas tran fine_b   avg v(vint) from=4.60u to=4.62u

let coarse_mv = (coarse_b - coarse_a) / 13 * 1000
let down_mv   = (down_a - down_b) / 13 * 1000
let fine_mv   = (fine_b - fine_a) / 90 * 1000
let weight    = 16 * fine_mv / coarse_mv
let ratio     = down_mv / coarse_mv
echo "coarse_step_mv = $&coarse_mv"
echo "down_step_mv = $&down_mv"
echo "fine_step_mv = $&fine_mv"
echo "fine_weight = $&weight"
echo "down_up_ratio = $&ratio"
.endc

.end
