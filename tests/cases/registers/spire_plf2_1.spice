* stand-in for the extracted spire_plf2_1: the ports alone
.subckt spire_plf2_1 D0 D1 CLK Q0 Q1 VDD VSS
.ends spire_plf2_1
