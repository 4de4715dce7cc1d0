# capture of every bit with the slowest clock edge that the pin table allows
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here register.tcl]

namespace eval slow_clock {
    variable period_ns 4
    variable edges 8

    # CLK is a straight ramp whose 20% to 80% part takes the pin table's largest transition, fed
    # through a driver resistance; D comes from the kit's buffer, driven by sharp edges
    variable transition_ps 400
    variable clock_ohm 100
    variable data_edge_ps 20
    variable data_buffer sg13g2_buf_1

    # D changes to the next edge's value this long after CLK starts to rise, after the window
    # has closed and before CLK starts to fall, so a window that the falling edge opened would
    # write early and show
    variable data_after_ns 1.5

    # every Q drives the kit's inverter and a wire
    variable load_cell sg13g2_inv_1
    variable load_ff 2
}

proc slow_clock::run {args} {
    set registers [register::registers $args {}]
    set vsup [bench::env SIGNOFF_VDD]
    register::each $registers [list slow_clock::measure $vsup] slow_clock::summary
}

# rising edges of CLK, as the times in ns at which each ramp starts
proc slow_clock::starts {} {
    variable period_ns
    variable edges
    set result {}
    for {set k 0} {$k < $edges} {incr k} {
        lappend result [expr {2.0 + $k * $period_ns}]
    }
    return $result
}

proc slow_clock::ramp_ns {transition_ps} {
    return [expr {$transition_ps / 0.6 / 1000.0}]
}

# value written into bit b at edge k: even bits 1, 0, 1 ... and odd bits the complement
proc slow_clock::value {k b} {
    return [expr {(($k + 1) % 2) ^ ($b % 2)}]
}

proc slow_clock::deck {title cell netlist ports bits vsup transition_ps output} {
    variable period_ns
    variable clock_ohm
    variable data_edge_ps
    variable data_buffer
    variable data_after_ns
    variable load_cell
    variable load_ff
    set ramp [ramp_ns $transition_ps]
    set lines [list $title]
    lappend lines ".include [bench::env SIGNOFF_HEADER]" ".include $netlist" ".include sg13g2_stdcell.spice"
    lappend lines "Vvdd vdd 0 $vsup" "Vvss vss 0 0"

    # 50% duty at the ramps' midpoints
    set points [list 0 0]
    foreach start [starts] {
        set fall [expr {$start + 0.5 * $period_ns}]
        foreach {t level} [list $start 0 [expr {$start + $ramp}] $vsup $fall $vsup [expr {$fall + $ramp}] 0] {
            lappend points [format %.6fn $t] $level
        }
    }
    lappend lines "Vclk clk_source 0 PWL([join $points { }])" "Rclk clk_source clk $clock_ohm"

    set nets {}
    set probes {v(clk)}
    foreach port $ports {
        set d [lsearch -index 0 $bits $port]
        set q [lsearch -index 1 $bits $port]
        if {$d >= 0} {
            set changes [list [list 0 [value 0 $d]]]
            set k 1
            foreach start [lrange [starts] 0 end-1] {
                lappend changes [list [expr {$start + $data_after_ns}] [value $k $d]]
                incr k
            }
            lappend lines "Vdata$d data$d 0 [bench::pwl $changes $vsup $data_edge_ps]"
            lappend lines "Xbuffer$d d$d data$d vdd vss $data_buffer"
            lappend nets d$d
        } elseif {$q >= 0} {
            lappend lines "Xload$q qb$q q$q vdd vss $load_cell" "Cload$q q$q vss ${load_ff}f"
            lappend nets q$q
            lappend probes v(q$q)
        } else {
            lappend nets [string tolower $port]
        }
    }
    lappend lines "Xdut [join $nets { }] $cell"

    set stop [expr {[lindex [starts] end] + $period_ns}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=15"
    lappend lines "tran 5p [format %.6fn $stop] 0 10p"
    lappend lines "wrdata $output [join $probes { }]"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# every edge after the first of every bit: {bit edge value captured cq} with cq in s. The first
# edge only sets the state, because the register comes out of the operating point unknown. An
# edge captures when Q crosses half swing towards the written value after CLK does and holds it
# until the next rising edge.
proc slow_clock::edges {table bits vsup} {
    variable period_ns
    set half [expr {$vsup / 2.0}]
    set result {}
    for {set b 0} {$b < [llength $bits]} {incr b} {
        set k 0
        foreach start [starts] {
            set value [value $k $b]
            if {$k == 0} {
                incr k
                continue
            }
            set from [expr {$start * 1e-9}]
            set to [expr {($start + $period_ns) * 1e-9}]
            set level [bench::value_at $table v(q$b) $to]
            set captured [expr {$value ? $level > 0.9 * $vsup : $level < 0.1 * $vsup}]
            set cq ""
            if {$captured} {
                set clock [bench::crossing $table v(clk) $half rise $from $to]
                set crossed [bench::crossing $table v(q$b) $half [expr {$value ? "rise" : "fall"}] $from $to]
                if {$clock ne "" && $crossed ne "" && $crossed > $clock} {
                    set cq [expr {$crossed - $clock}]
                } else {
                    set captured 0
                }
            }
            lappend result [dict create bit $b edge $k value $value captured $captured cq $cq]
            incr k
        }
    }
    return $result
}

proc slow_clock::measure {vsup register} {
    variable transition_ps
    set cell [dict get $register cell]
    set netlist [dict get $register netlist]
    set folder [dict get $register folder]
    lassign [register::bits [bench::read_text $netlist] $cell] ports bits
    set title "$cell capture with a ${transition_ps} ps clock transition"
    bench::write_text [file join $folder slow_clock.sp] [deck $title $cell $netlist $ports $bits $vsup $transition_ps slow_clock.txt]
    bench::ngspice $folder slow_clock.sp
    set edges [edges [bench::read_table [file join $folder slow_clock.txt]] $bits $vsup]
    return [report [dict get $register prefix] $edges]
}

# failures and slowest clock-to-Q of one register, printed under its prefix
proc slow_clock::report {prefix edges} {
    set failures 0
    set delays {}
    foreach edge $edges {
        set label "edge [dict get $edge edge], bit [dict get $edge bit]"
        if {[dict get $edge captured]} {
            lappend delays $label [dict get $edge cq]
        } else {
            incr failures
            bench::note "$label did not capture [dict get $edge value]"
        }
    }
    set result [dict create failures $failures slowest ""]
    if {[llength $delays]} {
        lassign [bench::worst max $delays] where slowest
        dict set result slowest [expr {$slowest * 1e12}]
        bench::note "slowest clock-to-Q at $where"
    }
    if {$prefix ne ""} {
        bench::figure ${prefix}_capture_failures $failures
        if {[dict get $result slowest] ne ""} {
            bench::figure ${prefix}_cq_slowest_ps [dict get $result slowest]
        }
    }
    return $result
}

# edges lost over all registers, and the slowest clock-to-Q of any captured edge
proc slow_clock::summary {results} {
    set failures 0
    set delays {}
    foreach {register result} $results {
        incr failures [dict get $result failures]
        if {[dict get $result slowest] ne ""} {
            lappend delays [dict get $register cell] [dict get $result slowest]
        }
    }
    bench::figure capture_failures $failures
    if {[llength $delays]} {
        bench::figure cq_slowest_ps [lindex [bench::worst max $delays] 1]
    }
}

bench::main [info script] slow_clock {CELL ?CELL ...?} slow_clock::run
