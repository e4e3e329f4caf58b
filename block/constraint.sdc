# the block has no clock; the chain is timed from its inputs to its outputs
set_input_delay 0 [all_inputs]
set_output_delay 0 [all_outputs]
set_max_delay 0.2 -from [all_inputs] -to [all_outputs]
set_load 0.01 [all_outputs]
