v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAPIX link: UOD1-type switched-tail output driver, re-designed for VDD 2.5 V and BVceo 1.4 V} -600 -700 0 0 0.35 0.35 {}
T {Q3 (npn13G2) base at VB = VT - Ik*Rk (VT-referred, Rk from VT, Mk mirrored sink); emitter X on the switched tail MNt} -600 -660 0 0 0.22 0.22 {}
T {MNt gate G: MNp passes the mirror bias NB when IP high (tail ON, OUT low), MNd pulls G to VSS when IPB high (tail OFF)} -600 -634 0 0 0.22 0.22 {}
T {idle emitter bias Ridle: with the tail OFF Q3 keeps a small current, X stays at VB - VBE(idle), VCE(Q3) < BVceo} -600 -608 0 0 0.22 0.22 {}
C {ipin.sym} -900 -500 0 1 {name=p1 lab=IP}
C {ipin.sym} -900 -460 0 1 {name=p2 lab=IPB}
C {iopin.sym} -900 -420 0 1 {name=p3 lab=VT}
C {iopin.sym} -900 -380 0 1 {name=p4 lab=VDD}
C {opin.sym} -800 -340 0 0 {name=p5 lab=OUT}
C {iopin.sym} -900 -300 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=Rk w=2e-06 l=3.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=449.8}
N -300 -330 -300 -350 {lab=VT}
C {lab_pin.sym} -300 -350 0 0 {name=l1 sig_type=std_logic lab=VT}
N -300 -270 -300 -250 {lab=VB}
C {lab_pin.sym} -300 -250 0 1 {name=l2 sig_type=std_logic lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -160 0 0 {name=Mk l=0.45u w=8u ng=2 m=5 model=sg13_hv_nmos spiceprefix=X}
N -280 -190 -280 -210 {lab=VB}
C {lab_pin.sym} -280 -210 0 0 {name=l3 sig_type=std_logic lab=VB}
N -320 -160 -340 -160 {lab=NB}
C {lab_pin.sym} -340 -160 0 0 {name=l4 sig_type=std_logic lab=NB}
N -280 -130 -280 -110 {lab=VSS}
C {lab_pin.sym} -280 -110 0 1 {name=l5 sig_type=std_logic lab=VSS}
N -280 -160 -260 -160 {lab=VSS}
C {lab_pin.sym} -260 -160 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -120 -300 0 0 {name=Rref w=1e-06 l=5.5e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=1491.5}
N -120 -330 -120 -350 {lab=VDD}
C {lab_pin.sym} -120 -350 0 0 {name=l7 sig_type=std_logic lab=VDD}
N -120 -270 -120 -250 {lab=NB}
C {lab_pin.sym} -120 -250 0 1 {name=l8 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -160 0 0 {name=Mr l=0.45u w=8u ng=2 m=5 model=sg13_hv_nmos spiceprefix=X}
N -100 -190 -100 -210 {lab=NB}
C {lab_pin.sym} -100 -210 0 0 {name=l9 sig_type=std_logic lab=NB}
N -140 -160 -160 -160 {lab=NB}
C {lab_pin.sym} -160 -160 0 0 {name=l10 sig_type=std_logic lab=NB}
N -100 -130 -100 -110 {lab=VSS}
C {lab_pin.sym} -100 -110 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -100 -160 -80 -160 {lab=VSS}
C {lab_pin.sym} -80 -160 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
N 220 -330 220 -350 {lab=OUT}
C {lab_pin.sym} 220 -350 0 0 {name=l13 sig_type=std_logic lab=OUT}
N 180 -300 160 -300 {lab=VB}
C {lab_pin.sym} 160 -300 0 0 {name=l14 sig_type=std_logic lab=VB}
N 220 -270 220 -250 {lab=X}
C {lab_pin.sym} 220 -250 0 1 {name=l15 sig_type=std_logic lab=X}
N 220 -300 240 -300 {lab=VSS}
C {lab_pin.sym} 240 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 340 -160 0 0 {name=Ridle w=5e-07 l=2e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
N 340 -190 340 -210 {lab=X}
C {lab_pin.sym} 340 -210 0 0 {name=l17 sig_type=std_logic lab=X}
N 340 -130 340 -110 {lab=VSS}
C {lab_pin.sym} 340 -110 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MNt l=0.45u w=8u ng=2 m=150 model=sg13_hv_nmos spiceprefix=X}
N 220 -130 220 -150 {lab=X}
C {lab_pin.sym} 220 -150 0 0 {name=l19 sig_type=std_logic lab=X}
N 180 -100 160 -100 {lab=G}
C {lab_pin.sym} 160 -100 0 0 {name=l20 sig_type=std_logic lab=G}
N 220 -70 220 -50 {lab=VSS}
C {lab_pin.sym} 220 -50 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 220 -100 240 -100 {lab=VSS}
C {lab_pin.sym} 240 -100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 40 0 0 {name=MNp l=0.45u w=8u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 40 10 40 -10 {lab=NB}
C {lab_pin.sym} 40 -10 0 0 {name=l23 sig_type=std_logic lab=NB}
N 0 40 -20 40 {lab=IP}
C {lab_pin.sym} -20 40 0 0 {name=l24 sig_type=std_logic lab=IP}
N 40 70 40 90 {lab=G}
C {lab_pin.sym} 40 90 0 1 {name=l25 sig_type=std_logic lab=G}
N 40 40 60 40 {lab=VSS}
C {lab_pin.sym} 60 40 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MNd l=0.45u w=8u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 220 30 220 10 {lab=G}
C {lab_pin.sym} 220 10 0 0 {name=l27 sig_type=std_logic lab=G}
N 180 60 160 60 {lab=IPB}
C {lab_pin.sym} 160 60 0 0 {name=l28 sig_type=std_logic lab=IPB}
N 220 90 220 110 {lab=VSS}
C {lab_pin.sym} 220 110 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 220 60 240 60 {lab=VSS}
C {lab_pin.sym} 240 60 0 1 {name=l30 sig_type=std_logic lab=VSS}
