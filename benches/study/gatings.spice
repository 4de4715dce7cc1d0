* generator variants of the gating study and the cores they drive, at schematic level.
* the cores are copies under study names, so that signoff never replaces them with a
* library cell, and carry gate offset sources for the mismatch corner of the write search.

* chosen core, two pass stacks per side
.subckt study_core D CLK CLKB Q VDD VSS dvn=0 dvp=0
XMP1 DB D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 DB D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 DT DB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 DT DB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM1 QQ G1 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XM2 QB G2 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XM3 QQ CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM4 n1 G4 DT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM3B QQ CLK n1b VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM4B n1b G4 DT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM5 QB CLK n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM6 n2 G6 DB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM5B QB CLK n2b VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM6B n2b G6 DB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XK1 QQ QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XK2 QB QQ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* gate offsets: dvn makes the CLKB-gated devices weak, dvp makes the loads strong
VOS1 QB G1 {dvp}
VOS2 QQ G2 {dvp}
VOS4 CLKB G4 {dvn}
VOS6 CLKB G6 {dvn}
.ends

* core of the full-swing reference, single pass devices
.subckt study_refcore D CLK CLKB Q VDD VSS dvn=0 dvp=0
XMP1 DB D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 DB D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 DT DB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 DT DB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM1 QQ G1 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XM2 QB G2 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XM3 QQ CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM4 n1 G4 DT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM5 QB CLK n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM6 n2 G6 DB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XK1 QQ QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XK2 QB QQ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
VOS1 QB G1 {dvp}
VOS2 QQ G2 {dvp}
VOS4 CLKB G4 {dvn}
VOS6 CLKB G6 {dvn}
.ends

* (a) diode-connected header and footer shared by all three stages
.subckt study_pg_a CLK CLKB VDD VSS
XMH VVDD VVDD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMF VVSS VVSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA C1 CLK VVDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNA C1 CLK VVSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMPB C2 C1 VVDD VDD sg13_lv_pmos w=0.5u l=0.45u ng=1 m=1
XMNB C2 C1 VVSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMPC CLKB C2 VVDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNC CLKB C2 VVSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
.ends

* (b) diode-connected header on all three stages
.subckt study_pg_b CLK CLKB VDD VSS
XMH VVDD VVDD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPA C1 CLK VVDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNA C1 CLK VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMPB C2 C1 VVDD VDD sg13_lv_pmos w=0.5u l=0.45u ng=1 m=1
XMNB C2 C1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMPC CLKB C2 VVDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNC CLKB C2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
.ends

* (c) diode-connected header on the last stage only
.subckt study_pg_c CLK CLKB VDD VSS
XMH VVDD VVDD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPA C1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNA C1 CLK VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMPB C2 C1 VDD VDD sg13_lv_pmos w=0.5u l=0.45u ng=1 m=1
XMNB C2 C1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMPC CLKB C2 VVDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNC CLKB C2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
.ends

* (d) NMOS pull-up in the last stage, gated by the first stage
.subckt study_pg_d CLK CLKB VDD VSS
XMPA C1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNA C1 CLK VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMPB C2 C1 VDD VDD sg13_lv_pmos w=0.5u l=0.45u ng=1 m=1
XMNB C2 C1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMNU VDD C1 CLKB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNC CLKB C2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
.ends

* (e) as (b), with a 1 MOhm DC load from the virtual VDD to VSS
.subckt study_pg_e CLK CLKB VDD VSS
XMH VVDD VVDD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPA C1 CLK VVDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNA C1 CLK VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMPB C2 C1 VVDD VDD sg13_lv_pmos w=0.5u l=0.45u ng=1 m=1
XMNB C2 C1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMPC CLKB C2 VVDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNC CLKB C2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
RLOAD VVDD VSS 1Meg
.ends

* (f) chosen: last-stage rail VV on MOS capacitors, recharged by a header gated by CLKB
.subckt study_pg_f CLK CLKB VDD VSS
XMPA C1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNA C1 CLK VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMPB C2 C1 VDD VDD sg13_lv_pmos w=0.5u l=0.45u ng=1 m=1
XMNB C2 C1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMH VV CLKB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=2
XMPC CLKB C2 VV VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNC CLKB C2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMCN VSS VV VSS VSS sg13_lv_nmos w=0.74u l=0.5u ng=1 m=3
XMCP VV VSS VV VDD sg13_lv_pmos w=1.12u l=0.5u ng=1 m=3
.ends

* the chosen rail with an ideal reservoir in place of the MOS capacitors, as a bound for one
* that does not leak through its dielectric (a MIM or thick-oxide capacitor)
.subckt study_pg_g CLK CLKB VDD VSS
XMPA C1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNA C1 CLK VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMPB C2 C1 VDD VDD sg13_lv_pmos w=0.5u l=0.45u ng=1 m=1
XMNB C2 C1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMH VV CLKB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=2
XMPC CLKB C2 VV VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNC CLKB C2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
CV VV VSS 36f
.ends

* the chosen rail held by a MIM capacitor between Metal5 and TopMetal1
.subckt study_pg_h CLK CLKB VDD VSS
XMPA C1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNA C1 CLK VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMPB C2 C1 VDD VDD sg13_lv_pmos w=0.5u l=0.45u ng=1 m=1
XMNB C2 C1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMH VV CLKB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=2
XMPC CLKB C2 VV VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNC CLKB C2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XCV VV VSS cap_cmim w=7.55e-6 l=3.63e-6 m=1
.ends

* registers: each variant drives one core through one CLKB net
.subckt study_pl_a D CLK Q VDD VSS dvn=0 dvp=0
XG CLK CLKB VDD VSS study_pg_a
XC D CLK CLKB Q VDD VSS study_core dvn={dvn} dvp={dvp}
.ends

.subckt study_pl_b D CLK Q VDD VSS dvn=0 dvp=0
XG CLK CLKB VDD VSS study_pg_b
XC D CLK CLKB Q VDD VSS study_core dvn={dvn} dvp={dvp}
.ends

.subckt study_pl_c D CLK Q VDD VSS dvn=0 dvp=0
XG CLK CLKB VDD VSS study_pg_c
XC D CLK CLKB Q VDD VSS study_core dvn={dvn} dvp={dvp}
.ends

.subckt study_pl_d D CLK Q VDD VSS dvn=0 dvp=0
XG CLK CLKB VDD VSS study_pg_d
XC D CLK CLKB Q VDD VSS study_core dvn={dvn} dvp={dvp}
.ends

.subckt study_pl_e D CLK Q VDD VSS dvn=0 dvp=0
XG CLK CLKB VDD VSS study_pg_e
XC D CLK CLKB Q VDD VSS study_core dvn={dvn} dvp={dvp}
.ends

.subckt study_pl_f D CLK Q VDD VSS dvn=0 dvp=0
XG CLK CLKB VDD VSS study_pg_f
XC D CLK CLKB Q VDD VSS study_core dvn={dvn} dvp={dvp}
.ends

.subckt study_pl_g D CLK Q VDD VSS dvn=0 dvp=0
XG CLK CLKB VDD VSS study_pg_g
XC D CLK CLKB Q VDD VSS study_core dvn={dvn} dvp={dvp}
.ends

.subckt study_pl_h D CLK Q VDD VSS dvn=0 dvp=0
XG CLK CLKB VDD VSS study_pg_h
XC D CLK CLKB Q VDD VSS study_core dvn={dvn} dvp={dvp}
.ends

* the reference register with offsets; its generator is the library's spire_ref_pg1
.subckt study_pl_ref D CLK Q VDD VSS dvn=0 dvp=0
XG CLK CLKB VDD VSS spire_ref_pg1
XC D CLK CLKB Q VDD VSS study_refcore dvn={dvn} dvp={dvp}
.ends
