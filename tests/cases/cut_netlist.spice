* a two-device generator and a latch fragment in the form that signoff extract writes
.subckt reg D CLK Q VDD VSS
X0 clkb x2_c2 VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.36u l=0.13u pre_layout=0
X1 clkb x2_c2 x2_vv VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X2 x1_n1 clkb x1_dt VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X3 x1_qq CLK x1_n1 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X4 VDD x1_qq x1_qb VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.36u l=0.13u pre_layout=0
X5 Q x1_qb VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.12u l=0.13u pre_layout=0
Cw0 clkb VSS 1e-15
.ends
