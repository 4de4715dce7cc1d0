* flat.spice with its output PMOS 1.5% wider than in the schematic
.subckt reg D CLK Q VDD VSS
X0 clkb x2_c1 x2_vv VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X1 x2_c1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u pre_layout=0
X2 x2_vv clkb VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X3 VDD clkb x2_vv VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X4 clkb x2_c1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u pre_layout=0
X5 x2_vv VSS cap_cmim l=3.63u w=7.55u
X6 x1_db D VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X7 VDD x1_db x1_dt VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X8 x1_qq x1_qb VDD VDD sg13_lv_pmos w=0.36u l=0.13u pre_layout=0
X9 VDD x1_qq x1_qb VDD sg13_lv_pmos
+ w=0.36u l=0.13u pre_layout=0
X10 x1_qq clkb x1_dt VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X11 Q x1_qb VDD VDD sg13_lv_pmos w=2.03u l=0.13u pre_layout=0
Cw0 CLK VDD 5.2e-16
Cw1 VDD x1_qq 5.2e-16
Cw2 clkb VSS 1e-15
.ends
