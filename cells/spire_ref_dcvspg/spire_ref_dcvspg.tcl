# full-swing reference core: spire_dcvspg with one pass stack a side
source cells/spire_dcvspg/spire_dcvspg.tcl

namespace eval spire_ref_dcvspg {
    variable columns {}
}

proc spire_ref_dcvspg::draw {} {
    variable columns
    set columns [spire_dcvspg::core spire_ref_dcvspg 1]
}

if {$::env(CELL) eq "spire_ref_dcvspg"} {
    spire_ref_dcvspg::draw
}
