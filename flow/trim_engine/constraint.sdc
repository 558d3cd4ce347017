# Trim engine constraints

create_clock -name CLK -period 100 [get_ports CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Ports
set inputs [all_inputs -no_clocks]
set_input_delay -max 20 -clock CLK $inputs
set_input_delay -min 1 -clock CLK $inputs
set_output_delay -max 20 -clock CLK [all_outputs]
set_output_delay -min 0 -clock CLK [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]
