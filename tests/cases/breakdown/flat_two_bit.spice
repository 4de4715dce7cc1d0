* a two-bit register of schematic_two_bit.spice, with its C2 keeper, in the form that signoff extract writes
.subckt reg2 D0 D1 CLK Q0 Q1 VDD VSS
X0 x2_c2 x2_c1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u pre_layout=0
X1 x2_c2 clkb VDD VDD sg13_lv_pmos w=0.36u l=0.13u pre_layout=0
X2 VDD clkb x2_vv VDD sg13_lv_pmos w=0.36u l=0.13u pre_layout=0
X3 x1_db D0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X4 VDD D1 x3_db VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X5 x1_qq x1_qb VDD VDD sg13_lv_pmos w=0.36u l=0.13u pre_layout=0
X6 VDD x3_qb x3_qq VDD sg13_lv_pmos w=0.36u l=0.13u pre_layout=0
X7 Q0 x1_qb VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X8 Q1 x3_qb VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X9 clkb x2_c2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u pre_layout=0
Cw0 clkb VSS 1e-15
.ends
