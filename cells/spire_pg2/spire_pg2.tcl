# low-swing generator for two latches: spire_pg1's chain with the later stages, the header, the
# keeper and the reservoir doubled for twice the CLKB load, and the power-up header as in spire_pg1
source cells/spire_pg1/spire_pg1.tcl

spire_pg1::define spire_pg2 {
    a {0.36 0.50 0.13} b {0.72 0.72 1.05} c {0.72 0.72}
    header {0.72 0.13} keeper {0.72 0.13}
    reservoir {4.20 4}
    powerup {0.36 0.36 1.00}
}

if {$::env(CELL) eq "spire_pg2"} {
    spire_pg2::draw
}
