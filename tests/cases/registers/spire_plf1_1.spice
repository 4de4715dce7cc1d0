* stand-in for the extracted spire_plf1_1: the ports alone
.subckt spire_plf1_1 D CLK Q VDD VSS
.ends spire_plf1_1
