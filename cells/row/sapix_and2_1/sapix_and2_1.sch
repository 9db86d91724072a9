v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_and2_1: X = A&B (NAND2 A,B -> n1 with A next to VSS, inverter n1 -> X)} -160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -80 0 0 {name=MP2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MP3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MN3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -50 20 10 {lab=n1}
N 140 -50 140 -20 {lab=n1}
N 20 -20 140 -20 {lab=n1}
N 20 70 20 110 {lab=m1}
C {lab_pin.sym} -20 -80 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 100 -80 0 0 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 140 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -110 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l6 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 140 -110 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -80 0 1 {name=l8 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 20 40 0 1 {name=l9 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 20 170 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l11 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 280 -80 0 0 {name=l12 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 40 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 -110 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -80 0 1 {name=l15 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 320 -50 0 1 {name=l16 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 10 0 1 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 40 0 1 {name=l18 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 320 70 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {ipin.sym} -160 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -160 -170 0 0 {name=p2 lab=B}
C {opin.sym} 460 -200 0 0 {name=p3 lab=X}
C {iopin.sym} -160 220 0 1 {name=p4 lab=VDD}
C {iopin.sym} -160 250 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 140 -20 0 1 {name=l20 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 90 0 1 {name=l21 sig_type=std_logic lab=m1}
C {iopin.sym} 860 -20 0 1 {name=pvnw lab=VNW}
C {iopin.sym} 860 20 0 1 {name=pvpw lab=VPW}
C {sg13g2_pr/ntap1.sym} 660 -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=4.32 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 660 -130 0 1 {name=lt1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -70 0 1 {name=lt2 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 660 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=4.32 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 660 70 0 1 {name=lt3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 130 0 1 {name=lt4 sig_type=std_logic lab=VPW}
