* ============================================================================
* waves_at_stop.sp    waveforms of a stopped run, written on a 2 ns grid
* ============================================================================

* Included after a testbench's own .control block, which runs the tran and
* sets keep to the vectors to write. linearize fills the tran span past a
* stop with zeros, so the grid ends at the last time point before the stop.
.control
let rows = floor(time[length(time) - 1] / 2n)
set last_row = "$&rows"
linearize
set whole = $curplot
setplot new
let time = {$whole}.time[0,$last_row]
setscale time
foreach name $keep
  let whole_vector = {$whole}.$name
  let $name = whole_vector[0,$last_row]
end
wrdata waves.txt $keep
.endc
