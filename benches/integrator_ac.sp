Tislope testbench integrator_ac.sp: integrator loop gain and phase margin in place
* ============================================================================
* integrator_ac.sp    integrator loop gain and phase margin in place
* ============================================================================


* ----------------------------------------------------------------------------
* Sources, all through 100 Ohm
* ----------------------------------------------------------------------------

* The AC drive is on vag, the non-inverting input, and T = vneg / (vag - vneg).
* S_in closes rin from a quiet vin in every loop, also in place of S_cal
* during auto-zero, so the drive enters each loop only at the op-amp.
vag_src    vag_src    0  dc 0.9 ac 1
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

* Comparator clock held high and enabled, between decisions
vclk_src   clk_src    0  {vdd}
rclk       clk_src    clk     100
ven_src    en_src     0  {vdd}
ren        en_src     en      100

vdda       vdda       0  {vdd}

* ----------------------------------------------------------------------------
* Integrating loop, 6-bit array
* ----------------------------------------------------------------------------

xint_int6   vin vag vrefp vrefn rin_int6 vneg_int6 vint_int6 on off off off off
+ ibias_int6 vdda 0 tislope_integrator
xarr_int6   rin_int6 vneg_int6 off off vdda 0 tislope_rarray
xcmp_int6   vint_int6 vag clk en q_int6 qb_int6 vdda 0 tislope_comparator
xbias_int6  ibias_int6 vdda 0 tislope_bias

* DC path across C_int, open above a few hertz. vshift sets vint - vneg.
lbreak_int6 vint_int6 shift_int6 1e9
vshift_int6 shift_int6 vneg_int6 0

* ----------------------------------------------------------------------------
* Integrating loop, 12-bit array
* ----------------------------------------------------------------------------

xint_int12   vin vag vrefp vrefn rin_int12 vneg_int12 vint_int12 on off off off off
+ ibias_int12 vdda 0 tislope_integrator
xarr_int12   rin_int12 vneg_int12 on off vdda 0 tislope_rarray
xcmp_int12   vint_int12 vag clk en q_int12 qb_int12 vdda 0 tislope_comparator
xbias_int12  ibias_int12 vdda 0 tislope_bias

* DC path across C_int, open above a few hertz. vshift sets vint - vneg.
lbreak_int12 vint_int12 shift_int12 1e9
vshift_int12 shift_int12 vneg_int12 0

* ----------------------------------------------------------------------------
* Auto-zero loop, 6-bit array
* ----------------------------------------------------------------------------

xint_az6   vin vag vrefp vrefn rin_az6 vneg_az6 vint_az6 on off off off on
+ ibias_az6 vdda 0 tislope_integrator
xarr_az6   rin_az6 vneg_az6 off off vdda 0 tislope_rarray
xcmp_az6   vint_az6 vag clk en q_az6 qb_az6 vdda 0 tislope_comparator
xbias_az6  ibias_az6 vdda 0 tislope_bias

* ----------------------------------------------------------------------------
* Auto-zero loop, 12-bit array
* ----------------------------------------------------------------------------

xint_az12   vin vag vrefp vrefn rin_az12 vneg_az12 vint_az12 on off off off on
+ ibias_az12 vdda 0 tislope_integrator
xarr_az12   rin_az12 vneg_az12 on off vdda 0 tislope_rarray
xcmp_az12   vint_az12 vag clk en q_az12 qb_az12 vdda 0 tislope_comparator
xbias_az12  ibias_az12 vdda 0 tislope_bias

.control
set num_threads=1

* input offset of the integrating op-amp
op
let offset = (v(vneg_int6) - v(vag)) * 1000
echo "offset_mv = $&offset"

ac dec 20 0.1 1g

* loop gain T and open-loop gain A from the vag, vneg and vint pins
let t_int6 = v(vneg_int6) / (v(vag) - v(vneg_int6))
let tmag_int6 = mag(t_int6)
let tphase_int6 = ph(t_int6) * 180 / pi
let adb_int6 = db(v(vint_int6) / (v(vag) - v(vneg_int6)))
meas ac cross_int6 when tmag_int6=1 fall=last >> meas.log
meas ac phase_int6 find tphase_int6 at=cross_int6 >> meas.log
meas ac gain_int6 find adb_int6 at=10 >> meas.log
let margin_int6 = 180 + phase_int6
if margin_int6 > 180
  let margin_int6 = margin_int6 - 360
end

let t_int12 = v(vneg_int12) / (v(vag) - v(vneg_int12))
let tmag_int12 = mag(t_int12)
let tphase_int12 = ph(t_int12) * 180 / pi
let adb_int12 = db(v(vint_int12) / (v(vag) - v(vneg_int12)))
meas ac cross_int12 when tmag_int12=1 fall=last >> meas.log
meas ac phase_int12 find tphase_int12 at=cross_int12 >> meas.log
meas ac gain_int12 find adb_int12 at=10 >> meas.log
let margin_int12 = 180 + phase_int12
if margin_int12 > 180
  let margin_int12 = margin_int12 - 360
end

let t_az6 = v(vneg_az6) / (v(vag) - v(vneg_az6))
let tmag_az6 = mag(t_az6)
let tphase_az6 = ph(t_az6) * 180 / pi
meas ac cross_az6 when tmag_az6=1 fall=last >> meas.log
meas ac phase_az6 find tphase_az6 at=cross_az6 >> meas.log
let margin_az6 = 180 + phase_az6
if margin_az6 > 180
  let margin_az6 = margin_az6 - 360
end

let t_az12 = v(vneg_az12) / (v(vag) - v(vneg_az12))
let tmag_az12 = mag(t_az12)
let tphase_az12 = ph(t_az12) * 180 / pi
meas ac cross_az12 when tmag_az12=1 fall=last >> meas.log
meas ac phase_az12 find tphase_az12 at=cross_az12 >> meas.log
let margin_az12 = 180 + phase_az12
if margin_az12 > 180
  let margin_az12 = margin_az12 - 360
end

let amag_int6 = mag(v(vint_int6) / (v(vag) - v(vneg_int6)))
meas ac unity_int6 when amag_int6=1 fall=last >> meas.log
let gbw = unity_int6 / 1e6

* In the auto-zero loops both op-amp inputs follow vag, so the pin ratio
* there holds the common-mode response as well and is not printed. The DC
* gain comes from the integrating loops, where the inputs barely move.
echo "gain_db = $&gain_int6"
echo "gain_db = $&gain_int12"
echo "pm_deg = $&margin_int6"
echo "pm_deg = $&margin_int12"
echo "pm_deg = $&margin_az6"
echo "pm_deg = $&margin_az12"
echo "gbw_mhz = $&gbw"

* Lowest in-place gain with vint moved across its range. Each point gets a
* fresh operating point and one AC frequency.
set swing = 1000
foreach level -0.425 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.425
  alter vshift_int6 dc = $level
  ac lin 1 10 10
  let gnow = db(v(vint_int6) / (v(vag) - v(vneg_int6)))
  if gnow < $swing
    set swing = $&gnow
  end
end
echo "gain_swing_db = $swing"
.endc

.end
