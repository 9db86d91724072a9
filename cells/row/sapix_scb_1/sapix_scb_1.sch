v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_scb_1: transmission-gate XOR D = Q ^ CI (Qn, CIn inverters, two transmission gates) into a transmission-gate master-slave flip-flop, clear RN in the master NAND and the slave's clocked NAND feedback; cn = !CLK} -200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP0 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=cn}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNIA l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 -30 0 1 {name=l10 sig_type=std_logic lab=Qn}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNIB l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=CI}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=CIn}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNTB l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 -30 0 1 {name=l18 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=CIn}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNTA l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=Qn}
C {lab_pin.sym} 1020 -30 0 1 {name=l22 sig_type=std_logic lab=CI}
C {lab_pin.sym} 1020 30 0 1 {name=l23 sig_type=std_logic lab=D}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPIA l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 230 0 1 {name=l26 sig_type=std_logic lab=Qn}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPIB l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l29 sig_type=std_logic lab=CI}
C {lab_pin.sym} 220 230 0 1 {name=l30 sig_type=std_logic lab=CIn}
C {lab_pin.sym} 220 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l32 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPTB l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l33 sig_type=std_logic lab=Qn}
C {lab_pin.sym} 420 230 0 1 {name=l34 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 170 0 1 {name=l35 sig_type=std_logic lab=CIn}
C {lab_pin.sym} 420 200 0 1 {name=l36 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPTA l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 230 0 1 {name=l38 sig_type=std_logic lab=CI}
C {lab_pin.sym} 620 170 0 1 {name=l39 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 200 0 1 {name=l40 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNCA l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l41 sig_type=std_logic lab=Qn}
C {lab_pin.sym} 820 170 0 1 {name=l42 sig_type=std_logic lab=CO}
C {lab_pin.sym} 820 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l44 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNCB l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l45 sig_type=std_logic lab=CIn}
C {lab_pin.sym} 1020 170 0 1 {name=l46 sig_type=std_logic lab=CO}
C {lab_pin.sym} 1020 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l48 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPCA l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=Qn}
C {lab_pin.sym} 20 430 0 1 {name=l50 sig_type=std_logic lab=x7}
C {lab_pin.sym} 20 370 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPCB l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l53 sig_type=std_logic lab=CIn}
C {lab_pin.sym} 220 430 0 1 {name=l54 sig_type=std_logic lab=CO}
C {lab_pin.sym} 220 370 0 1 {name=l55 sig_type=std_logic lab=x7}
C {lab_pin.sym} 220 400 0 1 {name=l56 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l57 sig_type=std_logic lab=cn}
C {lab_pin.sym} 420 370 0 1 {name=l58 sig_type=std_logic lab=m}
C {lab_pin.sym} 420 430 0 1 {name=l59 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 400 0 1 {name=l60 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l61 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 430 0 1 {name=l62 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 370 0 1 {name=l63 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 400 0 1 {name=l64 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN4 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l65 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 370 0 1 {name=l66 sig_type=std_logic lab=m}
C {lab_pin.sym} 820 430 0 1 {name=l67 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 400 0 1 {name=l68 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN5 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l69 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 370 0 1 {name=l70 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1020 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l72 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP4 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l73 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 630 0 1 {name=l74 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 570 0 1 {name=l75 sig_type=std_logic lab=x3}
C {lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP5 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l77 sig_type=std_logic lab=mb}
C {lab_pin.sym} 220 630 0 1 {name=l78 sig_type=std_logic lab=x3}
C {lab_pin.sym} 220 570 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 600 0 1 {name=l80 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l81 sig_type=std_logic lab=m}
C {lab_pin.sym} 420 570 0 1 {name=l82 sig_type=std_logic lab=x1}
C {lab_pin.sym} 420 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l84 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l85 sig_type=std_logic lab=RN}
C {lab_pin.sym} 620 570 0 1 {name=l86 sig_type=std_logic lab=mb}
C {lab_pin.sym} 620 630 0 1 {name=l87 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 600 0 1 {name=l88 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l89 sig_type=std_logic lab=m}
C {lab_pin.sym} 820 630 0 1 {name=l90 sig_type=std_logic lab=mb}
C {lab_pin.sym} 820 570 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l92 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP3 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l93 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1020 630 0 1 {name=l94 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 570 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 600 0 1 {name=l96 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN6 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l97 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 770 0 1 {name=l98 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 830 0 1 {name=l99 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP6 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l101 sig_type=std_logic lab=cn}
C {lab_pin.sym} 220 830 0 1 {name=l102 sig_type=std_logic lab=mb}
C {lab_pin.sym} 220 770 0 1 {name=l103 sig_type=std_logic lab=s}
C {lab_pin.sym} 220 800 0 1 {name=l104 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MN10 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l105 sig_type=std_logic lab=RN}
C {lab_pin.sym} 420 770 0 1 {name=l106 sig_type=std_logic lab=x5}
C {lab_pin.sym} 420 830 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l108 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MN8 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l109 sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 770 0 1 {name=l110 sig_type=std_logic lab=x4}
C {lab_pin.sym} 620 830 0 1 {name=l111 sig_type=std_logic lab=x5}
C {lab_pin.sym} 620 800 0 1 {name=l112 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MN9 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l113 sig_type=std_logic lab=sb}
C {lab_pin.sym} 820 770 0 1 {name=l114 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 830 0 1 {name=l115 sig_type=std_logic lab=x4}
C {lab_pin.sym} 820 800 0 1 {name=l116 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MP10 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l117 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1020 830 0 1 {name=l118 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 770 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 800 0 1 {name=l120 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP8 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l121 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 1030 0 1 {name=l122 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 970 0 1 {name=l123 sig_type=std_logic lab=x6}
C {lab_pin.sym} 20 1000 0 1 {name=l124 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MP9 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l125 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 1030 0 1 {name=l126 sig_type=std_logic lab=x6}
C {lab_pin.sym} 220 970 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1000 0 1 {name=l128 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MN7 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l129 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 970 0 1 {name=l130 sig_type=std_logic lab=sb}
C {lab_pin.sym} 420 1030 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l132 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MP7 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l133 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 1030 0 1 {name=l134 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 970 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1000 0 1 {name=l136 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN11 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l137 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 970 0 1 {name=l138 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 1030 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l140 sig_type=std_logic lab=VPW}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MP11 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1000 0 0 {name=l141 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 1030 0 1 {name=l142 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 970 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1000 0 1 {name=l144 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ntap1.sym} 320 1400 0 0 {name=RNT model=ntap1 spiceprefix=X wc=17.28 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 320 1370 0 1 {name=lt1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1430 0 1 {name=lt2 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 520 1400 0 0 {name=RPT model=ptap1 spiceprefix=X wc=17.28 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 520 1370 0 1 {name=lt3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1430 0 1 {name=lt4 sig_type=std_logic lab=VPW}
C {ipin.sym} -200 1300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 1320 0 0 {name=p2 lab=RN}
C {ipin.sym} -200 1340 0 0 {name=p3 lab=CI}
C {opin.sym} 200 1360 0 0 {name=p4 lab=Q}
C {opin.sym} 200 1380 0 0 {name=p5 lab=CO}
C {iopin.sym} -200 1400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 1420 0 0 {name=p7 lab=VSS}
C {iopin.sym} -200 1440 0 0 {name=p8 lab=VNW}
C {iopin.sym} -200 1460 0 0 {name=p9 lab=VPW}
