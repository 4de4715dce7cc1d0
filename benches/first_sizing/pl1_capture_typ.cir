spire_pl1_1 capture at typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.param vsup=1.2
.temp 25
.include spire_pl1_1_first.spice
.include pl1_capture.inc
.end
