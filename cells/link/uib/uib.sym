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
B 5 -82.5 -32.5 -77.5 -27.5 {name=V1 dir=in}
T {V1} -55 -36 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=V2 dir=in}
T {V2} -55 -16 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=INP dir=in}
T {INP} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=in}
T {INN} -55 24 0 0 0.2 0.2 {}
L 7 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=OUTN dir=out}
T {OUTN} 55 -16 0 1 0.2 0.2 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=OUTP dir=out}
T {OUTP} 55 4 0 1 0.2 0.2 {}
L 7 -20 -80 -20 -60 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VT dir=inout}
T {VT} -30 -58 0 0 0.2 0.2 {}
L 7 20 -80 20 -60 {}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
T {VDD} 10 -58 0 0 0.2 0.2 {}
L 7 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} -10 46 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
