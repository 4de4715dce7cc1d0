* a register's netlist reduced to its terminal names
.subckt reg D CLK
+ Q VDD VSS
X0 a CLK VSS VSS sg13_lv_nmos w=0.36u l=0.13u
X1 b a VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X2 clkb VSS cap_cmim l=3.63u w=7.55u
C0 Q b 1f
.ends
