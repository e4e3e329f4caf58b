* gsk_fill_1 with a signal port that a fill cell does not have
.subckt gsk_fill_1 VCC VEE VBIAS A
Cw0 VCC VEE 1e-15
.ends gsk_fill_1
