v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
T {D0} -55 -46 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {D1} -55 -6 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {CLK} -55 34 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {Q0} 55 -26 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {Q1} 55 14 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {VDD} -10 -76 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {VSS} -10 64 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D0 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=D1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Q0 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=Q1 dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} 10 -115 0 0 0.25 0.25 {}
