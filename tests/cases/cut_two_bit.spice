* a two-bit fragment: the generator with its C2 keeper, and each latch's CLKB-gated device and
* load PMOS, with the .subckt line continued
.subckt reg2 D0 D1 CLK
+ Q0 Q1 VDD VSS
X0 clkb x2_c2 VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.36u l=0.13u pre_layout=0
X1 x2_c2 clkb VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.36u l=0.13u pre_layout=0
X2 x1_n1 clkb x1_dt VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X3 VDD x1_qq x1_qb VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.36u l=0.13u pre_layout=0
X4 x3_n1 clkb x3_dt VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X5 VDD x3_qq x3_qb VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.36u l=0.13u pre_layout=0
.ends
