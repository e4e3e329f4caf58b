v {xschem version=3.4.7 file_version=1.2 generator=gen/schematic.tcl}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qq1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -30 0 0 {name=l_q1_C sig_type=std_logic lab=Y_N}
C {lab_pin.sym} -20 0 0 0 {name=l_q1_B sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l_q1_E sig_type=std_logic lab=pair}
C {lab_pin.sym} 20 0 0 0 {name=l_q1_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Qq2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 180 -30 0 0 {name=l_q2_C sig_type=std_logic lab=Y}
C {lab_pin.sym} 140 0 0 0 {name=l_q2_B sig_type=std_logic lab=A_N}
C {lab_pin.sym} 180 30 0 0 {name=l_q2_E sig_type=std_logic lab=pair}
C {lab_pin.sym} 180 0 0 0 {name=l_q2_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Qqd model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 340 -30 0 0 {name=l_qd_C sig_type=std_logic lab=pair}
C {lab_pin.sym} 300 0 0 0 {name=l_qd_B sig_type=std_logic lab=pair}
C {lab_pin.sym} 340 30 0 0 {name=l_qd_E sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l_qd_S sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=Rrl1 w=34.000e-6 l=6.270e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=50}
C {lab_pin.sym} 480 -30 0 0 {name=l_rl1_P sig_type=std_logic lab=VCC}
C {lab_pin.sym} 480 30 0 0 {name=l_rl1_M sig_type=std_logic lab=Y_N}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=Rrl2 w=34.000e-6 l=6.270e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=50}
C {lab_pin.sym} 640 -30 0 0 {name=l_rl2_P sig_type=std_logic lab=VCC}
C {lab_pin.sym} 640 30 0 0 {name=l_rl2_M sig_type=std_logic lab=Y}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Qqt1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 -30 0 0 {name=l_qt1_C sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l_qt1_B sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 820 30 0 0 {name=l_qt1_E sig_type=std_logic lab=emitter1}
C {lab_pin.sym} 820 0 0 0 {name=l_qt1_S sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=Rre1 w=6.000e-6 l=2.850e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=135}
C {lab_pin.sym} 960 -30 0 0 {name=l_re1_P sig_type=std_logic lab=emitter1}
C {lab_pin.sym} 960 30 0 0 {name=l_re1_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1120 0 0 0 {name=Qqt2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1140 -30 0 0 {name=l_qt2_C sig_type=std_logic lab=tail}
C {lab_pin.sym} 1100 0 0 0 {name=l_qt2_B sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1140 30 0 0 {name=l_qt2_E sig_type=std_logic lab=emitter2}
C {lab_pin.sym} 1140 0 0 0 {name=l_qt2_S sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=Rre2 w=6.000e-6 l=2.850e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=135}
C {lab_pin.sym} 1280 -30 0 0 {name=l_re2_P sig_type=std_logic lab=emitter2}
C {lab_pin.sym} 1280 30 0 0 {name=l_re2_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=Qqt3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1460 -30 0 0 {name=l_qt3_C sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l_qt3_B sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1460 30 0 0 {name=l_qt3_E sig_type=std_logic lab=emitter3}
C {lab_pin.sym} 1460 0 0 0 {name=l_qt3_S sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rre3 w=6.000e-6 l=2.850e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=135}
C {lab_pin.sym} 1600 -30 0 0 {name=l_re3_P sig_type=std_logic lab=emitter3}
C {lab_pin.sym} 1600 30 0 0 {name=l_re3_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1760 0 0 0 {name=Qqt4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1780 -30 0 0 {name=l_qt4_C sig_type=std_logic lab=tail}
C {lab_pin.sym} 1740 0 0 0 {name=l_qt4_B sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1780 30 0 0 {name=l_qt4_E sig_type=std_logic lab=emitter4}
C {lab_pin.sym} 1780 0 0 0 {name=l_qt4_S sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=Rre4 w=6.000e-6 l=2.850e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=135}
C {lab_pin.sym} 1920 -30 0 0 {name=l_re4_P sig_type=std_logic lab=emitter4}
C {lab_pin.sym} 1920 30 0 0 {name=l_re4_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2080 0 0 0 {name=Qqt5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2100 -30 0 0 {name=l_qt5_C sig_type=std_logic lab=tail}
C {lab_pin.sym} 2060 0 0 0 {name=l_qt5_B sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 2100 30 0 0 {name=l_qt5_E sig_type=std_logic lab=emitter5}
C {lab_pin.sym} 2100 0 0 0 {name=l_qt5_S sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=Rre5 w=6.000e-6 l=2.850e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=135}
C {lab_pin.sym} 2240 -30 0 0 {name=l_re5_P sig_type=std_logic lab=emitter5}
C {lab_pin.sym} 2240 30 0 0 {name=l_re5_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Qqt6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2420 -30 0 0 {name=l_qt6_C sig_type=std_logic lab=tail}
C {lab_pin.sym} 2380 0 0 0 {name=l_qt6_B sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 2420 30 0 0 {name=l_qt6_E sig_type=std_logic lab=emitter6}
C {lab_pin.sym} 2420 0 0 0 {name=l_qt6_S sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 2560 0 0 0 {name=Rre6 w=6.000e-6 l=2.850e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=135}
C {lab_pin.sym} 2560 -30 0 0 {name=l_re6_P sig_type=std_logic lab=emitter6}
C {lab_pin.sym} 2560 30 0 0 {name=l_re6_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/ptap1.sym} 2720 0 0 0 {name=Rstrip_bottom model=ptap1 spiceprefix=X w=96.000e-6 l=0.500e-6}
C {lab_pin.sym} 2720 -30 0 0 {name=l_strip_bottom_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2720 30 0 0 {name=l_strip_bottom_M sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 2880 0 0 0 {name=Rstrip_middle model=ptap1 spiceprefix=X w=96.000e-6 l=0.500e-6}
C {lab_pin.sym} 2880 -30 0 0 {name=l_strip_middle_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2880 30 0 0 {name=l_strip_middle_M sig_type=std_logic lab=sub}
C {ipin.sym} 0 200 0 0 {name=p_A lab=A}
C {ipin.sym} 0 240 0 0 {name=p_A_N lab=A_N}
C {opin.sym} 0 280 0 0 {name=p_Y lab=Y}
C {opin.sym} 0 320 0 0 {name=p_Y_N lab=Y_N}
C {ipin.sym} 0 360 0 0 {name=p_VBIAS lab=VBIAS}
C {iopin.sym} 0 400 0 0 {name=p_VCC lab=VCC}
C {iopin.sym} 0 440 0 0 {name=p_VEE lab=VEE}
