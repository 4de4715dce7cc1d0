* a register netlist without its Q port
.subckt spire_noq1_1 D CLK VDD VSS
.ends spire_noq1_1
