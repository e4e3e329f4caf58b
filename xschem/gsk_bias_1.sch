v {xschem version=3.4.7 file_version=1.2 generator=gen/schematic.tcl}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qqref model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l_qref_C sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l_qref_B sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l_qref_E sig_type=std_logic lab=emitter}
C {lab_pin.sym} 20 0 0 0 {name=l_qref_S sig_type=std_logic lab=sub}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=Rrref1 w=6.000e-6 l=10.440e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=463.6}
C {lab_pin.sym} 160 -30 0 0 {name=l_rref1_P sig_type=std_logic lab=VCC}
C {lab_pin.sym} 160 30 0 0 {name=l_rref1_M sig_type=std_logic lab=rref_1}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=Rrref2 w=6.000e-6 l=10.440e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=463.6}
C {lab_pin.sym} 320 -30 0 0 {name=l_rref2_P sig_type=std_logic lab=rref_1}
C {lab_pin.sym} 320 30 0 0 {name=l_rref2_M sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=Rreref w=6.000e-6 l=2.850e-6 model=rppd body=sub spiceprefix=X b=0 m=1 value=135}
C {lab_pin.sym} 480 -30 0 0 {name=l_reref_P sig_type=std_logic lab=emitter}
C {lab_pin.sym} 480 30 0 0 {name=l_reref_M sig_type=std_logic lab=VEE}
C {sg13g2_pr/ptap1.sym} 640 0 0 0 {name=Rstrip_bottom model=ptap1 spiceprefix=X w=16.800e-6 l=0.500e-6}
C {lab_pin.sym} 640 -30 0 0 {name=l_strip_bottom_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 640 30 0 0 {name=l_strip_bottom_M sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 800 0 0 0 {name=Rstrip_middle model=ptap1 spiceprefix=X w=16.800e-6 l=0.500e-6}
C {lab_pin.sym} 800 -30 0 0 {name=l_strip_middle_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 800 30 0 0 {name=l_strip_middle_M sig_type=std_logic lab=sub}
C {iopin.sym} 0 200 0 0 {name=p_VCC lab=VCC}
C {iopin.sym} 0 240 0 0 {name=p_VEE lab=VEE}
C {opin.sym} 0 280 0 0 {name=p_VBIAS lab=VBIAS}
