v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_buf_8: X = A (drive 8), clock buffer} -120 -220 0 0 0.3 0.3 {}
N -20 -60 -60 -60 {lab=A}
N -60 -60 -60 60 {lab=A}
N -60 60 -20 60 {lab=A}
N 20 -30 20 30 {lab=n1}
N 20 0 120 0 {lab=n1}
N 20 -90 20 -130 {lab=VDD}
N 60 -60 60 -130 {lab=VDD}
N 20 -130 60 -130 {lab=VDD}
N 20 90 20 130 {lab=VSS}
N 60 60 60 130 {lab=VSS}
N 20 130 60 130 {lab=VSS}
N 220 -60 180 -60 {lab=n1}
N 180 -60 180 60 {lab=n1}
N 180 60 220 60 {lab=n1}
N 260 -30 260 30 {lab=X}
N 260 0 360 0 {lab=X}
N 260 -90 260 -130 {lab=VDD}
N 300 -60 300 -130 {lab=VDD}
N 260 -130 300 -130 {lab=VDD}
N 260 90 260 130 {lab=VSS}
N 300 60 300 130 {lab=VSS}
N 260 130 300 130 {lab=VSS}
N 120 0 180 0 {lab=n1}
N -100 0 -60 0 {lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=1.92u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=1.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -130 0 1 {name=lv0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 130 0 1 {name=ls0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MP2 l=0.13u w=7.68u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=MN2 l=0.13u w=5.92u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=lv1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 130 0 1 {name=ls1 sig_type=std_logic lab=VSS}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {opin.sym} 360 0 0 0 {name=p2 lab=X}
C {iopin.sym} -100 -130 0 1 {name=p3 lab=VDD}
C {iopin.sym} -100 130 0 1 {name=p4 lab=VSS}

C {lab_pin.sym} 20 -60 0 1 {name=lbb1 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 20 60 0 1 {name=lbb2 sig_type=std_logic lab=VPW}
C {lab_pin.sym} 260 -60 0 1 {name=lbb3 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 260 60 0 1 {name=lbb4 sig_type=std_logic lab=VPW}
C {iopin.sym} 760 -20 0 1 {name=pvnw lab=VNW}
C {iopin.sym} 760 20 0 1 {name=pvpw lab=VPW}
C {sg13g2_pr/ntap1.sym} 560 -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=7.20 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \}]e-12 P=[expr \{ 4 * @wc + 8.22 \}]e-6)"}
C {lab_pin.sym} 560 -130 0 1 {name=lt1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -70 0 1 {name=lt2 sig_type=std_logic lab=VNW}
C {sg13g2_pr/ptap1.sym} 560 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=7.20 w=1.0e-6 l=1.0e-6 lvs_format="tcleval(R@name @pinlist @model A=[expr \{ ( @wc + 0.30 ) * 0.45 \}]e-12 P=[expr \{ 2 * ( @wc + 0.75 ) \}]e-6)"}
C {lab_pin.sym} 560 70 0 1 {name=lt3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 130 0 1 {name=lt4 sig_type=std_logic lab=VPW}
