* ============================================================================
* tislope_analog.sp    analog part of the converter
* ============================================================================

.subckt tislope_analog vin vag vrefp vrefn clk s_in s_cal s_refp s_refn s_az sel12 fine cmp_en
+ cmp vdda vssa

xint  vin vag vrefp vrefn rin vneg vint s_in s_cal s_refp s_refn s_az ibias vdda vssa
+ tislope_integrator
xarr  rin vneg sel12 fine vdda vssa tislope_rarray
xcmp  vint vag clk cmp_en cmp cmpb vdda vssa tislope_comparator
xbias ibias vdda vssa tislope_bias

.ends tislope_analog
