# window of each register against its write need and its race bound, in every generator mode
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here history.tcl]
source [file join $here register.tcl]

namespace eval window {
    variable modes {clocked gap stop_low stop_high}
    variable stop_modes {stop_low stop_high}

    # a register tagged clocked keeps no state through a stop, so it runs these modes alone
    variable clocked_modes {clocked gap}

    # the block's clock skew budget and the mismatch corner of the write need
    variable skew_ps 20
    variable sigmas 4.5

    # write-need search: both ends first, then 8 halvings of the bracket. A search seeded from
    # another corner's need takes the sixteenth of the bracket that holds it and 4 halvings,
    # so it ends on the same grid as the full search.
    variable bracket_ps {5 600}
    variable steps 8
    variable seeded_steps 4
    variable clkb_fall_ps 40
    variable load_ff 2

    # storage nodes of every latch core, whose load PMOS are made strong
    variable storage {^x[0-9]+_q[qb]$}

    # write needs of each register and corner, from which other corners seed their searches
    variable needs_cache [file join build window_needs]
}

# the register's netlist with the generator's output cut from the latch's CLKB, which becomes a port,
# and gate offsets that make the CLKB-gated devices weak and the load PMOS strong
proc window::cut_netlist {text cell net generator storage} {
    variable sigmas
    set out {}
    set inside 0
    set found 0
    set offsets {}
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt* [lindex $tokens 0]] && [lindex $tokens 1] eq $cell} {
            set inside 1
            set found 1
            lappend out "[join $tokens { }] $net"
            continue
        }
        if {$inside && [string match -nocase .ends* [lindex $tokens 0]]} {
            lappend out {*}$offsets
            set inside 0
            lappend out $line
            continue
        }
        if {!$inside || ![string match -nocase x* [lindex $tokens 0]] || [llength $tokens] < 6} {
            lappend out $line
            continue
        }
        lassign $tokens name drain gate source bulk model
        set parameters [lrange $tokens 6 end]
        set terminals [list $drain $gate $source]
        set generator_side 0
        foreach terminal $terminals {
            if {[string match -nocase ${generator}* $terminal]} {
                set generator_side 1
            }
        }
        if {$generator_side} {
            set replaced {}
            foreach terminal $terminals {
                lappend replaced [expr {$terminal eq $net ? "${net}_generator" : $terminal}]
            }
            lappend out [join [concat $name $replaced $bulk $model $parameters] " "]
            continue
        }
        set size [device_size $parameters]
        if {$model eq "sg13_lv_nmos" && $gate eq $net} {
            set offset [expr {-$sigmas * [bench::vth_sigma nmos {*}$size]}]
            set gate "${gate}_weak_$name"
            lappend offsets "V$name $gate $net [format %.5f $offset]"
        } elseif {$model eq "sg13_lv_pmos" && "VDD" in [list $drain $source]
                && [lsearch -regexp [list $drain $source] $storage] >= 0 && [regexp $storage $gate]} {
            set offset [expr {-$sigmas * [bench::vth_sigma pmos {*}$size]}]
            set original $gate
            set gate "${gate}_strong_$name"
            lappend offsets "V$name $gate $original [format %.5f $offset]"
        }
        lappend out [join [concat $name $drain $gate $source $bulk $model $parameters] " "]
    }
    if {!$found} {
        error "the netlist has no subcircuit $cell"
    }
    set weak [llength [lsearch -all -glob $offsets "*_weak_*"]]
    set strong [llength [lsearch -all -glob $offsets "*_strong_*"]]
    if {$weak == 0 || $strong == 0} {
        error "cut of $cell found $weak CLKB-gated devices and $strong load PMOS; expected some of each"
    }
    return [list [join $out \n] $weak $strong]
}

proc window::device_size {parameters} {
    set w ""
    set l ""
    foreach parameter $parameters {
        regexp -nocase {^w=(\S+)$} $parameter -> w
        regexp -nocase {^l=(\S+)$} $parameter -> l
    }
    if {$w eq "" || $l eq ""} {
        error "device without w or l: $parameters"
    }
    return [list [bench::micron $w] [bench::micron $l]]
}

# one trial deck: every mode's copy of the cut register with its own CLKB level and window. Every
# bit of a copy takes the same D, and the copy writes only when all its bits take both values.
proc window::trial_deck {cell ports bits vsup levels windows} {
    variable clkb_fall_ps
    variable load_ff
    set half [expr {$vsup / 2.0}]
    set lines [list "$cell write need trial"]
    lappend lines ".include [bench::env SIGNOFF_HEADER]" ".include cut.spice"
    lappend lines "Vvdd vdd 0 $vsup" "Vvss vss 0 0"
    lappend lines "Vclk clk 0 PWL(0 0 1n 0 1.05n $vsup 3n $vsup 3.05n 0 5n 0 5.05n $vsup 7n $vsup 7.05n 0 9n 0 9.05n $vsup 11n $vsup 11.05n 0)"
    lappend lines "Vd d 0 PWL(0 0 3n 0 3.05n $vsup 7n $vsup 7.05n 0)"
    set k 0
    foreach level $levels width $windows {
        set points [list 0 $level]
        foreach edge {1 5 9} trial [list 1500 $width $width] {
            set lead [expr {$clkb_fall_ps * ($level - $half) / $level}]
            set start [expr {$edge * 1000 + 25 + $trial - $lead}]
            lappend points [format %.3fp $start] $level [format %.3fp [expr {$start + $clkb_fall_ps}]] 0
            set back [expr {$edge * 1000 + 2150}]
            lappend points [format %.3fp $back] 0 [format %.3fp [expr {$back + $clkb_fall_ps}]] $level
        }
        lappend lines "Vclkb$k clkb$k 0 PWL([join $points { }])"
        set nets {}
        foreach port $ports {
            set d [lsearch -index 0 $bits $port]
            set q [lsearch -index 1 $bits $port]
            if {$d >= 0} {
                lappend nets d
            } elseif {$q >= 0} {
                lappend nets q${k}_$q
                lappend lines "Cq${k}_$q q${k}_$q vss ${load_ff}f"
            } else {
                lappend nets [string tolower $port]
            }
        }
        lappend lines "X$k [join $nets { }] clkb$k ${cell}_cut"
        incr k
    }
    lappend lines ".control" "tran 2p 13n 0 10p"
    for {set k 0} {$k < [llength $levels]} {incr k} {
        for {set b 0} {$b < [llength $bits]} {incr b} {
            lappend lines "meas tran preset${k}_$b find v(q${k}_$b) at=4.9n" "meas tran one${k}_$b find v(q${k}_$b) at=8.9n" \
                "meas tran zero${k}_$b find v(q${k}_$b) at=12.9n"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# trial outcome of each copy: 1 when every bit took both values, 0 when not; a failed preset stops the run
proc window::trial_results {log deck count bit_count vsup} {
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $log] {
        dict set values $name $value
    }
    set results {}
    for {set k 0} {$k < $count} {incr k} {
        set written 1
        for {set b 0} {$b < $bit_count} {incr b} {
            foreach name [list preset${k}_$b one${k}_$b zero${k}_$b] {
                if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                    error "$deck: no value for $name"
                }
            }
            if {[dict get $values preset${k}_$b] > 0.1 * $vsup} {
                error "$deck: bit $b of copy $k did not take its preset 0 with a 1.5 ns window"
            }
            if {!([dict get $values one${k}_$b] > 0.9 * $vsup && [dict get $values zero${k}_$b] < 0.1 * $vsup)} {
                set written 0
            }
        }
        lappend results $written
    }
    return $results
}

# bisection of every mode's write need in lock step. Both ends of each copy's bracket are checked
# before any halving. A copy with a seed starts from the sixteenth of the full bracket that holds
# the seed; when that bracket misses, the copy falls back to the full bracket, whose ends are
# checked in two more runs. A copy whose full bracket misses gets the reason in place of a need.
# Returns {needs {...} seeded N fallbacks N}.
proc window::write_needs {cell vsup levels runner {seeds {}}} {
    variable bracket_ps
    variable steps
    variable seeded_steps
    set count [llength $levels]
    lassign $bracket_ps low high
    set width [expr {double($high - $low) / (1 << $seeded_steps)}]
    set lows {}
    set highs {}
    set left {}
    set seeded 0
    for {set k 0} {$k < $count} {incr k} {
        set seed [lindex $seeds $k]
        if {[string is double -strict $seed] && $seed > $low && $seed <= $high} {
            set cell_index [expr {min((1 << $seeded_steps) - 1, max(0, int(ceil(($seed - $low) / $width)) - 1))}]
            lappend lows [expr {$low + $cell_index * $width}]
            lappend highs [expr {$low + ($cell_index + 1) * $width}]
            lappend left $seeded_steps
            incr seeded
        } else {
            lappend lows $low
            lappend highs $high
            lappend left $steps
        }
    }

    set at_low [{*}$runner low $lows]
    set at_high [{*}$runner high $highs]
    set failed [lrepeat $count ""]
    set fallbacks {}
    for {set k 0} {$k < $count} {incr k} {
        if {![lindex $at_low $k] && [lindex $at_high $k]} {
            continue
        }
        if {[lindex $left $k] < $steps} {
            lappend fallbacks $k
            lset lows $k $low
            lset highs $k $high
            lset left $k $steps
        } elseif {[lindex $at_low $k]} {
            lset failed $k "the bracket's low end ($low ps) already writes (writeneed_low.sp)"
        } else {
            lset failed $k "the bracket's high end ($high ps) does not write (writeneed_high.sp)"
        }
    }
    if {[llength $fallbacks]} {
        set at_low [{*}$runner fallback_low $lows]
        set at_high [{*}$runner fallback_high $highs]
        foreach k $fallbacks {
            if {[lindex $at_low $k]} {
                lset failed $k "the bracket's low end ($low ps) already writes (writeneed_fallback_low.sp)"
            } elseif {![lindex $at_high $k]} {
                lset failed $k "the bracket's high end ($high ps) does not write (writeneed_fallback_high.sp)"
            }
        }
    }

    set total [tcl::mathfunc::max {*}$left]
    for {set step 1} {$step <= $total} {incr step} {
        set middles {}
        foreach a $lows b $highs remaining $left {
            lappend middles [expr {$step <= $remaining ? ($a + $b) / 2.0 : $b}]
        }
        set results [{*}$runner step$step $middles]
        for {set k 0} {$k < $count} {incr k} {
            if {$step > [lindex $left $k]} {
                continue
            }
            if {[lindex $results $k]} {
                lset highs $k [lindex $middles $k]
            } else {
                lset lows $k [lindex $middles $k]
            }
        }
    }
    set needs {}
    foreach need $highs reason $failed {
        lappend needs [expr {$reason eq "" ? $need : $reason}]
    }
    return [dict create needs $needs seeded $seeded fallbacks [llength $fallbacks]]
}

proc window::ngspice_trial {folder cell ports bits vsup levels name windows} {
    set deck writeneed_$name.sp
    bench::write_text [file join $folder $deck] [trial_deck $cell $ports $bits $vsup $levels $windows]
    set log [bench::ngspice $folder $deck]
    return [trial_results $log $deck [llength $levels] [llength $bits] $vsup]
}

# the write needs that another corner found for the register, as seeds for the given modes: the
# corner nearest to this one, by process, then supply, then temperature. A record that cannot be
# read seeds nothing, with a note, because the search checks its bracket anyway.
proc window::seeds {cell modes} {
    variable needs_cache
    set corner [bench::env SIGNOFF_CORNER]
    set here [list [bench::env SIGNOFF_PROCESS] [bench::env SIGNOFF_VDD] [bench::env SIGNOFF_TEMP]]
    set best ""
    foreach path [lsort [glob -nocomplain -directory [file join $needs_cache $cell] *.txt]] {
        set name [file rootname [file tail $path]]
        if {$name eq $corner} {
            continue
        }
        if {[catch {needs_record [bench::read_text $path]} record]} {
            bench::note "write needs of $cell at $name not used as seeds: $record"
            continue
        }
        lassign [dict get $record corner] process vdd temp
        set distance [list [expr {$process ne [lindex $here 0]}] [expr {abs($vdd - [lindex $here 1])}] [expr {abs($temp - [lindex $here 2])}]]
        if {$best eq "" || [closer $distance [lindex $best 1]]} {
            set best [list $name $distance $record]
        }
    }
    if {$best eq ""} {
        bench::note "no other corner's write needs of $cell, so every search takes the full bracket"
        return {}
    }
    lassign $best name - record
    bench::note "write needs of $cell at $name seed the searches"
    return [lmap mode $modes {expr {[dict exists $record needs $mode] ? [dict get $record needs $mode] : ""}}]
}

proc window::closer {a b} {
    foreach x $a y $b {
        if {$x != $y} {
            return [expr {$x < $y}]
        }
    }
    return 0
}

proc window::needs_record {text} {
    if {[catch {dict size $text}] || ![dict exists $text corner] || ![dict exists $text needs]
            || [llength [dict get $text corner]] != 3 || [catch {dict size [dict get $text needs]}]} {
        error "not a record of a corner and its needs"
    }
    lassign [dict get $text corner] process vdd temp
    if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
        error "corner '[dict get $text corner]' has no supply or temperature"
    }
    dict for {mode need} [dict get $text needs] {
        if {![string is double -strict $need]} {
            error "need '$need' of mode $mode is not a number"
        }
    }
    return $text
}

# this corner's write needs of the register, written under a new name and renamed into place
proc window::keep_needs {cell modes needs} {
    variable needs_cache
    set found [dict create]
    foreach mode $modes need $needs {
        if {[string is double -strict $need]} {
            dict set found $mode $need
        }
    }
    if {[dict size $found] == 0} {
        return
    }
    set folder [file join $needs_cache $cell]
    file mkdir $folder
    set corner [bench::env SIGNOFF_CORNER]
    set record [dict create corner [list [bench::env SIGNOFF_PROCESS] [bench::env SIGNOFF_VDD] [bench::env SIGNOFF_TEMP]] needs $found]
    set temporary [file join $folder $corner.txt.[pid]]
    bench::write_text $temporary "$record\n"
    file rename -force $temporary [file join $folder $corner.txt]
}

# fastest arc of the kit's a22oi into a register's D pins, standing in for spire_a222oi_1: one gate
# for each bit, all driven alike
proc window::a22oi_deck {cell netlist ports bits vsup} {
    set lines [list "sg13g2_a22oi_1 into the D pins of $cell"]
    lappend lines ".include [bench::env SIGNOFF_HEADER]" ".include $netlist" ".include sg13g2_stdcell.spice"
    lappend lines "Vvdd vdd 0 $vsup" "Vvss vss 0 0" "Vclk clk 0 0"
    lappend lines "Va1 a1 0 PWL(0 0 1n 0 1.05n $vsup 3n $vsup 3.05n 0)" "Va2 a2 0 $vsup"
    lappend lines "Vb1 b1 0 PWL(0 0 5n 0 5.05n $vsup 7n $vsup 7.05n 0)" "Vb2 b2 0 $vsup"
    set nets {}
    foreach port $ports {
        set d [lsearch -index 0 $bits $port]
        set q [lsearch -index 1 $bits $port]
        if {$d >= 0} {
            lappend nets y$d
            lappend lines "Xgate$d y$d a1 a2 b1 b2 vdd vss sg13g2_a22oi_1" "Cwire$d y$d vss 1f"
        } elseif {$q >= 0} {
            lappend nets q$q
        } else {
            lappend nets [string tolower $port]
        }
    }
    lappend lines "Xload [join $nets { }] $cell"
    lappend lines ".control" "tran 2p 9n 0 10p"
    set half [expr {$vsup / 2.0}]
    for {set b 0} {$b < [llength $bits]} {incr b} {
        foreach {name input at sense} {a_fall a1 0.9n fall a_rise a1 2.9n rise b_fall b1 4.9n fall b_rise b1 6.9n rise} {
            set in_sense [expr {$sense eq "fall" ? "rise" : "fall"}]
            lappend lines "meas tran ${name}_$b trig v($input) val=$half $in_sense=1 td=$at targ v(y$b) val=$half $sense=1 td=$at"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc window::a22oi_delay {folder cell netlist ports bits vsup} {
    bench::write_text [file join $folder a22oi.sp] [a22oi_deck $cell $netlist $ports $bits $vsup]
    set log [bench::ngspice $folder a22oi.sp]
    set delays {}
    for {set b 0} {$b < [llength $bits]} {incr b} {
        foreach name {a_fall a_rise b_fall b_rise} {
            if {![regexp -line "^\\s*${name}_$b\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
                error "a22oi.sp: no value for ${name}_$b"
            }
            lappend delays "$name into bit $b" $value
        }
    }
    return [lindex [bench::worst min $delays] 1]
}

# one register's figures from its measured edges (s), the write needs of its modes (ps) and the
# gate delay (s)
proc window::report {edges needs gate_delay modes} {
    variable skew_ps
    if {[llength $needs] != [llength $modes]} {
        error "[llength $needs] write needs for the [llength $modes] modes [join $modes {, }]"
    }
    set failures 0
    set missing 0
    foreach edge [history::select $edges all] {
        set failed 0
        foreach bit [dict get $edge bits] {
            if {[dict get $bit changed] && (![dict get $bit captured] || [dict get $bit cq] eq "")} {
                set failed 1
                bench::note "edge [dict get $edge time] ns ([dict get $edge mode]) did not capture [dict get $bit value] in bit [dict get $bit bit]"
            }
        }
        incr failures $failed
        if {[dict get $edge window] eq ""} {
            incr missing
            bench::note "edge [dict get $edge time] ns ([dict get $edge mode]) has no window: CLKB did not fall through VDD/2 while CLK was high"
        }
    }
    bench::figure capture_failures $failures
    if {$failures} {
        error "$failures measured edges did not capture, so no margin can be given"
    }
    if {$missing} {
        error "$missing measured edges have no window, so no margin can be given"
    }
    bench::figure a22oi_ps [expr {$gate_delay * 1e12}]

    set write_margins {}
    set race_margins {}
    set unknown {}
    set fastest_of [dict create]
    set longest_of [dict create]
    foreach mode $modes need $needs {
        set widths {}
        set delays {}
        foreach edge [history::select $edges $mode] {
            lappend widths "edge [dict get $edge time] ns" [dict get $edge window]
            foreach bit [dict get $edge bits] {
                if {[dict get $bit cq] ne ""} {
                    lappend delays "edge [dict get $edge time] ns, bit [dict get $bit bit]" [dict get $bit cq]
                }
            }
        }
        set shortest [lindex [bench::worst min $widths] 1]
        set longest [lindex [bench::worst max $widths] 1]
        set fastest [lindex [bench::worst min $delays] 1]
        dict set fastest_of $mode $fastest
        dict set longest_of $mode $longest
        set bound [expr {$fastest + $gate_delay - $skew_ps * 1e-12}]
        bench::figure window_${mode}_ps [expr {$longest * 1e12}]
        bench::figure window_max_${mode}_ps [expr {$bound * 1e12}]
        bench::figure cq_fastest_${mode}_ps [expr {$fastest * 1e12}]
        bench::figure cq_slowest_${mode}_ps [expr {[lindex [bench::worst max $delays] 1] * 1e12}]
        lappend race_margins $mode [expr {($bound - $longest) * 1e12}]
        if {[string is double -strict $need]} {
            bench::figure window_min_${mode}_ps $need
            lappend write_margins $mode [expr {$shortest * 1e12 - $need}]
        } else {
            bench::note "no write need in mode $mode: $need"
            lappend unknown $mode
        }
    }
    if {[llength $unknown] == 0} {
        lassign [bench::worst min $write_margins] where margin
        bench::note "least write margin in mode $where"
        bench::figure write_margin_ps $margin
    }
    lassign [bench::worst min $race_margins] where margin
    bench::note "least race margin in mode $where"
    bench::figure race_margin_ps $margin

    set excess [first_edge_excess $fastest_of $longest_of]
    if {[llength $excess]} {
        lassign $excess where value drop growth
        bench::note "largest first-edge excess in mode $where: clock-to-Q drop [format %.4g $drop] ps, window growth [format %.4g $growth] ps"
        bench::figure first_edge_excess_ps $value
    }

    # gaps of 4 ns and 50 ns, compared edge by edge for each bit and captured value
    set window_changes {}
    set cq_changes {}
    foreach gap [history::select $edges gap] {
        foreach clocked [history::select $edges clocked] {
            foreach gap_bit [dict get $gap bits] clocked_bit [dict get $clocked bits] {
                if {![dict get $gap_bit changed] || ![dict get $clocked_bit changed]
                        || [dict get $clocked_bit value] != [dict get $gap_bit value]} {
                    continue
                }
                set label "bit [dict get $gap_bit bit], value [dict get $gap_bit value]"
                lappend window_changes $label [percent [dict get $gap window] [dict get $clocked window]]
                lappend cq_changes $label [percent [dict get $gap_bit cq] [dict get $clocked_bit cq]]
            }
        }
    }
    bench::figure gap_window_pct [lindex [bench::worst max $window_changes] 1]
    bench::figure gap_cq_pct [lindex [bench::worst max $cq_changes] 1]
    if {[llength $unknown]} {
        error "the write need search did not close in mode [join $unknown {, }], so no write margin can be given"
    }
}

# the first edge after a stop against a clocked one: the drop of the fastest clock-to-Q plus the
# growth of the longest window, each term as measured, so a negative one lowers the sum. Returns
# {mode excess drop growth} in ps for the stop mode with the larger excess, or nothing when the
# register ran no stop mode.
proc window::first_edge_excess {fastest longest} {
    variable stop_modes
    set excesses {}
    set terms {}
    foreach mode $stop_modes {
        if {![dict exists $fastest $mode]} {
            continue
        }
        if {![dict exists $longest $mode] || ![dict exists $fastest clocked] || ![dict exists $longest clocked]} {
            error "the first-edge excess of mode $mode needs its longest window and the clocked mode's figures"
        }
        set drop [expr {([dict get $fastest clocked] - [dict get $fastest $mode]) * 1e12}]
        set growth [expr {([dict get $longest $mode] - [dict get $longest clocked]) * 1e12}]
        dict set terms $mode [list $drop $growth]
        lappend excesses $mode [expr {$drop + $growth}]
    }
    if {[llength $excesses] == 0} {
        return {}
    }
    lassign [bench::worst max $excesses] mode excess
    return [list $mode $excess {*}[dict get $terms $mode]]
}

proc window::percent {value reference} {
    if {$value eq "" || $reference eq "" || $reference <= 0} {
        error "no value to compare ('$value' against '$reference')"
    }
    return [expr {100.0 * abs($value - $reference) / $reference}]
}

proc window::run {args} {
    set registers [register::registers $args clocked]
    set vsup [bench::env SIGNOFF_VDD]
    register::each $registers [list window::measure $vsup]
}

# one register: its edges from the shared history, the write need of each of its modes and the
# gate delay into its D pins
proc window::measure {vsup register} {
    variable modes
    variable clocked_modes
    variable storage
    set cell [dict get $register cell]
    set netlist [dict get $register netlist]
    set folder [dict get $register folder]
    set used [expr {[dict get $register tag] eq "clocked" ? $clocked_modes : $modes}]
    bench::note "modes of $cell: [join $used {, }]"
    lassign [history::shared $register $used $vsup] table part bits
    set edges [history::edges $table $vsup v(xdut.clkb) [history::outputs $bits] $part]
    set ports [lindex [register::bits [bench::read_text $netlist] $cell] 0]

    # write need at the lowest CLKB level of each mode
    set levels {}
    foreach mode $used {
        set pairs {}
        foreach edge [history::select $edges $mode] {
            lappend pairs "edge [dict get $edge time] ns" [dict get $edge high]
        }
        lappend levels [lindex [bench::worst min $pairs] 1]
    }
    lassign [cut_netlist [bench::read_text $netlist] $cell clkb x2_ $storage] text weak strong
    bench::note "write need with $weak CLKB-gated devices weak and $strong load PMOS strong"
    bench::write_text [file join $folder cut.spice] [string map [list ".subckt $cell " ".subckt ${cell}_cut "] $text]
    set search [write_needs $cell $vsup $levels [list window::ngspice_trial $folder $cell $ports $bits $vsup $levels] [seeds $cell $used]]
    set needs [dict get $search needs]
    keep_needs $cell $used $needs
    bench::figure write_need_seeded [dict get $search seeded]
    bench::figure write_need_fallbacks [dict get $search fallbacks]

    report $edges $needs [a22oi_delay $folder $cell $netlist $ports $bits $vsup] $used
}

bench::main [info script] window {CELL[:clocked] ?CELL[:clocked] ...?} window::run
