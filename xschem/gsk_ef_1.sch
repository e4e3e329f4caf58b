v {xschem version=3.4.7 file_version=1.2 generator=gen/schematic.tcl}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qf1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_f1_C sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 0 0 0 {name=l_f1_B sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l_f1_E sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 0 0 0 {name=l_f1_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Qf2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -30 0 0 {name=l_f2_C sig_type=std_logic lab=VCC}
C {lab_pin.sym} 140 0 0 0 {name=l_f2_B sig_type=std_logic lab=A_N}
C {lab_pin.sym} 180 30 0 0 {name=l_f2_E sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 180 0 0 0 {name=l_f2_S sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=Rrf1_1 w=1.500e-6 l=13.850e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=2438}
C {lab_pin.sym} 320 -30 0 0 {name=l_rf1_1_P sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 30 0 0 {name=l_rf1_1_M sig_type=std_logic lab=pull}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=Rrf1_2 w=1.500e-6 l=13.850e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=2438}
C {lab_pin.sym} 480 -30 0 0 {name=l_rf1_2_P sig_type=std_logic lab=pull}
C {lab_pin.sym} 480 30 0 0 {name=l_rf1_2_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=Rrf2_1 w=1.500e-6 l=13.850e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=2438}
C {lab_pin.sym} 640 -30 0 0 {name=l_rf2_1_P sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 640 30 0 0 {name=l_rf2_1_M sig_type=std_logic lab=pull_n}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rrf2_2 w=1.500e-6 l=13.850e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=2438}
C {lab_pin.sym} 800 -30 0 0 {name=l_rf2_2_P sig_type=std_logic lab=pull_n}
C {lab_pin.sym} 800 30 0 0 {name=l_rf2_2_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/ptap1.sym} 960 0 0 0 {name=Rstrip_bottom model=ptap1 spiceprefix=X w=14.400e-6 l=0.500e-6}
C {lab_pin.sym} 960 -30 0 0 {name=l_strip_bottom_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 960 30 0 0 {name=l_strip_bottom_M sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 1120 0 0 0 {name=Rstrip_middle model=ptap1 spiceprefix=X w=14.400e-6 l=0.500e-6}
C {lab_pin.sym} 1120 -30 0 0 {name=l_strip_middle_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1120 30 0 0 {name=l_strip_middle_M sig_type=std_logic lab=sub}
C {ipin.sym} 0 200 0 0 {name=p_A lab=A}
C {ipin.sym} 0 240 0 0 {name=p_A_N lab=A_N}
C {opin.sym} 0 280 0 0 {name=p_Y lab=Y}
C {opin.sym} 0 320 0 0 {name=p_Y_N lab=Y_N}
C {iopin.sym} 0 360 0 0 {name=p_VCC lab=VCC}
C {iopin.sym} 0 400 0 0 {name=p_VEE lab=VEE}
