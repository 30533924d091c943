Tislope comparator decision delay and threshold after long decision runs
* ============================================================================
* comparator.sp    comparator delay and threshold after long decision runs
* ============================================================================

.param vcm   = 0.9
.param small = 150u
.param large = 10m
.param edge  = 1.5m

* ----------------------------------------------------------------------------
* Supplies and sources, each through 100 Ohm
* ----------------------------------------------------------------------------

vsupply  vdda  0  {vdd}
vlogic   vddd  0  {vddd}

vclk     clk_src  0  pulse({vddd} 0 10n 100p 100p 9.9n 20n)
rclk     clk_src  clk  100

ven      en_src  0  {vddd}
ren      en_src  en  100

* large input one way, then the small one the other way, both directions
vinp     inp_src  0  pwl(0 {vcm-large} 20n {vcm-large} 20.1n {vcm+small}
+                        40n {vcm+small} 40.1n {vcm+large} 60n {vcm+large} 60.1n {vcm-small})
rinp     inp_src  inp  100

vinn     inn_src  0  {vcm}
rinn     inn_src  inn  100

* ----------------------------------------------------------------------------
* Comparator and its logic load
* ----------------------------------------------------------------------------

xcmp     inp inn clk en q qb vdda 0  tislope_comparator
xload    q 0 0 vddd vddd q_logic  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Threshold case: a second comparator with its own supply and sources
* ----------------------------------------------------------------------------

vsupply_ramp  vdda_ramp  0  {vdd}

vclk_ramp  clk_ramp_src  0  pulse({vddd} 0 10n 100p 100p 9.9n 20n)
rclk_ramp  clk_ramp_src  clk_ramp  100

ven_ramp   en_ramp_src  0  {vddd}
ren_ramp   en_ramp_src  en_ramp  100

* 100 clocks low, a ramp of 10 uV a clock through the threshold, 100 clocks
* high and the same ramp down. The corners sit 5 ns off the clock edges,
* because a corner on an edge stops ngspice with a time step too small.
vinp_ramp  inp_ramp_src  0  pwl(0 {vcm-edge} 2.005u {vcm-edge} 8.005u {vcm+edge}
+                               10.005u {vcm+edge} 16.005u {vcm-edge})
rinp_ramp  inp_ramp_src  inp_ramp  100

vinn_ramp  inn_ramp_src  0  {vcm}
rinn_ramp  inn_ramp_src  inn_ramp  100

xramp      inp_ramp inn_ramp clk_ramp en_ramp q_ramp qb_ramp vdda_ramp 0  tislope_comparator
xload_ramp q_ramp 0 0 vddd vddd q_ramp_logic  sky130_fd_sc_hd__buf_2

.tran 10p 85n

.control
set num_threads=1
run

* falling clock edges at 10, 30, 50 and 70 ns
let half_logic  = v(vddd)[0] / 2
let half_supply = v(vdda)[0] / 2
meas tran t_up_s   trig v(clk) val=$&half_logic fall=2 targ v(q) val=$&half_supply rise=1 td=25n
meas tran t_down_s trig v(clk) val=$&half_logic fall=4 targ v(q) val=$&half_supply fall=1 td=65n

* kick charge drawn from inp in the evaluation at 50 ns, input held since 40 ns
let inp_current = (v(inp_src) - v(inp)) / 100
let kick_charge = integ(inp_current)
meas tran kick_base find kick_charge at=49n
meas tran kick_max  max kick_charge from=49n to=60n
meas tran kick_min  min kick_charge from=49n to=60n

let supply_power = -i(vsupply) * v(vdda)
meas tran p_avg_w avg supply_power from=20n to=80n

let delay_up   = t_up_s * 1e9
let delay_down = t_down_s * 1e9
let power      = p_avg_w * 1e6
let kick_up    = (kick_max - kick_base) * 1e15
let kick_down  = (kick_base - kick_min) * 1e15
let kick       = (kick_up + kick_down + abs(kick_up - kick_down)) / 2
echo "delay_ns = $&delay_up"
echo "delay_ns = $&delay_down"
echo "power_uw = $&power"
echo "kick_fc = $&kick"

* threshold case, with the step limit of the converter testbenches
tran 2n 16.1u 0 50p uic
let ramp_half = v(vdda_ramp)[0] / 2
let ramp_input = v(inp_ramp_src) - v(inn_ramp_src)
meas tran t_first_high when v(q_ramp)=$&ramp_half rise=1 td=2u
meas tran t_first_low  when v(q_ramp)=$&ramp_half fall=1 td=10u
meas tran rising_v  find ramp_input at=t_first_high
meas tran falling_v find ramp_input at=t_first_low
let threshold_shift = (rising_v - falling_v) * 1e6
echo "threshold_shift_uv = $&threshold_shift"
.endc

.end
