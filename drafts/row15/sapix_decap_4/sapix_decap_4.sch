v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_decap_4: decoupling capacitor, 4 sites: MN (gate h, held at VDD by MP) and MP (gate l, held at VSS by MN)} -160 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 sig_type=std_logic lab=l}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=h}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=VNW}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MN l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l5 sig_type=std_logic lab=h}
C {lab_pin.sym} 220 90 0 1 {name=l6 sig_type=std_logic lab=l}
C {lab_pin.sym} 220 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 120 0 1 {name=l8 sig_type=std_logic lab=VPW}
C {sg13g2_pr/ntap1.sym} 520 -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=1.92 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 520 -130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -70 0 1 {name=l10 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 520 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=1.92 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 520 70 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 130 0 1 {name=l12 sig_type=std_logic lab=VPW}
C {iopin.sym} -300 -270 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 -240 0 1 {name=p2 lab=VSS}
C {iopin.sym} -300 -210 0 1 {name=p3 lab=VNW}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=VPW}
