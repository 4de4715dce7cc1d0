# second simulation of the slow-clock bench: ngspice's own measures of every judged clock-to-Q of
# spire_plf1_1 against the slowest one that the bench finds, both on the schematic netlist at one
# corner. Run by make check-slow-clock, after make schematics:
#   tclsh benches/hand/slow_clock.tcl typ_1p20V_25C
namespace eval hand_slow_clock {
    variable deck [file join [file dirname [file normalize [info script]]] slow_clock.cir]
    variable limits signoff/spire.limits.toml
    variable register spire_plf1_1
    variable tolerance_pct 2
    variable measures {cq1 cq2 cq3 cq4 cq5 cq6 cq7}
}

source [file join [file dirname $hand_slow_clock::deck] hand.tcl]

# slowest of the deck's measures, in ps
proc hand_slow_clock::slowest {log} {
    variable measures
    set pairs {}
    foreach name $measures {
        lappend pairs $name [expr {[hand::printed $log $name slow_clock.sp] * 1e12}]
    }
    return [lindex [bench::worst max $pairs] 1]
}

proc hand_slow_clock::run {corner_name} {
    variable deck
    variable limits
    variable register
    lassign [hand::deck_and_bench slow_clock $limits $corner_name $deck $register] log output
    set measured [slowest $log]
    if {[hand::printed $output capture_failures benches/slow_clock.tcl] != 0} {
        error "the bench lost a write of $register, so it has no slowest clock-to-Q to compare"
    }
    set found [hand::printed $output cq_slowest_ps benches/slow_clock.tcl]
    bench::figure ngspice_runs [expr {$bench::runs + [hand::printed $output ngspice_runs benches/slow_clock.tcl]}]
    judge $found $measured
}

proc hand_slow_clock::judge {found measured} {
    variable tolerance_pct
    if {![string is double -strict $measured] || $measured <= 0} {
        error "ngspice's measures gave no clock-to-Q ('$measured' ps)"
    }
    set difference [expr {100.0 * ($found - $measured) / $measured}]
    bench::figure bench_cq_slowest_ps $found
    bench::figure measured_cq_slowest_ps $measured
    bench::figure difference_pct $difference
    if {abs($difference) > $tolerance_pct} {
        error "the bench's slowest clock-to-Q ([format %.1f $found] ps) is [format %.2f $difference]% from ngspice's own measures ([format %.1f $measured] ps), more than $tolerance_pct%"
    }
}

bench::main [info script] hand/slow_clock {CORNER} hand_slow_clock::run
