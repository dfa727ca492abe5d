# sar_ctrl at 16 MHz, timed at the slow and fast corners with a 5% derate
current_design sar_ctrl

set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator decides while clk is low, within 25 ns of the falling edge (comparator_decision),
# and clears comp soon after the rising edge.
set_input_delay -clock clk -clock_fall -max 25.0 [get_ports comp]
set_input_delay -clock clk -min 0.2 -add_delay [get_ports comp]

# pd and bias_ready are asynchronous: pd reaches the latch of the clock gate, and both reach
# the reset synchroniser, whose release is timed from its own register
set_false_path -from [get_ports {pd bias_ready}]

# outputs drive the analog blocks' logic-level inputs within a sixth of the period
set_output_delay -clock clk -max [expr $clk_period / 6.0] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
