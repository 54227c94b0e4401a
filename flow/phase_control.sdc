# phase_control constraints, serial clock at 100 MHz
current_design phase_control

set clk_period 10.0
set io_delay [expr {0.3 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# The flow sources this file again once the tree is built, and create_clock makes the clock ideal.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ports, 30% of the period each way
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
