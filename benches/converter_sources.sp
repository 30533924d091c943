* ============================================================================
* converter_sources.sp    supplies, references, clock and reset
* ============================================================================

* Each testbench sets t_ramp (supply ramp), t_reset (rst_n release) and
* mode12_pin (1 for 12-bit mode from reset), and drives vin itself.

* supplies from zero
vsup_a vdda 0 pwl(0 0 {t_ramp} {vdd})
vsup_d vddd 0 pwl(0 0 {t_ramp} {vddd})

* analog ground and references, 100 Ohm source impedance
vvag   vag_source   0 pwl(0 0 {t_ramp} 0.9)
rvag   vag_source   vag   100
vvrefp vrefp_source 0 pwl(0 0 {t_ramp} 1.3)
rvrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 pwl(0 0 {t_ramp} 0.5)
rvrefn vrefn_source vrefn 100

* 50 MHz clock from the end of the ramp, 100 ps edges
vclk clk_source 0 pulse(0 {vddd} {t_ramp} 100p 100p 9.9n 20n)
rclk clk_source clk 100

* reset and mode pins
vrst  rst_source  0 pwl(0 0 {t_reset} 0 {t_reset + 100p} {vddd})
rrst  rst_source  rst_n  100
vmode mode_source 0 {mode12_pin * vddd}
rmode mode_source mode12 100

xconv vin vag vrefp vrefn clk rst_n mode12 vdda vddd valid ovr cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 offset8 offset9 offset10 offset11
+ state0 state1 state2 state3
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ result10 result11 result12 result13 result14 result15 result16 result17 result18 result19
+ converter_fixture
