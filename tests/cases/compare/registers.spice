* port lines of the two registers for the compare bench's tests; no devices
.subckt spire_pl1_1 D CLK Q VDD VSS
.ends
.subckt spire_plf1_1 D CLK Q VDD VSS
.ends
