Tislope comparator decision delay
* ============================================================================
* comparator.sp    comparator delay on a 150 uV overdrive
* ============================================================================

.param vcm   = 0.9
.param small = 150u
.param large = 10m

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
.endc

.end
