* a two-leaf cell of the clock-skew tests
.subckt pair A CK CK_N VCC VEE
Xleft_QQf1 VCC CK_N xleft_level_n VEE npn13g2 nx=1
Xleft_QQf2 VCC CK xleft_level VEE npn13g2 nx=1
Xright_QQf1 VCC CK xright_level_n VEE npn13g2 nx=1
Xright_QQf2 VCC CK_N xright_level VEE npn13g2 nx=1
Cw0 CK CK_N 1e-14
Cw1 CK VEE 2e-14
Cw2 CK_N VEE 3e-14
.ends pair
