v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=CLK}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=CLKB}
C {opin.sym} -840 -280 0 0 {name=p4 lab=Q}
C {iopin.sym} -840 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -840 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=MP1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -580 -230 -580 -260 {lab=VDD}
C {lab_pin.sym} -580 -260 0 1 {name=l7 sig_type=std_logic lab=VDD}
N -580 -170 -580 -140 {lab=DB}
C {lab_pin.sym} -580 -140 0 1 {name=l8 sig_type=std_logic lab=DB}
N -620 -200 -660 -200 {lab=D}
C {lab_pin.sym} -660 -200 0 0 {name=l9 sig_type=std_logic lab=D}
N -580 -200 -510 -200 {lab=VDD}
C {lab_pin.sym} -510 -200 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=MN1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -580 70 -580 40 {lab=DB}
C {lab_pin.sym} -580 40 0 1 {name=l11 sig_type=std_logic lab=DB}
N -580 130 -580 160 {lab=VSS}
C {lab_pin.sym} -580 160 0 1 {name=l12 sig_type=std_logic lab=VSS}
N -620 100 -660 100 {lab=D}
C {lab_pin.sym} -660 100 0 0 {name=l13 sig_type=std_logic lab=D}
N -580 100 -510 100 {lab=VSS}
C {lab_pin.sym} -510 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -200 0 0 {name=MP2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -330 -230 -330 -260 {lab=VDD}
C {lab_pin.sym} -330 -260 0 1 {name=l15 sig_type=std_logic lab=VDD}
N -330 -170 -330 -140 {lab=DT}
C {lab_pin.sym} -330 -140 0 1 {name=l16 sig_type=std_logic lab=DT}
N -370 -200 -410 -200 {lab=DB}
C {lab_pin.sym} -410 -200 0 0 {name=l17 sig_type=std_logic lab=DB}
N -330 -200 -260 -200 {lab=VDD}
C {lab_pin.sym} -260 -200 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 100 0 0 {name=MN2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -330 70 -330 40 {lab=DT}
C {lab_pin.sym} -330 40 0 1 {name=l19 sig_type=std_logic lab=DT}
N -330 130 -330 160 {lab=VSS}
C {lab_pin.sym} -330 160 0 1 {name=l20 sig_type=std_logic lab=VSS}
N -370 100 -410 100 {lab=DB}
C {lab_pin.sym} -410 100 0 0 {name=l21 sig_type=std_logic lab=DB}
N -330 100 -260 100 {lab=VSS}
C {lab_pin.sym} -260 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -200 0 0 {name=M1
l=0.50u
w=0.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -30 -230 -30 -260 {lab=VDD}
C {lab_pin.sym} -30 -260 0 1 {name=l23 sig_type=std_logic lab=VDD}
N -30 -170 -30 -140 {lab=QQ}
C {lab_pin.sym} -30 -140 0 1 {name=l24 sig_type=std_logic lab=QQ}
N -70 -200 -110 -200 {lab=QB}
C {lab_pin.sym} -110 -200 0 0 {name=l25 sig_type=std_logic lab=QB}
N -30 -200 40 -200 {lab=VDD}
C {lab_pin.sym} 40 -200 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=M2
l=0.50u
w=0.36u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 270 -230 270 -260 {lab=VDD}
C {lab_pin.sym} 270 -260 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 270 -170 270 -140 {lab=QB}
C {lab_pin.sym} 270 -140 0 1 {name=l28 sig_type=std_logic lab=QB}
N 230 -200 190 -200 {lab=QQ}
C {lab_pin.sym} 190 -200 0 0 {name=l29 sig_type=std_logic lab=QQ}
N 270 -200 340 -200 {lab=VDD}
C {lab_pin.sym} 340 -200 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 50 0 0 {name=M3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -30 20 -30 -10 {lab=QQ}
C {lab_pin.sym} -30 -10 0 1 {name=l31 sig_type=std_logic lab=QQ}
N -30 80 -30 110 {lab=n1}
C {lab_pin.sym} -30 110 0 1 {name=l32 sig_type=std_logic lab=n1}
N -70 50 -110 50 {lab=CLK}
C {lab_pin.sym} -110 50 0 0 {name=l33 sig_type=std_logic lab=CLK}
N -30 50 40 50 {lab=VSS}
C {lab_pin.sym} 40 50 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 250 0 0 {name=M4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -30 220 -30 190 {lab=n1}
C {lab_pin.sym} -30 190 0 1 {name=l35 sig_type=std_logic lab=n1}
N -30 280 -30 310 {lab=DT}
C {lab_pin.sym} -30 310 0 1 {name=l36 sig_type=std_logic lab=DT}
N -70 250 -110 250 {lab=CLKB}
C {lab_pin.sym} -110 250 0 0 {name=l37 sig_type=std_logic lab=CLKB}
N -30 250 40 250 {lab=VSS}
C {lab_pin.sym} 40 250 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 50 0 0 {name=M5
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 270 20 270 -10 {lab=QB}
C {lab_pin.sym} 270 -10 0 1 {name=l39 sig_type=std_logic lab=QB}
N 270 80 270 110 {lab=n2}
C {lab_pin.sym} 270 110 0 1 {name=l40 sig_type=std_logic lab=n2}
N 230 50 190 50 {lab=CLK}
C {lab_pin.sym} 190 50 0 0 {name=l41 sig_type=std_logic lab=CLK}
N 270 50 340 50 {lab=VSS}
C {lab_pin.sym} 340 50 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=M6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 270 220 270 190 {lab=n2}
C {lab_pin.sym} 270 190 0 1 {name=l43 sig_type=std_logic lab=n2}
N 270 280 270 310 {lab=DB}
C {lab_pin.sym} 270 310 0 1 {name=l44 sig_type=std_logic lab=DB}
N 230 250 190 250 {lab=CLKB}
C {lab_pin.sym} 190 250 0 0 {name=l45 sig_type=std_logic lab=CLKB}
N 270 250 340 250 {lab=VSS}
C {lab_pin.sym} 340 250 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 500 0 0 {name=K1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -30 470 -30 440 {lab=QQ}
C {lab_pin.sym} -30 440 0 1 {name=l47 sig_type=std_logic lab=QQ}
N -30 530 -30 560 {lab=VSS}
C {lab_pin.sym} -30 560 0 1 {name=l48 sig_type=std_logic lab=VSS}
N -70 500 -110 500 {lab=QB}
C {lab_pin.sym} -110 500 0 0 {name=l49 sig_type=std_logic lab=QB}
N -30 500 40 500 {lab=VSS}
C {lab_pin.sym} 40 500 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=K2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 270 470 270 440 {lab=QB}
C {lab_pin.sym} 270 440 0 1 {name=l51 sig_type=std_logic lab=QB}
N 270 530 270 560 {lab=VSS}
C {lab_pin.sym} 270 560 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 230 500 190 500 {lab=QQ}
C {lab_pin.sym} 190 500 0 0 {name=l53 sig_type=std_logic lab=QQ}
N 270 500 340 500 {lab=VSS}
C {lab_pin.sym} 340 500 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -200 0 0 {name=MP3
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 570 -230 570 -260 {lab=VDD}
C {lab_pin.sym} 570 -260 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 570 -170 570 -140 {lab=Q}
C {lab_pin.sym} 570 -140 0 1 {name=l56 sig_type=std_logic lab=Q}
N 530 -200 490 -200 {lab=QB}
C {lab_pin.sym} 490 -200 0 0 {name=l57 sig_type=std_logic lab=QB}
N 570 -200 640 -200 {lab=VDD}
C {lab_pin.sym} 640 -200 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=MN3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 570 70 570 40 {lab=Q}
C {lab_pin.sym} 570 40 0 1 {name=l59 sig_type=std_logic lab=Q}
N 570 130 570 160 {lab=VSS}
C {lab_pin.sym} 570 160 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 530 100 490 100 {lab=QB}
C {lab_pin.sym} 490 100 0 0 {name=l61 sig_type=std_logic lab=QB}
N 570 100 640 100 {lab=VSS}
C {lab_pin.sym} 640 100 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {input buffer} -640 -330 0 0 0.4 0.4 {}
T {load} -90 -330 0 0 0.4 0.4 {}
T {pass stacks} -90 -80 0 0 0.4 0.4 {}
T {keeper} -90 380 0 0 0.4 0.4 {}
T {output} 510 -330 0 0 0.4 0.4 {}
