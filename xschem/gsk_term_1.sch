v {xschem version=3.4.7 file_version=1.2 generator=gen/schematic.tcl}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rr1 w=18.000e-6 l=3.195e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=50.02}
C {lab_pin.sym} 0 -30 0 0 {name=l_r1_P sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 30 0 0 {name=l_r1_M sig_type=std_logic lab=A}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=Rr2 w=18.000e-6 l=3.195e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=50.02}
C {lab_pin.sym} 160 -30 0 0 {name=l_r2_P sig_type=std_logic lab=VCC}
C {lab_pin.sym} 160 30 0 0 {name=l_r2_M sig_type=std_logic lab=A_N}
C {sg13g2_pr/ptap1.sym} 320 0 0 0 {name=Rstrip_bottom model=ptap1 spiceprefix=X w=38.400e-6 l=0.500e-6}
C {lab_pin.sym} 320 -30 0 0 {name=l_strip_bottom_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 320 30 0 0 {name=l_strip_bottom_M sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 480 0 0 0 {name=Rstrip_middle model=ptap1 spiceprefix=X w=38.400e-6 l=0.500e-6}
C {lab_pin.sym} 480 -30 0 0 {name=l_strip_middle_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 480 30 0 0 {name=l_strip_middle_M sig_type=std_logic lab=sub}
C {ipin.sym} 0 200 0 0 {name=p_A lab=A}
C {ipin.sym} 0 240 0 0 {name=p_A_N lab=A_N}
C {iopin.sym} 0 280 0 0 {name=p_VCC lab=VCC}
C {iopin.sym} 0 320 0 0 {name=p_VEE lab=VEE}
C {iopin.sym} 0 360 0 0 {name=p_VBIAS lab=VBIAS}
