v {xschem version=3.4.7 file_version=1.2 generator=gen/schematic.tcl}
G {}
K {}
V {}
S {}
E {}
C {gsk_dlat_1.sym} 0 0 0 0 {name=xy0_slave}
C {lab_pin.sym} -100 0 0 0 {name=l_y0_slave_D sig_type=std_logic lab=y0m}
C {lab_pin.sym} -100 40 0 0 {name=l_y0_slave_D_N sig_type=std_logic lab=y0m_n}
C {lab_pin.sym} -100 80 0 0 {name=l_y0_slave_CK sig_type=std_logic lab=CK}
C {lab_pin.sym} -100 120 0 0 {name=l_y0_slave_CK_N sig_type=std_logic lab=CK_N}
C {lab_pin.sym} -100 160 0 0 {name=l_y0_slave_Q sig_type=std_logic lab=Y0}
C {lab_pin.sym} -100 200 0 0 {name=l_y0_slave_Q_N sig_type=std_logic lab=Y0_N}
C {lab_pin.sym} -100 240 0 0 {name=l_y0_slave_VBIAS sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -100 280 0 0 {name=l_y0_slave_VCC sig_type=std_logic lab=VCC}
C {lab_pin.sym} -100 320 0 0 {name=l_y0_slave_VEE sig_type=std_logic lab=VEE}
C {gsk_dlat_1.sym} 160 0 0 0 {name=xy0_master}
C {lab_pin.sym} 60 0 0 0 {name=l_y0_master_D sig_type=std_logic lab=D}
C {lab_pin.sym} 60 40 0 0 {name=l_y0_master_D_N sig_type=std_logic lab=D_N}
C {lab_pin.sym} 60 80 0 0 {name=l_y0_master_CK sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 60 120 0 0 {name=l_y0_master_CK_N sig_type=std_logic lab=CK}
C {lab_pin.sym} 60 160 0 0 {name=l_y0_master_Q sig_type=std_logic lab=y0m}
C {lab_pin.sym} 60 200 0 0 {name=l_y0_master_Q_N sig_type=std_logic lab=y0m_n}
C {lab_pin.sym} 60 240 0 0 {name=l_y0_master_VBIAS sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 60 280 0 0 {name=l_y0_master_VCC sig_type=std_logic lab=VCC}
C {lab_pin.sym} 60 320 0 0 {name=l_y0_master_VEE sig_type=std_logic lab=VEE}
C {gsk_dlat_1.sym} 320 0 0 0 {name=xy1_first}
C {lab_pin.sym} 220 0 0 0 {name=l_y1_first_D sig_type=std_logic lab=D}
C {lab_pin.sym} 220 40 0 0 {name=l_y1_first_D_N sig_type=std_logic lab=D_N}
C {lab_pin.sym} 220 80 0 0 {name=l_y1_first_CK sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 120 0 0 {name=l_y1_first_CK_N sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 220 160 0 0 {name=l_y1_first_Q sig_type=std_logic lab=y1f}
C {lab_pin.sym} 220 200 0 0 {name=l_y1_first_Q_N sig_type=std_logic lab=y1f_n}
C {lab_pin.sym} 220 240 0 0 {name=l_y1_first_VBIAS sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 220 280 0 0 {name=l_y1_first_VCC sig_type=std_logic lab=VCC}
C {lab_pin.sym} 220 320 0 0 {name=l_y1_first_VEE sig_type=std_logic lab=VEE}
C {gsk_dlat_1.sym} 480 0 0 0 {name=xy1_second}
C {lab_pin.sym} 380 0 0 0 {name=l_y1_second_D sig_type=std_logic lab=y1f}
C {lab_pin.sym} 380 40 0 0 {name=l_y1_second_D_N sig_type=std_logic lab=y1f_n}
C {lab_pin.sym} 380 80 0 0 {name=l_y1_second_CK sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 380 120 0 0 {name=l_y1_second_CK_N sig_type=std_logic lab=CK}
C {lab_pin.sym} 380 160 0 0 {name=l_y1_second_Q sig_type=std_logic lab=y1s}
C {lab_pin.sym} 380 200 0 0 {name=l_y1_second_Q_N sig_type=std_logic lab=y1s_n}
C {lab_pin.sym} 380 240 0 0 {name=l_y1_second_VBIAS sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 380 280 0 0 {name=l_y1_second_VCC sig_type=std_logic lab=VCC}
C {lab_pin.sym} 380 320 0 0 {name=l_y1_second_VEE sig_type=std_logic lab=VEE}
C {gsk_dlat_1.sym} 640 0 0 0 {name=xy1_third}
C {lab_pin.sym} 540 0 0 0 {name=l_y1_third_D sig_type=std_logic lab=y1s}
C {lab_pin.sym} 540 40 0 0 {name=l_y1_third_D_N sig_type=std_logic lab=y1s_n}
C {lab_pin.sym} 540 80 0 0 {name=l_y1_third_CK sig_type=std_logic lab=CK}
C {lab_pin.sym} 540 120 0 0 {name=l_y1_third_CK_N sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 540 160 0 0 {name=l_y1_third_Q sig_type=std_logic lab=Y1}
C {lab_pin.sym} 540 200 0 0 {name=l_y1_third_Q_N sig_type=std_logic lab=Y1_N}
C {lab_pin.sym} 540 240 0 0 {name=l_y1_third_VBIAS sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 540 280 0 0 {name=l_y1_third_VCC sig_type=std_logic lab=VCC}
C {lab_pin.sym} 540 320 0 0 {name=l_y1_third_VEE sig_type=std_logic lab=VEE}
C {ipin.sym} 0 200 0 0 {name=p_D lab=D}
C {ipin.sym} 0 240 0 0 {name=p_D_N lab=D_N}
C {ipin.sym} 0 280 0 0 {name=p_CK lab=CK}
C {ipin.sym} 0 320 0 0 {name=p_CK_N lab=CK_N}
C {opin.sym} 0 360 0 0 {name=p_Y0 lab=Y0}
C {opin.sym} 0 400 0 0 {name=p_Y0_N lab=Y0_N}
C {opin.sym} 0 440 0 0 {name=p_Y1 lab=Y1}
C {opin.sym} 0 480 0 0 {name=p_Y1_N lab=Y1_N}
C {ipin.sym} 0 520 0 0 {name=p_VBIAS lab=VBIAS}
C {iopin.sym} 0 560 0 0 {name=p_VCC lab=VCC}
C {iopin.sym} 0 600 0 0 {name=p_VEE lab=VEE}
