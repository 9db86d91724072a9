v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
T {A} -55 -6 0 0 0.2 0.2 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
T {Y} 55 -6 0 1 0.2 0.2 {}
L 7 -20 -60 -20 -40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
T {VDD} -30 -38 0 0 0.2 0.2 {}
L 7 20 -60 20 -40 {}
B 5 17.5 -62.5 22.5 -57.5 {name=VNW dir=inout}
T {VNW} 10 -38 0 0 0.2 0.2 {}
L 7 -20 60 -20 40 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VSS dir=inout}
T {VSS} -30 26 0 0 0.2 0.2 {}
L 7 20 60 20 40 {}
B 5 17.5 57.5 22.5 62.5 {name=VPW dir=inout}
T {VPW} 10 26 0 0 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
