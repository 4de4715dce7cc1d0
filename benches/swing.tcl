# CLKB levels of the low-swing registers' generators under 4 ns clocking and at the first edge
# after each stop
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here register.tcl]
source [file join $here history.tcl]

namespace eval swing {
    variable modes {gap stop_low stop_high}
}

proc swing::run {args} {
    set registers [register::registers $args {}]
    set vsup [bench::env SIGNOFF_VDD]
    set summary [expr {[llength $registers] > 1 ? "swing::summary $vsup" : ""}]
    register::each $registers [list swing::measure $vsup [llength $registers]] $summary
}

# one register's levels from the shared history; a lone register prints them under the rows'
# names, and each of several under its prefix
proc swing::measure {vsup count register} {
    lassign [history::shared $register all $vsup] table part bits
    set levels [levels [history::edges $table $vsup v(xdut.clkb) [history::outputs $bits] $part] $vsup]
    print $levels [expr {$count > 1 ? "[dict get $register prefix]_" : ""}]
    return $levels
}

proc swing::report {edges vsup} {
    print [levels $edges $vsup] ""
}

# the levels of one register: the highest CLKB level before a clocked edge, the highest and lowest
# before CLK falls, and the highest of each other mode, each with the edge that had it
proc swing::levels {edges vsup} {
    variable modes
    set highs {}
    set lows {}
    foreach edge [history::select $edges clocked] {
        lappend highs "edge [dict get $edge time] ns" [dict get $edge high]
        lappend lows "edge [dict get $edge time] ns" [dict get $edge low]
    }
    set levels [dict create vsup $vsup high [bench::worst max $highs] low_max [bench::worst max $lows] \
        low_min [bench::worst min $lows]]
    foreach mode $modes {
        set highs {}
        set lows {}
        foreach edge [history::select $edges $mode] {
            lappend highs "edge [dict get $edge time] ns" [dict get $edge high]
            lappend lows "edge [dict get $edge time] ns" [dict get $edge low]
        }
        dict set levels high_$mode [bench::worst max $highs]
        dict set levels low_$mode [bench::worst max $lows]
    }
    return $levels
}

proc swing::print {levels prefix} {
    variable modes
    set vsup [dict get $levels vsup]
    lassign [dict get $levels high] where highest
    bench::note "highest CLKB level before a clocked edge: $where"
    bench::figure ${prefix}clkb_high_margin_v [expr {$vsup - $highest}]
    bench::figure ${prefix}clkb_high_v $highest

    # the low level has a floor and a ceiling, so both ends are printed under its name
    lassign [dict get $levels low_max] where highest_low
    bench::note "highest CLKB level before CLK falls: $where"
    bench::figure ${prefix}clkb_low_v $highest_low
    bench::figure ${prefix}clkb_low_v [lindex [dict get $levels low_min] 1]

    foreach mode $modes {
        bench::figure ${prefix}clkb_high_${mode}_v [lindex [dict get $levels high_$mode] 1]
        bench::figure ${prefix}clkb_low_${mode}_v [lindex [dict get $levels low_$mode] 1]
    }
}

# the rows' figures over several registers, each level at its worst and named by its register
proc swing::summary {vsup results} {
    variable modes
    set worst [dict create vsup $vsup]
    foreach {key kind} [concat {high max low_max max low_min min} [concat {*}[lmap mode $modes {list high_$mode max low_$mode max}]]] {
        set pairs {}
        foreach {register levels} $results {
            lassign [dict get $levels $key] where value
            lappend pairs "[dict get $register cell], $where" $value
        }
        dict set worst $key [bench::worst $kind $pairs]
    }
    bench::note "over [join [lmap {register levels} $results {dict get $register cell}] {, }]"
    print $worst ""
}

bench::main [info script] swing {CELL ?CELL ...?} swing::run
