# the four flip-flops take the filtered outputs on clk; the inputs are timed against the same clock
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 0.5 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.5 -clock clk [all_outputs]
set_driving_cell -lib_cell brick7__inv_1 -pin Y [all_inputs]
set_load 0.008 [all_outputs]

# the DCO free-runs: its enable, code word and output are not timed against the virtual clock, so the
# repair steps leave the ring's cells and pins as drawn
set_false_path -from [get_ports {en code[*]}]
set_false_path -to [get_ports dco]
