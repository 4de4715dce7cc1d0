gating study, NMOS pull-up in the last stage: energy per cycle at 250 MHz
Xdut d clk q vreg vss study_pl_d
.include benches/study/energy.inc
.end
