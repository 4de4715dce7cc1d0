* two small register-like cells for the qcrit bench's tests: a generator node c on CLK and a
* storage node s; tiny_pl_1 has a header node vv that its twin tiny_plf_1 lacks
.subckt tiny_pl_1 D CLK Q VDD VSS
X0 a D VSS VSS sg13_lv_nmos w=0.36u l=0.13u
X1 a D VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X2 c CLK VSS VSS sg13_lv_nmos w=0.36u l=0.13u
X3 c CLK vv VDD sg13_lv_pmos w=0.36u l=0.13u
X4 vv VSS VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X5 s c a VSS sg13_lv_nmos w=0.36u l=0.13u
X6 Q s VSS VSS sg13_lv_nmos w=0.36u l=0.13u
X7 Q s VDD VDD sg13_lv_pmos w=0.36u l=0.13u
.ends
.subckt tiny_plf_1 D CLK Q VDD VSS
X0 a D VSS VSS sg13_lv_nmos w=0.36u l=0.13u
X1 a D VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X2 c CLK VSS VSS sg13_lv_nmos w=0.36u l=0.13u
X3 c CLK VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X5 s c a VSS sg13_lv_nmos w=0.36u l=0.13u
X6 Q s VSS VSS sg13_lv_nmos w=0.36u l=0.13u
X7 Q s VDD VDD sg13_lv_pmos w=0.36u l=0.13u
.ends
