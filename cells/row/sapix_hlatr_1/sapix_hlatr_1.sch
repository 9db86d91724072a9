v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_hlatr_1: hit latch with reset, QB = !(RN & (HIT | Q)) (OAI21), Q = !QB; one device a finger, named after its gate} -200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNR l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNH l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=HIT}
C {lab_pin.sym} 220 -30 0 1 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNQ l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 -30 0 1 {name=l10 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNI l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPR l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=RN}
C {lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPH l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=HIT}
C {lab_pin.sym} 1020 30 0 1 {name=l22 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPQ l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 230 0 1 {name=l26 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPI l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l29 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 230 0 1 {name=l30 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l32 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ntap1.sym} 320 600 0 0 {name=RNT model=ntap1 spiceprefix=X wc=4.32 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 320 570 0 1 {name=lt1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 630 0 1 {name=lt2 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 520 600 0 0 {name=RPT model=ptap1 spiceprefix=X wc=4.32 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 520 570 0 1 {name=lt3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 630 0 1 {name=lt4 sig_type=std_logic lab=VPW}
C {ipin.sym} -200 500 0 0 {name=p1 lab=HIT}
C {ipin.sym} -200 520 0 0 {name=p2 lab=RN}
C {opin.sym} 200 540 0 0 {name=p3 lab=Q}
C {iopin.sym} -200 560 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 580 0 0 {name=p5 lab=VSS}
C {iopin.sym} -200 600 0 0 {name=p6 lab=VNW}
C {iopin.sym} -200 620 0 0 {name=p7 lab=VPW}
