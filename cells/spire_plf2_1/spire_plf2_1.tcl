# full-swing twin of spire_pl2_1: the same cores and placement, on the full-swing generator
source cells/spire_pl2_1/spire_pl2_1.tcl
spire_pl2_1::draw spire_plf2_1 spire_dcvspg spire_pgf2
