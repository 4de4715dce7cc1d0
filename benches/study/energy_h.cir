gating study, virtual rail held by a MIM capacitor: energy per cycle at 250 MHz
Xdut d clk q vreg vss study_pl_h
.include benches/study/energy.inc
.end
