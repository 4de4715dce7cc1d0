gating study, virtual rail held by an ideal capacitor: clocked at 4 ns
Xdut d clk q vdd vss study_pl_g
Xmm d clk qm vdd vss study_pl_g dvn={dvn_mm} dvp={dvp_mm}
Xw dw clkw clkbw qw vdd vss study_core dvn={dvn_mm} dvp={dvp_mm}
.include benches/study/clocked.inc
.include benches/study/write.inc
.end
