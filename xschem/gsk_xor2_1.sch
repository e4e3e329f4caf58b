v {xschem version=3.4.7 file_version=1.2 generator=gen/schematic.tcl}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qu1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_u1_C sig_type=std_logic lab=Y_N}
C {lab_pin.sym} -20 0 0 0 {name=l_u1_B sig_type=std_logic lab=A_N}
C {lab_pin.sym} 20 30 0 0 {name=l_u1_E sig_type=std_logic lab=one}
C {lab_pin.sym} 20 0 0 0 {name=l_u1_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Qu2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -30 0 0 {name=l_u2_C sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 140 0 0 0 {name=l_u2_B sig_type=std_logic lab=A}
C {lab_pin.sym} 180 30 0 0 {name=l_u2_E sig_type=std_logic lab=zero}
C {lab_pin.sym} 180 0 0 0 {name=l_u2_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Qu3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 0 {name=l_u3_C sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 0 0 0 {name=l_u3_B sig_type=std_logic lab=A_N}
C {lab_pin.sym} 340 30 0 0 {name=l_u3_E sig_type=std_logic lab=zero}
C {lab_pin.sym} 340 0 0 0 {name=l_u3_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Qu4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -30 0 0 {name=l_u4_C sig_type=std_logic lab=Y}
C {lab_pin.sym} 460 0 0 0 {name=l_u4_B sig_type=std_logic lab=A}
C {lab_pin.sym} 500 30 0 0 {name=l_u4_E sig_type=std_logic lab=one}
C {lab_pin.sym} 500 0 0 0 {name=l_u4_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Ql1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 0 {name=l_l1_C sig_type=std_logic lab=one}
C {lab_pin.sym} 620 0 0 0 {name=l_l1_B sig_type=std_logic lab=level}
C {lab_pin.sym} 660 30 0 0 {name=l_l1_E sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 0 0 0 {name=l_l1_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Ql2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l_l2_C sig_type=std_logic lab=zero}
C {lab_pin.sym} 780 0 0 0 {name=l_l2_B sig_type=std_logic lab=level_n}
C {lab_pin.sym} 820 30 0 0 {name=l_l2_E sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l_l2_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Qqt model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -30 0 0 {name=l_qt_C sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l_qt_B sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 980 30 0 0 {name=l_qt_E sig_type=std_logic lab=emitter}
C {lab_pin.sym} 980 0 0 0 {name=l_qt_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 1120 0 0 0 {name=Qf1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -30 0 0 {name=l_f1_C sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1100 0 0 0 {name=l_f1_B sig_type=std_logic lab=B_N}
C {lab_pin.sym} 1140 30 0 0 {name=l_f1_E sig_type=std_logic lab=level_n}
C {lab_pin.sym} 1140 0 0 0 {name=l_f1_S sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=Qf2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l_f2_C sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1260 0 0 0 {name=l_f2_B sig_type=std_logic lab=B}
C {lab_pin.sym} 1300 30 0 0 {name=l_f2_E sig_type=std_logic lab=level}
C {lab_pin.sym} 1300 0 0 0 {name=l_f2_S sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=Rrl1 w=4.500e-6 l=3.540e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=219.8}
C {lab_pin.sym} 1440 -30 0 0 {name=l_rl1_P sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1440 30 0 0 {name=l_rl1_M sig_type=std_logic lab=Y_N}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rrl2 w=4.500e-6 l=3.540e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=219.8}
C {lab_pin.sym} 1600 -30 0 0 {name=l_rl2_P sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 30 0 0 {name=l_rl2_M sig_type=std_logic lab=Y}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=Rre w=4.500e-6 l=2.850e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=180}
C {lab_pin.sym} 1760 -30 0 0 {name=l_re_P sig_type=std_logic lab=emitter}
C {lab_pin.sym} 1760 30 0 0 {name=l_re_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/rhigh.sym} 1920 0 0 0 {name=Rrf1_1 w=2.800e-6 l=5.085e-6 model=rhigh body=sub spiceprefix=X b=0 m=1 value=2563}
C {lab_pin.sym} 1920 -30 0 0 {name=l_rf1_1_P sig_type=std_logic lab=level_n}
C {lab_pin.sym} 1920 30 0 0 {name=l_rf1_1_M sig_type=std_logic lab=pull_n}
C {sg13g2_pr/rhigh.sym} 2080 0 0 0 {name=Rrf1_2 w=2.800e-6 l=5.085e-6 model=rhigh body=sub spiceprefix=X b=0 m=1 value=2563}
C {lab_pin.sym} 2080 -30 0 0 {name=l_rf1_2_P sig_type=std_logic lab=pull_n}
C {lab_pin.sym} 2080 30 0 0 {name=l_rf1_2_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/rhigh.sym} 2240 0 0 0 {name=Rrf2_1 w=2.800e-6 l=5.085e-6 model=rhigh body=sub spiceprefix=X b=0 m=1 value=2563}
C {lab_pin.sym} 2240 -30 0 0 {name=l_rf2_1_P sig_type=std_logic lab=level}
C {lab_pin.sym} 2240 30 0 0 {name=l_rf2_1_M sig_type=std_logic lab=pull}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=Rrf2_2 w=2.800e-6 l=5.085e-6 model=rhigh body=sub spiceprefix=X b=0 m=1 value=2563}
C {lab_pin.sym} 2400 -30 0 0 {name=l_rf2_2_P sig_type=std_logic lab=pull}
C {lab_pin.sym} 2400 30 0 0 {name=l_rf2_2_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/ptap1.sym} 2560 0 0 0 {name=Rstrip_bottom model=ptap1 spiceprefix=X w=57.600e-6 l=0.500e-6}
C {lab_pin.sym} 2560 -30 0 0 {name=l_strip_bottom_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2560 30 0 0 {name=l_strip_bottom_M sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 2720 0 0 0 {name=Rstrip_middle model=ptap1 spiceprefix=X w=57.600e-6 l=0.500e-6}
C {lab_pin.sym} 2720 -30 0 0 {name=l_strip_middle_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2720 30 0 0 {name=l_strip_middle_M sig_type=std_logic lab=sub}
C {ipin.sym} 0 200 0 0 {name=p_A lab=A}
C {ipin.sym} 0 240 0 0 {name=p_A_N lab=A_N}
C {ipin.sym} 0 280 0 0 {name=p_B lab=B}
C {ipin.sym} 0 320 0 0 {name=p_B_N lab=B_N}
C {opin.sym} 0 360 0 0 {name=p_Y lab=Y}
C {opin.sym} 0 400 0 0 {name=p_Y_N lab=Y_N}
C {ipin.sym} 0 440 0 0 {name=p_VBIAS lab=VBIAS}
C {iopin.sym} 0 480 0 0 {name=p_VCC lab=VCC}
C {iopin.sym} 0 520 0 0 {name=p_VEE lab=VEE}
