v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAPIX symbols test (tests/cases, read by flow/symcheck.tcl): every pin of every instance carries the net <INSTANCE>_<PIN>} -200 -400 0 0 0.3 0.3 {}
C {row/sapix_inv_1/sapix_inv_1.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 0 0 0 {name=l0 sig_type=std_logic lab=x1_A}
C {lab_pin.sym} 80 0 0 1 {name=l1 sig_type=std_logic lab=x1_Y}
C {lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=x1_VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=x1_VNW}
C {lab_pin.sym} -20 60 0 0 {name=l4 sig_type=std_logic lab=x1_VSS}
C {lab_pin.sym} 20 60 0 1 {name=l5 sig_type=std_logic lab=x1_VPW}
C {row/sapix_mux2_1/sapix_mux2_1.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 320 -20 0 0 {name=l6 sig_type=std_logic lab=x2_A0}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=x2_A1}
C {lab_pin.sym} 320 20 0 0 {name=l8 sig_type=std_logic lab=x2_S}
C {lab_pin.sym} 480 0 0 1 {name=l9 sig_type=std_logic lab=x2_X}
C {lab_pin.sym} 380 -60 0 0 {name=l10 sig_type=std_logic lab=x2_VDD}
C {lab_pin.sym} 420 -60 0 1 {name=l11 sig_type=std_logic lab=x2_VNW}
C {lab_pin.sym} 380 60 0 0 {name=l12 sig_type=std_logic lab=x2_VSS}
C {lab_pin.sym} 420 60 0 1 {name=l13 sig_type=std_logic lab=x2_VPW}
C {row/sapix_dfrq_1/sapix_dfrq_1.sym} 800 0 0 0 {name=x3}
C {lab_pin.sym} 720 -20 0 0 {name=l14 sig_type=std_logic lab=x3_D}
C {lab_pin.sym} 720 0 0 0 {name=l15 sig_type=std_logic lab=x3_CLK}
C {lab_pin.sym} 720 20 0 0 {name=l16 sig_type=std_logic lab=x3_RN}
C {lab_pin.sym} 880 0 0 1 {name=l17 sig_type=std_logic lab=x3_Q}
C {lab_pin.sym} 780 -60 0 0 {name=l18 sig_type=std_logic lab=x3_VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l19 sig_type=std_logic lab=x3_VNW}
C {lab_pin.sym} 780 60 0 0 {name=l20 sig_type=std_logic lab=x3_VSS}
C {lab_pin.sym} 820 60 0 1 {name=l21 sig_type=std_logic lab=x3_VPW}
C {row/sapix_ha_1/sapix_ha_1.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 1120 -10 0 0 {name=l22 sig_type=std_logic lab=x4_A}
C {lab_pin.sym} 1120 10 0 0 {name=l23 sig_type=std_logic lab=x4_B}
C {lab_pin.sym} 1280 -10 0 1 {name=l24 sig_type=std_logic lab=x4_SUM}
C {lab_pin.sym} 1280 10 0 1 {name=l25 sig_type=std_logic lab=x4_COUT}
C {lab_pin.sym} 1180 -60 0 0 {name=l26 sig_type=std_logic lab=x4_VDD}
C {lab_pin.sym} 1220 -60 0 1 {name=l27 sig_type=std_logic lab=x4_VNW}
C {lab_pin.sym} 1180 60 0 0 {name=l28 sig_type=std_logic lab=x4_VSS}
C {lab_pin.sym} 1220 60 0 1 {name=l29 sig_type=std_logic lab=x4_VPW}
C {row/sapix_csb_1/sapix_csb_1.sym} 0 400 0 0 {name=x5}
C {lab_pin.sym} -80 360 0 0 {name=l30 sig_type=std_logic lab=x5_CLK}
C {lab_pin.sym} -80 380 0 0 {name=l31 sig_type=std_logic lab=x5_RN}
C {lab_pin.sym} -80 400 0 0 {name=l32 sig_type=std_logic lab=x5_CI}
C {lab_pin.sym} -80 420 0 0 {name=l33 sig_type=std_logic lab=x5_SH}
C {lab_pin.sym} -80 440 0 0 {name=l34 sig_type=std_logic lab=x5_SI}
C {lab_pin.sym} 80 390 0 1 {name=l35 sig_type=std_logic lab=x5_Q}
C {lab_pin.sym} 80 410 0 1 {name=l36 sig_type=std_logic lab=x5_CO}
C {lab_pin.sym} -20 320 0 0 {name=l37 sig_type=std_logic lab=x5_VDD}
C {lab_pin.sym} 20 320 0 1 {name=l38 sig_type=std_logic lab=x5_VNW}
C {lab_pin.sym} -20 480 0 0 {name=l39 sig_type=std_logic lab=x5_VSS}
C {lab_pin.sym} 20 480 0 1 {name=l40 sig_type=std_logic lab=x5_VPW}
C {link/lsup/lsup.sym} 400 400 0 0 {name=x6}
C {lab_pin.sym} 320 400 0 0 {name=l41 sig_type=std_logic lab=x6_A}
C {lab_pin.sym} 480 400 0 1 {name=l42 sig_type=std_logic lab=x6_Y}
C {lab_pin.sym} 380 340 0 0 {name=l43 sig_type=std_logic lab=x6_VDD}
C {lab_pin.sym} 420 340 0 1 {name=l44 sig_type=std_logic lab=x6_VDDA}
C {lab_pin.sym} 400 460 0 0 {name=l45 sig_type=std_logic lab=x6_VSS}
C {link/vref/vref.sym} 800 400 0 0 {name=x7}
C {lab_pin.sym} 880 400 0 1 {name=l46 sig_type=std_logic lab=x7_VREF}
C {lab_pin.sym} 800 340 0 0 {name=l47 sig_type=std_logic lab=x7_VT}
C {lab_pin.sym} 800 460 0 0 {name=l48 sig_type=std_logic lab=x7_VSS}
