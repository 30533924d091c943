# ============================================================================
# tislope_ctrl.sdc    timing constraints of the control logic
# ============================================================================

current_design tislope_ctrl

set period 20.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    [get_ports {rst_n mode12 cmp}]

# The comparator decides on the falling edge, 10 ns after the rising edge
# that launches a phase, and its latch output settles within 5 ns, the
# specification's limit on its decision time. cmp is therefore timed from the
# falling edge and arrives 15 ns into the cycle, 5 ns before the edge that
# reads it. Its earliest change is a fast decision of about 0.5 ns.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

# rst_n and mode12 come from the chip's logic and are synchronised inside.
# They are given the same share of the cycle as the logic outputs, so that
# the reset release keeps its recovery check.
set_input_delay -clock clk -max 6.0 [get_ports {rst_n mode12}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n mode12}]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

set switch_controls [get_ports {s_in s_cal s_refp s_refn s_az sel12 fine cmp_en}]
set logic_outputs   [get_ports {code[*] valid ovr cal_done offset[*] result_fine[*] state[*]}]

# Switch and comparator controls each drive one sky130_fd_sc_hd__buf_2
# (about 2.4 fF) over up to 150 um of route. They must reach the buffers
# 8 ns after the rising edge, which leaves 2 ns for the buffer and the 1 ns
# closure of a switch before the comparator decides on the falling edge.
set_load 0.010 $switch_controls
set_output_delay -clock clk -max 12.0 $switch_controls
set_output_delay -clock clk -min 0.0  $switch_controls

# The results go to registers of the chip's logic on the same clock, a few
# gate inputs away. That logic keeps 30% of the cycle (6 ns).
set_load 0.020 $logic_outputs
set_output_delay -clock clk -max 6.0 $logic_outputs
set_output_delay -clock clk -min 0.0 $logic_outputs
