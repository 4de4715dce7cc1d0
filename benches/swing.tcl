# CLKB levels of a register's generator under 4 ns clocking and at the first edge after each stop
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here history.tcl]

namespace eval swing {}

proc swing::run {cell} {
    set folder [bench::env SIGNOFF_DIR]
    set vsup [bench::env SIGNOFF_VDD]
    bench::spiceinit $folder
    report [history::run $cell swing "CLKB levels" $vsup] $vsup
    bench::figure ngspice_runs $bench::runs
}

proc swing::report {edges vsup} {
    set highs {}
    set lows {}
    foreach edge [history::select $edges clocked] {
        lappend highs "edge [dict get $edge time] ns" [dict get $edge high]
        lappend lows "edge [dict get $edge time] ns" [dict get $edge low]
    }
    lassign [bench::worst max $highs] where highest
    bench::note "highest CLKB level before a clocked edge: $where"
    bench::figure clkb_high_margin_v [expr {$vsup - $highest}]
    bench::figure clkb_high_v $highest

    # the low level has a floor and a ceiling, so both ends are printed under its name
    lassign [bench::worst max $lows] where highest_low
    bench::note "highest CLKB level before CLK falls: $where"
    bench::figure clkb_low_v $highest_low
    bench::figure clkb_low_v [lindex [bench::worst min $lows] 1]

    foreach mode {gap stop_low stop_high} {
        set levels {}
        set lows {}
        foreach edge [history::select $edges $mode] {
            lappend levels "edge [dict get $edge time] ns" [dict get $edge high]
            lappend lows "edge [dict get $edge time] ns" [dict get $edge low]
        }
        bench::figure clkb_high_${mode}_v [lindex [bench::worst max $levels] 1]
        bench::figure clkb_low_${mode}_v [lindex [bench::worst max $lows] 1]
    }
}

bench::main [info script] swing {CELL} swing::run
