v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAPIX link: load control. NMOS source-coupled pair, cross-coupled PMOS loads on separate rails} -400 -440 0 0 0.3 0.3 {}
T {VT < VDD: V1 ~ VDD, V2 low.   VT > VDD: V2 ~ VT, V1 low.   Tail: Rt1+Rt2 (rppd) to VSS} -400 -410 0 0 0.25 0.25 {}
N -400 -300 -180 -300 {lab=VDD}
N -180 -300 -140 -300 {lab=VDD}
N -180 -300 -180 -230 {lab=VDD}
N -180 -200 -140 -200 {lab=VDD}
N -140 -200 -140 -300 {lab=VDD}
N 500 -300 360 -300 {lab=VT}
N 360 -300 320 -300 {lab=VT}
N 320 -300 320 -230 {lab=VT}
N 320 -200 360 -200 {lab=VT}
N 360 -200 360 -300 {lab=VT}
N -180 -170 -180 -100 {lab=V1}
N -180 -100 -180 -70 {lab=V1}
N -180 -70 -180 -30 {lab=V1}
N -180 -100 -100 -100 {lab=V1}
N -180 -70 250 -70 {lab=V1}
N 250 -70 250 -200 {lab=V1}
N 250 -200 280 -200 {lab=V1}
N 320 -170 320 -130 {lab=V2}
N 320 -130 320 -100 {lab=V2}
N 320 -100 320 -30 {lab=V2}
N 320 -100 400 -100 {lab=V2}
N 320 -130 -250 -130 {lab=V2}
N -250 -130 -250 -200 {lab=V2}
N -250 -200 -220 -200 {lab=V2}
N -220 0 -260 0 {lab=VT}
N 280 0 240 0 {lab=VDD}
N -180 0 -140 0 {lab=VSS}
N 320 0 360 0 {lab=VSS}
N -180 30 -180 80 {lab=CS}
N 320 30 320 80 {lab=CS}
N -180 80 70 80 {lab=CS}
N 70 80 320 80 {lab=CS}
N 70 80 70 110 {lab=CS}
N 70 170 70 200 {}
N 70 260 70 300 {lab=VSS}
N -400 300 70 300 {lab=VSS}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} 500 -300 0 0 {name=p2 lab=VT}
C {opin.sym} -100 -100 0 0 {name=p3 lab=V1}
C {opin.sym} 400 -100 0 0 {name=p4 lab=V2}
C {iopin.sym} -400 300 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} -260 0 0 0 {name=l1 sig_type=std_logic lab=VT}
C {lab_pin.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 80 3 1 {name=l5 sig_type=std_logic lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -200 0 0 {name=Mpa l=0.4u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=Mpb l=0.4u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=Mna l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mnb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 70 140 0 0 {name=Rt1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
C {sg13g2_pr/rppd.sym} 70 230 0 0 {name=Rt2 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
