spire_pl1_1 capture at slow_1p08V_125C
.lib cornerMOSlv.lib mos_ss
.param vsup=1.08
.temp 125
.include spire_pl1_1_first.spice
.include pl1_capture.inc
.end
