* ============================================================================
* tislope_integrator.sp    integrator core: op-amp, C_int and input switches
* ============================================================================

.subckt tislope_integrator vin vag vrefp vrefn rin vneg vint s_in s_cal s_refp s_refn s_az
+ ibias vdda vssa

* input and reference switches onto the array
xs_in   vin   rin  s_in   vdda vssa tislope_tgate
xs_cal  vag   rin  s_cal  vdda vssa tislope_tgate
xs_refp vrefp rin  s_refp vdda vssa tislope_tgate
xs_refn vrefn rin  s_refn vdda vssa tislope_tgate

* auto-zero switch across C_int, side a on vneg
xs_az   vneg  vint s_az   vdda vssa tislope_azswitch

* op-amp, non-inverting input on analog ground
xamp    vag vneg vint ibias vdda vssa tislope_opamp

* C_int 20 pF, sixteen 25 um x 25 um MIM units, top plate on vneg
xc00 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc01 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc02 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc03 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc04 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc05 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc06 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc07 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc08 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc09 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc10 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc11 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc12 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc13 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc14 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc15 vneg vint sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

.ends tislope_integrator
