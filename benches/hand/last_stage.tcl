# second simulation of the breakdown bench: the reference's last stage on a supply of its own against
# the last-stage branch that the bench finds, both on the schematic netlists at one corner.
# Run by make check-breakdown, after make schematics: tclsh benches/hand/last_stage.tcl typ_1p20V_25C
namespace eval last_stage {
    variable deck [file join [file dirname [file normalize [info script]]] last_stage.cir]
    variable limits signoff/spire.limits.toml
    variable register spire_pl1_1
    variable reference spire_plf1_1
    variable tolerance_pct 5

    # the schematic's last-stage pull-up, and where the deck puts its source and bulk
    variable pull_up "XMPC CLKB C2 VDD VDD"
    variable moved "XMPC CLKB C2 VLAST VLAST"
}

source [file join [file dirname $last_stage::deck] hand.tcl]

# the reference's schematic netlist with one more port, VLAST, on the pull-up's source and bulk
proc last_stage::own_supply {text} {
    variable reference
    variable pull_up
    variable moved
    if {[regexp -all -line "^[string map {. \\.} $pull_up] " $text] != 1} {
        error "the reference's schematic netlist has not exactly one line '$pull_up ...'"
    }
    set out {}
    foreach line [split $text \n] {
        if {[string match "$pull_up *" $line]} {
            set line "$moved[string range $line [string length $pull_up] end]"
        } elseif {[regexp {^\.subckt\s+spire_pgf1\s} $line]} {
            set line "$line VLAST"
        } elseif {[regexp {^X2 CLK CLKB VDD VSS spire_pgf1$} $line]} {
            set line "X2 CLK CLKB VDD VSS VLAST spire_pgf1"
        } elseif {[regexp "^\\.subckt\\s+$reference\\s" $line]} {
            set line "[string map [list $reference ${reference}_own] $line] VLAST"
        }
        lappend out $line
    }
    set result [join $out \n]
    if {[regexp -all {VLAST} $result] != 5} {
        error "the reference's schematic netlist does not have the generator and register lines that the deck needs"
    }
    return $result
}

proc last_stage::run {corner_name} {
    variable deck
    variable limits
    variable register
    variable reference
    foreach cell [list $register $reference] {
        if {![file exists build/spice/$cell.spice]} {
            error "build/spice/$cell.spice does not exist; make schematics writes it"
        }
    }
    lassign [hand::start last_stage $limits $corner_name] corner folder header
    set vsup [dict get $corner vdd]

    # the reference with the pull-up on its own supply
    set own [file join $folder deck own_supply.spice]
    bench::write_text $own [own_supply [bench::read_text build/spice/$reference.spice]]
    set log [hand::run_deck $deck $folder last_stage.sp [list ".include $header" ".include $own"]]
    set supplied [hand::printed $log last_stage_fj last_stage.sp]

    # the bench, as signoff runs it, on the schematic netlists
    set bench_output [exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[file normalize build/spice/$register.spice] \
        SIGNOFF_DIR=[file join $folder bench] SIGNOFF_VDD=$vsup \
        tclsh benches/breakdown.tcl $register build/spice/$reference.spice $reference]
    set branch [hand::printed $bench_output reference_last_stage_fj "benches/breakdown.tcl"]

    bench::figure ngspice_runs [expr {$bench::runs + [hand::printed $bench_output ngspice_runs "benches/breakdown.tcl"]}]
    judge $branch $supplied
}

proc last_stage::judge {branch supplied} {
    variable tolerance_pct
    if {![string is double -strict $supplied] || $supplied <= 0} {
        error "the last stage's own supply delivered no energy ('$supplied' fJ)"
    }
    set difference [expr {100.0 * ($branch - $supplied) / $supplied}]
    bench::figure bench_last_stage_fj $branch
    bench::figure own_supply_fj $supplied
    bench::figure difference_pct $difference
    if {abs($difference) > $tolerance_pct} {
        error "the bench's last-stage branch ([format %.3f $branch] fJ) is [format %.1f $difference]% from the energy of its own supply ([format %.3f $supplied] fJ), more than $tolerance_pct%"
    }
}

bench::main [info script] hand/last_stage {CORNER} last_stage::run
