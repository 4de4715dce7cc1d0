v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
T {D} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {CLK} -55 14 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {Q} 55 -6 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {VDD} -10 -56 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {VSS} -10 44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} 10 -95 0 0 0.25 0.25 {}
