Tislope model block: array resistance, voltage coefficient, delay and swap
* ============================================================================
* array.sp    array resistance, voltage coefficient, delay and swap
* ============================================================================

* Each array has its own b source at 0.9 V, and its current is that source's
* branch current. Resistance comes from the pin voltages, so the 100 Ohm
* source impedances drop out.

vdda       vdda       0  {vdd}
vddd       vddd       0  {vddd}

* ----------------------------------------------------------------------------
* Controls through the logic's buffers
* ----------------------------------------------------------------------------

voff       off_drv    0  0
von        on_drv     0  {vddd}
roff       off_drv    off_a   100
ron        on_drv     on_a    100
xbuf_off   off_a 0 0 vddd vddd off sky130_fd_sc_hd__buf_2
xbuf_on    on_a  0 0 vddd vddd on  sky130_fd_sc_hd__buf_2

* fine rises at 50 ns and falls at 250 ns, 5 ns after a clock edge
vfine      fine_drv   0  pwl(0 0 50n 0 50.1n {vddd} 250n {vddd} 250.1n 0)
rfine      fine_drv   fine_a  100
xbuf_fine  fine_a 0 0 vddd vddd fine sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Resistance: a swept by .dc, held at 0.9 V by .tran
* ----------------------------------------------------------------------------

* The step for the delays rises from 0.9 V to 1.3 V at 20 ns in 100 ps.
va_src     a_src      0  dc 0.9 pwl(0 0.9 20n 0.9 20.1n 1.3)
ra12       a_src      a12     100
ra6        a_src      a6      100
rafine     a_src      afine   100
vb12       b12_src    0  0.9
rb12       b12_src    b12     100
vb6        b6_src     0  0.9
rb6        b6_src     b6      100
vbfine     bfine_src  0  0.9
rbfine     bfine_src  bfine   100

x12        a12   b12   on  off  vdda 0 tislope_rarray
x6         a6    b6    off off  vdda 0 tislope_rarray
xfine      afine bfine off on   vdda 0 tislope_rarray

* ----------------------------------------------------------------------------
* Swap of the 6-bit array, a at 0.5 V, b at 0.9 V
* ----------------------------------------------------------------------------

vaswap     aswap_src  0  0.5
raswap     aswap_src  aswap   100
vbswap     bswap_src  0  0.9
rbswap     bswap_src  bswap   100
xswap      aswap bswap off fine vdda 0 tislope_rarray

* The trapezoidal rule rings on the stiff b nodes after the swap edges and
* puts false crossings into the swap times, so the run integrates with gear.
.option method=gear

.control
set num_threads=1

dc va_src 0.5 1.3 0.05
let n = length(v(a12))
let k = 0
repeat $&n
  let u12 = v(a12)[k] - v(b12)[k]
  let r12 = u12 / i(vb12)[k]
  let u6 = v(a6)[k] - v(b6)[k]
  let r6 = u6 / i(vb6)[k]
  let ufine = v(afine)[k] - v(bfine)[k]
  let rfine = ufine / i(vbfine)[k]
  echo "dc12_u_v = $&u12"
  echo "dc12_r_ohm = $&r12"
  echo "dc6_u_v = $&u6"
  echo "dc6_r_ohm = $&r6"
  echo "dcfine_u_v = $&ufine"
  echo "dcfine_r_ohm = $&rfine"
  let k = k + 1
end

tran 100p 3u 0 1n
* delay of each path: the deficit integral from zero, less the step's midpoint
echo "step_mid_s = 20.05e-9"
meas tran i12_end find i(vb12) at=3u
meas tran i6_end find i(vb6) at=3u
meas tran ifine_end find i(vbfine) at=3u
let deficit12 = integ(1 - i(vb12) / i12_end)
let deficit6 = integ(1 - i(vb6) / i6_end)
let deficitfine = integ(1 - i(vbfine) / ifine_end)
meas tran d12 find deficit12 at=3u
meas tran d6 find deficit6 at=3u
meas tran dfine find deficitfine at=3u
meas tran i12_late find i(vb12) at=2.5u
echo "step12_deficit_s = $&d12"
echo "step6_deficit_s = $&d6"
echo "stepfine_deficit_s = $&dfine"
echo "step12_final_a = $&i12_end"
echo "step12_late_a = $&i12_late"

* swap, 50% of fine at its buffer's input to 50% of the current's change
let half_logic = v(vddd)[0] / 2
meas tran i_coarse find i(vbswap) at=45n
meas tran i_fine find i(vbswap) at=245n
let i_mid = (i_coarse + i_fine) / 2
meas tran swap_on trig v(fine_a) val=$&half_logic rise=1 targ i(vbswap) val=$&i_mid cross=1
* The falling edge couples a spike into b through the switch gates, so the
* return is the last crossing of the run.
meas tran fine_fall when v(fine_a)=$&half_logic fall=1
meas tran coarse_back when i(vbswap)=$&i_mid cross=last
let swap_off = coarse_back - fine_fall
echo "swap_on_s = $&swap_on"
echo "swap_off_s = $&swap_off"
echo "swap_coarse_a = $&i_coarse"
echo "swap_fine_a = $&i_fine"
.endc

.end
