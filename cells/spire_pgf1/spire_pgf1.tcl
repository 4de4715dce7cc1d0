# full-swing reference generator: spire_pg1's chain with the last stage on VDD and no reservoir
source cells/spire_pg1/spire_pg1.tcl

namespace eval spire_ref_pg1 {
    variable columns {}
}

proc spire_ref_pg1::draw {} {
    variable columns
    set columns [spire_pg1::chain spire_ref_pg1 0]
}

if {$::env(CELL) eq "spire_ref_pg1"} {
    spire_ref_pg1::draw
}
