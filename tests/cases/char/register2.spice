* a two-bit register's netlist reduced to its terminal names, the bits on one generator
.subckt reg2 D0 D1 CLK Q0 Q1 VDD VSS
X0 clkb CLK VSS VSS sg13_lv_nmos w=0.36u l=0.13u
X1 a0 D0 clkb VSS sg13_lv_nmos w=0.74u l=0.13u
X2 a1 D1 clkb VSS sg13_lv_nmos w=0.74u l=0.13u
C0 Q0 a0 1f
C1 Q1 a1 1f
.ends
