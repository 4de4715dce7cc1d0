# full-swing generator for two latches: spire_pgf1's chain with the later stages doubled
source cells/spire_pg1/spire_pg1.tcl

# MPB 0.72/0.26, the shortest that captures with a 0.4 ns clock edge (pulse generator page, Two-bit generators)
spire_pg1::define spire_pgf2 {a {0.36 0.50 0.13} b {0.72 0.72 0.26} c {0.72 0.72}}

if {$::env(CELL) eq "spire_pgf2"} {
    spire_pgf2::draw
}
