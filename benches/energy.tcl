# energy per bit per cycle at 250 MHz with D activity 0.25 on every bit, of each register against
# its full-swing reference register
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here register.tcl]

namespace eval energy {
    variable period_ns 4
    variable warm_cycles 4
    variable cycles 16

    # D toggles in the middle of the clock-low phase of one measured cycle in four
    variable toggles {1 5 9 13}
    variable toggle_delay_ns 3
    variable load_ff 2
}

# instance lines of one register: its own supply and clock, and a data source for each bit, every
# bit with the same changes, so that D is low in both stops; returns {lines bits}
proc energy::instance {instance cell netlist vsup clock data} {
    variable load_ff
    lassign [register::bits [bench::read_text $netlist] $cell] ports bits
    set lines [list "Vvdd_$instance vdd_$instance 0 $vsup" "Vclk_$instance clk_$instance 0 PWL([join $clock { }])"]
    set nets {}
    foreach port $ports {
        set d [lsearch -index 0 $bits $port]
        set q [lsearch -index 1 $bits $port]
        if {$d >= 0} {
            lappend lines "Vd_${instance}_$d d_${instance}_$d 0 PWL([join $data { }])"
            lappend nets d_${instance}_$d
        } elseif {$q >= 0} {
            lappend lines "Cq_${instance}_$q q_${instance}_$q 0 ${load_ff}f"
            lappend nets q_${instance}_$q
        } else {
            switch -- $port {
                CLK { lappend nets clk_$instance }
                VDD { lappend nets vdd_$instance }
                VSS { lappend nets 0 }
            }
        }
    }
    lappend lines "X$instance [join $nets { }] $cell"
    return [list $lines $bits]
}

# the deck runs the two registers from separate supplies; probes are more vectors to write.
# Returns {text high_from end bits}, bits being {dut COUNT ref COUNT}.
proc energy::deck {includes cell netlist reference_cell reference_netlist vsup output {probes {}}} {
    variable period_ns
    variable warm_cycles
    variable cycles
    variable toggles
    variable toggle_delay_ns
    set total [expr {$warm_cycles + $cycles}]
    set stop_low [expr {$total * $period_ns + 1}]
    set lines [list "$cell and $reference_cell at 250 MHz"]
    lappend lines ".include [bench::env SIGNOFF_HEADER]"
    foreach include $includes {
        lappend lines ".include $include"
    }

    # clock: cycles from 1 ns, then stopped low for 200 ns and high for 200 ns
    set clock [list 0 0]
    for {set k 0} {$k < $total} {incr k} {
        set rise [expr {1 + $k * $period_ns}]
        lappend clock ${rise}n 0 [format %.3fn [expr {$rise + 0.05}]] $vsup
        lappend clock [expr {$rise + 2}]n $vsup [format %.3fn [expr {$rise + 2.05}]] 0
    }
    set high_from [expr {$stop_low + 200}]
    lappend clock ${high_from}n 0 [format %.3fn [expr {$high_from + 0.05}]] $vsup
    set data [list 0 0]
    set level 0
    foreach toggle $toggles {
        set at [expr {1 + ($warm_cycles + $toggle) * $period_ns + $toggle_delay_ns}]
        lappend data ${at}n [expr {$level * $vsup}]
        set level [expr {1 - $level}]
        lappend data [format %.3fn [expr {$at + 0.05}]] [expr {$level * $vsup}]
    }
    set end [expr {$high_from + 200}]

    set counts {}
    set columns {}
    foreach instance {dut ref} name [list $cell $reference_cell] path [list $netlist $reference_netlist] {
        lassign [instance $instance $name $path $vsup $clock $data] instance_lines bits
        lappend lines {*}$instance_lines
        lappend counts $instance [llength $bits]
        lappend columns i(vvdd_$instance) i(vclk_$instance)
        for {set k 0} {$k < [llength $bits]} {incr k} {
            lappend columns i(vd_${instance}_$k)
        }
    }
    set fine_to [expr {$total * $period_ns + 1}]
    lappend lines "Vtick tick 0 PULSE(0 1 0 10p 10p 10p 40p [expr {$fine_to * 25}])" "Rtick tick 0 1k"
    # gear integration, because the trapezoidal rule rings on the supply currents once the clock stops
    lappend lines ".option method=gear"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=15" "tran 10p ${end}n 0 1n"
    lappend lines "wrdata $output [join [concat $columns $probes] { }]"
    lappend lines ".endc" ".end"
    return [list "[join $lines \n]\n" $high_from $end $counts]
}

# data sources of one instance, by the columns that the table holds
proc energy::data_sources {table instance} {
    set sources {}
    for {set k 0} {[dict exists $table i(vd_${instance}_$k)]} {incr k} {
        lappend sources vd_${instance}_$k
    }
    if {[llength $sources] == 0} {
        error "no data source of $instance in the table (columns: [dict keys $table])"
    }
    return $sources
}

# energy of one instance over the measured cycles (J a cycle); sources deliver negative current
proc energy::per_cycle {table instance vsup from to cycles} {
    set supply [expr {-$vsup * [bench::integral $table i(vvdd_$instance) $from $to]}]
    set pins 0.0
    foreach source [concat vclk_$instance [data_sources $table $instance]] {
        set pins [expr {$pins + [pin $table $source $vsup $from $to 1]}]
    }
    return [expr {($supply + $pins) / $cycles}]
}

# VDD times the charge that an input source delivers while it rises, a cycle; an ideal
# source takes back what it delivered when it falls
proc energy::pin {table source vsup from to cycles} {
    set drawn [negated $table i($source)]
    return [expr {$vsup * [bench::integral $drawn i($source) $from $to positive] / $cycles}]
}

proc energy::negated {table name} {
    set values {}
    foreach value [bench::column $table $name] {
        lappend values [expr {-$value}]
    }
    dict set table $name $values
    return $table
}

# static power drawn from the supply and from the sources of pins that are held high, whose gate
# current partly returns through the supply
proc energy::leakage {table instance vsup from to high_sources} {
    set charge [bench::integral $table i(vvdd_$instance) $from $to]
    foreach source $high_sources {
        set charge [expr {$charge + [bench::integral $table i($source) $from $to]}]
    }
    return [expr {-$vsup * $charge / ($to - $from)}]
}

# the figures of one pair per bit, under the prefix given; returns the saving in %
proc energy::report {table vsup high_from end {bits {dut 1 ref 1}} {prefix ""}} {
    variable period_ns
    variable warm_cycles
    variable cycles
    set from [expr {(0.5 + $warm_cycles * $period_ns) * 1e-9}]
    set to [expr {$from + $cycles * $period_ns * 1e-9}]
    set own [expr {[per_cycle $table dut $vsup $from $to $cycles] / [dict get $bits dut]}]
    set reference [expr {[per_cycle $table ref $vsup $from $to $cycles] / [dict get $bits ref]}]
    if {$own <= 0 || $reference <= 0} {
        error "energy per cycle is not positive (own [format %.4g $own] J, reference [format %.4g $reference] J)"
    }
    set saving [expr {100.0 * ($reference - $own) / $reference}]
    bench::figure ${prefix}energy_fj [expr {$own * 1e15}]
    bench::figure ${prefix}reference_energy_fj [expr {$reference * 1e15}]
    bench::figure ${prefix}swing_saving_pct $saving
    foreach instance {dut ref} name {leakage reference_leakage} {
        set low [leakage $table $instance $vsup [expr {($high_from - 50) * 1e-9}] [expr {$high_from * 1e-9}] {}]
        set high [leakage $table $instance $vsup [expr {($end - 50) * 1e-9}] [expr {$end * 1e-9}] vclk_$instance]
        bench::figure ${prefix}${name}_clk_low_nw [expr {$low * 1e9 / [dict get $bits $instance]}]
        bench::figure ${prefix}${name}_clk_high_nw [expr {$high * 1e9 / [dict get $bits $instance]}]
    }
    return $saving
}

# the command line: CELL REFERENCE_NETLIST REFERENCE_CELL for each pair, the first register being
# the entry's cell and every other one read from build/extracted; returns one dict a pair
proc energy::pairs {arguments name} {
    if {[llength $arguments] == 0 || [llength $arguments] % 3} {
        error "usage: tclsh benches/$name.tcl CELL REFERENCE_NETLIST REFERENCE_CELL ?CELL REFERENCE_NETLIST REFERENCE_CELL ...? ([llength $arguments] arguments, not sets of three)"
    }
    set cells {}
    set references {}
    foreach {cell netlist reference} $arguments {
        lappend cells $cell
        lappend references $reference $netlist
    }
    set prefixes [bench::prefixes $cells]
    foreach reference [dict keys $references] {
        if {$reference in $cells} {
            error "$reference is both a register and a reference"
        }
    }
    if {[dict size $references] < [llength $cells]} {
        error "a reference register is given twice"
    }
    set result {}
    foreach {cell netlist} [bench::netlists $cells] prefix $prefixes {reference_cell reference} $references {
        if {![file exists $reference]} {
            error "reference netlist $reference does not exist"
        }
        lappend result [dict create cell $cell netlist $netlist prefix $prefix \
            reference_cell $reference_cell reference [file normalize $reference]]
    }
    return $result
}

# each pair in a deck of its own, through register::each; the saving row takes the least. A lone
# pair prints its figures under the rows' names, several each under its register's prefix.
proc energy::run {args} {
    set pairs [pairs $args energy]
    set several [expr {[llength $pairs] > 1}]
    register::each $pairs [list energy::one_pair [bench::env SIGNOFF_VDD] $several] [list energy::least $several]
}

proc energy::one_pair {vsup several pair} {
    dict with pair {}
    bench::note "$cell against $reference_cell"
    lassign [deck [list $netlist $reference] $cell $netlist $reference_cell $reference $vsup energy.txt] text high_from end bits
    bench::write_text [file join $folder energy.sp] $text
    bench::ngspice $folder energy.sp
    set table [bench::read_table [file join $folder energy.txt]]
    return [report $table $vsup $high_from $end $bits [expr {$several ? "${prefix}_" : ""}]]
}

# results are {pair saving ...}; a lone pair has printed the row's figure already
proc energy::least {several results} {
    if {!$several} {
        return
    }
    set savings {}
    foreach {pair saving} $results {
        lappend savings [dict get $pair cell] $saving
    }
    lassign [bench::worst min $savings] where least
    bench::note "least saving: $where"
    bench::figure swing_saving_pct $least
}

bench::main [info script] energy {CELL REFERENCE_NETLIST REFERENCE_CELL ?CELL REFERENCE_NETLIST REFERENCE_CELL ...?} energy::run
