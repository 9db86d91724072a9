v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAPIX link: UOD1 driver, the paper's UOD1 re-sized for SG13G2 (VDD 2.5 V, VT 2.0..3.0 V, BVceo 1.4 V)} -480 -720 0 0 0.4 0.4 {}
T {Q3 (npn13G2 Nx=10) + Rs is the switched tail: its base VC is clamped at z VBE by the multiplier Q1/Ra1/Rb1 (z = 1 + Ra1/Rb1)} -480 -680 0 0 0.22 0.22 {}
T {when IP is high (Mpf feeds VC; Cx = Mcx from IP gives the edge, Mn2 is a weak keeper) and pulled to VSS by Mn2 when IP is low: tail current (z VBE - VBE)/Rs or zero} -480 -655 0 0 0.22 0.22 {}
T {Mc (hv NMOS cascode) keeps Q3's VCE below BVceo: its gate VG = VREP + VGS(Mrep), VREP = zr VBE from the multiplier Q2/Ra2/Rb2; Mcg decouples VG, Mcn neutralises the kick} -480 -630 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -480 0 0 {name=Mp1 l=0.45u w=8u ng=2 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -450 0 1 {name=l1 sig_type=std_logic lab=IPN}
C {lab_pin.sym} -420 -480 0 0 {name=l2 sig_type=std_logic lab=IP}
C {lab_pin.sym} -380 -510 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -480 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -480 0 0 {name=Mn1 l=0.45u w=4u ng=2 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -510 0 1 {name=l5 sig_type=std_logic lab=IPN}
C {lab_pin.sym} -200 -480 0 0 {name=l6 sig_type=std_logic lab=IP}
C {lab_pin.sym} -160 -450 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -480 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -480 0 0 {name=Mpf l=0.45u w=8u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -450 0 1 {name=l9 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 -480 0 0 {name=l10 sig_type=std_logic lab=IPN}
C {lab_pin.sym} 60 -510 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -480 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -480 0 0 {name=Mn2 l=0.45u w=1u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -510 0 1 {name=l13 sig_type=std_logic lab=VC}
C {lab_pin.sym} 240 -480 0 0 {name=l14 sig_type=std_logic lab=IPN}
C {lab_pin.sym} 280 -450 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -480 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -480 0 0 {name=Mcx l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -510 0 1 {name=l17 sig_type=std_logic lab=VC}
C {lab_pin.sym} 460 -480 0 0 {name=l18 sig_type=std_logic lab=IP}
C {lab_pin.sym} 500 -450 0 1 {name=l19 sig_type=std_logic lab=VC}
C {lab_pin.sym} 500 -480 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 -480 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"}
C {lab_pin.sym} 720 -510 0 1 {name=l21 sig_type=std_logic lab=VC}
C {lab_pin.sym} 680 -480 0 0 {name=l22 sig_type=std_logic lab=B1}
C {lab_pin.sym} 720 -450 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -480 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=Ra1 w=1e-06 l=3.36e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=873.6}
C {lab_pin.sym} -400 -330 0 1 {name=l25 sig_type=std_logic lab=VC}
C {lab_pin.sym} -400 -270 0 1 {name=l26 sig_type=std_logic lab=B1}
C {sg13g2_pr/rppd.sym} -180 -300 0 0 {name=Rb1 w=1e-06 l=9.6e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=2496.0}
C {lab_pin.sym} -180 -330 0 1 {name=l27 sig_type=std_logic lab=B1}
C {lab_pin.sym} -180 -270 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 -300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"}
C {lab_pin.sym} 60 -330 0 1 {name=l29 sig_type=std_logic lab=QX}
C {lab_pin.sym} 20 -300 0 0 {name=l30 sig_type=std_logic lab=VC}
C {lab_pin.sym} 60 -270 0 1 {name=l31 sig_type=std_logic lab=QE}
C {lab_pin.sym} 60 -300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 -300 0 0 {name=Rs w=6e-05 l=1.5e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=6.5}
C {lab_pin.sym} 260 -330 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -270 0 1 {name=l34 sig_type=std_logic lab=QE}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -300 0 0 {name=Mc l=0.45u w=20u ng=2 m=84 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 460 -300 0 0 {name=l36 sig_type=std_logic lab=VG}
C {lab_pin.sym} 500 -270 0 1 {name=l37 sig_type=std_logic lab=QX}
C {lab_pin.sym} 500 -300 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=Rkeep w=5e-07 l=4e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=2080.0}
C {lab_pin.sym} 700 -330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -270 0 1 {name=l40 sig_type=std_logic lab=QX}
C {sg13g2_pr/rppd.sym} -400 -120 0 0 {name=Rz w=1e-06 l=9.5e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=2470.0}
C {lab_pin.sym} -400 -150 0 1 {name=l41 sig_type=std_logic lab=VT}
C {lab_pin.sym} -400 -90 0 1 {name=l42 sig_type=std_logic lab=VREP}
C {sg13g2_pr/npn13G2.sym} -180 -120 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"}
C {lab_pin.sym} -160 -150 0 1 {name=l43 sig_type=std_logic lab=VREP}
C {lab_pin.sym} -200 -120 0 0 {name=l44 sig_type=std_logic lab=B2}
C {lab_pin.sym} -160 -90 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -120 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 40 -120 0 0 {name=Ra2 w=1e-06 l=2.69e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=699.4}
C {lab_pin.sym} 40 -150 0 1 {name=l47 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 40 -90 0 1 {name=l48 sig_type=std_logic lab=B2}
C {sg13g2_pr/rppd.sym} 260 -120 0 0 {name=Rb2 w=1e-06 l=9.6e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=2496.0}
C {lab_pin.sym} 260 -150 0 1 {name=l49 sig_type=std_logic lab=B2}
C {lab_pin.sym} 260 -90 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 480 -120 0 0 {name=Rg w=1e-06 l=2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 value=520.0}
C {lab_pin.sym} 480 -150 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -90 0 1 {name=l52 sig_type=std_logic lab=VG}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -120 0 0 {name=Mrep l=0.45u w=8u ng=2 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l53 sig_type=std_logic lab=VG}
C {lab_pin.sym} 680 -120 0 0 {name=l54 sig_type=std_logic lab=VG}
C {lab_pin.sym} 720 -90 0 1 {name=l55 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 720 -120 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 60 0 0 {name=Mcg l=10u w=10u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 60 0 0 {name=l58 sig_type=std_logic lab=VG}
C {lab_pin.sym} -380 90 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 60 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 60 0 0 {name=Mcn l=8u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 30 0 1 {name=l61 sig_type=std_logic lab=IP}
C {lab_pin.sym} -200 60 0 0 {name=l62 sig_type=std_logic lab=VG}
C {lab_pin.sym} -160 90 0 1 {name=l63 sig_type=std_logic lab=IP}
C {lab_pin.sym} -160 60 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {ipin.sym} -280 -760 0 0 {name=p1 lab=IP}
C {iopin.sym} -160 -760 0 0 {name=p2 lab=VDD}
C {iopin.sym} -40 -760 0 0 {name=p3 lab=VT}
C {iopin.sym} 80 -760 0 0 {name=p4 lab=VSS}
C {opin.sym} 200 -760 0 0 {name=p5 lab=OUT}
