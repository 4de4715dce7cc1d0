# stored bits after 1 ms with CLK stopped low and high and D at the complement, both states,
# every bit
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here register.tcl]
source [file join $here history.tcl]

# A register's holds are the stops of the history that the swing and window benches share. A
# register tagged clocked, as on the window bench, keeps no history that another bench runs, so
# it holds the same four cases in a deck of its own: one D change to the complement, held for the
# whole stop, which costs a tenth of the history with its fine steps around every edge.
namespace eval retention {
    variable cases [register::cases {low high} 1 0 1000000]
}

proc retention::run {args} {
    set registers [register::registers $args clocked]
    set vsup [bench::env SIGNOFF_VDD]
    register::each $registers [list retention::measure $vsup]
}

proc retention::measure {vsup register} {
    variable cases
    if {[dict get $register tag] eq "clocked"} {
        bench::note "[dict get $register cell] holds its bits in the bench's own deck"
        register::hold retention "retention for 1 ms" [register::schedule $cases] $vsup $register
        return
    }
    lassign [history::shared $register all $vsup] table part bits
    register::report [register::holds $table $bits [history::holds $part] $vsup]
}

bench::main [info script] retention {CELL[:clocked] ?CELL[:clocked] ...?} retention::run
