current_design kilt_block

create_clock -name gate -period 10.0 [get_ports gate]
set_input_delay 2.0 -clock gate [delete_from_list [all_inputs] [get_ports gate]]
set_output_delay 2.0 -clock gate [all_outputs]
set_load 0.01 [all_outputs]
