v {xschem version=3.4.7 file_version=1.2 generator=gen/schematic.tcl}
G {}
K {}
V {}
S {}
E {}
C {gsk_dlat_1.sym} 0 0 0 0 {name=xa0_master}
C {lab_pin.sym} -100 0 0 0 {name=l_a0_master_D sig_type=std_logic lab=A0}
C {lab_pin.sym} -100 40 0 0 {name=l_a0_master_D_N sig_type=std_logic lab=A0_N}
C {lab_pin.sym} -100 80 0 0 {name=l_a0_master_CK sig_type=std_logic lab=CK_N}
C {lab_pin.sym} -100 120 0 0 {name=l_a0_master_CK_N sig_type=std_logic lab=CK}
C {lab_pin.sym} -100 160 0 0 {name=l_a0_master_Q sig_type=std_logic lab=a0m}
C {lab_pin.sym} -100 200 0 0 {name=l_a0_master_Q_N sig_type=std_logic lab=a0m_n}
C {lab_pin.sym} -100 240 0 0 {name=l_a0_master_VBIAS sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -100 280 0 0 {name=l_a0_master_VCC sig_type=std_logic lab=VCC}
C {lab_pin.sym} -100 320 0 0 {name=l_a0_master_VEE sig_type=std_logic lab=VEE}
C {gsk_dlat_1.sym} 160 0 0 0 {name=xa0_slave}
C {lab_pin.sym} 60 0 0 0 {name=l_a0_slave_D sig_type=std_logic lab=a0m}
C {lab_pin.sym} 60 40 0 0 {name=l_a0_slave_D_N sig_type=std_logic lab=a0m_n}
C {lab_pin.sym} 60 80 0 0 {name=l_a0_slave_CK sig_type=std_logic lab=CK}
C {lab_pin.sym} 60 120 0 0 {name=l_a0_slave_CK_N sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 60 160 0 0 {name=l_a0_slave_Q sig_type=std_logic lab=a0s}
C {lab_pin.sym} 60 200 0 0 {name=l_a0_slave_Q_N sig_type=std_logic lab=a0s_n}
C {lab_pin.sym} 60 240 0 0 {name=l_a0_slave_VBIAS sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 60 280 0 0 {name=l_a0_slave_VCC sig_type=std_logic lab=VCC}
C {lab_pin.sym} 60 320 0 0 {name=l_a0_slave_VEE sig_type=std_logic lab=VEE}
C {gsk_dlat_1.sym} 320 0 0 0 {name=xa0_late}
C {lab_pin.sym} 220 0 0 0 {name=l_a0_late_D sig_type=std_logic lab=a0s}
C {lab_pin.sym} 220 40 0 0 {name=l_a0_late_D_N sig_type=std_logic lab=a0s_n}
C {lab_pin.sym} 220 80 0 0 {name=l_a0_late_CK sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 220 120 0 0 {name=l_a0_late_CK_N sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 160 0 0 {name=l_a0_late_Q sig_type=std_logic lab=a0l}
C {lab_pin.sym} 220 200 0 0 {name=l_a0_late_Q_N sig_type=std_logic lab=a0l_n}
C {lab_pin.sym} 220 240 0 0 {name=l_a0_late_VBIAS sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 220 280 0 0 {name=l_a0_late_VCC sig_type=std_logic lab=VCC}
C {lab_pin.sym} 220 320 0 0 {name=l_a0_late_VEE sig_type=std_logic lab=VEE}
C {gsk_mux2_1.sym} 480 0 0 0 {name=xselect}
C {lab_pin.sym} 380 0 0 0 {name=l_select_A0 sig_type=std_logic lab=a0l}
C {lab_pin.sym} 380 40 0 0 {name=l_select_A0_N sig_type=std_logic lab=a0l_n}
C {lab_pin.sym} 380 80 0 0 {name=l_select_A1 sig_type=std_logic lab=a1s}
C {lab_pin.sym} 380 120 0 0 {name=l_select_A1_N sig_type=std_logic lab=a1s_n}
C {lab_pin.sym} 380 160 0 0 {name=l_select_S sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 380 200 0 0 {name=l_select_S_N sig_type=std_logic lab=CK}
C {lab_pin.sym} 380 240 0 0 {name=l_select_Y sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 280 0 0 {name=l_select_Y_N sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 380 320 0 0 {name=l_select_VBIAS sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 380 360 0 0 {name=l_select_VCC sig_type=std_logic lab=VCC}
C {lab_pin.sym} 380 400 0 0 {name=l_select_VEE sig_type=std_logic lab=VEE}
C {gsk_dlat_1.sym} 640 0 0 0 {name=xa1_slave}
C {lab_pin.sym} 540 0 0 0 {name=l_a1_slave_D sig_type=std_logic lab=a1m}
C {lab_pin.sym} 540 40 0 0 {name=l_a1_slave_D_N sig_type=std_logic lab=a1m_n}
C {lab_pin.sym} 540 80 0 0 {name=l_a1_slave_CK sig_type=std_logic lab=CK}
C {lab_pin.sym} 540 120 0 0 {name=l_a1_slave_CK_N sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 540 160 0 0 {name=l_a1_slave_Q sig_type=std_logic lab=a1s}
C {lab_pin.sym} 540 200 0 0 {name=l_a1_slave_Q_N sig_type=std_logic lab=a1s_n}
C {lab_pin.sym} 540 240 0 0 {name=l_a1_slave_VBIAS sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 540 280 0 0 {name=l_a1_slave_VCC sig_type=std_logic lab=VCC}
C {lab_pin.sym} 540 320 0 0 {name=l_a1_slave_VEE sig_type=std_logic lab=VEE}
C {gsk_dlat_1.sym} 800 0 0 0 {name=xa1_master}
C {lab_pin.sym} 700 0 0 0 {name=l_a1_master_D sig_type=std_logic lab=A1}
C {lab_pin.sym} 700 40 0 0 {name=l_a1_master_D_N sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 700 80 0 0 {name=l_a1_master_CK sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 700 120 0 0 {name=l_a1_master_CK_N sig_type=std_logic lab=CK}
C {lab_pin.sym} 700 160 0 0 {name=l_a1_master_Q sig_type=std_logic lab=a1m}
C {lab_pin.sym} 700 200 0 0 {name=l_a1_master_Q_N sig_type=std_logic lab=a1m_n}
C {lab_pin.sym} 700 240 0 0 {name=l_a1_master_VBIAS sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 700 280 0 0 {name=l_a1_master_VCC sig_type=std_logic lab=VCC}
C {lab_pin.sym} 700 320 0 0 {name=l_a1_master_VEE sig_type=std_logic lab=VEE}
C {ipin.sym} 0 200 0 0 {name=p_A0 lab=A0}
C {ipin.sym} 0 240 0 0 {name=p_A0_N lab=A0_N}
C {ipin.sym} 0 280 0 0 {name=p_A1 lab=A1}
C {ipin.sym} 0 320 0 0 {name=p_A1_N lab=A1_N}
C {ipin.sym} 0 360 0 0 {name=p_CK lab=CK}
C {ipin.sym} 0 400 0 0 {name=p_CK_N lab=CK_N}
C {opin.sym} 0 440 0 0 {name=p_Y lab=Y}
C {opin.sym} 0 480 0 0 {name=p_Y_N lab=Y_N}
C {ipin.sym} 0 520 0 0 {name=p_VBIAS lab=VBIAS}
C {iopin.sym} 0 560 0 0 {name=p_VCC lab=VCC}
C {iopin.sym} 0 600 0 0 {name=p_VEE lab=VEE}
