v {xschem version=3.4.7 file_version=1.2 generator=gen/schematic.tcl}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/ptap1.sym} 0 0 0 0 {name=Rstrip_bottom model=ptap1 spiceprefix=X w=1.920e-6 l=0.500e-6}
C {lab_pin.sym} 0 -30 0 0 {name=l_strip_bottom_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 0 30 0 0 {name=l_strip_bottom_M sig_type=std_logic lab=sub}
C {sg13g2_pr/ptap1.sym} 160 0 0 0 {name=Rstrip_middle model=ptap1 spiceprefix=X w=1.920e-6 l=0.500e-6}
C {lab_pin.sym} 160 -30 0 0 {name=l_strip_middle_P sig_type=std_logic lab=VEE}
C {lab_pin.sym} 160 30 0 0 {name=l_strip_middle_M sig_type=std_logic lab=sub}
C {iopin.sym} 0 200 0 0 {name=p_VCC lab=VCC}
C {iopin.sym} 0 240 0 0 {name=p_VEE lab=VEE}
C {iopin.sym} 0 280 0 0 {name=p_VBIAS lab=VBIAS}
