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
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
T {CLK} -55 -26 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RN dir=in}
T {RN} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CI dir=in}
T {CI} -55 14 0 0 0.2 0.2 {}
L 7 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=Q dir=out}
T {Q} 55 -16 0 1 0.2 0.2 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=CO dir=out}
T {CO} 55 4 0 1 0.2 0.2 {}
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
