* a register of a latch and a CLKB generator in the form that xschem writes
.subckt reg D CLK Q VDD VSS
X1 D CLK CLKB Q VDD VSS latch
X2 CLK CLKB VDD VSS generator
.ends

.subckt latch D CLK CLKB Q VDD VSS
XMP1 DB D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 DT DB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM1 QQ QB VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XM2 QB QQ VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XM4 QQ CLKB DT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends

.subckt generator CLK CLKB VDD VSS
XMPA C1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMH VV CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=2
XMPC CLKB C1 VV VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNC CLKB C1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XCV VV VSS cap_cmim w=7.55e-6 l=3.63e-6 m=1
.ends
