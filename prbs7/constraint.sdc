# 100 ps is one bit at 10 Gb/s
create_clock -name CK -period 0.1 [get_ports CK]
set_input_delay 0 -clock CK [get_ports {SEED SEED_N}]
set_output_delay 0 -clock CK [all_outputs]

# every input comes from a buffer of the library, every output drives 10 fF
set_driving_cell -lib_cell gsk_buf_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
