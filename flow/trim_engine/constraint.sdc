# Trim engine constraints

create_clock -name CLK -period 100 [get_ports CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Periphery inputs
# DOUT comes back from the last pixel of the chain, which shifts on the same
# rising edge, so it is sampled one cycle after it leaves.
set inputs [all_inputs -no_clocks]
set_input_delay -max 20 -clock CLK $inputs
set_input_delay -min 1 -clock CLK $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

# Pixel and periphery outputs
# PIXEL_CLK is the gated clock itself and has no output delay.
set outputs {}
foreach port [all_outputs] {
  if {[get_property $port full_name] ne "PIXEL_CLK"} {
    lappend outputs $port
  }
}
set_output_delay -max 20 -clock CLK $outputs
set_output_delay -min 0 -clock CLK $outputs
set_load 0.01 [all_outputs]
