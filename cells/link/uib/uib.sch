v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAPIX link: universal input buffer (UIB), after Elrabaa Fig. 1} -600 -700 0 0 0.35 0.35 {}
T {npn13G2 emitter-coupled pair Q1/Q2, hv NMOS tail Mt mirrored from Mr (Iref = Rref from VDD)} -600 -660 0 0 0.22 0.22 {}
T {loads: M2/M3 (VDD side, gate V2) or M1/M4 (VT side, gate V1) in series with RLn/RLp; the ON pair has its gate LOW} -600 -634 0 0 0.22 0.22 {}
T {M5/M6 tie the n-well NW of M1..M6 to max(VT, VDD); hv NMOS source followers Mfp/Mfn with mirrored sinks Msp/Msn} -600 -608 0 0 0.22 0.22 {}
T {OUTP follows CP (collector of Q2, base INN): INP high -> OUTP high} -600 -582 0 0 0.22 0.22 {}
C {iopin.sym} -900 -500 0 1 {name=p1 lab=INP}
C {iopin.sym} -900 -460 0 1 {name=p2 lab=INN}
C {iopin.sym} -900 -420 0 1 {name=p3 lab=VT}
C {iopin.sym} -900 -380 0 1 {name=p4 lab=VDD}
C {ipin.sym} -900 -340 0 1 {name=p5 lab=V1}
C {ipin.sym} -900 -300 0 1 {name=p6 lab=V2}
C {opin.sym} -800 -260 0 0 {name=p7 lab=OUTP}
C {opin.sym} -800 -220 0 0 {name=p8 lab=OUTN}
C {iopin.sym} -900 -180 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=M1 l=0.4u w=8u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
N -180 -270 -180 -250 {lab=TN}
C {lab_pin.sym} -180 -250 0 1 {name=l1 sig_type=std_logic lab=TN}
N -220 -300 -240 -300 {lab=V1}
C {lab_pin.sym} -240 -300 0 0 {name=l2 sig_type=std_logic lab=V1}
N -180 -330 -180 -350 {lab=VT}
C {lab_pin.sym} -180 -350 0 0 {name=l3 sig_type=std_logic lab=VT}
N -180 -300 -160 -300 {lab=NW}
C {lab_pin.sym} -160 -300 0 1 {name=l4 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -300 0 0 {name=M2 l=0.4u w=8u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
N -40 -270 -40 -250 {lab=TN}
C {lab_pin.sym} -40 -250 0 1 {name=l5 sig_type=std_logic lab=TN}
N -80 -300 -100 -300 {lab=V2}
C {lab_pin.sym} -100 -300 0 0 {name=l6 sig_type=std_logic lab=V2}
N -40 -330 -40 -350 {lab=VDD}
C {lab_pin.sym} -40 -350 0 0 {name=l7 sig_type=std_logic lab=VDD}
N -40 -300 -20 -300 {lab=NW}
C {lab_pin.sym} -20 -300 0 1 {name=l8 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M3 l=0.4u w=8u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
N 220 -270 220 -250 {lab=TP}
C {lab_pin.sym} 220 -250 0 1 {name=l9 sig_type=std_logic lab=TP}
N 180 -300 160 -300 {lab=V2}
C {lab_pin.sym} 160 -300 0 0 {name=l10 sig_type=std_logic lab=V2}
N 220 -330 220 -350 {lab=VDD}
C {lab_pin.sym} 220 -350 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 220 -300 240 -300 {lab=NW}
C {lab_pin.sym} 240 -300 0 1 {name=l12 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -300 0 0 {name=M4 l=0.4u w=8u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
N 360 -270 360 -250 {lab=TP}
C {lab_pin.sym} 360 -250 0 1 {name=l13 sig_type=std_logic lab=TP}
N 320 -300 300 -300 {lab=V1}
C {lab_pin.sym} 300 -300 0 0 {name=l14 sig_type=std_logic lab=V1}
N 360 -330 360 -350 {lab=VT}
C {lab_pin.sym} 360 -350 0 0 {name=l15 sig_type=std_logic lab=VT}
N 360 -300 380 -300 {lab=NW}
C {lab_pin.sym} 380 -300 0 1 {name=l16 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -300 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 -270 580 -250 {lab=NW}
C {lab_pin.sym} 580 -250 0 1 {name=l17 sig_type=std_logic lab=NW}
N 540 -300 520 -300 {lab=VT}
C {lab_pin.sym} 520 -300 0 0 {name=l18 sig_type=std_logic lab=VT}
N 580 -330 580 -350 {lab=VDD}
C {lab_pin.sym} 580 -350 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 580 -300 600 -300 {lab=NW}
C {lab_pin.sym} 600 -300 0 1 {name=l20 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -270 720 -250 {lab=NW}
C {lab_pin.sym} 720 -250 0 1 {name=l21 sig_type=std_logic lab=NW}
N 680 -300 660 -300 {lab=VDD}
C {lab_pin.sym} 660 -300 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 720 -330 720 -350 {lab=VT}
C {lab_pin.sym} 720 -350 0 0 {name=l23 sig_type=std_logic lab=VT}
N 720 -300 740 -300 {lab=NW}
C {lab_pin.sym} 740 -300 0 1 {name=l24 sig_type=std_logic lab=NW}
C {sg13g2_pr/rppd.sym} -120 -160 0 0 {name=RLn w=1e-06 l=1.65e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=496.4}
N -120 -190 -120 -210 {lab=TN}
C {lab_pin.sym} -120 -210 0 0 {name=l25 sig_type=std_logic lab=TN}
N -120 -130 -120 -110 {lab=CN}
C {lab_pin.sym} -120 -110 0 1 {name=l26 sig_type=std_logic lab=CN}
C {sg13g2_pr/rppd.sym} 260 -160 0 0 {name=RLp w=1e-06 l=1.65e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=496.4}
N 260 -190 260 -210 {lab=TP}
C {lab_pin.sym} 260 -210 0 0 {name=l27 sig_type=std_logic lab=TP}
N 260 -130 260 -110 {lab=CP}
C {lab_pin.sym} 260 -110 0 1 {name=l28 sig_type=std_logic lab=CP}
C {sg13g2_pr/npn13G2.sym} -140 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
N -120 -30 -120 -50 {lab=CN}
C {lab_pin.sym} -120 -50 0 0 {name=l29 sig_type=std_logic lab=CN}
N -160 0 -180 0 {lab=INP}
C {lab_pin.sym} -180 0 0 0 {name=l30 sig_type=std_logic lab=INP}
N -120 30 -120 50 {lab=E}
C {lab_pin.sym} -120 50 0 1 {name=l31 sig_type=std_logic lab=E}
N -120 0 -100 0 {lab=VSS}
C {lab_pin.sym} -100 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 220 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
N 240 -30 240 -50 {lab=CP}
C {lab_pin.sym} 240 -50 0 0 {name=l33 sig_type=std_logic lab=CP}
N 200 0 180 0 {lab=INN}
C {lab_pin.sym} 180 0 0 0 {name=l34 sig_type=std_logic lab=INN}
N 240 30 240 50 {lab=E}
C {lab_pin.sym} 240 50 0 1 {name=l35 sig_type=std_logic lab=E}
N 240 0 260 0 {lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 160 0 0 {name=Mt l=1u w=8u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
N 60 130 60 110 {lab=E}
C {lab_pin.sym} 60 110 0 0 {name=l37 sig_type=std_logic lab=E}
N 20 160 0 160 {lab=NB}
C {lab_pin.sym} 0 160 0 0 {name=l38 sig_type=std_logic lab=NB}
N 60 190 60 210 {lab=VSS}
C {lab_pin.sym} 60 210 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 60 160 80 160 {lab=VSS}
C {lab_pin.sym} 80 160 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -300 100 0 0 {name=Rref w=5e-07 l=1.3e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=6819.8}
N -300 70 -300 50 {lab=VDD}
C {lab_pin.sym} -300 50 0 0 {name=l41 sig_type=std_logic lab=VDD}
N -300 130 -300 150 {lab=NB}
C {lab_pin.sym} -300 150 0 1 {name=l42 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 220 0 0 {name=Mr l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 190 -280 170 {lab=NB}
C {lab_pin.sym} -280 170 0 0 {name=l43 sig_type=std_logic lab=NB}
N -320 220 -340 220 {lab=NB}
C {lab_pin.sym} -340 220 0 0 {name=l44 sig_type=std_logic lab=NB}
N -280 250 -280 270 {lab=VSS}
C {lab_pin.sym} -280 270 0 1 {name=l45 sig_type=std_logic lab=VSS}
N -280 220 -260 220 {lab=VSS}
C {lab_pin.sym} -260 220 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -60 0 0 {name=Mfn l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 -90 580 -110 {lab=VDD}
C {lab_pin.sym} 580 -110 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 540 -60 520 -60 {lab=CN}
C {lab_pin.sym} 520 -60 0 0 {name=l48 sig_type=std_logic lab=CN}
N 580 -30 580 -10 {lab=OUTN}
C {lab_pin.sym} 580 -10 0 1 {name=l49 sig_type=std_logic lab=OUTN}
N 580 -60 600 -60 {lab=VSS}
C {lab_pin.sym} 600 -60 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -60 0 0 {name=Mfp l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 -90 780 -110 {lab=VDD}
C {lab_pin.sym} 780 -110 0 0 {name=l51 sig_type=std_logic lab=VDD}
N 740 -60 720 -60 {lab=CP}
C {lab_pin.sym} 720 -60 0 0 {name=l52 sig_type=std_logic lab=CP}
N 780 -30 780 -10 {lab=OUTP}
C {lab_pin.sym} 780 -10 0 1 {name=l53 sig_type=std_logic lab=OUTP}
N 780 -60 800 -60 {lab=VSS}
C {lab_pin.sym} 800 -60 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 120 0 0 {name=Msn l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 90 580 70 {lab=OUTN}
C {lab_pin.sym} 580 70 0 0 {name=l55 sig_type=std_logic lab=OUTN}
N 540 120 520 120 {lab=NB}
C {lab_pin.sym} 520 120 0 0 {name=l56 sig_type=std_logic lab=NB}
N 580 150 580 170 {lab=VSS}
C {lab_pin.sym} 580 170 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 580 120 600 120 {lab=VSS}
C {lab_pin.sym} 600 120 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 120 0 0 {name=Msp l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 90 780 70 {lab=OUTP}
C {lab_pin.sym} 780 70 0 0 {name=l59 sig_type=std_logic lab=OUTP}
N 740 120 720 120 {lab=NB}
C {lab_pin.sym} 720 120 0 0 {name=l60 sig_type=std_logic lab=NB}
N 780 150 780 170 {lab=VSS}
C {lab_pin.sym} 780 170 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 780 120 800 120 {lab=VSS}
C {lab_pin.sym} 800 120 0 1 {name=l62 sig_type=std_logic lab=VSS}
