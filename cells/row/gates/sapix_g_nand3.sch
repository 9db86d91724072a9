v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_g_nand3: Y = !(A&B&C); NMOS stack VSS - A - s1 - B - s2 - C - Y (A next to VSS), PMOS in parallel} -200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -50 0 1 {name=l2 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -110 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l4 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -80 0 0 {name=MPB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -80 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 140 -50 0 1 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 140 -110 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -80 0 1 {name=l8 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 0 0 {name=MPC l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l9 sig_type=std_logic lab=C}
C {lab_pin.sym} 260 -50 0 1 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} 260 -110 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -80 0 1 {name=l12 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNC l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l13 sig_type=std_logic lab=C}
C {lab_pin.sym} 20 30 0 1 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 90 0 1 {name=l15 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 60 0 1 {name=l16 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNB l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l17 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 130 0 1 {name=l18 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 190 0 1 {name=l19 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 160 0 1 {name=l20 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNA l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l22 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=VPW}
C {ipin.sym} -200 -20 0 0 {name=p1 lab=A}
C {ipin.sym} -200 0 0 0 {name=p2 lab=B}
C {ipin.sym} -200 20 0 0 {name=p6 lab=C}
C {opin.sym} 200 -20 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 40 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 60 0 0 {name=p5 lab=VSS}
C {iopin.sym} 660 -20 0 1 {name=pvnw lab=VNW}
C {iopin.sym} 660 20 0 1 {name=pvpw lab=VPW}
