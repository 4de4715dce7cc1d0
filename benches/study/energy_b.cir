gating study, diode header on all stages: energy per cycle at 250 MHz
Xdut d clk q vreg vss study_pl_b
.include benches/study/energy.inc
.end
