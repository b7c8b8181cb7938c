# the block has no clock of its own; a virtual clock times the paths from its pins to its pins
create_clock -name vclk -period 5.0
set_input_delay 0.5 -clock vclk [all_inputs]
set_output_delay 0.5 -clock vclk [all_outputs]
set_driving_cell -lib_cell brick7__inv_1 -pin Y [all_inputs]
set_load 0.008 [all_outputs]

# the DCO free-runs: its enable, code word and output are not timed against the virtual clock, so the
# repair steps leave the ring's cells and pins as drawn
set_false_path -from [get_ports {en code[*]}]
set_false_path -to [get_ports dco]
