gating study, virtual rail held by a MOS capacitor: energy per cycle at 250 MHz
Xdut d clk q vreg vss study_pl_f
.include benches/study/energy.inc
.end
