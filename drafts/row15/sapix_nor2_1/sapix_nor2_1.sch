v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_nor2_1: Y = !(A|B), drive 1: PMOS B (at VDD) over A (at Y); NMOS A, B in parallel} -160 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPB l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MPA l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -150 0 1 {name=l6 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 -90 0 1 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 -120 0 1 {name=l8 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MNA l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 90 0 1 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 150 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=l12 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MNB l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 90 0 1 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=l16 sig_type=std_logic lab=VPW}
C {sg13g2_pr/ntap1.sym} 920 -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=1.92 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 920 -130 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -70 0 1 {name=l18 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 920 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=1.92 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 920 70 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 130 0 1 {name=l20 sig_type=std_logic lab=VPW}
C {ipin.sym} -300 -270 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=B}
C {opin.sym} -300 -210 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 -150 0 1 {name=p5 lab=VSS}
C {iopin.sym} -300 -120 0 1 {name=p6 lab=VNW}
C {iopin.sym} -300 -90 0 1 {name=p7 lab=VPW}
