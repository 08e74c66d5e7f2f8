# hubeam_ctrl constraints

current_design hubeam_ctrl

# 50 MHz clock
set clock_period 20.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Once the tree is built, the clock is read with its real latency.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Ports get a quarter of the cycle on each side, so the logic keeps half of it.
set port_inputs [all_inputs -no_clocks]
set_input_delay [expr {0.25 * $clock_period}] -clock clk $port_inputs
set_output_delay [expr {0.25 * $clock_period}] -clock clk [all_outputs]
set_input_transition 0.2 $port_inputs
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
