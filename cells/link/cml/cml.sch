v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAPIX link: CML driver (constant tail), npn13G2 common-base output pair over a hv NMOS switch pair} -600 -700 0 0 0.35 0.35 {}
T {QA/QB (npn13G2) bases at VB = VT - Ik*Rk (VT-referred); emitters XA/XB switched by MNA/MNB (gates IP/IPB, CMOS levels)} -600 -660 0 0 0.22 0.22 {}
T {constant tail MNt mirrored from Mr (Iref = Rref from VDD); Ridle keeps the OFF npn conducting a small idle current} -600 -634 0 0 0.22 0.22 {}
T {so its emitter stays at VB - VBE(idle) and no npn13G2 sees VCE > BVceo. Outputs: 25 ohm to VT each (off-chip).} -600 -608 0 0 0.22 0.22 {}
C {ipin.sym} -900 -500 0 1 {name=p1 lab=IP}
C {ipin.sym} -900 -460 0 1 {name=p2 lab=IPB}
C {iopin.sym} -900 -420 0 1 {name=p3 lab=VT}
C {iopin.sym} -900 -380 0 1 {name=p4 lab=VDD}
C {opin.sym} -800 -340 0 0 {name=p5 lab=OUTP}
C {opin.sym} -800 -300 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -900 -260 0 1 {name=p7 lab=VSS}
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
C {sg13g2_pr/npn13G2.sym} 100 -300 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=10}
N 120 -330 120 -350 {lab=OUTN}
C {lab_pin.sym} 120 -350 0 0 {name=l13 sig_type=std_logic lab=OUTN}
N 80 -300 60 -300 {lab=VB}
C {lab_pin.sym} 60 -300 0 0 {name=l14 sig_type=std_logic lab=VB}
N 120 -270 120 -250 {lab=XA}
C {lab_pin.sym} 120 -250 0 1 {name=l15 sig_type=std_logic lab=XA}
N 120 -300 140 -300 {lab=VSS}
C {lab_pin.sym} 140 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=10}
N 420 -330 420 -350 {lab=OUTP}
C {lab_pin.sym} 420 -350 0 0 {name=l17 sig_type=std_logic lab=OUTP}
N 380 -300 360 -300 {lab=VB}
C {lab_pin.sym} 360 -300 0 0 {name=l18 sig_type=std_logic lab=VB}
N 420 -270 420 -250 {lab=XB}
C {lab_pin.sym} 420 -250 0 1 {name=l19 sig_type=std_logic lab=XB}
N 420 -300 440 -300 {lab=VSS}
C {lab_pin.sym} 440 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -160 0 0 {name=RiA w=5e-07 l=2e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
N 100 -190 100 -210 {lab=XA}
C {lab_pin.sym} 100 -210 0 0 {name=l21 sig_type=std_logic lab=XA}
N 100 -130 100 -110 {lab=VSS}
C {lab_pin.sym} 100 -110 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -160 0 0 {name=RiB w=5e-07 l=2e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
N 400 -190 400 -210 {lab=XB}
C {lab_pin.sym} 400 -210 0 0 {name=l23 sig_type=std_logic lab=XB}
N 400 -130 400 -110 {lab=VSS}
C {lab_pin.sym} 400 -110 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MNA l=0.45u w=8u ng=2 m=40 model=sg13_hv_nmos spiceprefix=X}
N 220 -130 220 -150 {lab=XA}
C {lab_pin.sym} 220 -150 0 0 {name=l25 sig_type=std_logic lab=XA}
N 180 -100 160 -100 {lab=IP}
C {lab_pin.sym} 160 -100 0 0 {name=l26 sig_type=std_logic lab=IP}
N 220 -70 220 -50 {lab=T}
C {lab_pin.sym} 220 -50 0 1 {name=l27 sig_type=std_logic lab=T}
N 220 -100 240 -100 {lab=VSS}
C {lab_pin.sym} 240 -100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MNB l=0.45u w=8u ng=2 m=40 model=sg13_hv_nmos spiceprefix=X}
N 520 -130 520 -150 {lab=XB}
C {lab_pin.sym} 520 -150 0 0 {name=l29 sig_type=std_logic lab=XB}
N 480 -100 460 -100 {lab=IPB}
C {lab_pin.sym} 460 -100 0 0 {name=l30 sig_type=std_logic lab=IPB}
N 520 -70 520 -50 {lab=T}
C {lab_pin.sym} 520 -50 0 1 {name=l31 sig_type=std_logic lab=T}
N 520 -100 540 -100 {lab=VSS}
C {lab_pin.sym} 540 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 60 0 0 {name=MNt l=0.45u w=8u ng=2 m=150 model=sg13_hv_nmos spiceprefix=X}
N 370 30 370 10 {lab=T}
C {lab_pin.sym} 370 10 0 0 {name=l33 sig_type=std_logic lab=T}
N 330 60 310 60 {lab=NB}
C {lab_pin.sym} 310 60 0 0 {name=l34 sig_type=std_logic lab=NB}
N 370 90 370 110 {lab=VSS}
C {lab_pin.sym} 370 110 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 370 60 390 60 {lab=VSS}
C {lab_pin.sym} 390 60 0 1 {name=l36 sig_type=std_logic lab=VSS}
