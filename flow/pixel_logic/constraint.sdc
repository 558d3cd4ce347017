# Pixel logic constraints

# Clocks
# HIT is the discriminator output, timed as a clock of its own at 5 MHz with
# 20 ns pulses. It never has a fixed phase to CLK.
create_clock -name CLK -period 100 [get_ports CLK]
create_clock -name HIT -period 200 -waveform {0 20} [get_ports HIT]
set_clock_groups -asynchronous -group CLK -group HIT

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Periphery inputs and outputs
# SHUTTER and EQUALIZE change just after a rising edge of CLK, LOAD and RESET_N
# while CLK is low. DIN comes from the engine on the falling edge, or from the
# previous pixel just after the rising edge, so its hold is timed from that one.
set_input_delay -max 10 -clock CLK [get_ports {SHUTTER EQUALIZE}]
set_input_delay -min 1 -clock CLK [get_ports {SHUTTER EQUALIZE}]
set_input_delay -max 10 -clock CLK -clock_fall [get_ports {LOAD RESET_N DIN}]
set_input_delay -min 1 -clock CLK -clock_fall [get_ports {LOAD RESET_N}]
set_input_delay -min 1 -clock CLK -add_delay [get_ports DIN]
set inputs [get_ports {SHUTTER EQUALIZE LOAD RESET_N DIN}]
set_output_delay -max 20 -clock CLK [all_outputs]
set_output_delay -min 0 -clock CLK [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]
