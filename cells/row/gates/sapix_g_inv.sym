v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -100 40 -100 {}
L 4 -40 100 40 100 {}
L 4 -40 -100 -40 100 {}
L 4 40 -100 40 100 {}
L 4 -60 -80 -40 -80 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=A dir=in}
T {A} -35 -85 0 0 0.2 0.2 {}
L 4 40 -60 60 -60 {}
B 5 57.5 -62.5 62.5 -57.5 {name=Y dir=out}
T {Y} 35 -65 0 1 0.2 0.2 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VDD dir=inout}
T {VDD} -35 -45 0 0 0.2 0.2 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VSS dir=inout}
T {VSS} -35 -25 0 0 0.2 0.2 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VNW dir=inout}
T {VNW} -35 -5 0 0 0.2 0.2 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VPW dir=inout}
T {VPW} -35 15 0 0 0.2 0.2 {}
T {@symname} -35 -120 0 0 0.2 0.2 {}
T {@name} -35 105 0 0 0.2 0.2 {}
