# full-swing generator for one latch: spire_pg1's chain with the last stage on VDD, no header, no
# keeper and no reservoir, and a middle stage of its own
source cells/spire_pg1/spire_pg1.tcl

namespace eval spire_pgf1 {
    # MPB 0.36/0.28, the shortest that covers the twin's write need (pulse generator page, Full-swing twin)
    variable sizes {a {0.36 0.50 0.13} b {0.36 0.36 0.28} c {0.36 0.36}}
    variable columns {}
}

proc spire_pgf1::draw {} {
    variable columns
    variable sizes
    set columns [spire_pg1::chain spire_pgf1 $sizes]
}

if {$::env(CELL) eq "spire_pgf1"} {
    spire_pgf1::draw
}
