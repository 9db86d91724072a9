v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_dfrq_1: six-NAND edge-triggered D flip-flop with active-low clear RN (inputs listed A = next to VSS in each NMOS stack)} -100 -400 0 0 0.3 0.3 {}
C {row/gates/sapix_g_nand2.sym} 0 0 0 0 {name=XG1}
C {lab_pin.sym} -60 -100 0 0 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} -60 -80 0 0 {name=l2 sig_type=std_logic lab=D4}
C {lab_pin.sym} 60 -60 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} -60 -40 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -20 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand3.sym} 300 0 0 0 {name=XG2}
C {lab_pin.sym} 240 -120 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 240 -100 0 0 {name=l7 sig_type=std_logic lab=RN}
C {lab_pin.sym} 240 -80 0 0 {name=l8 sig_type=std_logic lab=A}
C {lab_pin.sym} 360 -60 0 1 {name=l9 sig_type=std_logic lab=B}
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
C {lab_pin.sym} -60 200 0 0 {name=l19 sig_type=std_logic lab=RN}
C {lab_pin.sym} -60 220 0 0 {name=l20 sig_type=std_logic lab=C}
C {lab_pin.sym} 60 240 0 1 {name=l21 sig_type=std_logic lab=D4}
C {lab_pin.sym} -60 260 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 280 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand3.sym} 300 300 0 0 {name=XG6}
C {lab_pin.sym} 240 180 0 0 {name=l24 sig_type=std_logic lab=C}
C {lab_pin.sym} 240 200 0 0 {name=l25 sig_type=std_logic lab=RN}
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
C {ipin.sym} -100 300 0 0 {name=p1 lab=D}
C {ipin.sym} -100 320 0 0 {name=p2 lab=CLK}
C {ipin.sym} -100 340 0 0 {name=p3 lab=RN}
C {opin.sym} 200 360 0 0 {name=p4 lab=Q}
C {iopin.sym} -100 380 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 400 0 0 {name=p6 lab=VSS}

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
C {iopin.sym} 1060 -20 0 1 {name=pvnw lab=VNW}
C {iopin.sym} 1060 20 0 1 {name=pvpw lab=VPW}
C {sg13g2_pr/ntap1.sym} 860 -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=16.32 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 860 -130 0 1 {name=lt1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -70 0 1 {name=lt2 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 860 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=16.32 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 860 70 0 1 {name=lt3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 130 0 1 {name=lt4 sig_type=std_logic lab=VPW}
