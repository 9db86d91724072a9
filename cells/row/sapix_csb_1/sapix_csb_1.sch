v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_csb_1: count/shift bit = six-NAND D flip-flop (clear RN) with D = SH ? SI : Q^CI (NAND2 XOR + NAND2 mux), CO = !NAND(Q,CI)} -400 -400 0 0 0.3 0.3 {}
C {row/gates/sapix_g_nand3.sym} 0 0 0 0 {name=XG2}
C {lab_pin.sym} -60 -120 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -60 -100 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -60 -80 0 0 {name=l3 sig_type=std_logic lab=RN}
C {lab_pin.sym} 60 -60 0 1 {name=l4 sig_type=std_logic lab=B}
C {lab_pin.sym} -60 -40 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -20 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand2.sym} 300 0 0 0 {name=XG1}
C {lab_pin.sym} 240 -100 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 240 -80 0 0 {name=l8 sig_type=std_logic lab=D4}
C {lab_pin.sym} 360 -60 0 1 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 240 -40 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -20 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand3.sym} 600 0 0 0 {name=XG3}
C {lab_pin.sym} 540 -120 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 -100 0 0 {name=l13 sig_type=std_logic lab=D4}
C {lab_pin.sym} 540 -80 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 660 -60 0 1 {name=l15 sig_type=std_logic lab=C}
C {lab_pin.sym} 540 -40 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -20 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand3.sym} 0 300 0 0 {name=XG4}
C {lab_pin.sym} -60 180 0 0 {name=l18 sig_type=std_logic lab=D}
C {lab_pin.sym} -60 200 0 0 {name=l19 sig_type=std_logic lab=C}
C {lab_pin.sym} -60 220 0 0 {name=l20 sig_type=std_logic lab=RN}
C {lab_pin.sym} 60 240 0 1 {name=l21 sig_type=std_logic lab=D4}
C {lab_pin.sym} -60 260 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 280 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand3.sym} 300 300 0 0 {name=XG6}
C {lab_pin.sym} 240 180 0 0 {name=l24 sig_type=std_logic lab=RN}
C {lab_pin.sym} 240 200 0 0 {name=l25 sig_type=std_logic lab=C}
C {lab_pin.sym} 240 220 0 0 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 360 240 0 1 {name=l27 sig_type=std_logic lab=QN}
C {lab_pin.sym} 240 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 280 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand2.sym} 600 300 0 0 {name=XG5}
C {lab_pin.sym} 540 200 0 0 {name=l30 sig_type=std_logic lab=QN}
C {lab_pin.sym} 540 220 0 0 {name=l31 sig_type=std_logic lab=B}
C {lab_pin.sym} 660 240 0 1 {name=l32 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 260 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 280 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand2.sym} 0 600 0 0 {name=XG15}
C {lab_pin.sym} -60 500 0 0 {name=l35 sig_type=std_logic lab=MA}
C {lab_pin.sym} -60 520 0 0 {name=l36 sig_type=std_logic lab=MB}
C {lab_pin.sym} 60 540 0 1 {name=l37 sig_type=std_logic lab=D}
C {lab_pin.sym} -60 560 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 580 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand2.sym} 300 600 0 0 {name=XG14}
C {lab_pin.sym} 240 500 0 0 {name=l40 sig_type=std_logic lab=SH}
C {lab_pin.sym} 240 520 0 0 {name=l41 sig_type=std_logic lab=SI}
C {lab_pin.sym} 360 540 0 1 {name=l42 sig_type=std_logic lab=MA}
C {lab_pin.sym} 240 560 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 580 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_inv.sym} 600 600 0 0 {name=XG12}
C {lab_pin.sym} 540 520 0 0 {name=l45 sig_type=std_logic lab=SH}
C {lab_pin.sym} 660 540 0 1 {name=l46 sig_type=std_logic lab=SB}
C {lab_pin.sym} 540 560 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 580 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand2.sym} 0 900 0 0 {name=XG13}
C {lab_pin.sym} -60 800 0 0 {name=l49 sig_type=std_logic lab=T}
C {lab_pin.sym} -60 820 0 0 {name=l50 sig_type=std_logic lab=SB}
C {lab_pin.sym} 60 840 0 1 {name=l51 sig_type=std_logic lab=MB}
C {lab_pin.sym} -60 860 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 880 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand2.sym} 300 900 0 0 {name=XG10}
C {lab_pin.sym} 240 800 0 0 {name=l54 sig_type=std_logic lab=XP}
C {lab_pin.sym} 240 820 0 0 {name=l55 sig_type=std_logic lab=XQ}
C {lab_pin.sym} 360 840 0 1 {name=l56 sig_type=std_logic lab=T}
C {lab_pin.sym} 240 860 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 880 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand2.sym} 600 900 0 0 {name=XG8}
C {lab_pin.sym} 540 800 0 0 {name=l59 sig_type=std_logic lab=XN}
C {lab_pin.sym} 540 820 0 0 {name=l60 sig_type=std_logic lab=Q}
C {lab_pin.sym} 660 840 0 1 {name=l61 sig_type=std_logic lab=XP}
C {lab_pin.sym} 540 860 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 880 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand2.sym} 0 1200 0 0 {name=XG9}
C {lab_pin.sym} -60 1100 0 0 {name=l64 sig_type=std_logic lab=CI}
C {lab_pin.sym} -60 1120 0 0 {name=l65 sig_type=std_logic lab=XN}
C {lab_pin.sym} 60 1140 0 1 {name=l66 sig_type=std_logic lab=XQ}
C {lab_pin.sym} -60 1160 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 1180 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand2.sym} 300 1200 0 0 {name=XG7}
C {lab_pin.sym} 240 1100 0 0 {name=l69 sig_type=std_logic lab=CI}
C {lab_pin.sym} 240 1120 0 0 {name=l70 sig_type=std_logic lab=Q}
C {lab_pin.sym} 360 1140 0 1 {name=l71 sig_type=std_logic lab=XN}
C {lab_pin.sym} 240 1160 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1180 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_inv.sym} 600 1200 0 0 {name=XG11}
C {lab_pin.sym} 540 1120 0 0 {name=l74 sig_type=std_logic lab=XN}
C {lab_pin.sym} 660 1140 0 1 {name=l75 sig_type=std_logic lab=CO}
C {lab_pin.sym} 540 1160 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1180 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=RN}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=CI}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=SH}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=SI}
C {opin.sym} -300 0 0 0 {name=p6 lab=Q}
C {opin.sym} -300 40 0 0 {name=p7 lab=CO}
C {iopin.sym} -300 80 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p9 lab=VSS}

C {lab_pin.sym} -60 0 0 0 {name=lgw1 sig_type=std_logic lab=VNW}
C {lab_pin.sym} -60 20 0 0 {name=lgs1 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 240 0 0 0 {name=lgw2 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 240 20 0 0 {name=lgs2 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 540 0 0 0 {name=lgw3 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 540 20 0 0 {name=lgs3 sig_type=std_logic lab=VPW}
C {lab_pin.sym} -60 300 0 0 {name=lgw4 sig_type=std_logic lab=VNW}
C {lab_pin.sym} -60 320 0 0 {name=lgs4 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 240 300 0 0 {name=lgw5 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 240 320 0 0 {name=lgs5 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 540 300 0 0 {name=lgw6 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 540 320 0 0 {name=lgs6 sig_type=std_logic lab=VPW}
C {lab_pin.sym} -60 600 0 0 {name=lgw7 sig_type=std_logic lab=VNW}
C {lab_pin.sym} -60 620 0 0 {name=lgs7 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 240 600 0 0 {name=lgw8 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 240 620 0 0 {name=lgs8 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 540 600 0 0 {name=lgw9 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 540 620 0 0 {name=lgs9 sig_type=std_logic lab=VPW}
C {lab_pin.sym} -60 900 0 0 {name=lgw10 sig_type=std_logic lab=VNW}
C {lab_pin.sym} -60 920 0 0 {name=lgs10 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 240 900 0 0 {name=lgw11 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 240 920 0 0 {name=lgs11 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 540 900 0 0 {name=lgw12 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 540 920 0 0 {name=lgs12 sig_type=std_logic lab=VPW}
C {lab_pin.sym} -60 1200 0 0 {name=lgw13 sig_type=std_logic lab=VNW}
C {lab_pin.sym} -60 1220 0 0 {name=lgs13 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 240 1200 0 0 {name=lgw14 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 240 1220 0 0 {name=lgs14 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 540 1200 0 0 {name=lgw15 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 540 1220 0 0 {name=lgs15 sig_type=std_logic lab=VPW}
C {iopin.sym} 1060 -20 0 1 {name=pvnw lab=VNW}
C {iopin.sym} 1060 20 0 1 {name=pvpw lab=VPW}
C {sg13g2_pr/ntap1.sym} 860 -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=35.04 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 860 -130 0 1 {name=lt1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -70 0 1 {name=lt2 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 860 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=35.04 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 860 70 0 1 {name=lt3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 130 0 1 {name=lt4 sig_type=std_logic lab=VPW}
