gating study, full-swing reference: energy per cycle at 250 MHz
.include benches/study/gatings.spice
Xdut d clk q vreg vss spire_ref_pl1_1
.include benches/study/energy.inc
.end
