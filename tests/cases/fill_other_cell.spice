* a netlist that holds no gsk_fill_1
.subckt gsk_spacer_1 VCC VEE VBIAS
Cw0 VCC VEE 1e-15
.ends gsk_spacer_1
