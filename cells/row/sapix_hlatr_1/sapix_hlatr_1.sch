v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_hlatr_1: hit latch, HB = NAND(HIT,RN), Q = NAND(HB,QB), QB = NAND(Q,RN); RN low clears (dominates)} -100 -400 0 0 0.3 0.3 {}
C {row/gates/sapix_g_nand2.sym} 0 0 0 0 {name=XH1}
C {lab_pin.sym} -60 -100 0 0 {name=l1 sig_type=std_logic lab=HIT}
C {lab_pin.sym} -60 -80 0 0 {name=l2 sig_type=std_logic lab=RN}
C {lab_pin.sym} 60 -60 0 1 {name=l3 sig_type=std_logic lab=HB}
C {lab_pin.sym} -60 -40 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -20 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand2.sym} 300 0 0 0 {name=XH2}
C {lab_pin.sym} 240 -100 0 0 {name=l6 sig_type=std_logic lab=HB}
C {lab_pin.sym} 240 -80 0 0 {name=l7 sig_type=std_logic lab=QB}
C {lab_pin.sym} 360 -60 0 1 {name=l8 sig_type=std_logic lab=Q}
C {lab_pin.sym} 240 -40 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -20 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {row/gates/sapix_g_nand2.sym} 600 0 0 0 {name=XH3}
C {lab_pin.sym} 540 -100 0 0 {name=l11 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 -80 0 0 {name=l12 sig_type=std_logic lab=RN}
C {lab_pin.sym} 660 -60 0 1 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 540 -40 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -20 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {ipin.sym} -100 300 0 0 {name=p1 lab=HIT}
C {ipin.sym} -100 320 0 0 {name=p2 lab=RN}
C {opin.sym} 200 340 0 0 {name=p3 lab=Q}
C {iopin.sym} -100 360 0 0 {name=p4 lab=VDD}
C {iopin.sym} -100 380 0 0 {name=p5 lab=VSS}

C {lab_pin.sym} -60 0 0 0 {name=lgw1 sig_type=std_logic lab=VNW}
C {lab_pin.sym} -60 20 0 0 {name=lgs1 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 240 0 0 0 {name=lgw2 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 240 20 0 0 {name=lgs2 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 540 0 0 0 {name=lgw3 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 540 20 0 0 {name=lgs3 sig_type=std_logic lab=VPW}
C {iopin.sym} 1060 -20 0 1 {name=pvnw lab=VNW}
C {iopin.sym} 1060 20 0 1 {name=pvpw lab=VPW}
C {sg13g2_pr/ntap1.sym} 860 -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=6.72 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 860 -130 0 1 {name=lt1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -70 0 1 {name=lt2 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 860 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=6.72 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 860 70 0 1 {name=lt3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 130 0 1 {name=lt4 sig_type=std_logic lab=VPW}
