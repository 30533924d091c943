Tislope model block: comparator delay, integration time and decision memory
* ============================================================================
* comparator.sp    comparator delay, integration time and decision memory
* ============================================================================

.param vcm   = 0.9
.param small = 150u
.param large = 10m
.param edge  = 0.3m

vdda     vdda  0  {vdd}
vddd     vddd  0  {vddd}

* ----------------------------------------------------------------------------
* Delay: a large input one way, then 150 uV the other way, both directions
* ----------------------------------------------------------------------------

vclk     clk_src  0  pulse({vddd} 0 10n 100p 100p 9.9n 20n)
rclk     clk_src  clk  100
ven      en_src  0  {vddd}
ren      en_src  en  100
vinp     inp_src  0  pwl(0 {vcm-large} 20n {vcm-large} 20.1n {vcm+small}
+                        40n {vcm+small} 40.1n {vcm+large} 60n {vcm+large} 60.1n {vcm-small})
rinp     inp_src  inp  100
vinn     inn_src  0  {vcm}
rinn     inn_src  inn  100

xcmp     inp inn clk en q qb vdda 0  tislope_comparator
xload    q 0 0 vddd vddd q_logic  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Memory: a second comparator with its own supply and sources
* ----------------------------------------------------------------------------

* 15 clocks low, a ramp of 20 uV a clock through the threshold, 15 clocks
* high and the same ramp down. The corners sit 5 ns off the clock edges,
* because a corner on an edge stops ngspice with a time step too small.
vsupply_ramp  vdda_ramp  0  {vdd}
vclk_ramp  clk_ramp_src  0  pulse({vddd} 0 10n 100p 100p 9.9n 20n)
rclk_ramp  clk_ramp_src  clk_ramp  100
ven_ramp   en_ramp_src  0  {vddd}
ren_ramp   en_ramp_src  en_ramp  100
vinp_ramp  inp_ramp_src  0  pwl(0 {vcm-edge} 0.305u {vcm-edge} 0.905u {vcm+edge}
+                               1.205u {vcm+edge} 1.805u {vcm-edge})
rinp_ramp  inp_ramp_src  inp_ramp  100
vinn_ramp  inn_ramp_src  0  {vcm}
rinn_ramp  inn_ramp_src  inn_ramp  100

xramp      inp_ramp inn_ramp clk_ramp en_ramp q_ramp qb_ramp vdda_ramp 0  tislope_comparator
xload_ramp q_ramp 0 0 vddd vddd q_ramp_logic  sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 10p 85n

* falling clock edges at 10, 30, 50 and 70 ns
let half_logic  = v(vddd)[0] / 2
let half_supply = v(vdda)[0] / 2
meas tran t_up   trig v(clk) val=$&half_logic fall=2 targ v(q) val=$&half_supply rise=1 td=25n
meas tran t_down trig v(clk) val=$&half_logic fall=4 targ v(q) val=$&half_supply fall=1 td=65n
echo "delay_rise_s = $&t_up"
echo "delay_fall_s = $&t_down"

* integration time of the first stage: falling edge to di_p at half supply
meas tran t_integ trig v(clk) val=$&half_logic fall=2 targ v(xcmp.di_p) val=$&half_supply fall=1 td=25n
echo "integration_s = $&t_integ"

* memory, with the step limit of the converter testbenches
tran 2n 1.81u 0 100p
let ramp_half = v(vdda_ramp)[0] / 2
let ramp_input = v(inp_ramp_src) - v(inn_ramp_src)
meas tran t_first_high when v(q_ramp)=$&ramp_half rise=1 td=0.3u
meas tran t_first_low  when v(q_ramp)=$&ramp_half fall=1 td=1.2u
meas tran rising_v  find ramp_input at=t_first_high
meas tran falling_v find ramp_input at=t_first_low
echo "threshold_rising_v = $&rising_v"
echo "threshold_falling_v = $&falling_v"
.endc

.end
