# full-swing twin of spire_pl1_1: the same core and placement, on the full-swing generator
source cells/spire_pl1_1/spire_pl1_1.tcl
spire_pl1_1::draw spire_plf1_1 spire_dcvspg spire_pgf1
