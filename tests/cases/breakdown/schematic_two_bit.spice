* two latches on one generator with a C2 keeper, in the form that xschem writes
.subckt reg2 D0 D1 CLK Q0 Q1 VDD VSS
X1 D0 CLK CLKB Q0 VDD VSS latch
X2 CLK CLKB VDD VSS generator
X3 D1 CLK CLKB Q1 VDD VSS latch
.ends

.subckt latch D CLK CLKB Q VDD VSS
XMP1 DB D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM1 QQ QB VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMP3 Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

.subckt generator CLK CLKB VDD VSS
XMPB C2 C1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMK C2 CLKB VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMH VV CLKB VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMNC CLKB C2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
.ends
