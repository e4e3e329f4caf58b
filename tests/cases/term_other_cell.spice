* a netlist that holds no gsk_term_1
.subckt gsk_load_1 A A_N VCC VEE VBIAS
R1 VCC A 50
R2 VCC A_N 50
.ends gsk_load_1
