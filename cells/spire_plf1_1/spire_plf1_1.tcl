# full-swing reference of spire_pl1_1, drawn like it for the energy benches
source cells/spire_pl1_1/spire_pl1_1.tcl
spire_pl1_1::draw spire_ref_pl1_1 spire_dcvspg spire_ref_pg1 BLOCK
