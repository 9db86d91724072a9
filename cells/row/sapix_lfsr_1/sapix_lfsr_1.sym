v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=CLK dir=in}
T {CLK} -55 -36 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RN dir=in}
T {RN} -55 -16 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=A dir=in}
T {A} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=B dir=in}
T {B} -55 24 0 0 0.2 0.2 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
T {Q} 55 -6 0 1 0.2 0.2 {}
L 7 -20 -80 -20 -60 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
T {VDD} -30 -58 0 0 0.2 0.2 {}
L 7 20 -80 20 -60 {}
B 5 17.5 -82.5 22.5 -77.5 {name=VNW dir=inout}
T {VNW} 10 -58 0 0 0.2 0.2 {}
L 7 -20 80 -20 60 {}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
T {VSS} -30 46 0 0 0.2 0.2 {}
L 7 20 80 20 60 {}
B 5 17.5 77.5 22.5 82.5 {name=VPW dir=inout}
T {VPW} 10 46 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
