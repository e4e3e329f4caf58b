* a made-up netlist of a serialiser that lacks the output nets of its late latch
.subckt gsk_test_serialiser A0 A0_N A1 A1_N CK CK_N Y Y_N VBIAS VCC VEE
R1 VCC a1m 300
R2 VCC a1m_n 300
R3 VCC a1s 300
R4 VCC a1s_n 300
R5 VCC a0m 300
R6 VCC a0m_n 300
R7 VCC a0s 300
R8 VCC a0s_n 300
R9 VCC Y 300
R10 VCC Y_N 300
.ends
