# energy per bit per cycle at 250 MHz with D activity 0.25, against the full-swing reference register
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

namespace eval energy {
    variable period_ns 4
    variable warm_cycles 4
    variable cycles 16

    # D toggles in the middle of the clock-low phase of one measured cycle in four
    variable toggles {1 5 9 13}
    variable toggle_delay_ns 3
}

# the deck runs the two registers from separate supplies; probes are more vectors to write
proc energy::deck {includes cell reference_cell vsup output {probes {}}} {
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

    foreach instance {dut ref} name [list $cell $reference_cell] {
        lappend lines "Vvdd_$instance vdd_$instance 0 $vsup" "Vclk_$instance clk_$instance 0 PWL([join $clock { }])"
        lappend lines "Vd_$instance d_$instance 0 PWL([join $data { }])"
        lappend lines "X$instance d_$instance clk_$instance q_$instance vdd_$instance 0 $name" "Cq_$instance q_$instance 0 2f"
    }
    set fine_to [expr {$total * $period_ns + 1}]
    lappend lines "Vtick tick 0 PULSE(0 1 0 10p 10p 10p 40p [expr {$fine_to * 25}])" "Rtick tick 0 1k"
    # gear integration, because the trapezoidal rule rings on the supply currents once the clock stops
    lappend lines ".option method=gear"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=15" "tran 10p ${end}n 0 1n"
    lappend lines "wrdata $output [join [concat {i(vvdd_dut) i(vclk_dut) i(vd_dut) i(vvdd_ref) i(vclk_ref) i(vd_ref)} $probes] { }]"
    lappend lines ".endc" ".end"
    return [list "[join $lines \n]\n" $high_from $end]
}

# energy of one instance over the measured cycles (J a cycle); sources deliver negative current
proc energy::per_cycle {table instance vsup from to cycles} {
    set supply [expr {-$vsup * [bench::integral $table i(vvdd_$instance) $from $to]}]
    set pins 0.0
    foreach source [list vclk_$instance vd_$instance] {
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

# static power drawn from the supply and from a pin that is held high, whose gate current
# partly returns through the supply
proc energy::leakage {table instance vsup from to high_pins} {
    set charge [bench::integral $table i(vvdd_$instance) $from $to]
    foreach pin $high_pins {
        set charge [expr {$charge + [bench::integral $table i(v${pin}_$instance) $from $to]}]
    }
    return [expr {-$vsup * $charge / ($to - $from)}]
}

proc energy::report {table vsup high_from end} {
    variable period_ns
    variable warm_cycles
    variable cycles
    set from [expr {(0.5 + $warm_cycles * $period_ns) * 1e-9}]
    set to [expr {$from + $cycles * $period_ns * 1e-9}]
    set own [per_cycle $table dut $vsup $from $to $cycles]
    set reference [per_cycle $table ref $vsup $from $to $cycles]
    if {$own <= 0 || $reference <= 0} {
        error "energy per cycle is not positive (own $own J, reference $reference J)"
    }
    bench::figure energy_fj [expr {$own * 1e15}]
    bench::figure reference_energy_fj [expr {$reference * 1e15}]
    bench::figure swing_saving_pct [expr {100.0 * ($reference - $own) / $reference}]
    foreach instance {dut ref} prefix {leakage reference_leakage} {
        set low [leakage $table $instance $vsup [expr {($high_from - 50) * 1e-9}] [expr {$high_from * 1e-9}] {}]
        set high [leakage $table $instance $vsup [expr {($end - 50) * 1e-9}] [expr {$end * 1e-9}] clk]
        bench::figure ${prefix}_clk_low_nw [expr {$low * 1e9}]
        bench::figure ${prefix}_clk_high_nw [expr {$high * 1e9}]
    }
}

proc energy::run {cell reference reference_cell} {
    set folder [bench::env SIGNOFF_DIR]
    set vsup [bench::env SIGNOFF_VDD]
    if {![file exists $reference]} {
        error "reference netlist $reference does not exist; make schematics writes it"
    }
    bench::spiceinit $folder
    set includes [list [bench::env SIGNOFF_NETLIST] [file normalize $reference]]
    lassign [deck $includes $cell $reference_cell $vsup energy.txt] text high_from end
    bench::write_text [file join $folder energy.sp] $text
    bench::ngspice $folder energy.sp
    report [bench::read_table [file join $folder energy.txt]] $vsup $high_from $end
    bench::figure ngspice_runs $bench::runs
}

bench::main [info script] energy {CELL REFERENCE_NETLIST REFERENCE_CELL} energy::run
