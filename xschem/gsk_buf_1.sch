v {xschem version=3.4.7 file_version=1.2 generator=gen/schematic.tcl}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qq1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_q1_C sig_type=std_logic lab=Y_N}
C {lab_pin.sym} -20 0 0 0 {name=l_q1_B sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l_q1_E sig_type=std_logic lab=pair}
C {lab_pin.sym} 20 0 0 0 {name=l_q1_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Qq2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -30 0 0 {name=l_q2_C sig_type=std_logic lab=Y}
C {lab_pin.sym} 140 0 0 0 {name=l_q2_B sig_type=std_logic lab=A_N}
C {lab_pin.sym} 180 30 0 0 {name=l_q2_E sig_type=std_logic lab=pair}
C {lab_pin.sym} 180 0 0 0 {name=l_q2_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Qqd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 0 {name=l_qd_C sig_type=std_logic lab=pair}
C {lab_pin.sym} 300 0 0 0 {name=l_qd_B sig_type=std_logic lab=pair}
C {lab_pin.sym} 340 30 0 0 {name=l_qd_E sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l_qd_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Qqt model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -30 0 0 {name=l_qt_C sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=l_qt_B sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 500 30 0 0 {name=l_qt_E sig_type=std_logic lab=emitter}
C {lab_pin.sym} 500 0 0 0 {name=l_qt_S sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=Rrl1 w=3.020e-6 l=3.225e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=300.3}
C {lab_pin.sym} 640 -30 0 0 {name=l_rl1_P sig_type=std_logic lab=VCC}
C {lab_pin.sym} 640 30 0 0 {name=l_rl1_M sig_type=std_logic lab=Y_N}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rrl2 w=3.020e-6 l=3.225e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=300.3}
C {lab_pin.sym} 800 -30 0 0 {name=l_rl2_P sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 30 0 0 {name=l_rl2_M sig_type=std_logic lab=Y}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=Rre w=3.020e-6 l=2.870e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=269.8}
C {lab_pin.sym} 960 -30 0 0 {name=l_re_P sig_type=std_logic lab=emitter}
C {lab_pin.sym} 960 30 0 0 {name=l_re_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/ptap1.sym} 1120 0 0 0 {name=Rstrip_bottom model=ptap1 spiceprefix=X w=18.240e-6 l=0.500e-6}
C {lab_pin.sym} 1120 -30 0 0 {name=l_strip_bottom_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1120 30 0 0 {name=l_strip_bottom_M sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 1280 0 0 0 {name=Rstrip_middle model=ptap1 spiceprefix=X w=18.240e-6 l=0.500e-6}
C {lab_pin.sym} 1280 -30 0 0 {name=l_strip_middle_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1280 30 0 0 {name=l_strip_middle_M sig_type=std_logic lab=sub}
C {ipin.sym} 0 200 0 0 {name=p_A lab=A}
C {ipin.sym} 0 240 0 0 {name=p_A_N lab=A_N}
C {opin.sym} 0 280 0 0 {name=p_Y lab=Y}
C {opin.sym} 0 320 0 0 {name=p_Y_N lab=Y_N}
C {ipin.sym} 0 360 0 0 {name=p_VBIAS lab=VBIAS}
C {iopin.sym} 0 400 0 0 {name=p_VCC lab=VCC}
C {iopin.sym} 0 440 0 0 {name=p_VEE lab=VEE}
