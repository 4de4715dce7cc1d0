spire_pl1_1 capture at typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.param vsup=1.2
.temp 25
.include ../../build/spice/spire_pl1_1.spice
.include pl1_capture.inc
.end
