# full-swing generator for one latch: spire_pg1's chain with the last stage on VDD, no header, no
# keeper and no reservoir, and a middle stage of its own
source cells/spire_pg1/spire_pg1.tcl

# MPB 0.36/0.28, the shortest that captures with a 0.4 ns clock edge (pulse generator page, Full-swing twin)
spire_pg1::define spire_pgf1 {a {0.36 0.50 0.13} b {0.36 0.36 0.28} c {0.36 0.36}}

if {$::env(CELL) eq "spire_pgf1"} {
    spire_pgf1::draw
}
