v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_ha_1: n = NAND(A,B), p = NAND(A,n), q = NAND(B,n), SUM = NAND(p,q) = A^B, COUT = !n = A&B} -160 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPN1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -50 0 1 {name=l2 sig_type=std_logic lab=n}
C {lab_pin.sym} 20 -110 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l4 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -80 0 0 {name=MPN2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -80 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 140 -50 0 1 {name=l6 sig_type=std_logic lab=n}
C {lab_pin.sym} 140 -110 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -80 0 1 {name=l8 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNN2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=n}
C {lab_pin.sym} 20 90 0 1 {name=l11 sig_type=std_logic lab=mn}
C {lab_pin.sym} 20 60 0 1 {name=l12 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l13 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l14 sig_type=std_logic lab=mn}
C {lab_pin.sym} 20 190 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l16 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MPP1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -80 0 0 {name=l17 sig_type=std_logic lab=n}
C {lab_pin.sym} 320 -50 0 1 {name=l18 sig_type=std_logic lab=p}
C {lab_pin.sym} 320 -110 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -80 0 1 {name=l20 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -80 0 0 {name=MPP2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -80 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 440 -50 0 1 {name=l22 sig_type=std_logic lab=p}
C {lab_pin.sym} 440 -110 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -80 0 1 {name=l24 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MNP1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l25 sig_type=std_logic lab=n}
C {lab_pin.sym} 320 30 0 1 {name=l26 sig_type=std_logic lab=p}
C {lab_pin.sym} 320 90 0 1 {name=l27 sig_type=std_logic lab=mp}
C {lab_pin.sym} 320 60 0 1 {name=l28 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MNP2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 160 0 0 {name=l29 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 130 0 1 {name=l30 sig_type=std_logic lab=mp}
C {lab_pin.sym} 320 190 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 160 0 1 {name=l32 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=MPQ1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -80 0 0 {name=l33 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 -50 0 1 {name=l34 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 -110 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -80 0 1 {name=l36 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -80 0 0 {name=MPQ2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -80 0 0 {name=l37 sig_type=std_logic lab=n}
C {lab_pin.sym} 740 -50 0 1 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 740 -110 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -80 0 1 {name=l40 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNQ2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l41 sig_type=std_logic lab=n}
C {lab_pin.sym} 620 30 0 1 {name=l42 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 90 0 1 {name=l43 sig_type=std_logic lab=mq}
C {lab_pin.sym} 620 60 0 1 {name=l44 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNQ1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 160 0 0 {name=l45 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 130 0 1 {name=l46 sig_type=std_logic lab=mq}
C {lab_pin.sym} 620 190 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l48 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=MPS1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -80 0 0 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 -50 0 1 {name=l50 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 920 -110 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -80 0 1 {name=l52 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -80 0 0 {name=MPS2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -80 0 0 {name=l53 sig_type=std_logic lab=p}
C {lab_pin.sym} 1040 -50 0 1 {name=l54 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1040 -110 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -80 0 1 {name=l56 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MNS1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 60 0 0 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 30 0 1 {name=l58 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 920 90 0 1 {name=l59 sig_type=std_logic lab=ms}
C {lab_pin.sym} 920 60 0 1 {name=l60 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MNS2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 160 0 0 {name=l61 sig_type=std_logic lab=p}
C {lab_pin.sym} 920 130 0 1 {name=l62 sig_type=std_logic lab=ms}
C {lab_pin.sym} 920 190 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=l64 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -80 0 0 {name=MPC l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -80 0 0 {name=l65 sig_type=std_logic lab=n}
C {lab_pin.sym} 1220 -50 0 1 {name=l66 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 1220 -110 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -80 0 1 {name=l68 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNC l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 60 0 0 {name=l69 sig_type=std_logic lab=n}
C {lab_pin.sym} 1220 30 0 1 {name=l70 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 1220 90 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 60 0 1 {name=l72 sig_type=std_logic lab=VPW}
C {ipin.sym} -160 -210 0 0 {name=p1 lab=A}
C {ipin.sym} -160 -180 0 0 {name=p2 lab=B}
C {opin.sym} -160 -150 0 0 {name=p3 lab=SUM}
C {opin.sym} -160 -120 0 0 {name=p4 lab=COUT}
C {iopin.sym} -160 -90 0 0 {name=p5 lab=VDD}
C {iopin.sym} -160 -60 0 0 {name=p6 lab=VSS}
C {iopin.sym} 1620 -20 0 1 {name=pvnw lab=VNW}
C {iopin.sym} 1620 20 0 1 {name=pvpw lab=VPW}
C {sg13g2_pr/ntap1.sym} 1420 -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=10.08 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 1420 -130 0 1 {name=lt1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -70 0 1 {name=lt2 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 1420 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=10.08 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 1420 70 0 1 {name=lt3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 130 0 1 {name=lt4 sig_type=std_logic lab=VPW}
