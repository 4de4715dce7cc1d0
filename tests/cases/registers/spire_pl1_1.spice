* stand-in for the extracted spire_pl1_1: the ports alone
.subckt spire_pl1_1 D CLK Q VDD VSS
.ends spire_pl1_1
