Tislope model block: integrator and comparator input noise from .noise
* ============================================================================
* noise.sp    integrator and comparator input noise from .noise
* ============================================================================

* KLU breaks .noise, so the sparse solver is used.
.option sparse

vdda       vdda       0  {vdd}
vddd       vddd       0  {vddd}

vag_src    vag_src    0  0.9
rag        vag_src    vag     100
vin_src    vin_src    0  dc 0.9 ac 1
rin_src    vin_src    vin     100
vrefp_src  vrefp_src  0  1.3
rrefp      vrefp_src  vrefp   100
vrefn_src  vrefn_src  0  0.5
rrefn      vrefn_src  vrefn   100

vclk_src   clk_src    0  {vddd}
rclk       clk_src    clk     100

voff       off_drv    0  0
von        on_drv     0  {vddd}
roff       off_drv    off_a   100
ron        on_drv     on_a    100
xbuf_off   off_a 0 0 vddd vddd off sky130_fd_sc_hd__buf_2
xbuf_on    on_a  0 0 vddd vddd on  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Integrator integrating vin through the 12-bit array
* ----------------------------------------------------------------------------

xint  vin vag vrefp vrefn rin vneg vint on off off off off ibias vdda 0
+ tislope_integrator
xarr  rin vneg on off vdda 0 tislope_rarray
xcmp  vint vag clk on cmp cmpb vdda 0 tislope_comparator
xbias ibias vdda 0 tislope_bias

* DC path across C_int, open above a few hertz
lbreak     vint       vneg    1e9

* ----------------------------------------------------------------------------
* Integrator as it stands when the comparator decides
* ----------------------------------------------------------------------------

* A 12-bit UP phase: S_refn closed through the 12-bit array, the comparator on
* vint. Its analog sources and bias are its own, so that none of the first
* integrator's noise reaches this one.
vag_d_src    vag_d_src    0  0.9
rag_d        vag_d_src    vag_d    100
vin_d_src    vin_d_src    0  0.9
rin_d_src    vin_d_src    vin_d    100
vrefp_d_src  vrefp_d_src  0  1.3
rrefp_d      vrefp_d_src  vrefp_d  100
vrefn_d_src  vrefn_d_src  0  dc 0.5 ac 1
rrefn_d      vrefn_d_src  vrefn_d  100

xint_d  vin_d vag_d vrefp_d vrefn_d rin_d vneg_d vint_d off off off on off ibias_d vdda 0
+ tislope_integrator
xarr_d  rin_d vneg_d on off vdda 0 tislope_rarray
xcmp_d  vint_d vag_d clk on cmp_d cmpb_d vdda 0 tislope_comparator
xbias_d ibias_d vdda 0 tislope_bias
lbreak_d   vint_d     vneg_d  1e9

* ----------------------------------------------------------------------------
* One array unit alone, to show that the kit's poly resistor makes noise
* ----------------------------------------------------------------------------

ipoly      0          poly    dc 1u ac 1
xpoly      poly 0 0 sky130_fd_pr__res_high_po_0p35 L=44.06 mult=1

* ----------------------------------------------------------------------------
* Comparator input pair at the start of a decision
* ----------------------------------------------------------------------------

* A dynamic latch has no quiet operating point, so the noise of a decision is
* estimated on a copy of the first stage: the input pair and tail of
* tislope_comparator with eval high and the drains held at the supply by
* noiseless sources. hdiff reads the pair's differential current.
vpair_p    pair_p_src 0  dc 0.9 ac 1
rpair_p    pair_p_src pair_p  100
vpair_n    pair_n_src 0  0.9
rpair_n    pair_n_src pair_n  100
vdrain_p   vdda       drain_p 0
vdrain_n   vdda       drain_n 0
xm1  drain_p pair_p tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=5 ad=3.48 as=3.48 pd=19.74 ps=19.74
xm2  drain_n pair_n tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=5 ad=3.48 as=3.48 pd=19.74 ps=19.74
xm3  tail vdda 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=3.48 as=3.48 pd=19.74 ps=19.74
hdiff      pair_out   0  poly(2) vdrain_p vdrain_n 0 1 -1

.control
set num_threads=1

* input-referred densities, one frequency a run, each in its own plot
noise v(vint) vin_src lin 1 1k 1k
let low = inoise_spectrum * inoise_spectrum
echo "integrator_input_1k_v2_per_hz = $&low"
noise v(vint) vin_src lin 1 100k 100k
let white = inoise_spectrum * inoise_spectrum
echo "integrator_input_100k_v2_per_hz = $&white"
noise v(pair_out) vpair_p lin 1 100meg 100meg
let pair = inoise_spectrum * inoise_spectrum
echo "pair_input_v2_per_hz = $&pair"

* output density of vint in the decision configuration, 1 kHz to 100 GHz,
* written for the fit to weight by the comparator's window
noise v(vint_d) vrefn_d_src dec 20 1k 100g
setplot previous
let density = onoise_spectrum * onoise_spectrum
let points = length(density)
set wr_singlescale
wrdata decision_noise.txt density
echo "decision_noise_points = $&points"

op
let poly_ohm = v(poly) / 1u
echo "poly_unit_ohm = $&poly_ohm"
noise v(poly) ipoly lin 1 1k 1k
let poly_density = onoise_spectrum * onoise_spectrum
echo "poly_unit_v2_per_hz = $&poly_density"
.endc

.end
