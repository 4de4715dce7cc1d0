v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
T {CLK} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {CLKB} 55 -6 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {VDD} -10 -36 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
T {VSS} -10 24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=CLKB dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -60 65 0 0 0.25 0.25 {}
T {@name} 10 -75 0 0 0.25 0.25 {}
