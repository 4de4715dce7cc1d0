package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches bench.tcl]
source [file join $root benches history.tcl]
source [file join $root benches swing.tcl]
source [file join $root benches window.tcl]
source [file join $root benches energy.tcl]
source [file join $root benches breakdown.tcl]
source [file join $root benches register.tcl]
source [file join $root benches retention.tcl]
source [file join $root benches disturb.tcl]
source [file join $root benches hand keeper_leak.tcl]
source [file join $root benches hand last_stage.tcl]

# piecewise-linear waveforms sampled on the union of their corners
proc pwl_value {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    foreach {pt pv} $points {
        if {$pt >= $t} {
            if {$pt == $previous_t} {
                return $pv
            }
            return [expr {$previous_v + ($pv - $previous_v) * ($t - $previous_t) / ($pt - $previous_t)}]
        }
        set previous_t $pt
        set previous_v $pv
    }
    return $previous_v
}

proc make_table {waves} {
    set times {}
    foreach {name points} $waves {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set table [dict create time $times]
    foreach {name points} $waves {
        set values {}
        foreach t $times {
            lappend values [pwl_value $points $t]
        }
        dict set table $name $values
    }
    return $table
}

# a register that follows the history: CLKB high at a level of its mode, a window and a
# clock-to-Q of its mode, and CLKB's low level before CLK falls
proc synthetic_history {vsup levels windows delays lows} {
    set half [expr {$vsup / 2.0}]
    set clkb {}
    set q {}
    set stored 0
    set stored_level 0.0
    lappend q 0 0.0
    lappend clkb 0 [dict get $levels start]
    foreach edge $history::edges {
        lassign $edge time high mode
        set value [history::data_at $time]
        set level [dict get $levels $mode]
        set rise [expr {$time * 1e-9}]
        set mid [expr {$rise + 25e-12}]
        set fall [expr {($time + $high) * 1e-9}]
        set close [expr {$mid + [dict get $windows $mode] * 1e-12}]
        lappend clkb [expr {$rise - 20e-12}] $level [expr {$close - 10e-12}] $level $close $half \
            [expr {$close + 10e-12}] [dict get $lows $mode] [expr {$fall - 5e-12}] [dict get $lows $mode] \
            [expr {$fall + 300e-12}] $level
        if {$value != $stored} {
            set switch [expr {$mid + [dict get $delays $mode] * 1e-12}]
            set new [expr {$value * $vsup}]
            lappend q [expr {$switch - 10e-12}] $stored_level $switch $half [expr {$switch + 10e-12}] $new
            set stored $value
            set stored_level $new
        }
    }
    lappend clkb [expr {$history::stop_ns * 1e-9}] [dict get $levels start]
    lappend q [expr {$history::stop_ns * 1e-9}] $stored_level
    return [make_table [list v(xdut.clkb) $clkb v(q) $q]]
}

proc uniform {value} {
    return [dict create start $value clocked $value gap $value stop_low $value stop_high $value]
}

proc figures {script} {
    set output [uplevel 1 [list captured $script]]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend result $name $value
        }
    }
    return $result
}

proc captured {script} {
    rename ::puts ::real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured_text [lindex $args 0] \n
        } else {
            ::real_puts {*}$args
        }
    }
    set ::captured_text ""
    set status [catch {uplevel 1 $script} message]
    rename ::puts {}
    rename ::real_puts ::puts
    if {$status} {
        return -code error $message
    }
    return $::captured_text
}

# tables

test table-1 {a ramp is read and interpolated} -body {
    set table [bench::read_table [file join $cases table_ramp.txt]]
    list [bench::value_at $table v(a) 0.5e-9] [bench::crossing $table v(a) 0.5 rise 0 3e-9] \
        [bench::crossing $table v(a) 0.5 fall 0 3e-9]
} -result {0.5 5e-10 2.5e-9}

test table-2 {no crossing gives an empty answer, not a time} -body {
    set table [bench::read_table [file join $cases table_ramp.txt]]
    bench::crossing $table v(a) 1.5 rise 0 3e-9
} -result {}

test table-3 {a missing file fails} -body {
    bench::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*does not exist}

test table-4 {an empty file fails} -body {
    bench::read_table [file join $cases table_empty.txt]
} -returnCodes error -match glob -result {*no data}

test table-5 {a garbled number fails} -body {
    bench::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*'x.5e+00' is not a number}

test table-6 {a row with too many values fails} -body {
    bench::read_table [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 3 values, not 2}

test table-7 {time running backwards fails} -body {
    bench::read_table [file join $cases table_backwards.txt]
} -returnCodes error -match glob -result {*time runs backwards}

test table-8 {a missing column fails} -body {
    set table [bench::read_table [file join $cases table_ramp.txt]]
    bench::value_at $table v(q) 1e-9
} -returnCodes error -match glob -result {no column v(q)*}

test table-9 {a time outside the run fails} -body {
    set table [bench::read_table [file join $cases table_ramp.txt]]
    bench::value_at $table v(a) 4e-9
} -returnCodes error -match glob -result {time 4e-9 is outside the run*}

test integral-1 {the trapezoid and its positive part} -body {
    set table [bench::read_table [file join $cases table_ramp.txt]]
    list [format %.4g [bench::integral $table v(a) 0 3e-9]] \
        [format %.4g [bench::integral $table i(v1) 0 1e-9 positive]] \
        [format %.4g [bench::integral $table i(v1) 0 3e-9]]
} -result {2e-09 2.5e-13 -1e-12}

# worst of unequal values, in both orders

test worst-1 {the greatest is picked whichever comes first} -body {
    list [bench::worst max {a 1.0 b 2.0}] [bench::worst max {b 2.0 a 1.0}]
} -result {{b 2.0} {b 2.0}}

test worst-2 {the least is picked whichever comes first} -body {
    list [bench::worst min {a 1.0 b 2.0}] [bench::worst min {b 2.0 a 1.0}]
} -result {{a 1.0} {a 1.0}}

test worst-3 {a value that is not a number fails} -body {
    bench::worst max {a 1.0 b {}}
} -returnCodes error -match glob -result {value of b is ''*}

test figure-1 {a figure without a value fails} -body {
    bench::figure swing_saving_pct nan
} -returnCodes error -match glob -result {figure swing_saving_pct has no value*}

# swing

test swing-1 {a typical high level 0.149 V below VDD gives a margin just under the floor} -body {
    set table [synthetic_history 1.2 [uniform 1.051] [uniform 150] [uniform 120] [uniform 0.0]]
    set result [figures {swing::report [history::edges $table 1.2 v(xdut.clkb) v(q)] 1.2}]
    format %.4f [dict get $result clkb_high_margin_v]
} -result 0.1490

proc edge {time mode high {low 0.0}} {
    return [dict create time $time mode $mode value 0 changed 0 high $high low $low window 100e-12 cq "" captured 1]
}

test swing-2 {the highest clocked level is the one reported, whichever edge has it} -body {
    set others [list [edge 95 gap 1.0] [edge 1000147 stop_low 1.1] [edge 3000157 stop_high 1.1]]
    set a [figures {swing::report [concat [list [edge 17 clocked 1.0] [edge 21 clocked 1.05]] $others] 1.2}]
    set b [figures {swing::report [concat [list [edge 17 clocked 1.05] [edge 21 clocked 1.0]] $others] 1.2}]
    list [format %.3f [dict get $a clkb_high_margin_v]] [format %.3f [dict get $b clkb_high_margin_v]]
} -result {0.150 0.150}

test swing-4 {the low level prints its highest and its lowest value, in either order} -body {
    set others [list [edge 95 gap 1.0] [edge 1000147 stop_low 1.1] [edge 3000157 stop_high 1.1]]
    set a [figures {swing::report [concat [list [edge 17 clocked 1.0 0.02] [edge 21 clocked 1.0 -0.01]] $others] 1.2}]
    set b [figures {swing::report [concat [list [edge 17 clocked 1.0 -0.01] [edge 21 clocked 1.0 0.02]] $others] 1.2}]
    list [dict get $a clkb_low_v] [dict get $b clkb_low_v]
} -result {{0.02 -0.01} {0.02 -0.01}}

test swing-3 {a low level 0.051 V above VSS is printed as the highest low level} -body {
    set table [synthetic_history 1.2 [uniform 1.0] [uniform 150] [uniform 120] [uniform 0.051]]
    set result [figures {swing::report [history::edges $table 1.2 v(xdut.clkb) v(q)] 1.2}]
    dict get $result clkb_low_v
} -result {0.051 0.051}

# window

proc window_figures {windows delays needs gate} {
    set table [synthetic_history 1.2 [uniform 1.0] $windows $delays [uniform 0.0]]
    set edges [history::edges $table 1.2 v(xdut.clkb) v(q)]
    return [figures [list window::report $edges $needs $gate]]
}

test window-1 {a window 1 ps short of the write need gives a margin of -1 ps} -body {
    set result [window_figures [uniform 150] [uniform 200] {151 120 120 120} 40e-12]
    format %.2f [dict get $result write_margin_ps]
} -result -1.00

test window-2 {a window 1 ps past the race bound gives a margin of -1 ps} -body {
    # bound = fastest clock-to-Q 141 ps + gate 40 ps - skew 20 ps = 161 ps
    set result [window_figures [uniform 162] [uniform 141] {100 100 100 100} 40e-12]
    format %.2f [dict get $result race_margin_ps]
} -result -1.00

test window-3 {the least margin is reported whichever mode has it} -body {
    set windows [uniform 150]
    dict set windows stop_high 130
    set a [window_figures $windows [uniform 200] {100 100 100 100} 40e-12]
    set windows [uniform 150]
    dict set windows clocked 130
    dict set windows start 130
    set b [window_figures $windows [uniform 200] {100 100 100 100} 40e-12]
    list [format %.1f [dict get $a write_margin_ps]] [format %.1f [dict get $b write_margin_ps]]
} -result {30.0 30.0}

test window-4 {a 50 ns gap that moves the window by 3.1% is reported as 3.1%} -body {
    set windows [uniform 100]
    dict set windows gap 103.1
    set result [window_figures $windows [uniform 200] {50 50 50 50} 40e-12]
    format %.2f [dict get $result gap_window_pct]
} -result 3.10

test window-5 {a clock-to-Q that is faster after a gap counts as a change too} -body {
    set delays [uniform 200]
    dict set delays gap 193.8
    set result [window_figures [uniform 100] $delays {50 50 50 50} 40e-12]
    format %.2f [dict get $result gap_cq_pct]
} -result 3.10

test window-6 {an edge whose CLKB is below VDD/2 already has no window and stops the bench} -body {
    set levels [uniform 1.0]
    dict set levels stop_low 0.5
    set table [synthetic_history 1.2 $levels [uniform 150] [uniform 200] [uniform 0.0]]
    window::report [history::edges $table 1.2 v(xdut.clkb) v(q)] {100 100 100 100} 40e-12
} -returnCodes error -match glob -result {2 measured edges have no window*}

test window-7 {a register that never switches counts as capture failures} -body {
    set table [synthetic_history 1.2 [uniform 1.0] [uniform 150] [uniform 200] [uniform 0.0]]
    dict set table v(q) [lrepeat [llength [dict get $table time]] 0.0]
    window::report [history::edges $table 1.2 v(xdut.clkb) v(q)] {100 100 100 100} 40e-12
} -returnCodes error -match glob -result {8 measured edges did not capture*}

# write-need search with a stand-in for ngspice: copy k writes when its window reaches its need

proc fake_runner {needs name windows} {
    lappend ::fake_calls $name
    set results {}
    foreach width $windows need $needs {
        lappend results [expr {$width >= $need}]
    }
    return $results
}

test search-1 {the search closes on each copy's own need from above} -body {
    set ::fake_calls {}
    set found [window::write_needs reg 1.2 {1.0 1.0} {fake_runner {123.4 250.0}}]
    list [expr {[lindex $found 0] >= 123.4 && [lindex $found 0] - 123.4 < 2.5}] \
        [expr {[lindex $found 1] >= 250.0 && [lindex $found 1] - 250.0 < 2.5}] [llength $::fake_calls]
} -result {1 1 10}

test search-2 {a bracket whose low end already writes gives the reason and the deck, not a need} -body {
    window::write_needs reg 1.2 {1.0 1.0} {fake_runner {1.0 100.0}}
} -match glob -result {{the bracket's low end (5 ps) already writes (writeneed_low.sp)} 10*}

test search-3 {a bracket whose high end does not write gives the reason and the deck, not a need} -body {
    window::write_needs reg 1.2 {1.0 1.0} {fake_runner {100.0 700.0}}
} -match glob -result {10* {the bracket's high end (600 ps) does not write (writeneed_high.sp)}}

test search-4 {a mode without a write need fails the bench after its other figures} -body {
    set table [synthetic_history 1.2 [uniform 1.0] [uniform 150] [uniform 200] [uniform 0.0]]
    set edges [history::edges $table 1.2 v(xdut.clkb) v(q)]
    window::report $edges {100 {the bracket's high end (600 ps) does not write (writeneed_high.sp)} 100 100} 40e-12
} -returnCodes error -result {the write need search did not close in mode gap, so no write margin can be given}

test trial-1 {a trial log without a copy's value fails with the deck's name} -body {
    window::trial_results "preset0 = 0.0\none0 = 1.2\n" writeneed_step3.sp 1 1.2
} -returnCodes error -match glob -result {writeneed_step3.sp: no value for zero0}

test trial-2 {a garbled value fails with the deck's name} -body {
    window::trial_results "preset0 = 0.0\none0 = 1.2\nzero0 = 1.2.3\n" writeneed_low.sp 1 1.2
} -returnCodes error -match glob -result {writeneed_low.sp: no value for zero0}

test trial-3 {a write that does not reach 90% of VDD is a failed trial, not an error} -body {
    window::trial_results "preset0 = 0.0\none0 = 1.07\nzero0 = 0.0\npreset1 = 0.0\none1 = 1.09\nzero1 = 0.0\n" d.sp 2 1.2
} -result {0 1}

test trial-4 {a copy that missed its preset stops the run} -body {
    window::trial_results "preset0 = 0.5\none0 = 1.2\nzero0 = 0.0\n" writeneed_high.sp 1 1.2
} -returnCodes error -match glob -result {writeneed_high.sp: copy 0 did not take its preset*}

test cut-1 {the generator keeps its own CLKB net and the latch gets offsets} -body {
    lassign [window::cut_netlist [bench::read_text [file join $cases cut_netlist.spice]] reg clkb x2_ {^x1_q[qb]$}] text weak strong
    list $weak $strong [regexp {X0 clkb_generator x2_c2 VSS} $text] [regexp {X1 clkb_generator x2_c2 x2_vv} $text] \
        [regexp {X2 x1_n1 clkb_weak_X2 x1_dt} $text] [regexp {VX2 clkb_weak_X2 clkb -0.0565\d} $text] \
        [regexp {X4 VDD x1_qq_strong_X4 x1_qb} $text] [regexp {VX4 x1_qq_strong_X4 x1_qq -0.0457\d} $text] \
        [regexp {X5 Q x1_qb VDD} $text] [regexp {\.subckt reg D CLK Q VDD VSS clkb} $text]
} -result {1 1 1 1 1 1 1 1 1 1}

test cut-2 {a netlist without the register fails} -body {
    window::cut_netlist [bench::read_text [file join $cases cut_netlist.spice]] other clkb x2_ {^x1_q[qb]$}
} -returnCodes error -match glob -result {the netlist has no subcircuit other}

# energy

test energy-1 {supply charge and the charge that a pin draws make the energy of a cycle} -body {
    # 1 mA from VDD for 1 ns, and a clock source that delivers 1 mA for 1 ns and takes it back
    set table [make_table {i(vvdd_dut) {0 -1e-3 4e-9 -1e-3} i(vclk_dut) {0 -1e-3 1e-9 -1e-3 1.001e-9 1e-3 2e-9 1e-3 2.001e-9 0 4e-9 0} i(vd_dut) {0 0 4e-9 0}}]
    format %.3g [energy::per_cycle $table dut 1.2 0 4e-9 1]
} -result 6e-12

test energy-2 {a reference that uses more gives a positive saving} -body {
    set table [make_table {i(vvdd_dut) {0 -0.9e-3 500e-9 -0.9e-3} i(vclk_dut) {0 0 500e-9 0} i(vd_dut) {0 0 500e-9 0}
        i(vvdd_ref) {0 -1e-3 500e-9 -1e-3} i(vclk_ref) {0 0 500e-9 0} i(vd_ref) {0 0 500e-9 0}}]
    set result [figures {energy::report $table 1.2 281 481}]
    format %.2f [dict get $result swing_saving_pct]
} -result 10.00

test energy-3 {a saving of 4.9% is printed as such, in both orders of the two registers} -body {
    set a [make_table {i(vvdd_dut) {0 -0.951e-3 500e-9 -0.951e-3} i(vclk_dut) {0 0 500e-9 0} i(vd_dut) {0 0 500e-9 0}
        i(vvdd_ref) {0 -1e-3 500e-9 -1e-3} i(vclk_ref) {0 0 500e-9 0} i(vd_ref) {0 0 500e-9 0}}]
    set b [make_table {i(vvdd_dut) {0 -1e-3 500e-9 -1e-3} i(vclk_dut) {0 0 500e-9 0} i(vd_dut) {0 0 500e-9 0}
        i(vvdd_ref) {0 -0.951e-3 500e-9 -0.951e-3} i(vclk_ref) {0 0 500e-9 0} i(vd_ref) {0 0 500e-9 0}}]
    list [format %.2f [dict get [figures {energy::report $a 1.2 281 481}] swing_saving_pct]] \
        [format %.2f [dict get [figures {energy::report $b 1.2 281 481}] swing_saving_pct]]
} -result {4.90 -5.15}

test energy-5 {leakage with CLK held high counts the clock pin's current as well as the supply's} -body {
    # 10 nA returns into VDD while the clock pin delivers 15 nA, so 5 nA is drawn in all
    set table [make_table {i(vvdd_dut) {0 -1e-3 400e-9 -1e-3 400.001e-9 10e-9 500e-9 10e-9} i(vclk_dut) {0 0 400e-9 0 400.001e-9 -15e-9 500e-9 -15e-9} i(vd_dut) {0 0 500e-9 0}
        i(vvdd_ref) {0 -1e-3 500e-9 -1e-3} i(vclk_ref) {0 0 500e-9 0} i(vd_ref) {0 0 500e-9 0}}]
    set result [figures {energy::report $table 1.2 281 481}]
    format %.2f [dict get $result leakage_clk_high_nw]
} -result 6.00

test energy-4 {a register that draws nothing fails} -body {
    set table [make_table {i(vvdd_dut) {0 0 500e-9 0} i(vclk_dut) {0 0 500e-9 0} i(vd_dut) {0 0 500e-9 0}
        i(vvdd_ref) {0 -1e-3 500e-9 -1e-3} i(vclk_ref) {0 0 500e-9 0} i(vd_ref) {0 0 500e-9 0}}]
    figures {energy::report $table 1.2 281 481}
} -returnCodes error -match glob -result {energy per cycle is not positive*}

# energy breakdown

set breakdown_cases [file join $cases breakdown]

# a register as prepare returns it, one branch of unit width per name and group
proc hand_register {cell instance branches {pull_ups {}}} {
    set list {}
    foreach {name group} $branches {
        lappend list [dict create name $name group $group width 1.0 pull_up [expr {$name in $pull_ups}]]
    }
    return [dict create cell $cell instance $instance branches $list wiring 0 pull_ups $pull_ups]
}

# a current that flows through the clocked cycles only, so that no static part is taken off
proc clocked {current} {
    return [list 0 $current 100e-9 $current 100.1e-9 0 500e-9 0]
}

# the energy deck's sources of one instance and its split branches
proc split_waves {instance supply branches} {
    set idle {0 0 500e-9 0}
    set waves [list i(vvdd_$instance) [clocked [expr {-$supply}]] i(vclk_$instance) $idle i(vd_$instance) $idle]
    foreach {name current} $branches {
        lappend waves i(v.x$instance.vbr_$name) [clocked $current]
    }
    return $waves
}

proc hand_registers {} {
    return [list [hand_register reg dut {xa chain xb core}] [hand_register ref_reg ref {xa chain}]]
}

proc spec_max {figure} {
    set text [bench::read_text [file join $::root signoff spire.toml]]
    if {![regexp "figure = \"$figure\"\\s+max = (\\S+)" $text -> limit]} {
        error "no signoff row with a max for $figure"
    }
    return $limit
}

proc split_lines {register} {
    return [split [string trim [dict get $register text]] \n]
}

test breakdown-1 {branches 1.9% short of the total pass the signoff row and 2.1% short fail it} -body {
    set limit [spec_max breakdown.sum_error_pct]
    set results {}
    foreach short {0.019 0.021} {
        set dut [split_waves dut 1e-6 [list xa 0.5e-6 xb [expr {(0.5 - $short) * 1e-6}]]]
        set table [make_table [concat $dut [split_waves ref 1e-6 {xa 1e-6}]]]
        set error [dict get [figures {breakdown::report $table [hand_registers] 1.2 281 481}] sum_error_pct]
        lappend results [format %.2f $error] [expr {$error <= $limit}]
    }
    set results
} -result {1.90 1 2.10 0}

test breakdown-2 {the larger error of the two registers is printed, whichever has it} -body {
    set results {}
    foreach {own reference} {0.985e-6 0.995e-6 0.995e-6 0.985e-6} {
        set table [make_table [concat [split_waves dut 1e-6 [list xa 0.5e-6 xb [expr {$own - 0.5e-6}]]] \
            [split_waves ref 1e-6 [list xa $reference]]]]
        set text [captured {breakdown::report $table [hand_registers] 1.2 281 481}]
        regexp -line {^sum_error_pct = (\S+)$} $text -> error
        regexp -line {furthest from the total: (\S+)$} $text -> cell
        lappend results [format %.2f $error] $cell
    }
    set results
} -result {1.50 reg 1.50 ref_reg}

test breakdown-3 {the largest group is picked whichever comes first, pins and static part apart} -body {
    set parts {chain 2e-15 last_stage 1e-15 buffer 0.5e-15 core 0.2e-15 output 0.1e-15 wiring 3e-15 static 4e-15 clock_pin 5e-15 data_pin 0.0}
    set swapped [dict replace $parts chain 0.1e-15 output 2e-15]
    list [breakdown::largest $parts] [breakdown::largest $swapped]
} -result {{chain 2e-15} {output 2e-15}}

test breakdown-4 {a steady current is counted as static, the mean of the two stops, and not in its group} -body {
    # 1.1 uA while clocked, then 0.1 uA with CLK low and 0.3 uA with CLK high
    set waves {i(vvdd_dut) {0 -1.1e-6 100e-9 -1.1e-6 100.1e-9 -0.1e-6 300e-9 -0.1e-6 300.1e-9 -0.3e-6 500e-9 -0.3e-6}
        i(v.xdut.vbr_xa) {0 1.1e-6 100e-9 1.1e-6 100.1e-9 0.1e-6 300e-9 0.1e-6 300.1e-9 0.3e-6 500e-9 0.3e-6}
        i(vclk_dut) {0 0 500e-9 0} i(vd_dut) {0 0 500e-9 0}}
    set table [make_table [concat $waves [split_waves ref 1e-6 {xa 1e-6}]]]
    set registers [list [hand_register reg dut {xa chain}] [hand_register ref_reg ref {xa chain}]]
    set result [figures {breakdown::report $table $registers 1.2 281 481}]
    list [format %.2f [dict get $result chain_fj]] [format %.2f [dict get $result static_fj]] \
        [format %.2f [dict get $result sum_error_pct]]
} -result {4.32 0.96 0.00}

test breakdown-5 {the capacitors on VDD count as wiring and in the sum} -body {
    set register [hand_register reg dut {xa chain}]
    dict set register wiring 1
    set table [make_table [concat [split_waves dut 1e-6 {xa 0.8e-6 wiring 0.2e-6}] [split_waves ref 1e-6 {xa 1e-6}]]]
    set result [figures {breakdown::report $table [list $register [hand_register ref_reg ref {xa chain}]] 1.2 281 481}]
    list [format %.2f [dict get $result wiring_fj]] [format %.2f [dict get $result sum_error_pct]]
} -result {0.96 0.00}

test breakdown-6 {a netlist equal to its schematic passes the width check} -body {
    set register [breakdown::prepare [file join $breakdown_cases flat.spice] [file join $breakdown_cases schematic.spice] reg dut]
    breakdown::widths [dict get $register branches]
} -result {chain 0.5 last_stage 2.5 buffer 2.24 core 0.72 output 2.0}

test breakdown-7 {a netlist without one PMOS of the schematic fails, naming its group} -body {
    breakdown::prepare [file join $breakdown_cases flat_missing.spice] [file join $breakdown_cases schematic.spice] reg dut
} -returnCodes error -result {reg: group buffer draws through 1.120 um of gate in the netlist against 2.240 um in the schematic, so a device is missing or extra}

test breakdown-8 {a device 1.5% wider than in the schematic fails and one 0.5% wider passes} -body {
    set schematic [file join $breakdown_cases schematic.spice]
    list [catch {breakdown::prepare [file join $breakdown_cases flat_wide.spice] $schematic reg dut} message] \
        [string match {reg: group output draws through 2.030 um*} $message] \
        [catch {breakdown::prepare [file join $breakdown_cases flat_near.spice] $schematic reg dut}]
} -result {1 1 0}

test breakdown-9 {a missing table fails the report} -body {
    figures {breakdown::report [bench::read_table [file join $cases no_such_breakdown.txt]] [hand_registers] 1.2 281 481}
} -returnCodes error -match glob -result {*no_such_breakdown.txt does not exist}

test breakdown-10 {an empty table fails the report} -body {
    figures {breakdown::report [bench::read_table [file join $cases table_empty.txt]] [hand_registers] 1.2 281 481}
} -returnCodes error -match glob -result {*table_empty.txt: no data}

test breakdown-11 {a garbled table fails the report} -body {
    figures {breakdown::report [bench::read_table [file join $cases table_garbled.txt]] [hand_registers] 1.2 281 481}
} -returnCodes error -match glob -result {*'x.5e+00' is not a number}

test breakdown-12 {a table without the branch currents fails the report} -body {
    figures {breakdown::report [bench::read_table [file join $cases table_ramp.txt]] [hand_registers] 1.2 281 481}
} -returnCodes error -match glob -result {no column i(v.xdut.vbr_xa)*}

test breakdown-13 {the schematic and the flat netlist give the same groups and widths} -body {
    set schematic [breakdown::subckts [bench::read_text [file join $breakdown_cases schematic.spice]]]
    set flat [breakdown::subckts [bench::read_text [file join $breakdown_cases flat.spice]]]
    set a [breakdown::widths [breakdown::branches [breakdown::flatten $schematic reg]]]
    set b [breakdown::widths [breakdown::branches [breakdown::flatten $flat reg]]]
    list [expr {$a eq $b}] [dict keys $a]
} -result {1 {chain last_stage buffer core output}}

test breakdown-14 {continuation lines are joined to the line before, across a comment} -body {
    breakdown::subckts ".subckt reg D CLK\n+ Q VDD VSS\nX0 x1_qq x1_qb VDD VDD sg13_lv_pmos\n* finger 1\n+ w=0.36u l=0.13u\n.ends"
} -result {reg {ports {d clk q vdd vss} body {{X0 x1_qq x1_qb VDD VDD sg13_lv_pmos w=0.36u l=0.13u}}}}

test breakdown-15 {a PMOS on VDD whose drain is in no group fails, naming the device} -body {
    set text ".subckt reg D CLK Q VDD VSS\nX0 n7 D VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends"
    breakdown::branches [breakdown::flatten [breakdown::subckts $text] reg]
} -returnCodes error -result {device x0 (drain n7, source vdd) belongs to no group}

test breakdown-16 {a resistor on VDD fails} -body {
    set text ".subckt reg D CLK Q VDD VSS\nR1 VDD x1_qq 10\nX0 x1_qq x1_qb VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends"
    breakdown::branches [breakdown::flatten [breakdown::subckts $text] reg]
} -returnCodes error -match glob -result {resistor r1 touches vdd*}

test breakdown-17 {a missing subcircuit fails, the cell or one that an instance calls} -body {
    set schematic [file join $breakdown_cases schematic.spice]
    set text ".subckt reg D CLK Q VDD VSS\nX1 D CLK CLKB Q VDD VSS latch\n.ends"
    list [catch {breakdown::prepare [file join $breakdown_cases flat.spice] $schematic other dut} a] $a \
        [catch {breakdown::branches [breakdown::flatten [breakdown::subckts $text] reg]} b] $b
} -result {1 {the netlist has no subcircuit other} 1 {device x1 (latch) on vdd is not a transistor}}

test breakdown-18 {a .subckt without .ends fails, at the end of the file or before the next .subckt} -body {
    list [catch {breakdown::subckts ".subckt reg D CLK Q VDD VSS\nX0 q d VDD VDD sg13_lv_pmos w=1u"} a] $a \
        [catch {breakdown::subckts ".subckt reg D CLK Q VDD VSS\n.subckt latch D Q VDD VSS\n.ends"} b] $b
} -result {1 {subcircuit reg has no .ends} 1 {subcircuit reg has no .ends before the next .subckt}}

test breakdown-19 {the split subcircuit leaves VDD only on its 0 V sources, one a device and one for the wiring} -body {
    set register [breakdown::prepare [file join $breakdown_cases flat.spice] [file join $breakdown_cases schematic.spice] reg dut]
    set on_vdd {}
    set sources {}
    foreach line [lrange [split_lines $register] 1 end-1] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string match vbr_* [lindex $tokens 0]]} {
            lappend sources $line
        } elseif {"vdd" in $tokens} {
            lappend on_vdd [lindex $tokens 0]
        }
    }
    set devices [lmap branch [dict get $register branches] {dict get $branch name}]
    list $on_vdd [llength $devices] [expr {[lsort [lmap device $devices {format "vbr_$device vdd vdd_$device 0"}]] eq [lsort [lrange $sources 0 end-1]]}] \
        [lindex $sources end] [lsearch -all -inline -glob [split_lines $register] "c* vdd_wiring*"]
} -result {{} 9 1 {vbr_wiring vdd vdd_wiring 0} {{cw0 clk vdd_wiring 5.2e-16} {cw1 vdd_wiring x1_qq 5.2e-16}}}

test breakdown-20 {the last-stage pull-up reaches CLKB through its own source, and no capacitor on VDD means no wiring source} -body {
    set flat [breakdown::prepare [file join $breakdown_cases flat.spice] [file join $breakdown_cases schematic.spice] reg dut]
    set schematic [breakdown::prepare [file join $breakdown_cases schematic.spice] [file join $breakdown_cases schematic.spice] reg dut]
    list [dict get $flat pull_ups] [lsearch -inline -glob [split_lines $flat] "x0 *"] [lsearch -inline -glob [split_lines $flat] vclkb_*] \
        [dict get $schematic pull_ups] [dict get $schematic wiring] [lsearch -glob [split_lines $schematic] vbr_wiring*] \
        [lrange [dict get $schematic probes] end-1 end]
} -result {x0 {x0 clkb_x0 x2_c1 x2_vv vdd_x0 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0} {vclkb_x0 clkb_x0 clkb 0} xx2_xmpc 0 -1 {i(v.xdut.vbr_xx2_xmpc) i(v.xdut.vclkb_xx2_xmpc)}}

test breakdown-21 {CLKB's share is the net charge of the pull-up, not the charge that it delivers} -body {
    # 1 uA into CLKB for 2 ns and 0.5 uA back for 2 ns, every cycle
    set points {0 0}
    for {set start 1000} {$start < 81000} {incr start 4000} {
        foreach {ps current} {1 1e-6 2000 1e-6 2001 -0.5e-6 4000 -0.5e-6} {
            lappend points [expr {($start + $ps) * 1e-12}] $current
        }
    }
    lappend points 81.001e-9 0 500e-9 0
    set table [make_table [concat [split_waves dut 1e-6 {xpc 1e-6}] [list i(v.xdut.vclkb_xpc) $points]]]
    set result [breakdown::measure $table [hand_register reg dut {xpc last_stage} xpc] 1.2 281 481]
    format %.3f [expr {[dict get $result clkb] * 1e15}]
} -result 1.200


# holds of the retention and disturb benches

# two short cases, CLK low with 0 stored and CLK high with 1 stored, for one or two bits
proc short_schedule {} {
    return [register::schedule {{low 0 1 0 100} {high 1 2 40 100}}]
}

# Q of each bit sits at its stored level and, in the hold of case `peaks` names, makes one
# triangular excursion of the given % of VDD towards the other rail, peaking mid-hold
proc synthetic_holds {schedule bits vsup peaks} {
    set waves {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set points {}
        set n 0
        foreach case [dict get $schedule cases] {
            incr n
            set stored [expr {[dict get $case value] ^ ($bit % 2)}]
            set level [expr {$stored * $vsup}]
            set towards [expr {$stored ? -1 : 1}]
            set from [expr {[dict get $case written] * 1e-9}]
            set start [expr {[dict get $case start] * 1e-9}]
            set end [expr {[dict get $case end] * 1e-9}]
            set peak 0.0
            if {[dict exists $peaks "$bit $n"]} {
                set peak [dict get $peaks "$bit $n"]
            }
            lappend points [expr {$from + 1e-12}] $level $start $level \
                [expr {0.5 * ($start + $end)}] [expr {$level + $towards * $peak / 100.0 * $vsup}] $end $level
        }
        lappend points [expr {[dict get $schedule stop] * 1e-9}] [lindex $points end]
        lappend waves v(q$bit) [linsert $points 0 0 [lindex $points 1]]
    }
    return [make_table $waves]
}

proc bit_pairs {count} {
    set pairs {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend pairs [list D$bit Q$bit]
    }
    return $pairs
}

test register-1 {ports of a one-bit register and of a four-bit one on a continued line are read} -body {
    list [register::bits ".subckt spire_pl1_1 D CLK Q VDD VSS\n.ends" spire_pl1_1] \
        [lindex [register::bits "* x\n.subckt spire_pl4_1 D0 D1 D2 D3 CLK\n+ Q0 Q1 Q2 Q3 VDD VSS" spire_pl4_1] 1]
} -result {{{D CLK Q VDD VSS} {{D Q}}} {{D0 Q0} {D1 Q1} {D2 Q2} {D3 Q3}}}

test register-2 {a netlist without the cell fails} -body {
    register::bits ".subckt spire_pl1_10 D CLK Q VDD VSS" spire_pl1_1
} -returnCodes error -result {the netlist has no .subckt spire_pl1_1}

test register-3 {a data input without its output fails} -body {
    register::bits ".subckt spire_pl2_1 D0 D1 CLK Q0 VDD VSS" spire_pl2_1
} -returnCodes error -match glob -result {*has D1 but no Q1}

test register-3b {an output without its data input fails} -body {
    register::bits ".subckt spire_pl2_1 D0 CLK Q0 Q1 VDD VSS" spire_pl2_1
} -returnCodes error -match glob -result {*has Q1 but no D1}

test register-4 {a port of another kind fails} -body {
    register::bits ".subckt spire_pl1_1 D CLK Q QN VDD VSS" spire_pl1_1
} -returnCodes error -match glob -result {*has port QN, which is not D, Q, CLK, VDD or VSS}

test register-5 {a case without a D change or at a third clock level fails} -body {
    list [catch {register::schedule {{low 0 0 0 100}}} a] [catch {register::schedule {{middle 0 1 0 100}}} b] $b
} -result {1 1 {clock level 'middle' is neither low nor high}}

test register-6 {even bits store the case's value and odd bits its complement; D changes only where it must} -body {
    set schedule [short_schedule]
    list [register::data_changes $schedule 0] [register::data_changes $schedule 1]
} -result {{{0 0} {24.0 1} {147.0 0} {187.0 1}} {{0 1} {24.0 0} {147.0 1} {187.0 0}}}

test register-7 {the CLK-high case keeps CLK high from its last edge until after its hold} -body {
    set case [lindex [dict get [short_schedule] cases] 1]
    list [dict get $case start] [dict get $case end] [lrange [dict get [short_schedule] clock] end-1 end]
} -result {147.0 247.0 {{146.0 1} {248.0 0}}}

test retention-1 {an excursion of 49.9% of VDD is no upset and one of 50.1% is} -body {
    set schedule [short_schedule]
    set under [synthetic_holds $schedule 1 1.08 {{0 1} 49.9}]
    set over [synthetic_holds $schedule 1 1.08 {{0 2} 50.1}]
    set a [figures {register::report [register::holds $under [bit_pairs 1] $schedule 1.08]}]
    set b [figures {register::report [register::holds $over [bit_pairs 1] $schedule 1.08]}]
    list [dict get $a upsets] [dict get $a q_excursion_pct] [dict get $b upsets] [dict get $b q_excursion_pct]
} -result {0 49.9 1 50.1}

test retention-2 {the largest excursion is reported whichever bit and case has it} -body {
    set schedule [short_schedule]
    set a [synthetic_holds $schedule 2 1.2 {{0 1} 10.0 {1 2} 20.0}]
    set b [synthetic_holds $schedule 2 1.2 {{0 1} 20.0 {1 2} 10.0}]
    list [dict get [figures {register::report [register::holds $a [bit_pairs 2] $schedule 1.2]}] q_excursion_pct] \
        [dict get [figures {register::report [register::holds $b [bit_pairs 2] $schedule 1.2]}] q_excursion_pct]
} -result {20 20}

test retention-3 {the note names the hold with the largest excursion, in both orders} -body {
    set schedule [short_schedule]
    set a [synthetic_holds $schedule 2 1.2 {{0 1} 10.0 {1 2} 20.0}]
    set b [synthetic_holds $schedule 2 1.2 {{0 1} 20.0 {1 2} 10.0}]
    set na [captured {register::report [register::holds $a [bit_pairs 2] $schedule 1.2]}]
    set nb [captured {register::report [register::holds $b [bit_pairs 2] $schedule 1.2]}]
    list [regexp {excursion of Q from its stored level: bit 1, case 2} $na] \
        [regexp {excursion of Q from its stored level: bit 0, case 1} $nb]
} -result {1 1}

test retention-4 {a value that was never written stops the bench, since the hold tells nothing} -body {
    set schedule [short_schedule]
    set table [synthetic_holds $schedule 1 1.2 {}]
    # Q stuck low through the CLK-high case, whose stored value is 1
    dict set table v(q0) [lmap t [dict get $table time] {expr {0.0}}]
    register::holds $table [bit_pairs 1] $schedule 1.2
} -returnCodes error -match glob -result {bit 0, case 2 (CLK high, stored 1): Q is 0.000 V when D first changes*}

test retention-5 {a missing table from ngspice fails} -body {
    register::measure [file join $cases no_such_retention.txt] [bit_pairs 1] [short_schedule] 1.2
} -returnCodes error -match glob -result {*no_such_retention.txt does not exist}

test retention-6 {a garbled table from ngspice fails} -body {
    register::measure [file join $cases table_garbled.txt] [bit_pairs 1] [short_schedule] 1.2
} -returnCodes error -match glob -result {*is not a number}

test retention-7 {a table without the bit's output fails} -body {
    register::measure [file join $cases table_ramp.txt] [bit_pairs 1] [short_schedule] 1.2
} -returnCodes error -match glob -result {no column v(q0)*}

test disturb-1 {the deck drives every D, loads every Q and breaks the step at each D change} -body {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) netlist.spice
    set schedule [register::schedule $disturb::cases]
    set text [register::deck title spire_pl2_1 {D0 D1 CLK Q0 Q1 VDD VSS} [bit_pairs 2] $schedule 1.2 {v(q0) v(q1)} out.txt]
    list [regexp -all -line {^Vd[01] } $text] [regexp -all -line {^Cload_q[01] } $text] \
        [regexp -all -line {^Vtick} $text] [regexp -line {^Xdut d0 d1 clk q0 q1 vdd vss spire_pl2_1$} $text]
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
} -result {2 2 40 1}

test keeper_leak-1 {the leakage sweep's measures are printed as figures} -body {
    set log "trip_v              =  4.889333e-01\nleak_0_na = 3.375e-01\nleak_100mv_na = 0.1329\nleak_200mv_na = 0.1101\nleak_300mv_na = 0.1025\nus_per_ff_to_trip = 3.542\n"
    dict get [figures {keeper_leak::report $log}] us_per_ff_to_trip
} -result 3.542

test keeper_leak-2 {a failed or missing measure stops with the deck's name} -body {
    list [catch {keeper_leak::report "trip_v = failed\n"} a] $a \
        [catch {keeper_leak::report "trip_v = 0.49\nleak_0_na = 0.3\n"} b] $b
} -result {1 {keeper_leak.sp: no measure trip_v in its log} 1 {keeper_leak.sp: no measure leak_100mv_na in its log}}

test keeper_leak-3 {a process corner that the kit does not name fails before any run} -body {
    keeper_leak::run nokit 1.08 125
} -returnCodes error -match glob -result {usage: tclsh benches/hand/keeper_leak.tcl PROCESS VDD TEMP*}

# second simulation of the breakdown

test last_stage-1 {a branch 4.9% from its own supply passes and one 5.1% from it fails, in both senses} -body {
    set results {}
    foreach branch {1.049 1.051 0.951 0.949} {
        lappend results [catch {captured {last_stage::judge $branch 1.0}}]
    }
    set results
} -result {0 1 0 1}

test last_stage-2 {the reference's pull-up moves to VLAST, which the generator and the register pass up} -body {
    set text [last_stage::own_supply [bench::read_text [file join $breakdown_cases reference_schematic.spice]]]
    list [regexp -line {^XMPC CLKB C2 VLAST VLAST sg13_lv_pmos } $text] \
        [regexp -line {^\.subckt spire_ref_pg1 CLK CLKB VDD VSS VLAST$} $text] \
        [regexp -line {^X2 CLK CLKB VDD VSS VLAST spire_ref_pg1$} $text] \
        [regexp -line {^\.subckt spire_ref_pl1_1_own D CLK Q VDD VSS VLAST$} $text] \
        [regexp -all -line {VDD VDD sg13_lv_pmos} $text]
} -result {1 1 1 1 7}

test last_stage-3 {a netlist without the pull-up, or with two of it, fails} -body {
    set text [bench::read_text [file join $breakdown_cases reference_schematic.spice]]
    set without [regsub -line {^XMPC .*$} $text ""]
    set twice [regsub -line {^(XMPC .*)$} $text "\\1\n\\1"]
    list [catch {last_stage::own_supply $without} a] $a [catch {last_stage::own_supply $twice} b]
} -result {1 {the reference's schematic netlist has not exactly one line 'XMPC CLKB C2 VDD VDD ...'} 1}

test last_stage-4 {a log without the figure, or a supply that delivered nothing, fails} -body {
    list [catch {last_stage::figure "rest_fj = 17.6\n" last_stage_fj last_stage.sp} a] $a \
        [catch {last_stage::judge 4.2 0} b] $b
} -result {1 {last_stage.sp printed no last_stage_fj} 1 {the last stage's own supply delivered no energy ('0' fJ)}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
