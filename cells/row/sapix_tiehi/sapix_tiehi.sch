v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_tiehi: L_HI = 1 (PMOS held on by a diode-connected NMOS)} -160 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=L_HI}
C {lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 60 0 0 {name=l4 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l6 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=VPW}
C {opin.sym} 160 0 0 0 {name=p1 lab=L_HI}
C {iopin.sym} -160 -130 0 1 {name=p2 lab=VDD}
C {iopin.sym} -160 130 0 1 {name=p3 lab=VSS}
C {iopin.sym} 560 -20 0 1 {name=pvnw lab=VNW}
C {iopin.sym} 560 20 0 1 {name=pvpw lab=VPW}
C {sg13g2_pr/ntap1.sym} 360 -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=1.92 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 360 -130 0 1 {name=lt1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -70 0 1 {name=lt2 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 360 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=1.92 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 360 70 0 1 {name=lt3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 130 0 1 {name=lt4 sig_type=std_logic lab=VPW}
