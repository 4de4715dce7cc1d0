# full-swing generator for one latch: spire_pg1's chain with the last stage on VDD, no header and
# no reservoir, and a middle stage of its own
source cells/spire_pg1/spire_pg1.tcl

namespace eval spire_pgf1 {
    # MPB length: the shortest that covers the twin's write need (pulse generator page, Full-swing twin)
    variable lmiddle 0.28
    variable columns {}
}

proc spire_pgf1::draw {} {
    variable columns
    variable lmiddle
    set columns [spire_pg1::chain spire_pgf1 0 $lmiddle]
}

if {$::env(CELL) eq "spire_pgf1"} {
    spire_pgf1::draw
}
