gating study, diode header and footer on all stages: energy per cycle at 250 MHz
Xdut d clk q vreg vss study_pl_a
.include benches/study/energy.inc
.end
