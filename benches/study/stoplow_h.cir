gating study, virtual rail held by a MIM capacitor: first edge after 1 ms with CLK stopped low
Xa da clk qa vdda vss study_pl_h
Xb db clk qb vddb vss study_pl_h
Xc da clk qc vdd vss study_pl_h dvn={dvn_mm} dvp={dvp_mm}
Xd db clk qd vdd vss study_pl_h dvn={dvn_mm} dvp={dvp_mm}
Xw dw clkw clkbw qw vdd vss study_core dvn={dvn_mm} dvp={dvp_mm}
.include benches/study/stop_low.inc
.include benches/study/write.inc
.end
