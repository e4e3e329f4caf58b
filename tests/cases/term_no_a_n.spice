* gsk_term_1 without its port A_N
.subckt gsk_term_1 A VCC VEE VBIAS
R1 VCC A 50
.ends gsk_term_1
