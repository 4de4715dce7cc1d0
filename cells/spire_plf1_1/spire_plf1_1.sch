v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=CLK}
C {opin.sym} -840 -320 0 0 {name=p3 lab=Q}
C {iopin.sym} -840 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -840 -240 0 0 {name=p5 lab=VSS}
C {spire_dcvspg/spire_dcvspg.sym} 0 0 0 0 {name=X1}
N -80 -40 -120 -40 {lab=D}
C {lab_pin.sym} -120 -40 0 0 {name=l6 sig_type=std_logic lab=D}
N -80 0 -120 0 {lab=CLK}
C {lab_pin.sym} -120 0 0 0 {name=l7 sig_type=std_logic lab=CLK}
N -80 40 -120 40 {lab=CLKB}
C {lab_pin.sym} -120 40 0 0 {name=l8 sig_type=std_logic lab=CLKB}
N 80 0 120 0 {lab=Q}
C {lab_pin.sym} 120 0 0 1 {name=l9 sig_type=std_logic lab=Q}
N 0 -100 -40 -100 {lab=VDD}
C {lab_pin.sym} -40 -100 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 0 100 -40 100 {lab=VSS}
C {lab_pin.sym} -40 100 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {spire_pgf1/spire_pgf1.sym} -400 0 0 0 {name=X2}
N -480 0 -520 0 {lab=CLK}
C {lab_pin.sym} -520 0 0 0 {name=l12 sig_type=std_logic lab=CLK}
N -320 0 -280 0 {lab=CLKB}
C {lab_pin.sym} -280 0 0 1 {name=l13 sig_type=std_logic lab=CLKB}
N -400 -60 -440 -60 {lab=VDD}
C {lab_pin.sym} -440 -60 0 0 {name=l14 sig_type=std_logic lab=VDD}
N -400 60 -440 60 {lab=VSS}
C {lab_pin.sym} -440 60 0 0 {name=l15 sig_type=std_logic lab=VSS}
