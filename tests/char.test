package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
source [file join $root char char.tcl]
source [file join $root char liberty.tcl]

# table of straight segments through {time_ns value} corners, sampled every picosecond
proc segments {name corners {until ""}} {
    if {$until eq ""} {
        set until [lindex $corners end-1]
    }
    set times {}
    set values {}
    set count [expr {int(round($until * 1000))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i / 1000.0}]
        lappend times $t
        lappend values [piecewise $corners $t]
    }
    return [list time $times $name $values]
}

proc piecewise {corners t} {
    set previous_t [lindex $corners 0]
    set previous_v [lindex $corners 1]
    foreach {pt pv} $corners {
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

# clock rising through 0.6 V at 1.0 ns and Q rising through 0.6 V at 1.0 + delay
proc capture_table {delay} {
    set clock [segments clk {0 0 0.99 0 1.01 1.2 3 1.2}]
    set q [segments q [list 0 0 [expr {0.99 + $delay}] 0 [expr {1.01 + $delay}] 1.2 3 1.2]]
    return [dict merge $clock $q]
}

# Q rises to 1.2 V by 1.2 ns, then dips to the given level at 1.6 ns and recovers
proc hold_table {dip} {
    return [segments q [list 0 0 1.1 0 1.2 1.2 1.5 1.2 1.6 $dip 1.7 1.2 3 1.2]]
}

# fake ngspice for the session tests: echoes tags, and writes its table as $FAKE_TABLE says
proc fake_ngspice {folder} {
    set path [file join $folder ngspice]
    set script {#!/usr/bin/env tclsh
while {[gets stdin line] >= 0} {
    if {[regexp {^echo (.*)$} $line -> tag]} {
        puts $tag
    } elseif {[regexp {^wrdata (\S+)} $line -> name]} {
        switch -- $::env(FAKE_TABLE) {
            good {
                set file [open $name w]
                puts $file "time v(q)"
                puts $file "0 0"
                puts $file "1e-09 1.2"
                puts $file "2e-09 1.2"
                close $file
            }
            garbled {
                set file [open $name w]
                puts $file "time v(q)"
                puts $file "0 0"
                puts $file "1e-09 nan"
                puts $file "2e-09 1.2"
                close $file
            }
            error {
                puts "Error: no such vector v(q)"
            }
        }
    } elseif {$line eq "quit"} {
        exit 0
    }
    flush stdout
}
}
    set file [open $path w]
    puts -nonewline $file $script
    close $file
    file attributes $path -permissions 0755
}

proc fake_session {mode} {
    set folder [makeDirectory fake_[clock microseconds]]
    fake_ngspice $folder
    set ::env(PATH) "$folder:$::env(PATH)"
    set ::env(FAKE_TABLE) $mode
    set ::env(PDK_ROOT) $folder
    close [open [file join $folder deck.sp] w]
    return [char::open_session $folder deck.sp]
}

proc restore_path {} {
    set ::env(PATH) [join [lrange [split $::env(PATH) :] 1 end] :]
}

# push-out of 10% of a 100 ps reference
test pushout-1 {a capture 9.9% late passes} -body {
    char::capture_passes [capture_table 0.1099] clk q 1.2 1 0 3 0.1
} -result 1

test pushout-2 {a capture 10.1% late fails} -body {
    char::capture_passes [capture_table 0.1101] clk q 1.2 1 0 3 0.1
} -result 0

test pushout-3 {a trial in which Q never switches fails without an error} -body {
    set table [dict merge [segments clk {0 0 0.99 0 1.01 1.2 3 1.2}] [segments q {0 0 3 0}]]
    char::capture_passes $table clk q 1.2 1 0 3 0.1
} -result 0

test pushout-4 {a capture that falls back before the run ends fails} -body {
    set table [dict merge [segments clk {0 0 0.99 0 1.01 1.2 3 1.2}] [segments q {0 0 1.04 0 1.06 1.2 2 1.2 2.1 0 3 0}]]
    char::capture_passes $table clk q 1.2 1 0 3 0.1
} -result 0

test pushout-5 {a clock that never rises is an error, not a failed trial} -body {
    set table [dict merge [segments clk {0 0 3 0}] [segments q {0 0 3 0}]]
    char::capture_passes $table clk q 1.2 1 0 3 0.1
} -returnCodes error -match glob -result {the clock does not rise*}

# excursion towards the new value after the capture
test excursion-1 {a dip to 50.1% of the swing passes} -body {
    char::hold_passes [hold_table 0.6012] q 1.2 1 0 3
} -result 1

test excursion-2 {a dip to 49.9% of the swing fails} -body {
    char::hold_passes [hold_table 0.5988] q 1.2 1 0 3
} -result 0

test excursion-3 {Q that never reaches the captured value fails} -body {
    char::hold_passes [segments q {0 0 3 0}] q 1.2 1 0 3
} -result 0

test excursion-4 {Q that ends away from the captured rail fails} -body {
    char::hold_passes [segments q {0 0 1.1 0 1.2 1.2 2 1.2 2.9 0.7 3 0.7}] q 1.2 1 0 3
} -result 0

test excursion-5 {a captured 0 held through a small bump passes} -body {
    char::hold_passes [segments q {0 1.2 1.1 1.2 1.2 0 1.5 0 1.6 0.5 1.7 0 3 0}] q 1.2 0 0 3
} -result 1

# worst of unequal values
test worst-1 {the larger value is picked when it comes first} -body {
    char::worst {D0 0.2 D1 0.1}
} -result 0.2

test worst-2 {the larger value is picked when it comes last} -body {
    char::worst {D0 0.1 D1 0.2}
} -result 0.2

test worst-3 {a value that is not a number is an error} -body {
    char::worst {D0 0.1 D1 {}}
} -returnCodes error -match glob -result {value of D1 is*}

test worst-4 {the worst bit's first entry is picked in either order of the bits} -body {
    list [char::worst_first {Q0 {0.2 0.1} Q1 {0.1 0.3}}] [char::worst_first {Q0 {0.1 0.3} Q1 {0.2 0.1}}] \
        [char::worst_first {D0 {{0.05 0.01} {0.9 0.9}} D1 {{0.03 0.02} {0.9 0.9}}}] \
        [char::worst_first {D0 {{0.03 0.02} {0.9 0.9}} D1 {{0.05 0.01} {0.9 0.9}}}]
} -result {0.2 0.2 0.05 0.05}

test worst-5 {a bit whose first entry is not a number is refused} -body {
    char::worst_first {Q0 {0.2 0.1} Q1 {{} 0.3}}
} -returnCodes error -match glob -result {value of Q1 is*}

test mean-1 {mean of unequal values in either order} -body {
    list [char::mean {a 1.0 b 3.0}] [char::mean {a 3.0 b 1.0}]
} -result {2.0 2.0}

test mean-2 {NaN and Inf are refused, although Tcl takes them for numbers} -body {
    list [catch {char::mean {a 1.0 b NaN}} first] $first [catch {char::mean {a Inf b 1.0}} second] $second
} -result {1 {value of b is 'NaN', not a number} 1 {value of a is 'Inf', not a number}}

# bisection with both ends simulated first
proc threshold_trial {threshold values} {
    set verdicts {}
    foreach value $values {
        lappend verdicts [expr {$value >= $threshold}]
    }
    return $verdicts
}

test search-1 {the passing end of the final bracket is returned, after 10 trials} -body {
    set ::trials 0
    proc counted {threshold values} {
        incr ::trials
        threshold_trial $threshold $values
    }
    set value [lindex [char::search deck.sp setup {0.0 1.0} {{D Q}} {counted 0.3}] 0]
    list [expr {$value >= 0.3 && $value - 0.3 < 1.0 / 256}] $::trials
} -result {1 10}

test search-2 {bits are searched on their own brackets in the same trials} -body {
    proc split_trial {values} {
        list [expr {[lindex $values 0] >= 0.25}] [expr {[lindex $values 1] >= 0.75}]
    }
    lmap value [char::search deck.sp hold {0.0 1.0} {{D0 Q0} {D1 Q1}} split_trial] {format %.4f $value}
} -result {0.2500 0.7500}

test search-3 {both ends passing stops with the deck's name} -body {
    char::search build/char/x/hold_rise.sp hold {0.0 1.0} {{D Q}} {threshold_trial -1}
} -returnCodes error -match glob -result {build/char/x/hold_rise.sp: hold of D passes at both ends*}

test search-4 {both ends failing stops with the deck's name} -body {
    char::search build/char/x/setup_fall.sp setup {0.0 1.0} {{D Q}} {threshold_trial 2}
} -returnCodes error -match glob -result {build/char/x/setup_fall.sp: setup of D fails at both ends*}

test search-5 {a bracket that passes only at its low end stops with the deck's name} -body {
    proc inverted {values} {
        lmap value $values {expr {$value < 0.5}}
    }
    char::search width.sp width {0.0 1.0} {{CLK CLK}} inverted
} -returnCodes error -match glob -result {width.sp: width of CLK passes at 0.0 ns and fails at 1.0 ns*}

test search-6 {one bit missing its bracket stops the search of all} -body {
    proc one_bad {values} {
        list [expr {[lindex $values 0] >= 0.5}] 0
    }
    char::search deck.sp setup {0.0 1.0} {{D0 Q0} {D1 Q1}} one_bad
} -returnCodes error -match glob -result {deck.sp: setup of D1 fails at both ends*}

# width search on a fake register in place of ngspice. Each bit writes a new value on a rising
# clock edge, 0.3 ns later, when the high pulse after the edge and the low phase before it reach
# that value's need; otherwise Q stays
proc fake_register {needs script} {
    set saved {}
    foreach name {new_deck set_source set_load transient close_session} {
        rename char::$name ::saved_$name
        lappend saved $name
    }
    set ::fake_needs $needs
    array unset ::fake_states
    array unset ::fake_sources
    proc char::new_deck {contextName name instances states args} {
        upvar 1 $contextName context
        foreach instance $instances state $states {
            set ::fake_states($instance) $state
        }
        return [dict create deck [file join [dict get $context folder] $name.sp]]
    }
    proc char::set_source {sessionName source points} {
        set corners {}
        foreach {t v} $points {
            lappend corners [expr {$t * 1e9}] $v
        }
        set ::fake_sources($source) $corners
    }
    proc char::set_load {args} {}
    proc char::close_session {args} {}
    proc char::transient {sessionName stop vectors} {
        set columns [dict create]
        foreach vector $vectors {
            if {[regexp {^v\(clk_(\w+)\)$} $vector -> instance]} {
                dict set columns $vector $::fake_sources(vclk_$instance)
            } elseif {[regexp {^v\(q_(\w+)_([0-9]+)\)$} $vector -> instance k]} {
                dict set columns $vector [fake_q $instance $k $stop]
            } else {
                error "the fake register has no vector $vector"
            }
        }
        set times [list 0.0 $stop]
        dict for {vector corners} $columns {
            foreach {t v} $corners {
                if {$t < $stop} {
                    lappend times $t
                }
            }
        }
        set times [lsort -real -unique $times]
        set table [dict create time $times]
        dict for {vector corners} $columns {
            dict set table $vector [lmap t $times {piecewise $corners $t}]
        }
        return $table
    }
    catch {uplevel 1 $script} result options
    foreach name $saved {
        rename char::$name {}
        rename ::saved_$name char::$name
    }
    return -options $options $result
}

# times at which piecewise-linear corners cross a level in a sense; a peak that only touches
# the level rises and falls there
proc fake_crossings {corners level sense} {
    set found {}
    foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
        if {($sense eq "rise" && $v0 < $level && $v1 >= $level) || ($sense eq "fall" && $v0 >= $level && $v1 < $level)} {
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $found
}

proc fake_q {instance k stop} {
    set vsup 1.2
    set half [expr {$vsup / 2}]
    set clock $::fake_sources(vclk_$instance)
    set data $::fake_sources(vd_${instance}_$k)
    set q [string index $::fake_states($instance) 0]
    set corners [list 0.0 [expr {$q * $vsup}]]
    set falls [fake_crossings $clock $half fall]
    foreach rise [fake_crossings $clock $half rise] {
        set before 1e9
        set after 1e9
        foreach fall $falls {
            if {$fall < $rise} {
                set before [expr {$rise - $fall}]
            } elseif {$after == 1e9} {
                set after [expr {$fall - $rise}]
            }
        }
        set d [expr {[piecewise $data $rise] > $half}]
        set needs [lindex $::fake_needs $k]
        if {$d != $q && $after >= [dict get $needs high $d] && $before >= [dict get $needs low $d]} {
            lappend corners [expr {$rise + 0.29}] [expr {$q * $vsup}] [expr {$rise + 0.31}] [expr {$d * $vsup}]
            set q $d
        }
    }
    lappend corners $stop [expr {$q * $vsup}]
    return $corners
}

# each table value within one search step above the larger need of its level, else the value
proc width_misses {needs bits} {
    set context [dict create vsup 1.2 bits $bits folder [file join [temporaryDirectory] width]]
    set tables [fake_register $needs {char::width_tables context}]
    set result {}
    foreach level {high low} top {1.0 1.9} {
        set need [tcl::mathfunc::max {*}[lmap bit $needs {tcl::mathfunc::max {*}[dict values [dict get $bit $level]]}]]
        set marks {}
        foreach value [dict get $tables $level] slew $char::related_slews {
            set step [expr {($top + [char::ramp $slew] / 2) / 256.0}]
            lappend marks [expr {$value >= $need && $value <= $need + $step ? "ok" : [format %.4f $value]}]
        }
        lappend result $level $marks
    }
    return $result
}

test width-1 {the high and low widths are those of the value that needs the longer pulse, a 0} -body {
    width_misses {{high {0 0.30 1 0.20} low {0 0.55 1 0.40}}} {{D Q}}
} -result {high {ok ok ok} low {ok ok ok}}

test width-2 {the high and low widths are those of the value that needs the longer pulse, a 1} -body {
    width_misses {{high {0 0.20 1 0.30} low {0 0.40 1 0.55}}} {{D Q}}
} -result {high {ok ok ok} low {ok ok ok}}

test width-3 {in a register of two bits the widths are the largest over bits and values} -body {
    width_misses {{high {0 0.30 1 0.20} low {0 0.40 1 0.50}} {high {0 0.20 1 0.35} low {0 0.60 1 0.40}}} {{D0 Q0} {D1 Q1}}
} -result {high {ok ok ok} low {ok ok ok}}

test width-4 {a register that never writes a 0 stops the search with the deck's name} -body {
    width_misses {{high {0 1e9 1 0.20} low {0 0.40 1 0.40}}} {{D Q}}
} -returnCodes error -match glob -result {*width.sp: reference run failed, Q does not capture 0 after a high pulse of 2.0 ns}

# source waveforms
test points-1 {separate ramps keep their corners} -body {
    char::points 0 {{1.0 0.1 1.2} {3.0 0.1 0}}
} -result {0.000000e+00 0 1.000000e-09 0 1.100000e-09 1.2 3.000000e-09 1.2 3.100000e-09 0}

test points-2 {a pulse shorter than its ramp becomes a triangle at the ramps' crossing} -body {
    char::points 0 {{1.0 1.0 1.2} {1.5 1.0 0}}
} -result {0.000000e+00 0 1.000000e-09 0 1.750000e-09 0.9 2.500000e-09 0}

test points-3 {a change that starts before the previous one is an error} -body {
    char::points 0 {{1.0 0.1 1.2} {0.5 0.1 0}}
} -returnCodes error -match glob -result {*does not meet*}

test ramp-1 {a straight ramp holds the 20% to 80% slew in 60% of its length} -body {
    format %.4f [char::ramp 0.06]
} -result 0.1000

# measures
test delay-1 {clock-to-Q is from the clock's 50% to Q's 50%} -body {
    format %.4f [char::clock_to_q [capture_table 0.15] clk q 1.2 rise 0 3]
} -result 0.1500

test delay-2 {Q that does not move gives no delay} -body {
    char::clock_to_q [dict merge [segments clk {0 0 0.99 0 1.01 1.2 3 1.2}] [segments q {0 0 3 0}]] clk q 1.2 rise 0 3
} -result {}

test slew-1 {output slew from 20% to 80%} -body {
    format %.4f [char::transition [segments q {0 0 1.0 0 1.1 1.2 3 1.2}] q 1.2 rise 0 3]
} -result 0.0600

test slew-2 {falling output slew from 80% to 20%} -body {
    format %.4f [char::transition [segments q {0 1.2 1.0 1.2 1.2 0 3 0}] q 1.2 fall 0 3]
} -result 0.1200

test energy-1 {supply energy of a 1 mA pulse of 1 ns at 1.2 V is 1.2 pJ} -body {
    set table [segments i(vvdd) {0 0 1.0 0 1.001 -0.001 2.0 -0.001 2.001 0 3 0}]
    format %.4f [expr {[char::supply_energy $table vvdd 1.2 0 3] * 1e12}]
} -result 1.2000

# inputs
test corners-1 {corners of the locked limits} -body {
    dict get [char::corners [file join $root signoff spire.limits.toml]] slow_1p08V_m40C
} -result {process ss vdd 1.08 temp -40}

test corners-2 {a corner without a temperature is refused} -body {
    char::corners [file join $cases no_temp.toml]
} -returnCodes error -match glob -result {*no_temp.toml: a corner has no temp}

test corners-3 {a garbled line is refused with its number} -body {
    char::corners [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml: line 4 is not a key and value*}

test corners-4 {a file without corners is refused} -body {
    char::corners [file join $cases no_corner.toml]
} -returnCodes error -match glob -result {*has no \[\[corner\]\]}

test corners-5 {a missing file is refused} -body {
    char::corners [file join $cases nokit.toml]
} -returnCodes error -match glob -result {*nokit.toml does not exist}

test nets-1 {inner nets are every device terminal but the ports} -body {
    char::nets [bench::read_text [file join $cases register.spice]] reg
} -result {a b clkb}

test nets-2 {a device line of an unknown kind is refused} -body {
    char::nets ".subckt reg D CLK Q VDD VSS\nL1 a b 1n\n.ends" reg
} -returnCodes error -match glob -result {netlist line of reg not understood*}

test nets-3 {a missing subcircuit is refused} -body {
    char::nets [bench::read_text [file join $cases register.spice]] other
} -returnCodes error -match glob -result {*no devices in .subckt other}

# 25.92 x 5.04 um, spire_pl1_1 as drawn before its C2 keeper
test area-1 {area from the LEF size} -body {
    format %.4f [char::area [file join $cases spire_pl1_1_25p92.lef] spire_pl1_1]
} -result 130.6368

test area-2 {a LEF without the macro is refused} -body {
    char::area [file join $root lef spire_tap.lef] spire_pl1_1
} -returnCodes error -match glob -result {*spire_tap.lef has no MACRO spire_pl1_1}

test liberty-1 {a table value that is not a number is refused} -body {
    char::numbers {0.1 {} 0.3}
} -returnCodes error -match glob -result {table value '' is not a number}

# registers of several bits
test bits-1 {each D and Q of a two-bit register has its own source and load in a deck} -body {
    set corner [dict create vdd 1.2 header {}]
    set context [char::context reg2 [file join $cases register2.spice] typ $corner [makeDirectory reg2]]
    set text [char::deck reg2 {} net.spice reg2 [dict get $context ports] [dict get $context bits] a 1.2 {} ""]
    list [dict get $context bits] [regexp -line -inline {^xa .*$} $text] [regexp -all -line -inline {^(?:vd|cl)_a_1 .*$} $text]
} -result {{{D0 Q0} {D1 Q1}} {{xa d_a_0 d_a_1 clk_a q_a_0 q_a_1 vdd_a 0 reg2}} {{vd_a_1 d_a_1 0 pwl(0 0 1 0)} {cl_a_1 q_a_1 0 1f}}}

test bits-2 {a Q without its D is refused} -body {
    char::context reg2 [file join $cases register_q_alone.spice] typ [dict create vdd 1.2 header {}] [makeDirectory reg2]
} -returnCodes error -result {.subckt reg2 has Q1 but no D1}

# job results in the characteriser's own shape; the numbers of each bit differ from the others
proc register_tables {bits} {
    set grid [expr {[llength $char::clock_slews] * [llength $char::loads]}]
    set rows [llength $char::clock_slews]
    set columns [llength $char::loads]
    set delay [dict create]
    set constraints [dict create]
    set pins [dict create data_rise_cap {} data_fall_cap {}]
    set k 0
    foreach bit $bits {
        lassign $bit data output
        foreach key {cell_rise rise_transition cell_fall fall_transition} offset {0.1 0.05 0.2 0.04} {
            dict set delay $key $output [lrepeat $grid [expr {$offset + 0.01 * $k}]]
        }
        foreach job {setup_rise setup_fall hold_rise hold_fall} offset {0.03 0.02 0.25 0.24} {
            set row [lrepeat [llength $char::related_slews] [expr {$offset + 0.001 * $k}]]
            dict set constraints $job $data [lrepeat [llength $char::data_slews] $row]
        }
        dict set pins data_rise_cap $data [expr {0.004 + 0.0001 * $k}]
        dict set pins data_fall_cap $data [expr {0.0041 + 0.0001 * $k}]
        incr k
    }
    foreach sense {rise fall} base {0.05 0.03} quiet {0.01 0.008} {
        set switching {}
        set clock {}
        for {set row 0} {$row < $rows} {incr row} {
            lappend clock [expr {$quiet + 0.0001 * $row}]
            for {set column 0} {$column < $columns} {incr column} {
                lappend switching [expr {$base * [llength $bits] + 0.001 * $row + 0.0001 * $column}]
            }
        }
        dict set delay switching_$sense $switching
        dict set pins clock_$sense $clock
    }
    set data_energy [lrepeat [llength $char::data_slews] 0.005]
    dict set pins clock_rise_cap 0.008
    dict set pins clock_fall_cap 0.0082
    foreach key {data_rise_clock_low data_fall_clock_low data_rise_clock_high data_fall_clock_high} {
        dict set pins $key $data_energy
    }
    dict set pins leakage {000 0.5 001 0.6 010 0.7 011 0.4 100 0.5 101 0.6 110 0.7 111 0.4}
    set width [lrepeat [llength $char::related_slews] 0.2]
    return [dict merge [dict create delay $delay pins $pins width [dict create high $width low $width]] $constraints]
}

proc register_library {cell bits tables} {
    set text [char::register_cell_text $cell 100.0 $bits $tables]
    set library [char::library_text spire_case {process tt vdd 1.2 temp 25} [list [list $cell $text]]]
    return [liberty::cell [liberty::parse $library case.lib] $cell]
}

proc first_value {cell pin type table} {
    foreach timing [liberty::timings [liberty::pin $cell $pin]] {
        if {[liberty::timing_type $timing] eq $type} {
            return [lindex [dict get [liberty::table $timing $table] values] 0 0]
        }
    }
}

proc energy_row {cell pin sense row} {
    set group [lindex [liberty::groups [liberty::pin $cell $pin] internal_power] 0]
    return [format %.6g [lindex [dict get [liberty::table $group ${sense}_power] values] $row 0]]
}

set two_bits {{D0 Q0} {D1 Q1}}

test lib-1 {a two-bit register has an ff group and pins of its own for each bit} -body {
    set cell [register_library spire_pl2_1 $two_bits [register_tables $two_bits]]
    list [liberty::ffs $cell] [liberty::pins $cell] [lmap pin {Q0 Q1} {liberty::function [liberty::pin $cell $pin]}]
} -result {{{names {IQ0 IQN0} clocked_on CLK next_state D0} {names {IQ1 IQN1} clocked_on CLK next_state D1}} {CLK D0 D1 Q0 Q1} {IQ0 IQ1}}

test lib-2 {each bit's arcs and checks come from its own tables} -body {
    set cell [register_library spire_pl2_1 $two_bits [register_tables $two_bits]]
    list [first_value $cell Q0 rising_edge cell_rise] [first_value $cell Q1 rising_edge cell_rise] \
        [first_value $cell Q1 rising_edge fall_transition] [first_value $cell D0 setup_rising rise_constraint] \
        [first_value $cell D1 setup_rising rise_constraint] [first_value $cell D1 hold_rising fall_constraint] \
        [liberty::attribute [liberty::pin $cell D1] rise_capacitance]
} -result {0.1 0.11 0.05 0.03 0.031 0.241 0.0041}

# switching of 0.05 per bit plus 0.001 a slew row, less the quiet rising edge of 0.01 plus 0.0001 a row
test lib-3 {each Q has its share of the switching energy less the quiet rising clock edge} -body {
    set cell [register_library spire_pl2_1 $two_bits [register_tables $two_bits]]
    list [energy_row $cell Q0 rise 0] [energy_row $cell Q1 rise 6] [energy_row $cell Q1 fall 6] [energy_row $cell CLK rise 0]
} -result {0.045 0.0477 0.0277 0.01}

test lib-4 {the same energy split holds for one bit} -body {
    set cell [register_library spire_pl1_1 {{D Q}} [register_tables {{D Q}}]]
    list [energy_row $cell Q rise 0] [energy_row $cell Q fall 6]
} -result {0.04 0.0254}

test lib-5 {leakage states name every bit, and the cell's figure is their mean} -body {
    set cell [register_library spire_pl2_1 $two_bits [register_tables $two_bits]]
    set groups [liberty::groups $cell leakage_power]
    list [llength $groups] [liberty::attribute [lindex $groups 0] when] [liberty::attribute [lindex $groups end] when] \
        [liberty::attribute $cell cell_leakage_power]
} -result {8 !CLK&!D0&!Q0&!D1&!Q1 CLK&D0&Q0&D1&Q1 0.55}

test lib-6 {a one-bit register keeps D, Q and ff (IQ, IQN)} -body {
    set cell [register_library spire_pl1_1 {{D Q}} [register_tables {{D Q}}]]
    list [liberty::ffs $cell] [liberty::pins $cell] [liberty::attribute [lindex [liberty::groups $cell leakage_power] 2] when]
} -result {{{names {IQ IQN} clocked_on CLK next_state D}} {CLK D Q} !CLK&D&!Q}

test lib-7 {a delay table without one bit is refused} -body {
    set tables [register_tables $two_bits]
    dict set tables delay cell_fall [dict remove [dict get $tables delay cell_fall] Q1]
    char::register_cell_text spire_pl2_1 100.0 $two_bits $tables
} -returnCodes error -result {spire_pl2_1: the delay cell_fall table has no Q1}

test lib-8 {a hold table without one bit is refused} -body {
    set tables [register_tables $two_bits]
    dict set tables hold_rise [dict remove [dict get $tables hold_rise] D0]
    char::register_cell_text spire_pl2_1 100.0 $two_bits $tables
} -returnCodes error -result {spire_pl2_1: the hold_rise table has no D0}

test lib-9 {a table of a pin that the cell lacks is refused} -body {
    set tables [register_tables {{D0 Q0} {D1 Q1} {D2 Q2}}]
    char::register_cell_text spire_pl2_1 100.0 $two_bits $tables
} -returnCodes error -result {spire_pl2_1: the delay cell_rise table has Q2, which is no pin of the cell}

test lib-10 {a delay table one value short is refused} -body {
    set tables [register_tables $two_bits]
    dict set tables delay rise_transition Q1 [lrange [dict get $tables delay rise_transition Q1] 1 end]
    char::register_cell_text spire_pl2_1 100.0 $two_bits $tables
} -returnCodes error -result {spire_pl2_1: the rise_transition table of Q1 has 48 values where its axes need 49}

test lib-11 {a value that is not a number is refused} -body {
    set tables [register_tables $two_bits]
    dict set tables delay switching_fall [lreplace [dict get $tables delay switching_fall] 3 3 nan]
    char::register_cell_text spire_pl2_1 100.0 $two_bits $tables
} -returnCodes error -result {spire_pl2_1: the switching_fall table has 'nan', not a number}

test lib-12 {a constraint row one value short is refused} -body {
    set tables [register_tables $two_bits]
    dict set tables setup_fall D1 [lreplace [dict get $tables setup_fall D1] 2 2 {0.1 0.2}]
    char::register_cell_text spire_pl2_1 100.0 $two_bits $tables
} -returnCodes error -result {spire_pl2_1: row 3 of the setup_fall table of D1 has 2 values where its axes need 3}

test lib-13 {a delay result without the switching energy is refused} -body {
    set tables [register_tables $two_bits]
    dict set tables delay [dict remove [dict get $tables delay] switching_rise]
    char::register_cell_text spire_pl2_1 100.0 $two_bits $tables
} -returnCodes error -result {spire_pl2_1: the delay result has no switching_rise}

test lib-14 {a garbled result is refused} -body {
    set tables [register_tables $two_bits]
    dict set tables width "high \{"
    char::register_cell_text spire_pl2_1 100.0 $two_bits $tables
} -returnCodes error -result {spire_pl2_1: no width result}

test lib-15 {a leakage state missing is refused} -body {
    set tables [register_tables $two_bits]
    dict set tables pins leakage [dict remove [dict get $tables pins leakage] 101]
    char::register_cell_text spire_pl2_1 100.0 $two_bits $tables
} -returnCodes error -result {spire_pl2_1: the leakage states are '000 001 010 011 100 110 111', not 000 001 010 011 100 101 110 111}

# facts read before any run, in a folder laid out as the repository's
proc facts_folder {netlist} {
    set folder [makeDirectory facts_[clock microseconds]]
    file mkdir [file join $folder build extracted] [file join $folder lef]
    file copy [file join $::cases $netlist] [file join $folder build extracted reg2.spice]
    foreach cell {reg2 spire_tap} {
        makeFile "MACRO $cell\n  SIZE 10.0 BY 5.04 ;\nEND $cell\n" $cell.lef [file join $folder lef]
    }
    return $folder
}

proc facts_in {folder lefs} {
    set here [pwd]
    cd $folder
    set status [catch {char::cell_facts reg2 $lefs} result]
    cd $here
    return -code $status $result
}

test facts-1 {areas and bits of a two-bit register} -body {
    facts_in [facts_folder register2.spice] lef
} -result {reg2 {area 50.4 bits {{D0 Q0} {D1 Q1}}} spire_tap {area 50.4}}

test facts-2 {a Q without its D stops the characteriser before any run} -body {
    facts_in [facts_folder register_q_alone.spice] lef
} -returnCodes error -result {.subckt reg2 has Q1 but no D1}

test facts-3 {a folder without the cell's LEF stops the characteriser before any run} -body {
    set folder [facts_folder register2.spice]
    file mkdir [file join $folder scratch]
    facts_in $folder scratch
} -returnCodes error -result {scratch/reg2.lef does not exist}

test main-1 {a command line of the wrong length is refused with the usage} -body {
    char::main {lib signoff/spire.limits.toml build/lib spire_pl2_1}
} -returnCodes error -match glob -result {usage: tclsh char/char.tcl lib LIMITS OUTDIR CELLS CORNERS|all \[LEFDIR\]*}

# ngspice sessions against a fake ngspice in pipe mode
test session-1 {a table written by ngspice is read back in ns} -body {
    set session [fake_session good]
    set table [char::transient session 2 {v(q)}]
    char::close_session session
    restore_path
    bench::column $table time
} -result {0.0 1.0 2}

test session-2 {a garbled table stops with the deck's name} -body {
    set session [fake_session garbled]
    set deck [dict get $session deck]
    set status [catch {char::transient session 2 {v(q)}} message]
    char::close_session session
    restore_path
    list $status [string match "$deck:*is not a number" $message]
} -result {1 1}

test session-3 {a table that ngspice did not write stops with the deck's name} -body {
    set session [fake_session missing]
    set deck [dict get $session deck]
    set status [catch {char::transient session 2 {v(q)}} message]
    char::close_session session
    restore_path
    list $status [string match "$deck:*does not exist" $message]
} -result {1 1}

test session-4 {an ngspice error stops with the deck's name} -body {
    set session [fake_session error]
    set deck [dict get $session deck]
    set status [catch {char::transient session 2 {v(q)}} message]
    char::close_session session
    restore_path
    list $status [string match "$deck: ngspice reported 'Error: no such vector*" $message]
} -result {1 1}

test session-5 {a run that ends short of its stop time is refused} -body {
    set session [fake_session good]
    set deck [dict get $session deck]
    set status [catch {char::transient session 3 {v(q)}} message]
    char::close_session session
    restore_path
    list $status [string match "$deck: the run ended at 2.0 ns, not at 3 ns" $message]
} -result {1 1}

test result-1 {a job folder without a result is an error} -body {
    char::read_result [makeDirectory empty_job]
} -returnCodes error -match glob -result {*left no result.tcl}

test result-2 {a garbled result is an error} -body {
    set folder [makeDirectory garbled_job]
    makeFile "result \{" result.tcl $folder
    char::read_result $folder
} -returnCodes error -match glob -result {*result.tcl is not a result}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}
