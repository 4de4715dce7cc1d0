# capture from the first clock edge after power-up, with no initial condition
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here register.tcl]

namespace eval power_up {
    # each supply ramps from 0 V, and both reach VDD together; the fast one's cells are held at
    # 0 V until then
    variable ramps {fast 0.05 slow 100000}
    variable wait_ns 200
    variable step_limit_ns 20
    variable period_ns 4
    variable edges 4

    # CLK stays low through the ramp: an ideal source into the kit's buffer on the same supply
    variable clock_driver sg13g2_buf_4
    variable clock_edge_ps 20

    # D comes from the kit's buffer on the same supply and changes this long after each rising
    # edge, after the window has closed and before CLK falls
    variable data_buffer sg13g2_buf_1
    variable data_edge_ps 20
    variable data_after_ns 1.5

    variable load_cell sg13g2_inv_1
    variable load_ff 2

    # copy a writes 1 into even bits on the first edge and copy b writes 0, so every bit takes
    # both values on its first edge
    variable copies {a 0 b 1}
}

proc power_up::run {args} {
    set registers [register::registers $args {}]
    set vsup [bench::env SIGNOFF_VDD]
    register::each $registers [list power_up::measure $vsup] power_up::summary
}

# time in ns at which both supplies reach VDD
proc power_up::ready_ns {} {
    variable ramps
    set longest 0.0
    foreach {name ramp} $ramps {
        set longest [expr {max($longest, $ramp)}]
    }
    return [expr {1.0 + $longest}]
}

# times in ns at which each rising clock ramp starts
proc power_up::starts {} {
    variable wait_ns
    variable period_ns
    variable edges
    set first [expr {[ready_ns] + $wait_ns}]
    set result {}
    for {set k 0} {$k < $edges} {incr k} {
        lappend result [expr {$first + $k * $period_ns}]
    }
    return $result
}

# value written into bit b of a copy at edge k: alternating, and complementary between neighbouring
# bits and between the copies
proc power_up::value {k b flip} {
    return [expr {(($k + 1) % 2) ^ ($b % 2) ^ $flip}]
}

proc power_up::deck {title cell netlist ports bits vsup output} {
    variable ramps
    variable period_ns
    variable edges
    variable clock_driver
    variable clock_edge_ps
    variable data_buffer
    variable data_edge_ps
    variable data_after_ns
    variable load_cell
    variable load_ff
    variable copies
    variable step_limit_ns
    set ready [ready_ns]
    set lines [list $title]
    lappend lines ".include [bench::env SIGNOFF_HEADER]" ".include $netlist" ".include sg13g2_stdcell.spice"
    lappend lines "Vvss vss 0 0"

    # no .ic, and the operating point at t = 0 has every supply at 0 V
    foreach {name ramp} $ramps {
        set start [format %.6f [expr {$ready - $ramp}]]
        lappend lines "Vvdd_$name vdd_$name 0 PWL(0 0 ${start}n 0 [format %.6f $ready]n $vsup)"
    }

    set points [list 0 0]
    foreach start [starts] {
        set fall [expr {$start + 0.5 * $period_ns}]
        foreach {t level} [list $start 0 [expr {$start + $clock_edge_ps / 1000.0}] 1 $fall 1 [expr {$fall + $clock_edge_ps / 1000.0}] 0] {
            lappend points [format %.6fn $t] $level
        }
    }
    lappend lines "Vclock clock_level 0 PWL([join $points { }])"

    # data levels, scaled by each supply so that no input rises above its buffer's supply
    foreach {copy flip} $copies {
        for {set b 0} {$b < [llength $bits]} {incr b} {
            set changes [list [list 0 [value 0 $b $flip]]]
            set k 1
            foreach start [lrange [starts] 0 end-1] {
                lappend changes [list [format %.6f [expr {$start + $data_after_ns}]] [value $k $b $flip]]
                incr k
            }
            lappend lines "Vlevel_$copy$b level_$copy$b 0 [bench::pwl $changes 1 $data_edge_ps]"
        }
    }

    set probes {}
    foreach {name ramp} $ramps {
        lappend lines "Bclock_$name clock_in_$name 0 V=v(vdd_$name)*v(clock_level)"
        lappend lines "Xclock_$name clk_$name clock_in_$name vdd_$name vss $clock_driver"
        lappend probes v(clk_$name)
        foreach {copy flip} $copies {
            set nets {}
            foreach port $ports {
                set d [lsearch -index 0 $bits $port]
                set q [lsearch -index 1 $bits $port]
                set tag ${name}_$copy
                if {$d >= 0} {
                    lappend lines "Bdata_$tag$d data_in_$tag$d 0 V=v(vdd_$name)*v(level_$copy$d)"
                    lappend lines "Xdata_$tag$d d_$tag$d data_in_$tag$d vdd_$name vss $data_buffer"
                    lappend nets d_$tag$d
                } elseif {$q >= 0} {
                    lappend lines "Xload_$tag$q qb_$tag$q q_$tag$q vdd_$name vss $load_cell" "Cload_$tag$q q_$tag$q vss ${load_ff}f"
                    lappend nets q_$tag$q
                    lappend probes v(q_$tag$q)
                } elseif {$port eq "CLK"} {
                    lappend nets clk_$name
                } elseif {$port eq "VDD"} {
                    lappend nets vdd_$name
                } else {
                    lappend nets vss
                }
            }
            lappend lines "Xdut_$tag [join $nets { }] $cell"
            lappend probes v(xdut_$tag.clkb)
        }
    }

    # ngspice's default step limit is the print step, which over a 100 us ramp costs minutes;
    # every clock and data corner is a breakpoint, so a long limit still resolves the edges
    set from [expr {$ready - 2.0}]
    set stop [expr {[lindex [starts] end] + $period_ns}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=15"
    lappend lines "tran 5p [format %.6fn $stop] [format %.6fn $from] ${step_limit_ns}n"
    lappend lines "wrdata $output [join $probes { }]"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# every edge of every bit of every copy: {ramp copy bit edge value held captured cq} with cq in
# s. An edge captures when Q holds the written value at the next rising edge and, unless it
# already held that value before this edge, crossed half swing towards it after CLK did.
proc power_up::edges {table bits vsup} {
    variable ramps
    variable copies
    variable period_ns
    set half [expr {$vsup / 2.0}]
    set result {}
    foreach {name ramp} $ramps {
        foreach {copy flip} $copies {
            for {set b 0} {$b < [llength $bits]} {incr b} {
                set k 0
                set q v(q_${name}_$copy$b)
                foreach start [starts] {
                    set value [value $k $b $flip]
                    set from [expr {$start * 1e-9}]
                    set to [expr {($start + $period_ns) * 1e-9}]
                    set before [bench::value_at $table $q $from]
                    set held [expr {$value ? $before > 0.9 * $vsup : $before < 0.1 * $vsup}]
                    set level [bench::value_at $table $q $to]
                    set captured [expr {$value ? $level > 0.9 * $vsup : $level < 0.1 * $vsup}]
                    set cq ""
                    if {$captured && !$held} {
                        set clock [bench::crossing $table v(clk_$name) $half rise $from $to]
                        set crossed [bench::crossing $table $q $half [expr {$value ? "rise" : "fall"}] $from $to]
                        if {$clock ne "" && $crossed ne "" && $crossed > $clock} {
                            set cq [expr {$crossed - $clock}]
                        } else {
                            set captured 0
                        }
                    }
                    lappend result [dict create ramp $name copy $copy bit $b edge $k value $value held $held captured $captured cq $cq]
                    incr k
                }
            }
        }
    }
    return $result
}

# CLKB of each copy just before the first rising edge: {label level ...}
proc power_up::first_levels {table} {
    variable ramps
    variable copies
    set t [expr {[lindex [starts] 0] * 1e-9}]
    set result {}
    foreach {name ramp} $ramps {
        foreach {copy flip} $copies {
            lappend result "$name ramp, copy $copy" [bench::value_at $table v(xdut_${name}_$copy.clkb) $t]
        }
    }
    return $result
}

proc power_up::measure {vsup register} {
    set cell [dict get $register cell]
    set netlist [dict get $register netlist]
    set folder [dict get $register folder]
    lassign [register::bits [bench::read_text $netlist] $cell] ports bits
    set title "$cell capture from the first clock edge after power-up"
    bench::write_text [file join $folder power_up.sp] [deck $title $cell $netlist $ports $bits $vsup power_up.txt]
    bench::ngspice $folder power_up.sp
    set table [bench::read_table [file join $folder power_up.txt]]
    return [report [dict get $register prefix] [edges $table $bits $vsup] [first_levels $table]]
}

# lost edges, the slowest clock-to-Q of a first edge that wrote, and the lowest CLKB before the
# first edge, printed under the register's prefix
proc power_up::report {prefix edges levels} {
    set failures 0
    set delays {}
    foreach edge $edges {
        set label "[dict get $edge ramp] ramp, copy [dict get $edge copy], bit [dict get $edge bit], edge [dict get $edge edge]"
        if {![dict get $edge captured]} {
            incr failures
            bench::note "$label did not capture [dict get $edge value]"
        } elseif {[dict get $edge edge] == 0 && [dict get $edge cq] ne ""} {
            lappend delays $label [dict get $edge cq]
        }
    }
    if {[llength $delays] == 0 && $failures == 0} {
        error "no first edge changed Q, so no first edge was seen to write"
    }
    lassign [bench::worst min $levels] lowest_at lowest
    bench::note "lowest CLKB before the first edge at $lowest_at"
    set result [dict create failures $failures slowest "" lowest $lowest]
    if {[llength $delays]} {
        lassign [bench::worst max $delays] where slowest
        dict set result slowest [expr {$slowest * 1e12}]
        bench::note "slowest first edge that wrote at $where"
    }
    if {$prefix ne ""} {
        bench::figure ${prefix}_capture_failures $failures
        bench::figure ${prefix}_clkb_first_v $lowest
        if {[dict get $result slowest] ne ""} {
            bench::figure ${prefix}_cq_first_ps [dict get $result slowest]
        }
    }
    return $result
}

# edges lost over all registers, the lowest CLKB before a first edge and the slowest first edge
proc power_up::summary {results} {
    set failures 0
    set levels {}
    set delays {}
    foreach {register result} $results {
        incr failures [dict get $result failures]
        lappend levels [dict get $register cell] [dict get $result lowest]
        if {[dict get $result slowest] ne ""} {
            lappend delays [dict get $register cell] [dict get $result slowest]
        }
    }
    bench::figure capture_failures $failures
    bench::figure clkb_first_v [lindex [bench::worst min $levels] 1]
    if {[llength $delays]} {
        bench::figure cq_first_ps [lindex [bench::worst max $delays] 1]
    }
}

bench::main [info script] power_up {CELL ?CELL ...?} power_up::run
