v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAPIX link: plain CML driver (constant tail)} -480 -520 0 0 0.4 0.4 {}
T {npn13G2 common-base output pair QA/QB (bases at VB = VT - Ik Rk) over the hv NMOS switch pair MNA/MNB (IP/IPB, CMOS levels)} -480 -480 0 0 0.22 0.22 {}
T {constant tail MNt mirrored from Mr (Iref through Rref from VDD); RiA/RiB keep a small idle current in the off npn} -480 -455 0 0 0.22 0.22 {}
T {Outputs: 25 ohm to VT each (off-chip double-terminated 50 ohm line)} -480 -430 0 0 0.22 0.22 {}
C {iopin.sym} -400 -380 0 1 {name=p1 lab=VDD}
N -400 -380 -400 -330 {lab=VDD}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=Rref w=1e-06 l=5.5e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=1491.5}
N -400 -270 -400 -220 {lab=NB}
N -400 -220 -400 -180 {lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -150 0 0 {name=Mr l=0.45u w=8u ng=2 m=5 model=sg13_hv_nmos spiceprefix=X}
N -440 -150 -460 -150 {lab=NB}
N -460 -150 -460 -220 {lab=NB}
N -460 -220 -400 -220 {lab=NB}
N -400 -220 -340 -220 {lab=NB}
N -340 -220 -340 -150 {lab=NB}
N -340 -150 -290 -150 {lab=NB}
N -400 -120 -400 -80 {lab=VSS}
N -400 -150 -370 -150 {lab=VSS}
C {lab_pin.sym} -370 -150 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 -220 0 0 {name=l2 sig_type=std_logic lab=NB}
C {iopin.sym} -250 -380 0 1 {name=p2 lab=VT}
N -250 -380 -250 -330 {lab=VT}
C {sg13g2_pr/rppd.sym} -250 -300 0 0 {name=Rk w=2e-06 l=3.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=449.8}
N -250 -270 -250 -240 {lab=VB}
N -250 -240 -250 -180 {lab=VB}
C {lab_pin.sym} -250 -240 0 1 {name=l3 sig_type=std_logic lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} -270 -150 0 0 {name=Mk l=0.45u w=8u ng=2 m=5 model=sg13_hv_nmos spiceprefix=X}
N -250 -120 -250 -80 {lab=VSS}
N -250 -150 -220 -150 {lab=VSS}
C {lab_pin.sym} -220 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -400 -80 -250 -80 {lab=VSS}
N -250 -80 -100 -80 {lab=VSS}
C {iopin.sym} -100 -80 0 0 {name=p3 lab=VSS}
C {opin.sym} 120 -380 3 0 {name=p4 lab=OUTN}
N 120 -380 120 -330 {lab=OUTN}
C {sg13g2_pr/npn13G2.sym} 100 -300 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=10
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"}
N 80 -300 40 -300 {lab=VB}
C {lab_pin.sym} 40 -300 0 0 {name=l5 sig_type=std_logic lab=VB}
N 120 -300 150 -300 {lab=VSS}
C {lab_pin.sym} 150 -300 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 120 -270 120 -220 {lab=XA}
N 60 -220 120 -220 {lab=XA}
N 120 -220 220 -220 {lab=XA}
N 220 -220 220 -130 {lab=XA}
N 60 -220 60 -190 {lab=XA}
C {sg13g2_pr/rppd.sym} 60 -160 0 0 {name=RiA w=5e-07 l=2e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
N 60 -130 60 -100 {lab=VSS}
C {lab_pin.sym} 60 -100 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MNA l=0.45u w=8u ng=2 m=40 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} 140 -100 0 0 {name=p5 lab=IP}
N 140 -100 180 -100 {lab=IP}
N 220 -100 250 -100 {lab=VSS}
C {lab_pin.sym} 250 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {opin.sym} 420 -380 3 0 {name=p6 lab=OUTP}
N 420 -380 420 -330 {lab=OUTP}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=10
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"}
N 380 -300 340 -300 {lab=VB}
C {lab_pin.sym} 340 -300 0 0 {name=l9 sig_type=std_logic lab=VB}
N 420 -300 450 -300 {lab=VSS}
C {lab_pin.sym} 450 -300 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 420 -270 420 -220 {lab=XB}
N 360 -220 420 -220 {lab=XB}
N 420 -220 520 -220 {lab=XB}
N 520 -220 520 -130 {lab=XB}
N 360 -220 360 -190 {lab=XB}
C {sg13g2_pr/rppd.sym} 360 -160 0 0 {name=RiB w=5e-07 l=2e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
N 360 -130 360 -100 {lab=VSS}
C {lab_pin.sym} 360 -100 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MNB l=0.45u w=8u ng=2 m=40 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} 440 -100 0 0 {name=p7 lab=IPB}
N 440 -100 480 -100 {lab=IPB}
N 520 -100 550 -100 {lab=VSS}
C {lab_pin.sym} 550 -100 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 220 -70 220 -40 {lab=T}
N 220 -40 370 -40 {lab=T}
N 370 -40 520 -40 {lab=T}
N 520 -40 520 -70 {lab=T}
N 370 -40 370 30 {lab=T}
C {lab_pin.sym} 370 -40 3 1 {name=l13 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 60 0 0 {name=MNt l=0.45u w=8u ng=2 m=150 model=sg13_hv_nmos spiceprefix=X}
N 330 60 290 60 {lab=NB}
C {lab_pin.sym} 290 60 0 0 {name=l14 sig_type=std_logic lab=NB}
N 370 60 400 60 {lab=VSS}
C {lab_pin.sym} 400 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 370 90 370 130 {lab=VSS}
C {lab_pin.sym} 370 130 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -220 0 0 {name=l17 sig_type=std_logic lab=XA}
C {lab_pin.sym} 360 -220 0 0 {name=l18 sig_type=std_logic lab=XB}
T {MDA/MDB: half-size dummy switches (drain and source on XA/XB, gates on the opposite input) cancel the charge the switches' gate edges kick into XA/XB (issue 13: npn13G2 VCE in a PRBS7 stream)} -480 -405 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MDA l=0.45u w=16u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l19 sig_type=std_logic lab=XA}
C {lab_pin.sym} 680 -100 0 0 {name=l20 sig_type=std_logic lab=IPB}
C {lab_pin.sym} 720 -70 0 1 {name=l21 sig_type=std_logic lab=XA}
C {lab_pin.sym} 720 -100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=MDB l=0.45u w=16u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l23 sig_type=std_logic lab=XB}
C {lab_pin.sym} 880 -100 0 0 {name=l24 sig_type=std_logic lab=IP}
C {lab_pin.sym} 920 -70 0 1 {name=l25 sig_type=std_logic lab=XB}
C {lab_pin.sym} 920 -100 0 1 {name=l26 sig_type=std_logic lab=VSS}
