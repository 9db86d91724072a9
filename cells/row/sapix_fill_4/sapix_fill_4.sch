v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_fill_4: filler, 4 sites} -160 -120 0 0 0.3 0.3 {}
T {no devices: only the template rings, rails and well} -160 -90 0 0 0.25 0.25 {}
C {iopin.sym} -100 -20 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 20 0 1 {name=p2 lab=VSS}
C {iopin.sym} 300 -20 0 1 {name=pvnw lab=VNW}
C {iopin.sym} 300 20 0 1 {name=pvpw lab=VPW}
C {sg13g2_pr/ntap1.sym} 100 -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=1.92 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 100 -130 0 1 {name=lt1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -70 0 1 {name=lt2 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 100 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=1.92 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 100 70 0 1 {name=lt3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 130 0 1 {name=lt4 sig_type=std_logic lab=VPW}
