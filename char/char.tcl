set here [file dirname [file normalize [info script]]]
source [file join $here .. benches bench.tcl]
source [file join $here .. benches register.tcl]

namespace eval char {
    # table axes (ns and pF)
    variable clock_slews {0.0186 0.04 0.075 0.12 0.18 0.27 0.4}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable data_slews {0.0186 0.25 0.8}
    variable related_slews {0.0186 0.15 0.4}
    variable data_max_slew 0.8

    # a straight ramp whose 20% to 80% part is the slew
    variable slew_share 0.6

    # every measured edge follows a sharp rising edge 4 ns earlier; runs start from the state
    # that a reference run reaches at preset_ns, and the measured edge starts lead_ns later.
    # The lead leaves room for the slowest D ramp at the earliest setup of the bracket.
    variable edge_slew 0.0186
    variable prior_rise 0.3
    variable prior_fall 1.3
    variable data_change 1.1
    variable preset_ns 2.6
    variable lead_ns 1.7

    # every edge's energy is taken over at least this long, because the generator is still
    # settling 1 ns after the edge, and Q's energy is taken against a quiet edge's
    variable energy_ns 2.0

    # searches: both ends first, then halvings; setup by push-out, widths by the same rule
    variable steps 8
    variable pushout 0.10
    variable constraint_load 0.001
    variable brackets {setup {-0.8 0.8} hold {-0.3 1.0} width_high 1.0 width_low 1.9}
    # preset states of the width search's copies, named by Q and D
    variable width_copies {a 01 b 10}

    # the options and step limit of the sign-off's own arcs runs. Searches leave trtol at its default,
    # which halves their steps; against the tighter setting, 7 of 42 points compared moved by one step.
    variable options "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"
    variable search_options "noinit klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1.2e-09"
    variable leakage_options "noinit klu abstol=1e-15 vntol=1e-7 itl1=1000"
    variable max_step_ns 0.1

    variable runs 0
    variable sessions 0

    # workers run this file again, wherever it was sourced from
    variable script [file normalize [info script]]
}

source [file join $here lib.tcl]

# corners of the locked limits file: {name {process P vdd V temp T} ...}
proc char::corners {path} {
    set text [bench::read_text $path]
    set corners [dict create]
    set inside 0
    set current {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                set corners [add_corner $path $corners $current]
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: line $row is not a key and value: $line"
        }
        dict set current $key [string trim $value "\" "]
    }
    if {$inside} {
        set corners [add_corner $path $corners $current]
    }
    if {[dict size $corners] == 0} {
        error "$path has no \[\[corner\]\]"
    }
    return $corners
}

proc char::add_corner {path corners corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        error "$path: corner [dict get $corner name] has process '$process'"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path: corner [dict get $corner name] has $key '[dict get $corner $key]'"
        }
    }
    dict set corners [dict get $corner name] [dict remove $corner name]
    return $corners
}

# model sections as the sign-off loads them for a corner
proc char::header {corner} {
    set models [file join [bench::env PDK_ROOT] ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set lines {}
    foreach {file section} [list cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
            cornerRES.lib res_typ cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_$process] {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    lappend lines ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return $lines
}

proc char::ports {netlist cell} {
    regsub -all {\n\+} $netlist " " netlist
    foreach line [split $netlist \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tokens 0]] eq ".subckt" && [lindex $tokens 1] eq $cell} {
            return [lrange $tokens 2 end]
        }
    }
    error "the netlist has no .subckt $cell"
}

# inner nets of the cell: every device terminal that is not a port
proc char::nets {netlist cell} {
    regsub -all {\n\+} $netlist " " netlist
    set inside 0
    set nets {}
    foreach line [split $netlist \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $tokens 1] eq $cell}]
            set ports [lrange $tokens 2 end]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        switch -glob -- $first {
            x* {
                set last 0
                for {set i 1} {$i < [llength $tokens]} {incr i} {
                    if {[string first = [lindex $tokens $i]] >= 0} {
                        break
                    }
                    set last $i
                }
                set terminals [lrange $tokens 1 [expr {$last - 1}]]
            }
            c* - r* {
                set terminals [lrange $tokens 1 2]
            }
            default {
                error "netlist line of $cell not understood: $line"
            }
        }
        foreach net $terminals {
            if {$net ni $ports && $net ni $nets && $net ne "0"} {
                lappend nets $net
            }
        }
    }
    if {[llength $nets] == 0} {
        error "the netlist has no devices in .subckt $cell"
    }
    return [lsort $nets]
}

# length of a straight ramp whose 20% to 80% part takes the slew
proc char::ramp {slew} {
    variable slew_share
    return [expr {$slew / $slew_share}]
}

# piecewise-linear points in seconds from {time_ns ramp_ns level} changes. A change that starts
# before the last one ends meets it where their two ramps cross, so a short pulse becomes a triangle.
proc char::points {start changes} {
    set times [list 0.0]
    set levels [list $start]
    set level $start
    foreach change $changes {
        lassign $change time ramp target
        set last [lindex $times end]
        if {$time < $last} {
            set t0 [lindex $times end-1]
            set v0 [lindex $levels end-1]
            set slope0 [expr {($level - $v0) / ($last - $t0)}]
            set slope1 [expr {($target - $level) / $ramp}]
            if {$slope0 == $slope1} {
                error "changes at $t0 and $time ns run in parallel"
            }
            set meet [expr {($level - $v0 + $slope0 * $t0 - $slope1 * $time) / ($slope0 - $slope1)}]
            if {$meet <= $t0 || $meet >= $last} {
                error "the change at $time ns does not meet the one before it"
            }
            lset times end $meet
            lset levels end [expr {$v0 + $slope0 * ($meet - $t0)}]
        } else {
            lappend times $time
            lappend levels $level
        }
        lappend times [expr {$time + $ramp}]
        lappend levels $target
        set level $target
    }
    set points {}
    foreach time $times value $levels {
        lappend points [format %.6e [expr {$time * 1e-9}]] [format %.6g $value]
    }
    return $points
}

# deck of instances on the extracted cell; each has its own supply, clock and data sources
proc char::deck {title header netlist cell ports bits instances vsup presets options {start ic} {ties {}}} {
    set lines [list "* $title" {*}$header ".include $netlist"]
    foreach instance $instances {
        lappend lines "vvdd_$instance vdd_$instance 0 $vsup" "vclk_$instance clk_$instance 0 pwl(0 0 1 0)"
        set connections {}
        foreach port $ports {
            set k [lsearch -exact -index 0 $bits $port]
            set j [lsearch -exact -index 1 $bits $port]
            if {$port eq "CLK"} {
                lappend connections clk_$instance
            } elseif {$port eq "VDD"} {
                lappend connections vdd_$instance
            } elseif {$port eq "VSS"} {
                lappend connections 0
            } elseif {$k >= 0} {
                lappend connections d_${instance}_$k
            } elseif {$j >= 0} {
                lappend connections q_${instance}_$j
            } elseif {[dict exists $ties $port]} {
                switch -- [dict get $ties $port] {
                    high {lappend connections vdd_$instance}
                    low {lappend connections 0}
                    open {lappend connections open_${instance}_$port}
                }
            } else {
                error "port $port of $cell has no connection"
            }
        }
        lappend lines "x$instance [join $connections { }] $cell"
        for {set k 0} {$k < [llength $bits]} {incr k} {
            lappend lines "vd_${instance}_$k d_${instance}_$k 0 pwl(0 0 1 0)" "cl_${instance}_$k q_${instance}_$k 0 1f"
        }
        if {[dict exists $presets $instance]} {
            set values {}
            dict for {node value} [dict get $presets $instance] {
                lappend values "v($node)=$value"
            }
            lappend lines ".$start [join $values { }]"
        }
    }
    lappend lines ".option $options" ".end"
    return "[join $lines \n]\n"
}

# ngspice in pipe mode, one thread, its whole output kept in the deck's log
proc char::open_session {folder deck} {
    variable sessions
    bench::spiceinit $folder
    set log [open [file join $folder [file rootname $deck].log] w]
    set channel [open "|sh -c {cd '$folder' && OMP_NUM_THREADS=1 exec ngspice -p '$deck' 2>&1}" r+]
    fconfigure $channel -buffering line
    incr sessions
    set session [dict create channel $channel log $log deck [file join $folder $deck] folder $folder tag 0]
    command session "set wr_singlescale"
    command session "set wr_vecnames"
    command session "set numdgt=12"
    return $session
}

proc char::command {sessionName text} {
    upvar 1 $sessionName session
    set channel [dict get $session channel]
    set log [dict get $session log]
    set deck [dict get $session deck]
    dict incr session tag
    set tag "end_of_command_[dict get $session tag]"
    if {[catch {puts $channel $text; puts $channel "echo $tag"; flush $channel} message]} {
        error "$deck: ngspice is not running ($message)"
    }
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "$deck: ngspice ended during '$text'"
        }
        puts $log $line
        if {$line eq $tag} {
            break
        }
        lappend output $line
    }
    foreach line $output {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|singular matrix|no such vector} $line]} {
            error "$deck: ngspice reported '[string trim $line]' during '$text'"
        }
    }
    return $output
}

proc char::close_session {sessionName} {
    upvar 1 $sessionName session
    set channel [dict get $session channel]
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
    close [dict get $session log]
}

# one transient; the table of the given vectors is read back
proc char::transient {sessionName stop_ns vectors} {
    upvar 1 $sessionName session
    variable max_step_ns
    variable runs
    set step [expr {min(0.01, $stop_ns / 200.0)}]
    set largest [expr {max($max_step_ns, $stop_ns / 60.0)}]
    command session [format "tran %.4gn %.10gn 0 %.4gn" $step $stop_ns $largest]
    incr runs
    set name "run$runs.txt"
    set path [file join [dict get $session folder] $name]
    file delete $path
    command session "wrdata $name [join $vectors { }]"
    set status [catch {scaled [bench::read_table $path] $stop_ns} table]
    file delete $path
    if {$status} {
        error "[dict get $session deck]: $table"
    }
    return $table
}

proc char::set_source {sessionName source points} {
    upvar 1 $sessionName session
    command session "alter @$source\[pwl\] = \[ [join $points { }] \]"
}

proc char::set_load {sessionName instance bit farad} {
    upvar 1 $sessionName session
    command session [format "alter cl_%s_%d = %.6e" $instance $bit $farad]
}

# times in ns; the last is set to the stop time, which the printed seconds only approach
proc char::scaled {table stop} {
    set times {}
    foreach t [bench::column $table time] {
        lappend times [expr {$t * 1e9}]
    }
    set last [lindex $times end]
    if {abs($last - $stop) > 1e-6 * $stop} {
        error "the run ended at $last ns, not at $stop ns"
    }
    lset times end $stop
    dict set table time $times
    return $table
}

# measures on tables with time in ns

proc char::cross {table name level sense from to} {
    return [bench::crossing $table $name $level $sense $from $to]
}

# delay from the clock's 50% to the output's 50% in the given sense; "" if the output never gets there
proc char::clock_to_q {table clock q vsup sense from to} {
    set edge [cross $table $clock [expr {$vsup / 2}] rise $from $to]
    if {$edge eq ""} {
        error "the clock does not rise between $from and $to ns"
    }
    set out [cross $table $q [expr {$vsup / 2}] $sense $edge $to]
    if {$out eq ""} {
        return ""
    }
    return [expr {$out - $edge}]
}

proc char::transition {table q vsup sense from to} {
    lassign [expr {$sense eq "rise" ? {0.2 0.8} : {0.8 0.2}}] first second
    set start [cross $table $q [expr {$first * $vsup}] $sense $from $to]
    if {$start eq ""} {
        return ""
    }
    set end [cross $table $q [expr {$second * $vsup}] $sense $start $to]
    if {$end eq ""} {
        return ""
    }
    return [expr {$end - $start}]
}

# a capture passes when Q reaches half swing towards the new value within the push-out
# of the reference clock-to-Q, and ends within 10% of that rail
proc char::capture_passes {table clock q vsup target from to reference} {
    variable pushout
    set sense [expr {$target ? "rise" : "fall"}]
    set delay [clock_to_q $table $clock $q $vsup $sense $from $to]
    if {$delay eq ""} {
        return 0
    }
    set end [bench::value_at $table $q $to]
    if {abs($end - $target * $vsup) > 0.1 * $vsup} {
        return 0
    }
    return [expr {$delay <= (1.0 + $pushout) * $reference}]
}

# a hold trial passes when Q reaches the captured value and, once there, never again crosses
# half swing towards the new one, and ends within 10% of the captured rail
proc char::hold_passes {table q vsup captured from to} {
    set half [expr {$vsup / 2}]
    set reach [cross $table $q $half [expr {$captured ? "rise" : "fall"}] $from $to]
    if {$reach eq ""} {
        return 0
    }
    set back [cross $table $q $half [expr {$captured ? "fall" : "rise"}] $reach $to]
    if {$back ne ""} {
        return 0
    }
    set end [bench::value_at $table $q $to]
    return [expr {abs($end - $captured * $vsup) <= 0.1 * $vsup}]
}

# energy that the supply delivers between from and to (J, time in ns)
proc char::supply_energy {table source vsup from to} {
    return [expr {-$vsup * [bench::integral $table "i($source)" $from $to] * 1e-9}]
}

proc char::charge {table source from to} {
    return [expr {-[bench::integral $table "i($source)" $from $to] * 1e-9}]
}

# bisection on one bracket per bit; trial takes a list of values and returns a list of verdicts.
# The result is the passing end of the final bracket, a value at which the last trial passed.
proc char::search {deck what bracket bits trial} {
    variable steps
    lassign $bracket low high
    set count [llength $bits]
    set lows [lrepeat $count $low]
    set highs [lrepeat $count $high]
    set at_low [uplevel 1 [list {*}$trial $lows]]
    set at_high [uplevel 1 [list {*}$trial $highs]]
    for {set k 0} {$k < $count} {incr k} {
        set bit [lindex $bits $k 0]
        if {[lindex $at_low $k] && [lindex $at_high $k]} {
            error "$deck: $what of $bit passes at both ends of its bracket ($low and $high ns)"
        }
        if {![lindex $at_low $k] && ![lindex $at_high $k]} {
            error "$deck: $what of $bit fails at both ends of its bracket ($low and $high ns)"
        }
        if {[lindex $at_low $k]} {
            error "$deck: $what of $bit passes at $low ns and fails at $high ns, the wrong way round"
        }
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middles {}
        foreach l $lows h $highs {
            lappend middles [expr {($l + $h) / 2.0}]
        }
        set verdicts [uplevel 1 [list {*}$trial $middles]]
        set next_lows {}
        set next_highs {}
        foreach l $lows h $highs m $middles verdict $verdicts {
            if {$verdict} {
                lappend next_lows $l
                lappend next_highs $m
            } else {
                lappend next_lows $m
                lappend next_highs $h
            }
        }
        set lows $next_lows
        set highs $next_highs
    }
    return $highs
}

# largest of labelled values, for the worst bit or state
proc char::worst {values} {
    return [lindex [bench::worst max $values] 1]
}

# largest first entry of a table of each pin, a list of values or of rows
proc char::worst_first {tables} {
    return [worst [dict map {pin table} $tables {lindex $table 0 0}]]
}

# the register and the corner of a job, with its run folder and preset states. Ties name the ports
# other than D, Q and CLK, such as a kit flip-flop's reset and inverted output: {RESET_B high Q_N open}
proc char::context {cell netlist_path corner_name corner folder {ties {}}} {
    set text [bench::read_text $netlist_path]
    set bare $text
    dict for {port tie} $ties {
        if {$tie ni {high low open}} {
            error "port $port is tied to '$tie', not high, low or open"
        }
        regsub -line -nocase "^(\\.subckt\\s+$cell\\s.*)\\s$port\\M" $bare {\1} bare
    }
    lassign [register::bits $bare $cell] - bits
    set ports [ports $text $cell]
    # a bench under signoff passes the model lines it was given rather than the corner's own
    set header [expr {[dict exists $corner header] ? [dict get $corner header] : [header $corner]}]
    return [dict create cell $cell netlist [file normalize $netlist_path] text $text ports $ports bits $bits \
        corner $corner_name vsup [dict get $corner vdd] header $header folder $folder \
        nets [nets $text $cell] presets {} ties $ties]
}

proc char::new_deck {contextName name instances states {options ""} {start ic}} {
    upvar 1 $contextName context
    if {$options eq ""} {
        set options $char::options
    }
    set presets [dict create]
    foreach instance $instances state $states {
        if {$state eq ""} {
            continue
        }
        if {![dict exists $context presets $state]} {
            error "no preset state $state for $name"
        }
        set values [dict create]
        dict for {node value} [dict get $context presets $state] {
            if {[regexp {^q_([0-9]+)$} $node -> k]} {
                dict set values q_${instance}_$k $value
            } else {
                dict set values x$instance.$node $value
            }
        }
        dict set presets $instance $values
    }
    set folder [dict get $context folder]
    file mkdir $folder
    set deck $name.sp
    set title "[dict get $context cell] $name at [dict get $context corner]"
    bench::write_text [file join $folder $deck] [deck $title [dict get $context header] [dict get $context netlist] \
        [dict get $context cell] [dict get $context ports] [dict get $context bits] $instances [dict get $context vsup] $presets $options $start [dict get $context ties]]
    return [open_session $folder $deck]
}

# source points from {start_ns slew_ns level} edges, levels as shares of the supply
proc char::clock_points {vsup edges} {
    set changes {}
    foreach edge $edges {
        lassign $edge time slew level
        lappend changes [list $time [ramp $slew] [expr {$level * $vsup}]]
    }
    return [points 0 $changes]
}

proc char::data_points {vsup start changes} {
    set scaled {}
    foreach change $changes {
        lassign $change time slew level
        lappend scaled [list $time [ramp $slew] [expr {$level * $vsup}]]
    }
    return [points [expr {$start * $vsup}] $scaled]
}

# states stored and driven at the preset time, named by Q and D: 00 01 10 11
proc char::preset {contextName} {
    upvar 1 $contextName context
    variable edge_slew
    variable prior_rise
    variable prior_fall
    variable data_change
    variable preset_ns
    set vsup [dict get $context vsup]
    set bits [dict get $context bits]
    set states {00 01 10 11}
    set instances {p00 p01 p10 p11}
    set session [new_deck context preset $instances [lrepeat 4 ""]]
    set vectors {}
    foreach instance $instances state $states {
        lassign [split $state ""] q d
        set_source session vclk_$instance [clock_points $vsup [list [list $prior_rise $edge_slew 1] [list $prior_fall $edge_slew 0]]]
        for {set k 0} {$k < [llength $bits]} {incr k} {
            set_source session vd_${instance}_$k [data_points $vsup $q [list [list $data_change $edge_slew $d]]]
            lappend vectors v(q_${instance}_$k)
        }
        foreach net [dict get $context nets] {
            lappend vectors v(x$instance.$net)
        }
    }
    set table [transient session $preset_ns $vectors]
    close_session session
    foreach instance $instances state $states {
        lassign [split $state ""] q d
        set values [dict create]
        for {set k 0} {$k < [llength $bits]} {incr k} {
            set level [lindex [bench::column $table v(q_${instance}_$k)] end]
            if {abs($level - $q * $vsup) > 0.1 * $vsup} {
                error "[file join [dict get $context folder] preset.sp]: the reference run left [lindex $bits $k 1] at $level V, not $q"
            }
            dict set values q_$k $level
        }
        foreach net [dict get $context nets] {
            dict set values $net [lindex [bench::column $table v(x$instance.$net)] end]
        }
        dict set context presets $state $values
    }
    return [dict get $context presets]
}

# clock-to-Q and output slew of each bit and the cell's switching energy over the delay grid, both
# output edges in each run
proc char::delay_tables {contextName} {
    upvar 1 $contextName context
    variable clock_slews
    variable loads
    variable lead_ns
    variable energy_ns
    set vsup [dict get $context vsup]
    set bits [dict get $context bits]
    set session [new_deck context delay {r f} {01 10}]
    set deck [dict get $session deck]
    set result [dict create]
    foreach slew $clock_slews {
        foreach instance {r f} {
            set_source session vclk_$instance [clock_points $vsup [list [list $lead_ns $slew 1]]]
            for {set k 0} {$k < [llength $bits]} {incr k} {
                set_source session vd_${instance}_$k [data_points $vsup [expr {$instance eq "r"}] {}]
            }
        }
        foreach load $loads {
            set vectors [list v(clk_r) i(vvdd_r) i(vvdd_f)]
            for {set k 0} {$k < [llength $bits]} {incr k} {
                foreach instance {r f} {
                    set_load session $instance $k [expr {$load * 1e-12}]
                    lappend vectors v(q_${instance}_$k)
                }
            }
            set stop [expr {max($lead_ns + [ramp $slew] + 1.0 + 30.0 * $load, $lead_ns - 0.05 + $energy_ns)}]
            set table [transient session $stop $vectors]
            set point "clock slew $slew ns, load $load pF"
            foreach instance {r f} sense {rise fall} {
                for {set k 0} {$k < [llength $bits]} {incr k} {
                    set output [lindex $bits $k 1]
                    set q v(q_${instance}_$k)
                    set delay [clock_to_q $table v(clk_r) $q $vsup $sense 0 $stop]
                    set transition [transition $table $q $vsup $sense 0 $stop]
                    if {$delay eq "" || $transition eq ""} {
                        error "$deck: $output does not $sense through 20%, 50% and 80% at $point"
                    }
                    dict update result cell_$sense delays ${sense}_transition slews {
                        dict lappend delays $output $delay
                        dict lappend slews $output $transition
                    }
                }

                # energy of the whole cell with every bit switching, from the supply less the static
                # current at the end and, on a rise, the loads' CV2
                set energy [edge_energy $table vvdd_$instance $vsup [expr {$lead_ns - 0.05}] $stop]
                if {$sense eq "rise"} {
                    set energy [expr {$energy - [llength $bits] * $load * 1e-12 * $vsup * $vsup}]
                }
                dict lappend result switching_$sense [expr {$energy * 1e12}]
            }
        }
    }
    close_session session
    return $result
}

# clock-to-Q of every bit with the data long settled, the reference of push-out
proc char::reference_delays {sessionName contextName clock_slew preset_d target stop} {
    upvar 1 $sessionName session
    upvar 1 $contextName context
    variable lead_ns
    variable edge_slew
    set vsup [dict get $context vsup]
    set bits [dict get $context bits]
    set_source session vclk_s [clock_points $vsup [list [list $lead_ns $clock_slew 1]]]
    set vectors [list v(clk_s)]
    for {set k 0} {$k < [llength $bits]} {incr k} {
        set changes [expr {$preset_d == $target ? {} : [list [list 0.05 $edge_slew $target]]}]
        set_source session vd_s_$k [data_points $vsup $preset_d $changes]
        lappend vectors v(q_s_$k)
    }
    set table [transient session $stop $vectors]
    set delays {}
    for {set k 0} {$k < [llength $bits]} {incr k} {
        set delay [clock_to_q $table v(clk_s) v(q_s_$k) $vsup [expr {$target ? "rise" : "fall"}] 0 $stop]
        if {$delay eq ""} {
            error "[dict get $session deck]: reference run failed, [lindex $bits $k 1] does not capture $target at clock slew $clock_slew ns"
        }
        lappend delays $delay
    }
    return $delays
}

# setup or hold table of each D rising (sense rise) or falling, every bit searched at once on its own offset
proc char::constraint_table {contextName kind sense} {
    upvar 1 $contextName context
    variable data_slews
    variable related_slews
    variable lead_ns
    variable brackets
    variable constraint_load
    set vsup [dict get $context vsup]
    set bits [dict get $context bits]
    set new [expr {$sense eq "rise"}]
    # setup: D moves late from the stored value to the new one; hold: D returns after the edge
    set state [dict get {setup,1 00 setup,0 11 hold,1 10 hold,0 01} $kind,$new]
    set captured [expr {$kind eq "setup" ? $new : !$new}]
    variable search_options
    set session [new_deck context ${kind}_$sense s $state $search_options]
    set deck [dict get $session deck]
    for {set k 0} {$k < [llength $bits]} {incr k} {
        set_load session s $k [expr {$constraint_load * 1e-12}]
    }
    set tables [dict create]
    foreach data_slew $data_slews {
        set rows [dict create]
        foreach clock_slew $related_slews {
            set clock50 [expr {$lead_ns + [ramp $clock_slew] / 2}]
            if {$kind eq "setup"} {
                if {![info exists cached($clock_slew)]} {
                    set cached($clock_slew) [reference_delays session context $clock_slew [expr {!$new}] $new [expr {$clock50 + 3.0}]]
                }
                set references $cached($clock_slew)
                set stop [expr {$clock50 + 1.5 * [tcl::mathfunc::max {*}$references] + 0.5}]
            } else {
                set references {}
                set stop [expr {$clock50 + [lindex [dict get $brackets hold] 1] + [ramp $data_slew] / 2 + 1.0}]
            }
            set trial [list char::constraint_trial session context $kind $new $captured $clock_slew $data_slew $references $stop]
            set values [search $deck "$kind at D slew $data_slew ns, clock slew $clock_slew ns" [dict get $brackets $kind] $bits $trial]
            foreach bit $bits value $values {
                dict lappend rows [lindex $bit 0] $value
            }
        }
        dict for {data row} $rows {
            dict lappend tables $data $row
        }
    }
    close_session session
    return $tables
}

proc char::constraint_trial {sessionName contextName kind new captured clock_slew data_slew references stop values} {
    upvar 1 $sessionName session
    upvar 1 $contextName context
    variable lead_ns
    set vsup [dict get $context vsup]
    set bits [dict get $context bits]
    set clock50 [expr {$lead_ns + [ramp $clock_slew] / 2}]
    set_source session vclk_s [clock_points $vsup [list [list $lead_ns $clock_slew 1]]]
    set vectors [list v(clk_s)]
    for {set k 0} {$k < [llength $bits]} {incr k} {
        set value [lindex $values $k]
        set middle [expr {$kind eq "setup" ? $clock50 - $value : $clock50 + $value}]
        set start [expr {$middle - [ramp $data_slew] / 2}]
        if {$start < 0.05} {
            error "[dict get $session deck]: D of [lindex $bits $k 0] would start to move at $start ns, before the preset state"
        }
        set from [expr {!$new}]
        set_source session vd_s_$k [data_points $vsup $from [list [list $start $data_slew [expr {!$from}]]]]
        lappend vectors v(q_s_$k)
    }
    set table [transient session $stop $vectors]
    set verdicts {}
    for {set k 0} {$k < [llength $bits]} {incr k} {
        if {$kind eq "setup"} {
            lappend verdicts [capture_passes $table v(clk_s) v(q_s_$k) $vsup $captured 0 $stop [lindex $references $k]]
        } else {
            lappend verdicts [hold_passes $table v(q_s_$k) $vsup $captured $lead_ns $stop]
        }
    }
    return $verdicts
}

# shortest high and low clock pulses after which every bit captures a 0 and a 1 within the push-out.
# Copy a starts from Q 0 and copy b from Q 1, and each writes the other value on the measured edge.
proc char::width_tables {contextName} {
    upvar 1 $contextName context
    variable related_slews
    variable width_copies
    variable brackets
    set bits [dict get $context bits]
    variable search_options
    set session [new_deck context width [dict keys $width_copies] [dict values $width_copies] $search_options]
    set deck [dict get $session deck]
    foreach copy [dict keys $width_copies] {
        for {set k 0} {$k < [llength $bits]} {incr k} {
            set_load session $copy $k 1e-15
        }
    }
    set result [dict create]
    foreach clock_slew $related_slews {
        set ramp [ramp $clock_slew]
        foreach level {high low} {
            # the reference pulse: high for 2 ns, low until 4 ns after the first edge
            set reference [width_trial session context $level $clock_slew {} [expr {$level eq "high" ? 2.0 : 2.0 - $ramp}]]
            # the short end is a pulse that stops at a quarter of the swing
            set bracket [list [expr {-$ramp / 2}] [dict get $brackets width_$level]]
            set trial [list char::width_joint session context $level $clock_slew $reference]
            set value [lindex [search $deck "$level pulse width at clock slew $clock_slew ns" $bracket {{CLK CLK}} $trial] 0]
            dict lappend result $level [expr {max(0.0, $value)}]
        }
    }
    close_session session
    return $result
}

# one clock serves every bit, so a width passes only when all bits of both copies capture
proc char::width_joint {sessionName contextName level clock_slew reference values} {
    upvar 1 $sessionName session
    upvar 1 $contextName context
    set verdicts [width_trial session context $level $clock_slew $reference $values]
    return [list [expr {0 ni $verdicts}]]
}

# verdicts of each copy's bits in turn; with no reference the run is itself the reference and
# returns their delays
proc char::width_trial {sessionName contextName level clock_slew reference values} {
    upvar 1 $sessionName session
    upvar 1 $contextName context
    variable lead_ns
    variable edge_slew
    variable width_copies
    set vsup [dict get $context vsup]
    set bits [dict get $context bits]
    set ramp [ramp $clock_slew]
    set width [lindex $values 0]
    if {$level eq "high"} {
        set edges [list [list $lead_ns $clock_slew 1] [list [expr {$lead_ns + $width}] $clock_slew 0]]
        set measured $lead_ns
    } else {
        # the first edge writes the preset D, which then flips before the measured edge
        set fall [expr {$lead_ns + 2.0}]
        set measured [expr {$fall + $width}]
        set edges [list [list $lead_ns $clock_slew 1] [list $fall $clock_slew 0] [list $measured $clock_slew 1]]
    }
    set stop [expr {$measured + $ramp + 2.0}]
    set vectors {}
    set targets [dict create]
    dict for {copy state} $width_copies {
        set preset_d [string index $state 1]
        set target [expr {$level eq "high" ? $preset_d : !$preset_d}]
        dict set targets $copy $target
        set changes [expr {$level eq "high" ? {} : [list [list [expr {$lead_ns + 1.6}] $edge_slew $target]]}]
        set_source session vclk_$copy [clock_points $vsup $edges]
        lappend vectors v(clk_$copy)
        for {set k 0} {$k < [llength $bits]} {incr k} {
            set_source session vd_${copy}_$k [data_points $vsup $preset_d $changes]
            lappend vectors v(q_${copy}_$k)
        }
    }
    set table [transient session $stop $vectors]
    set from [expr {$measured - 0.01}]
    set results {}
    set index 0
    dict for {copy target} $targets {
        set clock v(clk_$copy)
        if {$reference ne "" && [cross $table $clock [expr {$vsup / 2}] rise $from $stop] eq ""} {
            return [lrepeat [expr {[dict size $targets] * [llength $bits]}] 0]
        }
        for {set k 0} {$k < [llength $bits]} {incr k} {
            set q v(q_${copy}_$k)
            if {$reference eq ""} {
                set delay [clock_to_q $table $clock $q $vsup [expr {$target ? "rise" : "fall"}] $from $stop]
                if {$delay eq ""} {
                    error "[dict get $session deck]: reference run failed, [lindex $bits $k 1] does not capture $target after a $level pulse of $width ns"
                }
                lappend results $delay
            } else {
                lappend results [capture_passes $table $clock $q $vsup $target $from $stop [lindex $reference $index]]
            }
            incr index
        }
    }
    return $results
}

# pin capacitance, internal energy of clock and data edges that leave Q alone, and leakage
proc char::pin_tables {contextName} {
    upvar 1 $contextName context
    variable clock_slews
    variable data_slews
    variable lead_ns
    variable edge_slew
    variable energy_ns
    set vsup [dict get $context vsup]
    set bits [dict get $context bits]
    set count [llength $bits]
    set session [new_deck context pins {a b} {00 11}]
    set deck [dict get $session deck]
    set result [dict create]
    set high_ns $energy_ns

    # clock edges with D equal to Q
    foreach slew $clock_slews {
        set ramp [ramp $slew]
        set fall [expr {$lead_ns + $high_ns}]
        set stop [expr {$fall + $ramp + 1.5}]
        set vectors {}
        foreach instance {a b} level {0 1} {
            set_source session vclk_$instance [clock_points $vsup [list [list $lead_ns $slew 1] [list $fall $slew 0]]]
            for {set k 0} {$k < $count} {incr k} {
                set_source session vd_${instance}_$k [data_points $vsup $level {}]
                lappend vectors v(q_${instance}_$k)
            }
            lappend vectors i(vvdd_$instance) i(vclk_$instance)
        }
        set table [transient session $stop $vectors]
        set rises {}
        set falls {}
        set rise_caps {}
        set fall_caps {}
        foreach instance {a b} level {0 1} {
            for {set k 0} {$k < $count} {incr k} {
                if {[bench::extreme $table v(q_${instance}_$k) 0 $stop [expr {$level ? "min" : "max"}]] > $vsup / 2 != $level} {
                    error "$deck: [lindex $bits $k 1] lost its $level at clock slew $slew ns"
                }
            }
            lappend rises $instance [edge_energy $table vvdd_$instance $vsup [expr {$lead_ns - 0.05}] [expr {$fall - 0.05}]]
            lappend falls $instance [edge_energy $table vvdd_$instance $vsup [expr {$fall - 0.05}] $stop]
            lappend rise_caps $instance [expr {[charge $table vclk_$instance [expr {$lead_ns - 0.05}] [expr {$fall - 0.05}]] / $vsup}]
            lappend fall_caps $instance [expr {-[charge $table vclk_$instance [expr {$fall - 0.05}] $stop] / $vsup}]
        }
        dict lappend result clock_rise [expr {[mean $rises] * 1e12}]
        dict lappend result clock_fall [expr {[mean $falls] * 1e12}]
        if {$slew == [lindex $clock_slews 0]} {
            dict set result clock_rise_cap [expr {[mean $rise_caps] * 1e12}]
            dict set result clock_fall_cap [expr {[mean $fall_caps] * 1e12}]
        }
    }

    # data edges with the clock low, then high after a capture of D equal to Q: with the clock
    # high the CLKB-gated pass devices are off, so D's buffer drives less of the pass stack
    foreach clock {low high} {
        foreach slew $data_slews {
            set ramp [ramp $slew]
            set back [expr {$lead_ns + $high_ns}]
            set stop [expr {$back + $ramp + 1.0}]
            set vectors {}
            foreach instance {a b} level {0 1} {
                set edges [expr {$clock eq "high" ? [list [list [expr {$lead_ns - 1.2}] $edge_slew 1]] : {}}]
                set_source session vclk_$instance [clock_points $vsup $edges]
                for {set k 0} {$k < $count} {incr k} {
                    set_source session vd_${instance}_$k [data_points $vsup $level [list [list $lead_ns $slew [expr {!$level}]] [list $back $slew $level]]]
                    lappend vectors i(vd_${instance}_$k)
                }
                lappend vectors i(vvdd_$instance)
            }
            set table [transient session $stop $vectors]
            set rises {}
            set falls {}
            set rise_caps [dict create]
            set fall_caps [dict create]
            foreach instance {a b} level {0 1} {
                set first [edge_energy $table vvdd_$instance $vsup [expr {$lead_ns - 0.05}] [expr {$back - 0.05}]]
                set second [edge_energy $table vvdd_$instance $vsup [expr {$back - 0.05}] $stop]
                if {$level == 0} {
                    lappend rises $instance [expr {$first / $count}]
                    lappend falls $instance [expr {$second / $count}]
                } else {
                    lappend falls $instance [expr {$first / $count}]
                    lappend rises $instance [expr {$second / $count}]
                }
                for {set k 0} {$k < $count} {incr k} {
                    set data [lindex $bits $k 0]
                    set first_cap [expr {[charge $table vd_${instance}_$k [expr {$lead_ns - 0.05}] [expr {$back - 0.05}]] / $vsup}]
                    set second_cap [expr {[charge $table vd_${instance}_$k [expr {$back - 0.05}] $stop] / $vsup}]
                    if {$level == 0} {
                        dict lappend rise_caps $data $instance $first_cap
                        dict lappend fall_caps $data $instance [expr {-$second_cap}]
                    } else {
                        dict lappend fall_caps $data $instance [expr {-$first_cap}]
                        dict lappend rise_caps $data $instance $second_cap
                    }
                }
            }
            dict lappend result data_rise_clock_$clock [expr {[mean $rises] * 1e12}]
            dict lappend result data_fall_clock_$clock [expr {[mean $falls] * 1e12}]
            if {$clock eq "low" && $slew == [lindex $data_slews 0]} {
                foreach {data pairs} $rise_caps {
                    dict set result data_rise_cap $data [expr {[mean $pairs] * 1e12}]
                }
                foreach {data pairs} $fall_caps {
                    dict set result data_fall_cap $data [expr {[mean $pairs] * 1e12}]
                }
            }
        }
    }

    # states with the clock high, for the operating points: captured with D at Q, then D turned
    set vectors {}
    foreach instance {a b} level {0 1} {
        set_source session vclk_$instance [clock_points $vsup [list [list $lead_ns $edge_slew 1]]]
        for {set k 0} {$k < $count} {incr k} {
            set_source session vd_${instance}_$k [data_points $vsup $level [list [list [expr {$lead_ns + 1.6}] $edge_slew [expr {!$level}]]]]
            lappend vectors v(q_${instance}_$k)
        }
        foreach net [dict get $context nets] {
            lappend vectors v(x$instance.$net)
        }
    }
    set stop [expr {$lead_ns + 3.2}]
    set table [transient session $stop $vectors]
    foreach instance {a b} level {0 1} {
        foreach time [list [expr {$lead_ns + 1.5}] $stop] d [list $level [expr {!$level}]] {
            set values [dict create]
            for {set k 0} {$k < $count} {incr k} {
                dict set values q_$k [bench::value_at $table v(q_${instance}_$k) $time]
            }
            foreach net [dict get $context nets] {
                dict set values $net [bench::value_at $table v(x$instance.$net) $time]
            }
            dict set context presets high$level$d $values
        }
    }
    close_session session
    dict set result leakage [leakage context]
    return $result
}

# static power of the eight states of clock, D and Q by operating point, each instance started
# by .nodeset from a run that reached its state; a transient's currents sit below its abstol here
proc char::leakage {contextName} {
    upvar 1 $contextName context
    set vsup [dict get $context vsup]
    set bits [dict get $context bits]
    set count [llength $bits]

    set instances {}
    set states {}
    foreach clock {0 1} {
        foreach d {0 1} {
            foreach q {0 1} {
                lappend instances l$clock$d$q
                lappend states [string map {1 high 0 {}} $clock]$q$d
            }
        }
    }
    variable leakage_options
    set session [new_deck context leakage $instances $states $leakage_options nodeset]
    set deck [dict get $session deck]
    set vectors {}
    foreach instance $instances {
        lassign [split [string range $instance 1 end] ""] clock d q
        set_source session vclk_$instance [list 0 [expr {$clock * $vsup}] 1 [expr {$clock * $vsup}]]
        for {set k 0} {$k < $count} {incr k} {
            set_source session vd_${instance}_$k [list 0 [expr {$d * $vsup}] 1 [expr {$d * $vsup}]]
            lappend vectors v(q_${instance}_$k) i(vd_${instance}_$k)
        }
        lappend vectors i(vvdd_$instance) i(vclk_$instance)
    }
    command session op
    variable runs
    incr runs
    set values [dict create]
    foreach line [command session "print [join $vectors { }]"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    close_session session
    set result [dict create]
    foreach instance $instances {
        lassign [split [string range $instance 1 end] ""] clock d q
        set current [operating_value $deck $values i(vvdd_$instance)]
        if {$clock} {
            set current [expr {$current + [operating_value $deck $values i(vclk_$instance)]}]
        }
        for {set k 0} {$k < $count} {incr k} {
            set level [operating_value $deck $values v(q_${instance}_$k)]
            if {$level > $vsup / 2 != $q} {
                error "$deck: [lindex $bits $k 1] is at $level V, not $q, in the state clock $clock, D $d"
            }
            if {$d} {
                set current [expr {$current + [operating_value $deck $values i(vd_${instance}_$k)]}]
            }
        }
        dict set result $clock$d$q [expr {-$vsup * $current * 1e9}]
    }
    return $result
}

proc char::operating_value {deck values name} {
    if {![dict exists $values $name]} {
        error "$deck: the operating point printed no $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
        error "$deck: $name is '$value', not a number"
    }
    return $value
}

# supply energy of an edge less the static current that flows at the window's end
proc char::edge_energy {table source vsup from to} {
    set static [expr {-[bench::value_at $table i($source) $to]}]
    return [expr {[supply_energy $table $source $vsup $from $to] - $static * $vsup * ($to - $from) * 1e-9}]
}

proc char::mean {pairs} {
    set sum 0.0
    set count 0
    foreach {label value} $pairs {
        if {![is_number $value]} {
            error "value of $label is '$value', not a number"
        }
        set sum [expr {$sum + $value}]
        incr count
    }
    if {$count == 0} {
        error "no values to average"
    }
    return [expr {$sum / $count}]
}

# clock-to-Q, setup and hold of a register at one table point, the worst bit of each, in this process,
# for benches that put a kit flip-flop beside the registers on the characteriser's own definitions
proc char::point {cell netlist corner_name corner folder clock_slew data_slew load ties} {
    variable clock_slews
    variable loads
    variable data_slews
    variable related_slews
    set saved [list $clock_slews $loads $data_slews $related_slews]
    set clock_slews [list $clock_slew]
    set loads [list $load]
    set data_slews [list $data_slew]
    set related_slews [list $clock_slew]
    set status [catch {
        set context [context $cell $netlist $corner_name $corner [file join $folder preset] $ties]
        preset context
        dict set context folder [file join $folder point]
        set delay [delay_tables context]
        set result [dict create]
        foreach sense {rise fall} {
            dict set result cq_$sense [worst_first [dict get $delay cell_$sense]]
        }
        foreach kind {setup hold} {
            foreach sense {rise fall} {
                dict set result ${kind}_$sense [worst_first [constraint_table context $kind $sense]]
            }
        }
    } message options]
    lassign $saved clock_slews loads data_slews related_slews
    if {$status} {
        return -options $options $message
    }
    return $result
}

# jobs of one register at one corner, each a worker with its own folder and ngspice process
namespace eval char {
    variable jobs {delay setup_rise setup_fall hold_rise hold_fall width pins}
}

proc char::job {cell netlist limits corner_name folder job} {
    set start [clock milliseconds]
    set corners [corners $limits]
    if {![dict exists $corners $corner_name]} {
        error "$limits has no corner $corner_name"
    }
    set context [context $cell $netlist $corner_name [dict get $corners $corner_name] [file join $folder $job]]
    if {$job eq "preset"} {
        set result [preset context]
    } else {
        dict set context presets [dict get [read_result [file join $folder preset]] result]
        switch -glob -- $job {
            delay {set result [delay_tables context]}
            setup_* - hold_* {
                lassign [split $job _] kind sense
                set result [constraint_table context $kind $sense]
            }
            width {set result [width_tables context]}
            pins {set result [pin_tables context]}
            default {error "no job $job"}
        }
    }
    variable runs
    variable sessions
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    bench::write_text [file join $folder $job result.tcl] [list result $result runs $runs sessions $sessions seconds $seconds]
}

proc char::read_result {folder} {
    set path [file join $folder result.tcl]
    if {![file exists $path]} {
        error "$folder left no result.tcl"
    }
    set result [bench::read_text $path]
    if {[catch {dict size $result}] || ![dict exists $result result] || ![dict exists $result runs]} {
        error "$path is not a result"
    }
    return $result
}

# runs the job list on up to `workers` processes; a job starts once the one it needs has ended.
# Each job is `tclsh RUNNER job ARGUMENTS`, the characteriser itself unless another script is named.
proc char::schedule {items workers {runner ""}} {
    variable script
    variable job_script [expr {$runner eq "" ? $script : $runner}]
    variable pending $items
    variable running [dict create]
    variable done [dict create]
    variable failed {}
    variable failed_keys {}
    launch $workers
    while {[dict size $running] > 0} {
        vwait char::running
        launch $workers
    }
    if {[llength $failed] > 0} {
        error "[llength $failed] jobs failed:\n[join $failed \n]"
    }
    if {[llength $pending] > 0} {
        error "jobs never started: [join $pending {, }]"
    }
}

proc char::launch {workers} {
    variable job_script
    variable pending
    variable running
    variable done
    variable failed
    variable failed_keys
    set waiting {}
    foreach item $pending {
        lassign $item key needs arguments
        if {[dict size $running] >= $workers || ($needs ne "" && ![dict exists $done $needs])} {
            if {$needs ne "" && $needs in $failed_keys} {
                lappend failed "$key: not run, because $needs failed"
                continue
            }
            lappend waiting $item
            continue
        }
        set channel [open "|[list [info nameofexecutable] $job_script job {*}$arguments] 2>@1" r]
        fconfigure $channel -blocking 0
        dict set running $channel [list $key ""]
        fileevent $channel readable [list char::collect $channel]
    }
    set pending $waiting
}

proc char::collect {channel} {
    variable running
    variable done
    variable failed
    variable failed_keys
    lassign [dict get $running $channel] key output
    append output [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $key $output]
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failed "$key: [string trim "$output\n$message"]"
        lappend failed_keys $key
    } else {
        dict set done $key 1
    }
    dict unset running $channel
}

proc char::characterise {limits out cells corner_names {lefs lef}} {
    set start [clock milliseconds]
    set corners [corners $limits]
    if {$corner_names eq "all"} {
        set corner_names [dict keys $corners]
    }
    foreach corner_name $corner_names {
        if {![dict exists $corners $corner_name]} {
            error "$limits has no corner $corner_name"
        }
    }
    set facts [cell_facts $cells $lefs]

    set items {}
    foreach corner_name $corner_names {
        foreach cell $cells {
            set netlist [file join build extracted $cell.spice]
            set folder [file normalize [file join build char $cell $corner_name]]
            file delete -force $folder
            file mkdir $folder
            lappend items [list $cell/$corner_name/preset "" [list $cell $netlist $limits $corner_name $folder preset]]
            variable jobs
            foreach job $jobs {
                lappend items [list $cell/$corner_name/$job $cell/$corner_name/preset [list $cell $netlist $limits $corner_name $folder $job]]
            }
        }
    }
    set workers [exec nproc]
    schedule $items $workers
    lassign [libraries $corners $out $cells $corner_names $facts] runs sessions
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "characterisation: $runs ngspice runs in $sessions processes on $workers workers, [format %.1f $seconds] s wall, [format %.1f [children_seconds]] s of processor time"
}

# areas from the LEF and bits from the extracted netlist, read before any run: {area A bits B} a cell
proc char::cell_facts {cells lefs} {
    set facts [dict create]
    foreach cell [concat $cells spire_tap] {
        dict set facts $cell area [area [file join $lefs $cell.lef] $cell]
    }
    foreach cell $cells {
        set netlist [file join build extracted $cell.spice]
        if {![file exists $netlist]} {
            error "$netlist does not exist; signoff extract writes it"
        }
        dict set facts $cell bits [lindex [register::bits [bench::read_text $netlist] $cell] 1]
    }
    return $facts
}

# one Liberty file a corner from the jobs' results in build/char; returns the runs and processes counted
proc char::libraries {corners out cells corner_names facts} {
    variable jobs
    set runs 0
    set sessions 0
    file mkdir $out
    foreach corner_name $corner_names {
        set texts {}
        foreach cell $cells {
            set folder [file join build char $cell $corner_name]
            set tables [dict create]
            set times {}
            set cell_runs 0
            set cell_seconds 0.0
            foreach job [concat preset $jobs] {
                set result [read_result [file join $folder $job]]
                incr runs [dict get $result runs]
                incr sessions [dict get $result sessions]
                incr cell_runs [dict get $result runs]
                set cell_seconds [expr {$cell_seconds + [dict get $result seconds]}]
                dict set tables $job [dict get $result result]
                lappend times "$job [dict get $result runs] runs [format %.1f [dict get $result seconds]] s"
            }
            puts "$cell $corner_name: [join $times {, }]; $cell_runs runs, [format %.1f $cell_seconds] s of jobs"
            lappend texts [list $cell [register_cell_text $cell [dict get $facts $cell area] [dict get $facts $cell bits] $tables]]
        }
        foreach cell {spire_tap} {
            lappend texts [list $cell [physical_cell_text $cell [dict get $facts $cell area]]]
        }
        set name spire_$corner_name
        bench::write_text [file join $out $name.lib] [library_text $name [dict get $corners $corner_name] $texts]
        puts "wrote [file join $out $name.lib]"
    }
    return [list $runs $sessions]
}

# processor time of the finished workers and their ngspice runs, from /proc
proc char::children_seconds {} {
    # cutime and cstime, fields 16 and 17 of proc(5), counted from the state after the name
    if {![regexp {\)\s+(.*)$} [bench::read_text /proc/self/stat] -> rest]} {
        error "/proc/self/stat is not understood"
    }
    set fields [regexp -all -inline {\S+} $rest]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

proc char::main {arguments} {
    set command [lindex $arguments 0]
    if {$command eq "job" && [llength $arguments] == 7} {
        job {*}[lrange $arguments 1 end]
    } elseif {$command eq "lib" && [llength $arguments] in {5 6}} {
        characterise {*}[lrange $arguments 1 end]
    } else {
        error "usage: tclsh char/char.tcl lib LIMITS OUTDIR CELLS CORNERS|all \[LEFDIR\]\n       tclsh char/char.tcl job CELL NETLIST LIMITS CORNER FOLDER JOB"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
