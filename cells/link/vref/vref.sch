v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAPIX link: Vref generator (Elrabaa-style VBE multiplier), VT - VREF = (R1/R2)*VBE = 0.5*VBE} -400 -520 0 0 0.3 0.3 {}
T {R1 = R1a+R1b = R/2, R2 = R2a..R2d = R (identical rppd units, exact 1:2 ratio)} -400 -490 0 0 0.25 0.25 {}
T {Mp1: triode shunt VT->E, gate at VSS: current rises ~linearly with VT, falls with temperature} -400 -465 0 0 0.25 0.25 {}
N -400 -400 -200 -400 {lab=VT}
N -200 -400 -160 -400 {lab=VT}
N -160 -400 0 -400 {lab=VT}
N 0 -400 220 -400 {lab=VT}
N 0 -400 0 -380 {lab=VT}
N 0 -320 0 -300 {}
N 0 -240 0 -230 {lab=VREF}
N 0 -230 0 -220 {lab=VREF}
N 0 -230 100 -230 {lab=VREF}
N 100 -230 180 -230 {lab=VREF}
N 100 -230 100 -300 {lab=VREF}
N 0 -160 0 -140 {}
N 0 -80 0 -60 {}
N 0 0 0 20 {}
N 0 80 0 100 {lab=E}
N 220 -400 220 -260 {lab=VT}
N 220 -200 220 100 {lab=E}
N 220 -230 300 -230 {lab=VSS}
N 300 -230 300 350 {lab=VSS}
N -200 -400 -200 -180 {lab=VT}
N -200 -150 -160 -150 {lab=VT}
N -160 -150 -160 -400 {lab=VT}
N -200 -120 -200 100 {lab=E}
N -200 100 0 100 {lab=E}
N 0 100 100 100 {lab=E}
N 100 100 160 100 {lab=E}
N 160 100 220 100 {lab=E}
N 160 100 160 145 {lab=E}
N 100 100 100 145 {lab=E}
N 100 205 100 230 {lab=D}
N 160 205 160 230 {lab=D}
N 100 230 160 230 {lab=D}
N 100 230 100 260 {lab=D}
N 60 230 100 230 {lab=D}
N 60 230 60 290 {lab=D}
N 100 320 100 350 {lab=VSS}
N 100 290 140 290 {lab=VSS}
N 140 290 140 350 {lab=VSS}
N -240 -150 -300 -150 {lab=VSS}
N -300 -150 -300 350 {lab=VSS}
N -400 350 -300 350 {lab=VSS}
N -300 350 100 350 {lab=VSS}
N 100 350 140 350 {lab=VSS}
N 140 350 300 350 {lab=VSS}
C {iopin.sym} -400 -400 0 1 {name=p1 lab=VT}
C {opin.sym} 100 -300 0 0 {name=p2 lab=VREF}
C {iopin.sym} -400 350 0 1 {name=p3 lab=VSS}
C {lab_pin.sym} 0 100 3 1 {name=l1 sig_type=std_logic lab=E}
C {sg13g2_pr/npn13G2.sym} 200 -230 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -150 0 0 {name=Mp1 l=1.2u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=R1a w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
C {sg13g2_pr/rppd.sym} 0 -270 0 0 {name=R1b w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
C {sg13g2_pr/rppd.sym} 0 -190 0 0 {name=R2a w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
C {sg13g2_pr/rppd.sym} 0 -110 0 0 {name=R2b w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
C {sg13g2_pr/rppd.sym} 0 -30 0 0 {name=R2c w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R2d w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
C {sg13g2_pr/rppd.sym} 100 175 0 0 {name=Rsa w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
C {sg13g2_pr/rppd.sym} 160 175 0 0 {name=Rsb w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10416.7}
C {lab_pin.sym} 160 230 3 1 {name=l2 sig_type=std_logic lab=D}
C {sg13g2_pr/npn13G2.sym} 80 290 0 0 {name=Qd model=npn13G2 spiceprefix=X Nx=1}
T {Rs = Rsa||Rsb (R_unit/2) in series with Qd (diode-connected npn13G2, C=B=D): sink (VE-VD)/Rs rises with T as VBE and VD fall} -400 -440 0 0 0.25 0.25 {}
