v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=D0}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=D1}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=CLK}
C {opin.sym} -900 -280 0 0 {name=p4 lab=Q0}
C {opin.sym} -900 -240 0 0 {name=p5 lab=Q1}
C {iopin.sym} -900 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -900 -160 0 0 {name=p7 lab=VSS}
C {spire_dcvspg/spire_dcvspg.sym} 0 0 0 0 {name=X1}
N -80 -40 -120 -40 {lab=D0}
C {lab_pin.sym} -120 -40 0 0 {name=l8 sig_type=std_logic lab=D0}
N -80 0 -120 0 {lab=CLK}
C {lab_pin.sym} -120 0 0 0 {name=l9 sig_type=std_logic lab=CLK}
N -80 40 -120 40 {lab=CLKB}
C {lab_pin.sym} -120 40 0 0 {name=l10 sig_type=std_logic lab=CLKB}
N 80 0 120 0 {lab=Q0}
C {lab_pin.sym} 120 0 0 1 {name=l11 sig_type=std_logic lab=Q0}
N 0 -100 -40 -100 {lab=VDD}
C {lab_pin.sym} -40 -100 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 0 100 -40 100 {lab=VSS}
C {lab_pin.sym} -40 100 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {spire_pgf2/spire_pgf2.sym} -400 0 0 0 {name=X2}
N -480 0 -520 0 {lab=CLK}
C {lab_pin.sym} -520 0 0 0 {name=l14 sig_type=std_logic lab=CLK}
N -320 0 -280 0 {lab=CLKB}
C {lab_pin.sym} -280 0 0 1 {name=l15 sig_type=std_logic lab=CLKB}
N -400 -60 -440 -60 {lab=VDD}
C {lab_pin.sym} -440 -60 0 0 {name=l16 sig_type=std_logic lab=VDD}
N -400 60 -440 60 {lab=VSS}
C {lab_pin.sym} -440 60 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {spire_dcvspg/spire_dcvspg.sym} 400 0 0 0 {name=X3}
N 320 -40 280 -40 {lab=D1}
C {lab_pin.sym} 280 -40 0 0 {name=l18 sig_type=std_logic lab=D1}
N 320 0 280 0 {lab=CLK}
C {lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=CLK}
N 320 40 280 40 {lab=CLKB}
C {lab_pin.sym} 280 40 0 0 {name=l20 sig_type=std_logic lab=CLKB}
N 480 0 520 0 {lab=Q1}
C {lab_pin.sym} 520 0 0 1 {name=l21 sig_type=std_logic lab=Q1}
N 400 -100 360 -100 {lab=VDD}
C {lab_pin.sym} 360 -100 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 400 100 360 100 {lab=VSS}
C {lab_pin.sym} 360 100 0 0 {name=l23 sig_type=std_logic lab=VSS}
