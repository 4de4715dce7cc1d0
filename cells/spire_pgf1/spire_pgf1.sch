v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=CLK}
C {opin.sym} -840 -360 0 0 {name=p2 lab=CLKB}
C {iopin.sym} -840 -320 0 0 {name=p3 lab=VDD}
C {iopin.sym} -840 -280 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -100 0 0 {name=MPA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -330 -130 -330 -160 {lab=VDD}
C {lab_pin.sym} -330 -160 0 1 {name=l13 sig_type=std_logic lab=VDD}
N -330 -70 -330 -40 {lab=C1}
C {lab_pin.sym} -330 -40 0 1 {name=l14 sig_type=std_logic lab=C1}
N -370 -100 -410 -100 {lab=CLK}
C {lab_pin.sym} -410 -100 0 0 {name=l15 sig_type=std_logic lab=CLK}
N -330 -100 -260 -100 {lab=VDD}
C {lab_pin.sym} -260 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 100 0 0 {name=MNA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -330 70 -330 40 {lab=C1}
C {lab_pin.sym} -330 40 0 1 {name=l17 sig_type=std_logic lab=C1}
N -330 130 -330 160 {lab=VSS}
C {lab_pin.sym} -330 160 0 1 {name=l18 sig_type=std_logic lab=VSS}
N -370 100 -410 100 {lab=CLK}
C {lab_pin.sym} -410 100 0 0 {name=l19 sig_type=std_logic lab=CLK}
N -330 100 -260 100 {lab=VSS}
C {lab_pin.sym} -260 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -100 0 0 {name=MPB
l=0.15u
w=0.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -30 -130 -30 -160 {lab=VDD}
C {lab_pin.sym} -30 -160 0 1 {name=l21 sig_type=std_logic lab=VDD}
N -30 -70 -30 -40 {lab=C2}
C {lab_pin.sym} -30 -40 0 1 {name=l22 sig_type=std_logic lab=C2}
N -70 -100 -110 -100 {lab=C1}
C {lab_pin.sym} -110 -100 0 0 {name=l23 sig_type=std_logic lab=C1}
N -30 -100 40 -100 {lab=VDD}
C {lab_pin.sym} 40 -100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 100 0 0 {name=MNB
l=0.13u
w=0.36u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -30 70 -30 40 {lab=C2}
C {lab_pin.sym} -30 40 0 1 {name=l25 sig_type=std_logic lab=C2}
N -30 130 -30 160 {lab=VSS}
C {lab_pin.sym} -30 160 0 1 {name=l26 sig_type=std_logic lab=VSS}
N -70 100 -110 100 {lab=C1}
C {lab_pin.sym} -110 100 0 0 {name=l27 sig_type=std_logic lab=C1}
N -30 100 40 100 {lab=VSS}
C {lab_pin.sym} 40 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -100 0 0 {name=MPC
l=0.13u
w=0.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 270 -130 270 -160 {lab=VDD}
C {lab_pin.sym} 270 -160 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 270 -70 270 -40 {lab=CLKB}
C {lab_pin.sym} 270 -40 0 1 {name=l30 sig_type=std_logic lab=CLKB}
N 230 -100 190 -100 {lab=C2}
C {lab_pin.sym} 190 -100 0 0 {name=l31 sig_type=std_logic lab=C2}
N 270 -100 340 -100 {lab=VDD}
C {lab_pin.sym} 340 -100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MNC
l=0.13u
w=0.36u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 270 70 270 40 {lab=CLKB}
C {lab_pin.sym} 270 40 0 1 {name=l33 sig_type=std_logic lab=CLKB}
N 270 130 270 160 {lab=VSS}
C {lab_pin.sym} 270 160 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 230 100 190 100 {lab=C2}
C {lab_pin.sym} 190 100 0 0 {name=l35 sig_type=std_logic lab=C2}
N 270 100 340 100 {lab=VSS}
C {lab_pin.sym} 340 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -400 0 0 {name=MF
l=0.2u
w=0.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -330 -430 -330 -460 {lab=VDD}
C {lab_pin.sym} -330 -460 0 1 {name=l37 sig_type=std_logic lab=VDD}
N -330 -370 -330 -340 {lab=C1}
C {lab_pin.sym} -330 -340 0 1 {name=l38 sig_type=std_logic lab=C1}
N -370 -400 -410 -400 {lab=C2}
C {lab_pin.sym} -410 -400 0 0 {name=l39 sig_type=std_logic lab=C2}
N -330 -400 -260 -400 {lab=VDD}
C {lab_pin.sym} -260 -400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {C1 feedback} -390 -530 0 0 0.4 0.4 {}
