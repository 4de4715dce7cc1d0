# second simulation of the power-up bench: ngspice's own measures of CLKB before the first edge and
# of the first edge's clock-to-Q of spire_pl1_1, against the lowest level and the slowest first edge
# that the bench finds, both on the schematic netlist at one corner. Run by make check-power-up,
# after make schematics: tclsh benches/hand/power_up.tcl slow_1p08V_125C
namespace eval hand_power_up {
    variable deck [file join [file dirname [file normalize [info script]]] power_up.cir]
    variable limits signoff/spire.limits.toml
    variable register spire_pl1_1
    variable tolerance_pct 2
    variable levels {clkb_fa clkb_fb clkb_sa clkb_sb}
    variable delays {cq_fa cq_sa}
}

source [file join [file dirname $hand_power_up::deck] hand.tcl]

# {lowest CLKB in V, slowest first edge in ps} of the deck's measures
proc hand_power_up::measured {log} {
    variable levels
    variable delays
    set pairs {}
    foreach name $levels {
        lappend pairs $name [hand::printed $log $name power_up.sp]
    }
    set lowest [lindex [bench::worst min $pairs] 1]
    set pairs {}
    foreach name $delays {
        lappend pairs $name [expr {[hand::printed $log $name power_up.sp] * 1e12}]
    }
    return [list $lowest [lindex [bench::worst max $pairs] 1]]
}

proc hand_power_up::run {corner_name} {
    variable deck
    variable limits
    variable register
    lassign [hand::deck_and_bench power_up $limits $corner_name $deck $register] log output
    lassign [measured $log] level delay
    if {[hand::printed $output capture_failures benches/power_up.tcl] != 0} {
        error "the bench lost a write of $register, so its first edge is not the deck's"
    }
    bench::figure ngspice_runs [expr {$bench::runs + [hand::printed $output ngspice_runs benches/power_up.tcl]}]
    judge clkb_first_v [hand::printed $output clkb_first_v benches/power_up.tcl] $level
    judge cq_first_ps [hand::printed $output cq_first_ps benches/power_up.tcl] $delay
}

proc hand_power_up::judge {name found measured} {
    variable tolerance_pct
    if {![string is double -strict $measured] || $measured <= 0} {
        error "ngspice's measures gave no $name ('$measured')"
    }
    set difference [expr {100.0 * ($found - $measured) / $measured}]
    bench::figure bench_$name $found
    bench::figure measured_$name $measured
    bench::figure ${name}_difference_pct $difference
    if {abs($difference) > $tolerance_pct} {
        error "the bench's $name ($found) is [format %.2f $difference]% from ngspice's own measures ($measured), more than $tolerance_pct%"
    }
}

bench::main [info script] hand/power_up {CORNER} hand_power_up::run
