# 100 ps is one bit at 10 Gb/s, the rate at which the PRBS7 macro clocks its flip-flops
create_clock -name CK -period 0.1 [get_ports CK]
set data [get_ports {IN IN_N SEL SEL_N RX RX_N}]
set_input_delay 0 -clock CK $data
set_output_delay 0 -clock CK [all_outputs]

# the retimed mux's output carries a bit in each half period, so it is taken at both edges
set_output_delay 0 -clock CK -clock_fall -add_delay [get_ports {SERIAL SERIAL_N}]

# every input comes from a buffer of the library, every output drives 10 fF
set_driving_cell -lib_cell gsk_buf_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
