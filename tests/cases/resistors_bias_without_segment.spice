* gsk_bias_1 as Magic extracts it, with the RREF segment to VBIAS taken out
.subckt gsk_bias_1 VCC VEE VBIAS
X1 VCC net_0_41_12_84 VEE rppd l=10.44u w=6u b=0
X2 emitter VEE VEE rppd l=2.85u w=6u b=0
XQQqref VBIAS VBIAS emitter VEE npn13g2 nx=2
Cw0 VBIAS VCC 1.3568e-15
Cw1 VBIAS VEE 4.1284e-15
Cw2 VBIAS emitter 2.44519e-15
Cw3 VBIAS net_0_41_12_84 1.22656e-15
Cw4 VBIAS net_0_41_13_27 1.22216e-15
Cw5 VBIAS net_7_23_13_94 5.678e-17
Cw6 VBIAS net_9_815_1_31 4.555e-17
Cw7 VCC VEE 4.15901e-15
Cw8 VCC net_0_41_13_27 7.043e-17
Cw9 VCC net_7_23_13_94 7.119e-16
Cw10 VEE emitter 2.25272e-15
Cw11 VEE net_0_41_12_84 4.79844e-15
Cw12 VEE net_0_41_13_27 6.23065e-15
Cw13 VEE net_7_23_13_94 6.23064e-15
Cw14 VEE net_9_815_1_31 2.18602e-15
Cw15 emitter net_0_41_12_84 6.314e-17
Cw16 emitter net_9_815_1_31 5.5298e-16
Cw17 net_0_41_12_84 net_0_41_13_27 3.6127e-16
Cw18 net_0_41_12_84 net_7_23_13_94 3.7703e-16
Cw19 net_0_41_13_27 net_7_23_13_94 1.4315e-16
Rfloat0 net_0_41_13_27 0 1e15
Rfloat1 net_7_23_13_94 0 1e15
Rfloat2 net_9_815_1_31 0 1e15
.ends gsk_bias_1
