# Readout controller constraints

set period 1000.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Margin on every delay at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
