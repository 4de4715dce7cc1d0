# clock and data history shared by the swing, window and retention benches: 4 ns clocking,
# 50 ns gaps, and 1 ms stops with CLK low and with CLK high
namespace eval history {
    # rising edge (ns), CLK high time after it (ns), mode of the measured edges
    variable edges {}
    for {set k 0} {$k < 12} {incr k} {
        lappend edges [list [expr {1 + 4 * $k}] 2 [expr {$k >= 4 ? "clocked" : "start"}]]
    }
    lappend edges {95 2 gap} {145 2 gap}
    lappend edges {1000148 2 stop_low} {2000151 2 stop_low}
    lappend edges {2000157 1000001 start} {3000160 2 stop_high}
    lappend edges {3000166 1000001 start} {4000169 2 stop_high}
    variable stop_ns 4000174

    # CLK low time after the last edge, over which that edge is measured and after which a
    # shortened history stops (ns)
    variable tail_ns 3

    # data changes of bit 0 (ns), each half a clock-low phase or a stop away from any edge; odd
    # bits take the complement. D changes to the complement of the stored bit 1 ns after the
    # last edge before each stop and holds it for exactly 1 ms, until the edge after the stop or,
    # CLK stopped high, until CLK falls, so the stops are the retention bench's holds too.
    variable data {{0 0} {39 1} {43 0} {70 1} {120 0} {148 1} {1000151 0} {2000158 1} {3000167 0}}

    # spans with a breakpoint every 10 ps, so that the step is fine around every edge and D change
    variable fine {{0 50} {93 100} {143 150} {1000146 1000153} {2000149 2000162}
        {3000156 3000173} {4000165 4000174}}

    variable slew_ps 50
    variable load_ff 2
    variable cache [file join build history]
}

# the history from its start to the last edge of the given modes ("all" for every mode): its edges,
# data changes, fine spans and stop time (ns). The modes must be the first measured ones, so that a
# register without state through a stop runs clocked and gap alone, about 150 ns instead of 4 ms.
proc history::part {modes} {
    variable edges
    variable data
    variable fine
    variable stop_ns
    variable tail_ns
    set measured {}
    foreach edge $edges {
        set mode [lindex $edge 2]
        if {$mode ne "start" && $mode ni $measured} {
            lappend measured $mode
        }
    }
    if {$modes eq "all"} {
        set modes $measured
    }
    if {[llength $modes] == 0} {
        error "no mode given for the history"
    }
    foreach mode $modes {
        if {$mode ni $measured} {
            error "the history has no mode '$mode' (modes: [join $measured {, }])"
        }
    }

    set last 0
    for {set i 0} {$i < [llength $edges]} {incr i} {
        if {[lindex $edges $i 2] in $modes} {
            set last $i
        }
    }
    set kept [lrange $edges 0 $last]
    foreach edge $kept {
        set mode [lindex $edge 2]
        if {$mode ne "start" && $mode ni $modes} {
            error "mode $mode comes before the last edge of [join $modes {, }], so the history cannot end there"
        }
    }
    if {$last == [llength $edges] - 1} {
        set stop $stop_ns
    } else {
        lassign [lindex $kept end] time high
        set stop [expr {$time + $high + $tail_ns}]
    }

    set changes {}
    foreach change $data {
        if {[lindex $change 0] < $stop} {
            lappend changes $change
        }
    }
    set spans {}
    foreach span $fine {
        lassign $span from to
        if {$from < $stop} {
            lappend spans [list $from [expr {min($to, $stop)}]]
        }
    }
    return [dict create modes $modes edges $kept data $changes fine $spans stop $stop]
}

proc history::clock_changes {edges} {
    set changes {{0 0}}
    foreach edge $edges {
        lassign $edge time high
        lappend changes [list $time 1] [list [expr {$time + $high}] 0]
    }
    return $changes
}

proc history::bit_changes {changes bit} {
    set flip [expr {$bit % 2}]
    return [lmap change $changes {list [lindex $change 0] [expr {[lindex $change 1] ^ $flip}]}]
}

# waveform columns of a register's history: CLK, then D and Q of each bit, then CLKB
proc history::probes {bits} {
    set probes {v(clk)}
    foreach pair $bits {
        lappend probes "v([string tolower [lindex $pair 0]])" "v([string tolower [lindex $pair 1]])"
    }
    lappend probes v(xdut.clkb)
    return $probes
}

proc history::outputs {bits} {
    return [lmap pair $bits {format "v(%s)" [string tolower [lindex $pair 1]]}]
}

# netlist of the history run; every port's net takes the port's name in lower case
proc history::deck {part title header netlist cell ports bits vsup output} {
    variable slew_ps
    variable load_ff
    set lines [list $title]
    lappend lines ".include $header" ".include $netlist"
    lappend lines "Vvdd vdd 0 $vsup" "Vvss vss 0 0"
    lappend lines "Vclk clk 0 [bench::pwl [clock_changes [dict get $part edges]] $vsup $slew_ps]"
    set bit 0
    foreach pair $bits {
        lassign [lmap port $pair {string tolower $port}] d q
        lappend lines "V$d $d 0 [bench::pwl [bit_changes [dict get $part data] $bit] $vsup $slew_ps]"
        lappend lines "C$q $q vss ${load_ff}f"
        incr bit
    }
    lappend lines "Xdut [string tolower [join $ports { }]] $cell"
    lappend lines {*}[bench::ticks [dict get $part fine] 40 10]
    # 15 digits keep picoseconds readable at 4 ms
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=15"
    lappend lines "tran 10p [dict get $part stop]n 0 2u"
    lappend lines "wrdata $output [join [probes $bits] { }]"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# the register's history up to the last of its modes, from the cache that the swing, window and
# retention benches share, or run here when none of them has run it yet. signoff can run two of
# them at once, so nothing waits: each writes under a name of its own and renames into place, and
# the key covers the netlist, model header, .spiceinit and deck, so both write the same table.
# Returns {table part bits ran}.
proc history::shared {register modes vsup} {
    variable cache
    set cell [dict get $register cell]
    set text [bench::read_text [dict get $register netlist]]
    lassign [register::bits $text $cell] ports bits
    set header [bench::read_text [bench::env SIGNOFF_HEADER]]
    set part [part $modes]
    set deck [deck $part "$cell clock and data history" header.spice netlist.spice $cell $ports $bits $vsup history.txt]
    # comment lines are left out of the key, because signoff heads each bench's copy of the
    # netlist with the bench's name
    set bare [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*\*}] \n]
    set key [bench::checksum [join [list $bare $header [bench::spiceinit_text] $deck] "\n* --\n"]]
    set entry [file normalize [file join $cache $key.txt]]

    if {[file exists $entry]} {
        if {![catch {bench::read_table $entry} table]} {
            bench::note "history of $cell taken from $entry"
            return [list $table $part $bits 0]
        }
        bench::note "the history in $entry cannot be read ($table), so it runs again"
    }

    set folder [file normalize [file join $cache run-$key-[pid]]]
    file delete -force $folder
    file mkdir $folder
    bench::spiceinit $folder
    bench::write_text [file join $folder header.spice] $header
    bench::write_text [file join $folder netlist.spice] $text
    bench::write_text [file join $folder history.sp] $deck
    # a failed run keeps its folder, which the message names
    if {[catch {
        bench::ngspice $folder history.sp
        bench::read_table [file join $folder history.txt]
    } table]} {
        error "history of $cell in $folder: $table"
    }

    # the table goes last, so an entry whose table exists is whole
    foreach {name suffix} {history.sp .sp history.log .log history.txt .txt} {
        file rename -force [file join $folder $name] [file join $cache $key$suffix]
    }
    file delete -force $folder
    bench::note "history of $cell run here and kept in $entry"
    return [list $table $part $bits 1]
}

# figures of each measured edge: CLKB before the edge and before CLK falls, the window, and for
# each bit the value captured, whether it changed, its clock-to-Q and whether Q settled there
proc history::edges {table vsup clkb outputs {part ""}} {
    variable slew_ps
    variable tail_ns
    if {$part eq ""} {
        set part [part all]
    }
    set edges [dict get $part edges]
    set half [expr {$vsup / 2.0}]
    set result {}
    set stored {}
    for {set bit 0} {$bit < [llength $outputs]} {incr bit} {
        lappend stored [data_at [bit_changes [dict get $part data] $bit] 0]
    }
    set count [llength $edges]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $edges $i] time high mode
        set rise [expr {$time * 1e-9}]
        set fall [expr {($time + $high) * 1e-9}]
        set next [expr {$i + 1 < $count ? [lindex $edges [expr {$i + 1}] 0] * 1e-9 : $fall + $tail_ns * 1e-9}]
        set clock_mid [expr {$rise + $slew_ps * 0.5e-12}]
        set before_rise [bench::value_at $table $clkb [expr {$rise - 10e-12}]]
        set before_fall [bench::value_at $table $clkb [expr {$fall - 10e-12}]]
        set window ""
        if {$before_rise > $half} {
            set closed [bench::crossing $table $clkb $half fall $rise $fall]
            if {$closed ne ""} {
                set window [expr {$closed - $clock_mid}]
            }
        }
        set bits {}
        set bit 0
        foreach q $outputs {
            set value [data_at [bit_changes [dict get $part data] $bit] $time]
            set changed [expr {$value != [lindex $stored $bit]}]
            set cq ""
            if {$changed} {
                set switched [bench::crossing $table $q $half [expr {$value ? "rise" : "fall"}] $rise $next]
                if {$switched ne ""} {
                    set cq [expr {$switched - $clock_mid}]
                }
            }
            set settled [bench::value_at $table $q [expr {$next - 20e-12}]]
            set captured [expr {$value ? $settled > 0.9 * $vsup : $settled < 0.1 * $vsup}]
            lappend bits [dict create bit $bit value $value changed $changed cq $cq captured $captured]
            lset stored $bit $value
            incr bit
        }
        lappend result [dict create time $time mode $mode high $before_rise low $before_fall window $window bits $bits]
    }
    return $result
}

proc history::data_at {changes time} {
    set level ""
    foreach change $changes {
        if {[lindex $change 0] < $time} {
            set level [lindex $change 1]
        }
    }
    return $level
}

# the edges of one mode, or of every measured mode
proc history::select {edges mode} {
    set result {}
    foreach edge $edges {
        set m [dict get $edge mode]
        if {$m eq "start"} {
            continue
        }
        if {$mode eq "all" || $m eq $mode} {
            lappend result $edge
        }
    }
    if {[llength $result] == 0} {
        error "no measured edge in mode $mode"
    }
    return $result
}

# the stops as holds for register::holds: each runs from D's change to the complement after the
# last edge before the stop, for 1 ms, to the next rising edge (CLK low) or to CLK's fall (CLK
# high). Returns {cases {{level value start end toggles} ...}} with the value of bit 0.
proc history::holds {part} {
    set edges [dict get $part edges]
    set changes [dict get $part data]
    set cases {}
    for {set i 0} {$i < [llength $edges]} {incr i} {
        lassign [lindex $edges $i] time high
        set fall [expr {$time + $high}]
        set next [expr {$i + 1 < [llength $edges] ? [lindex $edges [expr {$i + 1}] 0] : ""}]
        if {$next ne "" && $next - $fall >= 1000000} {
            set level low
            set end $next
            set from $fall
        } elseif {$high >= 1000000} {
            set level high
            set end $fall
            set from $time
        } else {
            continue
        }
        set stored [data_at $changes $time]
        set start ""
        foreach change $changes {
            lassign $change at value
            if {$at > $from && $at < $end} {
                if {$start ne "" || $value == $stored} {
                    error "the stop from $from ns has D changes other than one to the complement"
                }
                set start $at
            }
        }
        if {$start eq "" || $end - $start != 1000000} {
            error "the stop from $from ns does not hold D at the complement for 1 ms"
        }
        lappend cases [dict create level $level value $stored start $start end $end toggles [list $start]]
    }
    if {[llength $cases] == 0} {
        error "the history has no stop"
    }
    return [dict create cases $cases]
}
