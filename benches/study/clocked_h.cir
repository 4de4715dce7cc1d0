gating study, virtual rail held by a MIM capacitor: clocked at 4 ns
Xdut d clk q vdd vss study_pl_h
Xmm d clk qm vdd vss study_pl_h dvn={dvn_mm} dvp={dvp_mm}
Xw dw clkw clkbw qw vdd vss study_core dvn={dvn_mm} dvp={dvp_mm}
.include benches/study/clocked.inc
.include benches/study/write.inc
.end
