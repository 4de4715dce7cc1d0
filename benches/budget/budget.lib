* corners, as signoff loads them
.lib typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.temp 25
.param vdd=1.2
.endl typ

.lib slow
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.temp 125
.param vdd=1.08
.endl slow

* kit cells under test
.lib extracted
.include build/extracted/sg13g2_dfrbp_1.spice
.include build/extracted/sg13g2_a21oi_1.spice
.endl extracted

.lib schematic
.include sg13g2_stdcell.spice
.endl schematic
