gating study, diode header on the last stage: energy per cycle at 250 MHz
Xdut d clk q vreg vss study_pl_c
.include benches/study/energy.inc
.end
