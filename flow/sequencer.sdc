# CLOCK
create_clock -name clk -period 250.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The PMU releases rst_n on clk, so its recovery and removal are timed like data.
set_input_delay -clock clk -max 50.0 [get_ports {rst_n wake}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n wake}]
set_output_delay -clock clk -max 50.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# wake is asynchronous and enters through the two-register synchroniser, so only its
# setup bound is kept.
set_false_path -hold -from [get_ports wake]
