v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAPIX link: universal input buffer (UIB), after Elrabaa Fig. 1} -560 -620 0 0 0.4 0.4 {}
T {npn13G2 emitter-coupled pair Q1/Q2 (Nx=4) on the hv NMOS tail Mt (mirror Mr, Iref through Rref from VDD)} -560 -580 0 0 0.22 0.22 {}
T {loads: RLn/RLp from the load top T; M1/M4 switch T to VT (gate V1), M2/M3 switch VDD to A (gate V2); the selected pair has its gate low} -560 -555 0 0 0.22 0.22 {}
T {load-top regulator (BVceo): with A fed, Mcs (mirror of Mpd/Mnb) sources about 1.8 x the tail into T and the hv NMOS pair Msa/Msb (tail Mts)} 900 -620 0 0 0.22 0.22 {}
T {sinks the rest through Msa, so T settles near VT whichever rail feeds it: the npn13G2 collectors sit at VT - (0..IR), never at VDD} 900 -595 0 0 0.22 0.22 {}
T {well select: M5 (VDD -> NW, gate V2) and M6 (VT -> NW, gate V1) tie the n-well NW of M1..M6 to max(VT, VDD), driven by the load control} -560 -530 0 0 0.22 0.22 {}
T {outputs: hv NMOS source followers Mfn/Mfp with mirrored sinks Msn/Msp. INP high -> OUTP high} -560 -505 0 0 0.22 0.22 {}
C {iopin.sym} -520 -440 0 1 {name=p1 lab=VT}
C {iopin.sym} -520 -400 0 1 {name=p2 lab=VDD}
C {ipin.sym} -520 -360 0 0 {name=p3 lab=V1}
C {ipin.sym} -520 -320 0 0 {name=p4 lab=V2}
C {iopin.sym} -520 260 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} -520 -360 0 1 {name=l1 sig_type=std_logic lab=V1}
C {lab_pin.sym} -520 -320 0 1 {name=l2 sig_type=std_logic lab=V2}
N -520 -440 -480 -440 {lab=VT}
C {lab_pin.sym} -480 -440 0 1 {name=l3 sig_type=std_logic lab=VT}
N -520 -400 -480 -400 {lab=VDD}
C {lab_pin.sym} -480 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=M1 l=0.4u w=8u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -300 0 0 {name=M2 l=0.4u w=8u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
N -180 -330 -180 -360 {lab=VT}
C {lab_pin.sym} -180 -360 0 0 {name=l5 sig_type=std_logic lab=VT}
N -20 -330 -20 -360 {lab=VDD}
C {lab_pin.sym} -20 -360 0 0 {name=l6 sig_type=std_logic lab=VDD}
N -220 -300 -250 -300 {lab=V1}
C {lab_pin.sym} -250 -300 0 0 {name=l7 sig_type=std_logic lab=V1}
N -60 -300 -90 -300 {lab=V2}
C {lab_pin.sym} -90 -300 0 0 {name=l8 sig_type=std_logic lab=V2}
N -180 -300 -150 -300 {lab=NW}
C {lab_pin.sym} -150 -300 0 1 {name=l9 sig_type=std_logic lab=NW}
N -20 -300 10 -300 {lab=NW}
C {lab_pin.sym} 10 -300 0 1 {name=l10 sig_type=std_logic lab=NW}
N -180 -270 -180 -240 {lab=T}
N -180 -240 -100 -240 {lab=T}
N -20 -270 -20 -240 {lab=A}
C {lab_pin.sym} -20 -240 0 1 {name=l46 sig_type=std_logic lab=A}
N -100 -240 -100 -190 {lab=T}
C {lab_pin.sym} -100 -240 3 1 {name=l11 sig_type=std_logic lab=T}
C {sg13g2_pr/rppd.sym} -100 -160 0 0 {name=RLn w=1e-06 l=1.4e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=431.4}
N -100 -130 -100 -60 {lab=CN}
C {lab_pin.sym} -100 -80 0 0 {name=l12 sig_type=std_logic lab=CN}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -300 0 0 {name=M3 l=0.4u w=8u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -300 0 0 {name=M4 l=0.4u w=8u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
N 180 -330 180 -360 {lab=VDD}
C {lab_pin.sym} 180 -360 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 340 -330 340 -360 {lab=VT}
C {lab_pin.sym} 340 -360 0 0 {name=l14 sig_type=std_logic lab=VT}
N 140 -300 110 -300 {lab=V2}
C {lab_pin.sym} 110 -300 0 0 {name=l15 sig_type=std_logic lab=V2}
N 300 -300 270 -300 {lab=V1}
C {lab_pin.sym} 270 -300 0 0 {name=l16 sig_type=std_logic lab=V1}
N 180 -300 210 -300 {lab=NW}
C {lab_pin.sym} 210 -300 0 1 {name=l17 sig_type=std_logic lab=NW}
N 340 -300 370 -300 {lab=NW}
C {lab_pin.sym} 370 -300 0 1 {name=l18 sig_type=std_logic lab=NW}
N 180 -270 180 -240 {lab=A}
C {lab_pin.sym} 180 -240 0 0 {name=l47 sig_type=std_logic lab=A}
N 260 -240 340 -240 {lab=T}
N 340 -240 340 -270 {lab=T}
N 260 -240 260 -190 {lab=T}
C {lab_pin.sym} 260 -240 3 1 {name=l19 sig_type=std_logic lab=T}
C {sg13g2_pr/rppd.sym} 260 -160 0 0 {name=RLp w=1e-06 l=1.4e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=431.4}
N 260 -130 260 -60 {lab=CP}
C {lab_pin.sym} 260 -80 0 1 {name=l20 sig_type=std_logic lab=CP}
C {sg13g2_pr/npn13G2.sym} -120 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"}
C {sg13g2_pr/npn13G2.sym} 280 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"}
N -100 -60 -100 -30 {lab=CN}
N 260 -60 300 -60 {lab=CP}
N 300 -60 300 -30 {lab=CP}
C {ipin.sym} -200 0 0 0 {name=p6 lab=INP}
N -200 0 -140 0 {lab=INP}
C {ipin.sym} 200 0 0 0 {name=p7 lab=INN}
N 200 0 260 0 {lab=INN}
N -100 0 -70 0 {lab=VSS}
C {lab_pin.sym} -70 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 300 0 330 0 {lab=VSS}
C {lab_pin.sym} 330 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
N -100 30 -100 70 {lab=E}
N -100 70 100 70 {lab=E}
N 100 70 300 70 {lab=E}
N 300 70 300 30 {lab=E}
N 100 70 100 130 {lab=E}
C {lab_pin.sym} 100 70 3 1 {name=l23 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 160 0 0 {name=Mt l=1u w=8u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
N 60 160 30 160 {lab=NB}
C {lab_pin.sym} 30 160 0 0 {name=l24 sig_type=std_logic lab=NB}
N 100 160 130 160 {lab=VSS}
C {lab_pin.sym} 130 160 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 100 190 100 260 {lab=VSS}
C {sg13g2_pr/rppd.sym} -300 80 0 0 {name=Rref w=5e-07 l=1.3e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=6819.8}
N -300 50 -300 20 {lab=VDD}
C {lab_pin.sym} -300 20 0 0 {name=l26 sig_type=std_logic lab=VDD}
N -300 110 -300 130 {lab=NB}
N -300 130 -300 190 {lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 220 0 0 {name=Mr l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -340 220 -370 220 {lab=NB}
N -370 220 -370 130 {lab=NB}
N -370 130 -300 130 {lab=NB}
C {lab_pin.sym} -370 130 0 0 {name=l27 sig_type=std_logic lab=NB}
N -300 220 -270 220 {lab=VSS}
C {lab_pin.sym} -270 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
N -300 250 -300 260 {lab=VSS}
N -520 260 -300 260 {lab=VSS}
N -300 260 100 260 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -300 0 0 {name=M5 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M6 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 -330 580 -360 {lab=VDD}
C {lab_pin.sym} 580 -360 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 720 -330 720 -360 {lab=VT}
C {lab_pin.sym} 720 -360 0 0 {name=l30 sig_type=std_logic lab=VT}
N 540 -300 510 -300 {lab=V2}
C {lab_pin.sym} 510 -300 0 0 {name=l31 sig_type=std_logic lab=V2}
N 680 -300 650 -300 {lab=V1}
C {lab_pin.sym} 650 -300 0 0 {name=l32 sig_type=std_logic lab=V1}
N 580 -270 580 -240 {lab=NW}
N 580 -240 650 -240 {lab=NW}
N 650 -240 720 -240 {lab=NW}
N 720 -240 720 -270 {lab=NW}
N 580 -300 610 -300 {lab=NW}
N 610 -300 610 -240 {lab=NW}
N 720 -300 750 -300 {lab=NW}
N 750 -300 750 -240 {lab=NW}
N 720 -240 750 -240 {lab=NW}
C {lab_pin.sym} 650 -240 3 1 {name=l33 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -60 0 0 {name=Mfn l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -60 0 0 {name=Mfp l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 -90 560 -120 {lab=VDD}
C {lab_pin.sym} 560 -120 0 0 {name=l34 sig_type=std_logic lab=VDD}
N 760 -90 760 -120 {lab=VDD}
C {lab_pin.sym} 760 -120 0 0 {name=l35 sig_type=std_logic lab=VDD}
N 520 -60 490 -60 {lab=CN}
C {lab_pin.sym} 490 -60 0 0 {name=l36 sig_type=std_logic lab=CN}
N 720 -60 690 -60 {lab=CP}
C {lab_pin.sym} 690 -60 0 0 {name=l37 sig_type=std_logic lab=CP}
N 560 -60 590 -60 {lab=VSS}
C {lab_pin.sym} 590 -60 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 760 -60 790 -60 {lab=VSS}
C {lab_pin.sym} 790 -60 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 560 -30 560 60 {lab=OUTN}
N 760 -30 760 60 {lab=OUTP}
C {opin.sym} 620 20 0 0 {name=p8 lab=OUTN}
N 560 20 620 20 {lab=OUTN}
C {opin.sym} 820 20 0 0 {name=p9 lab=OUTP}
N 760 20 820 20 {lab=OUTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 90 0 0 {name=Msn l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 90 0 0 {name=Msp l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 90 490 90 {lab=NB}
C {lab_pin.sym} 490 90 0 0 {name=l40 sig_type=std_logic lab=NB}
N 720 90 690 90 {lab=NB}
C {lab_pin.sym} 690 90 0 0 {name=l41 sig_type=std_logic lab=NB}
N 560 90 590 90 {lab=VSS}
C {lab_pin.sym} 590 90 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 760 90 790 90 {lab=VSS}
C {lab_pin.sym} 790 90 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 560 120 560 150 {lab=VSS}
C {lab_pin.sym} 560 150 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 760 120 760 150 {lab=VSS}
C {lab_pin.sym} 760 150 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -460 0 0 {name=Mpd l=0.4u w=8u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
N 940 -460 910 -460 {lab=PB}
C {lab_pin.sym} 910 -460 0 0 {name=l101 sig_type=std_logic lab=PB}
N 980 -430 980 -400 {lab=PB}
C {lab_pin.sym} 980 -400 0 1 {name=l102 sig_type=std_logic lab=PB}
N 980 -490 980 -520 {lab=A}
C {lab_pin.sym} 980 -520 0 1 {name=l103 sig_type=std_logic lab=A}
N 980 -460 1010 -460 {lab=NW}
C {lab_pin.sym} 1010 -460 0 1 {name=l104 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -460 0 0 {name=Mcs l=0.4u w=8u ng=2 m=14 model=sg13_hv_pmos spiceprefix=X}
N 1100 -460 1070 -460 {lab=PB}
C {lab_pin.sym} 1070 -460 0 0 {name=l105 sig_type=std_logic lab=PB}
N 1140 -430 1140 -400 {lab=T}
C {lab_pin.sym} 1140 -400 0 1 {name=l106 sig_type=std_logic lab=T}
N 1140 -490 1140 -520 {lab=A}
C {lab_pin.sym} 1140 -520 0 1 {name=l107 sig_type=std_logic lab=A}
N 1140 -460 1170 -460 {lab=NW}
C {lab_pin.sym} 1170 -460 0 1 {name=l108 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -300 0 0 {name=Mnb l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 -300 910 -300 {lab=NB}
C {lab_pin.sym} 910 -300 0 0 {name=l109 sig_type=std_logic lab=NB}
N 980 -330 980 -360 {lab=PB}
C {lab_pin.sym} 980 -360 0 1 {name=l110 sig_type=std_logic lab=PB}
N 980 -270 980 -240 {lab=VSS}
C {lab_pin.sym} 980 -240 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 980 -300 1010 -300 {lab=VSS}
C {lab_pin.sym} 1010 -300 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -300 0 0 {name=Msa l=0.45u w=8u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 1100 -300 1070 -300 {lab=T}
C {lab_pin.sym} 1070 -300 0 0 {name=l113 sig_type=std_logic lab=T}
N 1140 -330 1140 -360 {lab=T}
C {lab_pin.sym} 1140 -360 0 1 {name=l114 sig_type=std_logic lab=T}
N 1140 -270 1140 -240 {lab=SA}
C {lab_pin.sym} 1140 -240 0 1 {name=l115 sig_type=std_logic lab=SA}
N 1140 -300 1170 -300 {lab=VSS}
C {lab_pin.sym} 1170 -300 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -300 0 0 {name=Msb l=0.45u w=8u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
N 1260 -300 1230 -300 {lab=VT}
C {lab_pin.sym} 1230 -300 0 0 {name=l117 sig_type=std_logic lab=VT}
N 1300 -330 1300 -360 {lab=VDD}
C {lab_pin.sym} 1300 -360 0 1 {name=l118 sig_type=std_logic lab=VDD}
N 1300 -270 1300 -240 {lab=SA}
C {lab_pin.sym} 1300 -240 0 1 {name=l119 sig_type=std_logic lab=SA}
N 1300 -300 1330 -300 {lab=VSS}
C {lab_pin.sym} 1330 -300 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -140 0 0 {name=Mts l=1u w=8u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
N 1180 -140 1150 -140 {lab=NB}
C {lab_pin.sym} 1150 -140 0 0 {name=l121 sig_type=std_logic lab=NB}
N 1220 -170 1220 -200 {lab=SA}
C {lab_pin.sym} 1220 -200 0 1 {name=l122 sig_type=std_logic lab=SA}
N 1220 -110 1220 -80 {lab=VSS}
C {lab_pin.sym} 1220 -80 0 1 {name=l123 sig_type=std_logic lab=VSS}
N 1220 -140 1250 -140 {lab=VSS}
C {lab_pin.sym} 1250 -140 0 1 {name=l124 sig_type=std_logic lab=VSS}
