v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_antenna: antenna diode: A to VPW (dantenna) and to VNW (dpantenna); LEF CLASS CORE ANTENNACELL} -160 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/dantenna.sym} 0 0 0 0 {name=D1 model=dantenna l=0.78u w=0.78u spiceprefix=X}
C {lab_pin.sym} 0 30 0 1 {name=l1 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 0 -30 0 1 {name=l2 sig_type=std_logic lab=A}
C {sg13g2_pr/dpantenna.sym} 200 0 0 0 {name=D2 model=dpantenna l=0.78u w=0.78u spiceprefix=X}
C {lab_pin.sym} 200 30 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 200 -30 0 1 {name=l4 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ntap1.sym} 520 -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=1.44 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 520 -130 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -70 0 1 {name=l6 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 520 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=1.44 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 520 70 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 130 0 1 {name=l8 sig_type=std_logic lab=VPW}
C {ipin.sym} -300 -270 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -240 0 1 {name=p2 lab=VDD}
C {iopin.sym} -300 -210 0 1 {name=p3 lab=VSS}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=VNW}
C {iopin.sym} -300 -150 0 1 {name=p5 lab=VPW}
