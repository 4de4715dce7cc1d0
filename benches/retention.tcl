# stored bits after 1 ms with CLK stopped low and high and D at the complement, both states
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here register.tcl]

namespace eval retention {
    variable hold_ns 1000000

    # {level value changes step hold}: one D change to the complement, held for the whole stop
    variable cases {}
    foreach level {low high} {
        foreach value {0 1} {
            lappend cases [list $level $value 1 0 $hold_ns]
        }
    }
}

proc retention::run {cell} {
    variable cases
    set folder [bench::env SIGNOFF_DIR]
    set vsup [bench::env SIGNOFF_VDD]
    bench::spiceinit $folder
    set schedule [register::schedule $cases]
    lassign [register::run $cell retention "retention for 1 ms" $schedule $vsup] bits path
    register::measure $path $bits $schedule $vsup
    bench::figure ngspice_runs $bench::runs
}

bench::main [info script] retention {CELL} retention::run
