* gsk_term_1 with an output port that a termination does not have
.subckt gsk_term_1 A A_N VCC VEE VBIAS Y
R1 VCC A 50
R2 VCC A_N 50
.ends gsk_term_1
