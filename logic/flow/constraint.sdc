# cessa_ctrl: one 32.768 kHz clock, ports behind sky130_fd_sc_hd__buf_1 on both sides

current_design cessa_ctrl

set period 30518.0
set clk_port [get_ports clk]
set async_inputs [get_ports {rst_n cmp done}]

create_clock -name clk -period $period $clk_port
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_max_transition 1.5 [current_design]

# Inputs
# The comparator, the phase generator's done and the reset release are asynchronous to clk:
# cmp and done enter two-flop synchronisers, and rst_n clears every register. Each keeps a
# setup and recovery bound through its input delay, and their hold and removal checks are
# false, since no edge of theirs is timed to the clock.
set_input_delay -clock clk -max 2.0 $async_inputs
set_input_delay -clock clk -min 0.0 $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
