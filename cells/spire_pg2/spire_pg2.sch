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
C {lab_pin.sym} -330 -160 0 1 {name=l5 sig_type=std_logic lab=VDD}
N -330 -70 -330 -40 {lab=C1}
C {lab_pin.sym} -330 -40 0 1 {name=l6 sig_type=std_logic lab=C1}
N -370 -100 -410 -100 {lab=CLK}
C {lab_pin.sym} -410 -100 0 0 {name=l7 sig_type=std_logic lab=CLK}
N -330 -100 -260 -100 {lab=VDD}
C {lab_pin.sym} -260 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 100 0 0 {name=MNA
l=0.13u
w=0.36u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -330 70 -330 40 {lab=C1}
C {lab_pin.sym} -330 40 0 1 {name=l9 sig_type=std_logic lab=C1}
N -330 130 -330 160 {lab=VSS}
C {lab_pin.sym} -330 160 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -370 100 -410 100 {lab=CLK}
C {lab_pin.sym} -410 100 0 0 {name=l11 sig_type=std_logic lab=CLK}
N -330 100 -260 100 {lab=VSS}
C {lab_pin.sym} -260 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -100 0 0 {name=MPB
l=1.05u
w=0.72u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -30 -130 -30 -160 {lab=VDD}
C {lab_pin.sym} -30 -160 0 1 {name=l13 sig_type=std_logic lab=VDD}
N -30 -70 -30 -40 {lab=C2}
C {lab_pin.sym} -30 -40 0 1 {name=l14 sig_type=std_logic lab=C2}
N -70 -100 -110 -100 {lab=C1}
C {lab_pin.sym} -110 -100 0 0 {name=l15 sig_type=std_logic lab=C1}
N -30 -100 40 -100 {lab=VDD}
C {lab_pin.sym} 40 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 100 0 0 {name=MNB
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -30 70 -30 40 {lab=C2}
C {lab_pin.sym} -30 40 0 1 {name=l17 sig_type=std_logic lab=C2}
N -30 130 -30 160 {lab=VSS}
C {lab_pin.sym} -30 160 0 1 {name=l18 sig_type=std_logic lab=VSS}
N -70 100 -110 100 {lab=C1}
C {lab_pin.sym} -110 100 0 0 {name=l19 sig_type=std_logic lab=C1}
N -30 100 40 100 {lab=VSS}
C {lab_pin.sym} 40 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=MH
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 270 -430 270 -460 {lab=VDD}
C {lab_pin.sym} 270 -460 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 270 -370 270 -340 {lab=VV}
C {lab_pin.sym} 270 -340 0 1 {name=l22 sig_type=std_logic lab=VV}
N 230 -400 190 -400 {lab=CLKB}
C {lab_pin.sym} 190 -400 0 0 {name=l23 sig_type=std_logic lab=CLKB}
N 270 -400 340 -400 {lab=VDD}
C {lab_pin.sym} 340 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -100 0 0 {name=MPC
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 270 -130 270 -160 {lab=VV}
C {lab_pin.sym} 270 -160 0 1 {name=l25 sig_type=std_logic lab=VV}
N 270 -70 270 -40 {lab=CLKB}
C {lab_pin.sym} 270 -40 0 1 {name=l26 sig_type=std_logic lab=CLKB}
N 230 -100 190 -100 {lab=C2}
C {lab_pin.sym} 190 -100 0 0 {name=l27 sig_type=std_logic lab=C2}
N 270 -100 340 -100 {lab=VDD}
C {lab_pin.sym} 340 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MNC
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 270 70 270 40 {lab=CLKB}
C {lab_pin.sym} 270 40 0 1 {name=l29 sig_type=std_logic lab=CLKB}
N 270 130 270 160 {lab=VSS}
C {lab_pin.sym} 270 160 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 230 100 190 100 {lab=C2}
C {lab_pin.sym} 190 100 0 0 {name=l31 sig_type=std_logic lab=C2}
N 270 100 340 100 {lab=VSS}
C {lab_pin.sym} 340 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -250 0 0 {name=CV
l=4.2u
w=0.545u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
N 620 -280 620 -320 {lab=VSS}
C {lab_pin.sym} 620 -320 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 620 -220 620 -180 {lab=VSS}
C {lab_pin.sym} 620 -180 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 580 -250 540 -250 {lab=VV}
C {lab_pin.sym} 540 -250 0 0 {name=l35 sig_type=std_logic lab=VV}
N 620 -250 690 -250 {lab=VSS}
C {lab_pin.sym} 690 -250 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -400 0 0 {name=MK
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -30 -430 -30 -460 {lab=VDD}
C {lab_pin.sym} -30 -460 0 1 {name=l37 sig_type=std_logic lab=VDD}
N -30 -370 -30 -340 {lab=C2}
C {lab_pin.sym} -30 -340 0 1 {name=l38 sig_type=std_logic lab=C2}
N -70 -400 -110 -400 {lab=CLKB}
C {lab_pin.sym} -110 -400 0 0 {name=l39 sig_type=std_logic lab=CLKB}
N -30 -400 40 -400 {lab=VDD}
C {lab_pin.sym} 40 -400 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MU
l=0.13u
w=0.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -430 920 -460 {lab=VDD}
C {lab_pin.sym} 920 -460 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 920 -370 920 -340 {lab=VV}
C {lab_pin.sym} 920 -340 0 1 {name=l42 sig_type=std_logic lab=VV}
N 880 -400 840 -400 {lab=PU}
C {lab_pin.sym} 840 -400 0 0 {name=l43 sig_type=std_logic lab=PU}
N 920 -400 990 -400 {lab=VDD}
C {lab_pin.sym} 990 -400 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MS
l=0.13u
w=0.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -130 920 -160 {lab=VDD}
C {lab_pin.sym} 920 -160 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 920 -70 920 -40 {lab=PU}
C {lab_pin.sym} 920 -40 0 1 {name=l46 sig_type=std_logic lab=PU}
N 880 -100 840 -100 {lab=C1}
C {lab_pin.sym} 840 -100 0 0 {name=l47 sig_type=std_logic lab=C1}
N 920 -100 990 -100 {lab=VDD}
C {lab_pin.sym} 990 -100 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=CU
l=1.0u
w=0.545u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 170 920 130 {lab=VSS}
C {lab_pin.sym} 920 130 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 920 230 920 270 {lab=VSS}
C {lab_pin.sym} 920 270 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 880 200 840 200 {lab=PU}
C {lab_pin.sym} 840 200 0 0 {name=l51 sig_type=std_logic lab=PU}
N 920 200 990 200 {lab=VSS}
C {lab_pin.sym} 990 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {C2 keeper} -90 -530 0 0 0.4 0.4 {}
T {header} 210 -530 0 0 0.4 0.4 {}
T {reservoir} 560 -530 0 0 0.4 0.4 {}
T {power-up header} 840 -530 0 0 0.4 0.4 {}
