gating study, diode header on all stages and a 1 MOhm load: energy per cycle at 250 MHz
Xdut d clk q vreg vss study_pl_e
.include benches/study/energy.inc
.end
