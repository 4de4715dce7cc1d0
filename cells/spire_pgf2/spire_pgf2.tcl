# full-swing generator for two latches: spire_pgf1's chain with the later stages doubled
source cells/spire_pg1/spire_pg1.tcl

# stage A and MF as in spire_pgf1, not doubled; MPB is the shortest that covers the twin's write
# need and captures with a 0.4 ns clock transition under mismatch (pulse generator page, Two-bit
# generators)
spire_pg1::define spire_pgf2 {
    a {0.50 0.50 0.13} b {0.72 0.72 0.17} c {0.72 0.72}
    feedback {0.36 0.20}
}

if {$::env(CELL) eq "spire_pgf2"} {
    spire_pgf2::draw
}
