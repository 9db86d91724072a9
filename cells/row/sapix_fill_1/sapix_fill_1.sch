v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sapix_fill_1: filler, 1 site} -160 -120 0 0 0.3 0.3 {}
T {no devices: only the template rings, rails and well} -160 -90 0 0 0.25 0.25 {}
C {iopin.sym} -100 -20 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 20 0 1 {name=p2 lab=VSS}
