# stored bits after 1 ms with CLK stopped low and high and D at the complement, both states
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here register.tcl]

# one D change to the complement, held for the whole stop
namespace eval retention {
    variable cases [register::cases {low high} 1 0 1000000]
}

proc retention::run {args} {
    variable cases
    register::bench $args retention "retention for 1 ms" $cases
}

bench::main [info script] retention {CELL ?CELL ...?} retention::run
