* a two-bit register whose second bit has Q1 but no D1
.subckt reg2 D0 CLK Q0 Q1 VDD VSS
X0 clkb CLK VSS VSS sg13_lv_nmos w=0.36u l=0.13u
C0 Q0 clkb 1f
C1 Q1 clkb 1f
.ends
