gating study, full-swing reference: first edge after 1 ms with CLK stopped low
.include benches/study/gatings.spice
Xa da clk qa vdda vss spire_ref_pl1_1
Xb db clk qb vddb vss spire_ref_pl1_1
Xc da clk qc vdd vss study_pl_ref dvn={dvn_mm} dvp={dvp_mm}
Xd db clk qd vdd vss study_pl_ref dvn={dvn_mm} dvp={dvp_mm}
Xw dw clkw clkbw qw vdd vss study_refcore dvn={dvn_mm} dvp={dvp_mm}
.include benches/study/stop_low.inc
.include benches/study/write.inc
.end
