# full-swing generator for one latch: spire_pg1's chain with the last stage on VDD, no header, no
# keeper and no reservoir, a middle stage of its own and the C1 feedback MF
source cells/spire_pg1/spire_pg1.tcl

# MF makes the chain wait for the top of a slow clock edge. With it, MPB is the shortest that
# covers the twin's write need and captures with a 0.4 ns clock transition under mismatch
# (pulse generator page, Full-swing twin).
spire_pg1::define spire_pgf1 {
    a {0.50 0.50 0.13} b {0.36 0.36 0.15} c {0.36 0.36}
    feedback {0.36 0.20}
}

if {$::env(CELL) eq "spire_pgf1"} {
    spire_pgf1::draw
}
