# clock and data history shared by the swing and window benches: 4 ns clocking,
# 50 ns gaps, and 1 ms stops with CLK low and with CLK high
namespace eval history {
    # rising edge (ns), CLK high time after it (ns), mode of the measured edges
    variable edges {}
    for {set k 0} {$k < 12} {incr k} {
        lappend edges [list [expr {1 + 4 * $k}] 2 [expr {$k >= 4 ? "clocked" : "start"}]]
    }
    lappend edges {95 2 gap} {145 2 gap}
    lappend edges {1000147 2 stop_low} {2000149 2 stop_low}
    lappend edges {2000155 1000000 start} {3000157 2 stop_high}
    lappend edges {3000163 1000000 start} {4000165 2 stop_high}
    variable stop_ns 4000170

    # CLK low time after the last edge, over which that edge is measured and after which a
    # shortened history stops (ns)
    variable tail_ns 3

    # data changes (ns), each half a clock-low phase or a stop away from any edge
    variable data {{0 0} {39 1} {43 0} {70 1} {120 0} {500000 1} {1500000 0} {2500000 1} {3500000 0}}

    # spans with a breakpoint every 10 ps, so that the step is fine around every edge
    variable fine {{0 50} {93 100} {143 150} {1000145 1000152} {2000147 2000160}
        {3000153 3000170} {4000161 4000170}}

    variable slew_ps 50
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

# netlist of the history run; probes are listed so that the caller can read them back
proc history::deck {part title header netlist cell vsup probes output} {
    variable slew_ps
    set lines [list $title]
    lappend lines ".include $header" ".include $netlist"
    lappend lines "Vvdd vdd 0 $vsup" "Vvss vss 0 0"
    lappend lines "Vclk clk 0 [bench::pwl [clock_changes [dict get $part edges]] $vsup $slew_ps]"
    lappend lines "Vd d 0 [bench::pwl [dict get $part data] $vsup $slew_ps]"
    lappend lines "Xdut d clk q vdd vss $cell" "Cq q vss 2f"
    lappend lines {*}[bench::ticks [dict get $part fine] 40 10]
    # 15 digits keep picoseconds readable at 4 ms
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=15"
    lappend lines "tran 10p [dict get $part stop]n 0 2u"
    lappend lines "wrdata $output [join $probes { }]"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# writes and runs the history deck NAME.sp and returns its measured edges; by default the whole
# history on signoff's netlist in signoff's folder
proc history::run {cell name title vsup {modes all} {netlist ""} {folder ""}} {
    if {$netlist eq ""} {
        set netlist [bench::env SIGNOFF_NETLIST]
    }
    if {$folder eq ""} {
        set folder [bench::env SIGNOFF_DIR]
    }
    set part [part $modes]
    set probes {v(clk) v(d) v(q) v(xdut.clkb)}
    set text [deck $part "$cell $title" [bench::env SIGNOFF_HEADER] $netlist $cell $vsup $probes $name.txt]
    bench::write_text [file join $folder $name.sp] $text
    bench::ngspice $folder $name.sp
    return [edges [bench::read_table [file join $folder $name.txt]] $vsup v(xdut.clkb) v(q) $part]
}

# figures of each measured edge: CLKB before the edge and before CLK falls, window, clock-to-Q
proc history::edges {table vsup clkb q {part ""}} {
    variable slew_ps
    variable tail_ns
    if {$part eq ""} {
        set part [part all]
    }
    set edges [dict get $part edges]
    set half [expr {$vsup / 2.0}]
    set result {}
    set stored 0
    set count [llength $edges]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $edges $i] time high mode
        set value [data_at [dict get $part data] $time]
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
        set sense [expr {$value ? "rise" : "fall"}]
        set cq ""
        if {$value != $stored} {
            set switched [bench::crossing $table $q $half $sense $rise $next]
            if {$switched ne ""} {
                set cq [expr {$switched - $clock_mid}]
            }
        }
        set settled [bench::value_at $table $q [expr {$next - 20e-12}]]
        set captured [expr {$value ? $settled > 0.9 * $vsup : $settled < 0.1 * $vsup}]
        lappend result [dict create time $time mode $mode value $value changed [expr {$value != $stored}] \
            high $before_rise low $before_fall window $window cq $cq captured $captured]
        set stored $value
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
