gating study, virtual rail held by a MOS capacitor: clocked at 4 ns
Xdut d clk q vdd vss study_pl_f
Xmm d clk qm vdd vss study_pl_f dvn={dvn_mm} dvp={dvp_mm}
Xw dw clkw clkbw qw vdd vss study_core dvn={dvn_mm} dvp={dvp_mm}
.include benches/study/clocked.inc
.include benches/study/write.inc
.end
