gating study, full-swing reference: clocked at 4 ns
.include benches/study/gatings.spice
Xdut d clk q vdd vss spire_ref_pl1_1
Xmm d clk qm vdd vss study_pl_ref dvn={dvn_mm} dvp={dvp_mm}
Xw dw clkw clkbw qw vdd vss study_refcore dvn={dvn_mm} dvp={dvp_mm}
.include benches/study/clocked.inc
.include benches/study/write.inc
.end
