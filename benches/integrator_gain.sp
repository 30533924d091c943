Tislope testbench integrator_gain.sp: op-amp DC gain in the integrating loop, core alone
* ============================================================================
* integrator_gain.sp    op-amp DC gain in the integrating loop, core alone
* ============================================================================

* ----------------------------------------------------------------------------
* Sources, all through 100 Ohm
* ----------------------------------------------------------------------------

vdda       vdda       0  {vdd}

* The AC drive is on vag and A = vint / (vag - vneg).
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

* 10 uA into the bias diode, the nominal output of tislope_bias
ibias_src  vdda       ibias   10u

* ----------------------------------------------------------------------------
* Integrating loop through a kit resistor of 44.8 kOhm, the 6-bit array
* ----------------------------------------------------------------------------

xint   vin vag vrefp vrefn rin vneg vint on off off off off ibias vdda 0 tislope_integrator
xunit  rin vneg 0 sky130_fd_pr__res_high_po_0p35 l=44.06 mult=1 m=1

* DC path across C_int, open above a few hertz
lbreak vint vneg 1e9

.control
set num_threads=1
op
let offset = (v(vneg) - v(vag)) * 1000
echo "offset_mv = $&offset"
ac dec 10 1 1k
let adb = db(v(vint) / (v(vag) - v(vneg)))
meas ac gain find adb at=10 >> meas.log
echo "gain_db = $&gain"
.endc

.end
