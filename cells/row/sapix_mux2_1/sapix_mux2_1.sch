v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_mux2_1: X = S ? A1 : A0 = NAND(NAND(!S,A0), NAND(S,A1))} -160 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPI l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l1 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 -50 0 1 {name=l2 sig_type=std_logic lab=Sb}
C {lab_pin.sym} 20 -110 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l4 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNI l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=Sb}
C {lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MPB1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -80 0 0 {name=l9 sig_type=std_logic lab=Sb}
C {lab_pin.sym} 220 -50 0 1 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 -110 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -80 0 1 {name=l12 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=MPB2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -80 0 0 {name=l13 sig_type=std_logic lab=A0}
C {lab_pin.sym} 340 -50 0 1 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 340 -110 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -80 0 1 {name=l16 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNB2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l17 sig_type=std_logic lab=A0}
C {lab_pin.sym} 220 30 0 1 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 90 0 1 {name=l19 sig_type=std_logic lab=mb}
C {lab_pin.sym} 220 60 0 1 {name=l20 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MNB1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 160 0 0 {name=l21 sig_type=std_logic lab=Sb}
C {lab_pin.sym} 220 130 0 1 {name=l22 sig_type=std_logic lab=mb}
C {lab_pin.sym} 220 190 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l24 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=MPX1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -80 0 0 {name=l25 sig_type=std_logic lab=nb}
C {lab_pin.sym} 520 -50 0 1 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 -110 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -80 0 1 {name=l28 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -80 0 0 {name=MPX2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -80 0 0 {name=l29 sig_type=std_logic lab=na}
C {lab_pin.sym} 640 -50 0 1 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 -110 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 -80 0 1 {name=l32 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MNX2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l33 sig_type=std_logic lab=na}
C {lab_pin.sym} 520 30 0 1 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 90 0 1 {name=l35 sig_type=std_logic lab=mx}
C {lab_pin.sym} 520 60 0 1 {name=l36 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MNX1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 160 0 0 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} 520 130 0 1 {name=l38 sig_type=std_logic lab=mx}
C {lab_pin.sym} 520 190 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 160 0 1 {name=l40 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=MPA1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -80 0 0 {name=l41 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 -50 0 1 {name=l42 sig_type=std_logic lab=na}
C {lab_pin.sym} 820 -110 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -80 0 1 {name=l44 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -80 0 0 {name=MPA2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -80 0 0 {name=l45 sig_type=std_logic lab=A1}
C {lab_pin.sym} 940 -50 0 1 {name=l46 sig_type=std_logic lab=na}
C {lab_pin.sym} 940 -110 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -80 0 1 {name=l48 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MNA2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l49 sig_type=std_logic lab=A1}
C {lab_pin.sym} 820 30 0 1 {name=l50 sig_type=std_logic lab=na}
C {lab_pin.sym} 820 90 0 1 {name=l51 sig_type=std_logic lab=ma}
C {lab_pin.sym} 820 60 0 1 {name=l52 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MNA1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 160 0 0 {name=l53 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 130 0 1 {name=l54 sig_type=std_logic lab=ma}
C {lab_pin.sym} 820 190 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 160 0 1 {name=l56 sig_type=std_logic lab=VPW}
C {ipin.sym} -160 -210 0 0 {name=p1 lab=A0}
C {ipin.sym} -160 -180 0 0 {name=p2 lab=A1}
C {ipin.sym} -160 -150 0 0 {name=p3 lab=S}
C {opin.sym} -160 -120 0 0 {name=p4 lab=X}
C {iopin.sym} -160 -90 0 0 {name=p5 lab=VDD}
C {iopin.sym} -160 -60 0 0 {name=p6 lab=VSS}
C {iopin.sym} 1340 -20 0 1 {name=pvnw lab=VNW}
C {iopin.sym} 1340 20 0 1 {name=pvpw lab=VPW}
C {sg13g2_pr/ntap1.sym} 1140 -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=8.16 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 1140 -130 0 1 {name=lt1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -70 0 1 {name=lt2 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 1140 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=8.16 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 1140 70 0 1 {name=lt3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 130 0 1 {name=lt4 sig_type=std_logic lab=VPW}
