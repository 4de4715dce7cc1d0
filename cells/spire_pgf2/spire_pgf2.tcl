# full-swing generator for two latches: spire_pgf1's chain with the later stages doubled
source cells/spire_pg1/spire_pg1.tcl

# With MF this is the shortest chain that covers the twin's write need and keeps its race bound
# (pulse generator page, Full-swing twin). Stage A and MF are not doubled.
spire_pg1::define spire_pgf2 {
    a {0.50 0.50 0.13} b {0.72 0.72 0.21} c {0.72 0.72}
    feedback {0.36 0.20}
}

if {$::env(CELL) eq "spire_pgf2"} {
    spire_pgf2::draw
}
