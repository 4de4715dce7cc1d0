# registers of a bench given on its command line, and their holds with the clock stopped for the
# retention and disturb benches
namespace eval register {
    variable period_ns 4
    variable high_ns 2
    variable edges 6
    variable slew_ps 50
    variable tick_ps 20
    variable span_ns 0.3
}

# registers of the command line, NAME or NAME:TAG with a tag that the bench takes, each with its
# netlist from bench::netlists: one dict a register, in the order given
proc register::registers {words tags} {
    if {[llength $words] == 0} {
        error "no register given"
    }
    set cells {}
    set tagged [dict create]
    foreach word $words {
        set cell $word
        set tag ""
        set colon [string first : $word]
        if {$colon >= 0} {
            set cell [string range $word 0 [expr {$colon - 1}]]
            set tag [string range $word [expr {$colon + 1}] end]
        }
        if {[string trim $cell] eq ""} {
            error "register '$word' has no name"
        }
        if {$colon >= 0 && $tag ni $tags} {
            set taken [expr {[llength $tags] ? "the bench takes [join $tags {, }]" : "the bench takes no tag"}]
            error "register '$word' has the tag '$tag'; $taken"
        }
        lappend cells $cell
        dict set tagged $cell $tag
    }
    set prefixes [bench::prefixes $cells]
    set result {}
    foreach {cell netlist} [bench::netlists $cells] prefix $prefixes {
        lappend result [dict create cell $cell tag [dict get $tagged $cell] netlist $netlist prefix $prefix]
    }
    return $result
}

# runs a bench's command on each register in turn, in a folder of its own named by its prefix:
# a note naming it, its figures and its own count of ngspice runs. A register that fails does
# not stop the next one, and the bench fails at the end, naming every register that failed.
# Once every register has passed, summary gets {register result ...} and prints the bench's
# figures over all of them.
proc register::each {registers command {summary ""}} {
    set failures {}
    set results {}
    foreach register $registers {
        set cell [dict get $register cell]
        set prefix [dict get $register prefix]
        bench::note "register $cell"
        set before $bench::runs
        set start [clock milliseconds]
        set status [catch {
            set folder [file join [bench::env SIGNOFF_DIR] [expr {$prefix eq "" ? $cell : $prefix}]]
            file mkdir $folder
            bench::spiceinit $folder
            dict set register folder $folder
            lappend results $register [{*}$command $register]
        } message]
        if {$status} {
            bench::note "$cell failed: $message"
            lappend failures "$cell: $message"
        }
        bench::note "$cell: [seconds $start] s wall"
        if {$prefix ne ""} {
            bench::figure ${prefix}_ngspice_runs [expr {$bench::runs - $before}]
        }
    }
    if {[llength $failures] == 0 && $summary ne "" && [catch {{*}$summary $results} message]} {
        lappend failures $message
    }
    bench::figure ngspice_runs $bench::runs
    if {[llength $failures]} {
        error [join $failures "; "]
    }
}

proc register::seconds {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# data and output ports of the cell's .subckt line in the extracted netlist: {{D Q} ...}
proc register::bits {netlist cell} {
    set line ""
    regsub -all {\n\+} $netlist " " netlist
    foreach candidate [split $netlist \n] {
        if {[regexp -nocase "^\\.subckt\\s+[string map {. \\.} $cell]\\s" $candidate]} {
            set line $candidate
            break
        }
    }
    if {$line eq ""} {
        error "the netlist has no .subckt $cell"
    }
    set ports [lrange [regexp -all -inline {\S+} $line] 2 end]
    foreach needed {CLK VDD VSS} {
        if {[lsearch -exact $ports $needed] < 0} {
            error ".subckt $cell has no port $needed (ports: $ports)"
        }
    }
    set data {}
    foreach port $ports {
        if {[regexp {^D([0-9]*)$} $port -> index]} {
            set q Q$index
            if {[lsearch -exact $ports $q] < 0} {
                error ".subckt $cell has $port but no $q"
            }
            lappend data [list $port $q]
        } elseif {[regexp {^Q([0-9]*)$} $port -> index]} {
            if {[lsearch -exact $ports D$index] < 0} {
                error ".subckt $cell has $port but no D$index"
            }
        } elseif {$port ni {CLK VDD VSS}} {
            error ".subckt $cell has port $port, which is not D, Q, CLK, VDD or VSS"
        }
    }
    if {[llength $data] == 0} {
        error ".subckt $cell has no D port"
    }
    return [list $ports $data]
}

# both stored values at each clock level, in the order given
proc register::cases {levels changes step hold} {
    set cases {}
    foreach level $levels {
        foreach value {0 1} {
            lappend cases [list $level $value $changes $step $hold]
        }
    }
    return $cases
}

# times in ns of cases {level value changes step hold}: six edges write the value, CLK stops
# at the level, and D then changes `changes` times, `step` apart, first to the complement.
# Even bits store the value and odd bits its complement, so neighbours hold opposite bits.
proc register::schedule {cases} {
    variable period_ns
    variable high_ns
    variable edges
    set t 1.0
    set clock {{0 0}}
    set result {}
    foreach case $cases {
        lassign $case level value changes step hold
        if {$level ni {low high}} {
            error "clock level '$level' is neither low nor high"
        }
        if {$value ni {0 1} || ![string is integer -strict $changes] || $changes < 1 || $hold <= ($changes - 1) * $step} {
            error "case '$case' needs a value of 0 or 1, at least one D change and a hold past the last one"
        }
        set written [expr {$t - 0.5 * ($period_ns - $high_ns)}]
        for {set k 0} {$k < $edges} {incr k} {
            set rise [expr {$t + $k * $period_ns}]
            lappend clock [list $rise 1]
            if {$k < $edges - 1 || $level eq "low"} {
                lappend clock [list [expr {$rise + $high_ns}] 0]
            }
        }
        set last [expr {$t + ($edges - 1) * $period_ns}]
        # half a clock-low phase after CLK falls, or half a high phase after the last edge
        set start [expr {$level eq "low" ? $last + $high_ns + 0.5 * ($period_ns - $high_ns) : $last + 0.5 * $high_ns}]
        set end [expr {$start + $hold}]
        set toggles {}
        for {set k 0} {$k < $changes} {incr k} {
            lappend toggles [expr {$start + $k * $step}]
        }
        lappend result [dict create level $level value $value written $written \
            start $start end $end toggles $toggles]
        # a whole clock-low phase before the next case's first edge
        if {$level eq "high"} {
            lappend clock [list [expr {$end + 0.5 * ($period_ns - $high_ns)}] 0]
            set t [expr {$end + 1.5 * ($period_ns - $high_ns)}]
        } else {
            set t [expr {$end + $period_ns - $high_ns}]
        }
    }
    return [dict create cases $result clock $clock stop [expr {$t + 1.0}]]
}

# D changes of bit i over the schedule
proc register::data_changes {schedule bit} {
    set flip [expr {$bit % 2}]
    set changes [list [list 0 [expr {[dict get [lindex [dict get $schedule cases] 0] value] ^ $flip}]]]
    foreach case [dict get $schedule cases] {
        set stored [expr {[dict get $case value] ^ $flip}]
        if {[lindex $changes end 1] != $stored} {
            lappend changes [list [dict get $case written] $stored]
        }
        set level $stored
        foreach time [dict get $case toggles] {
            set level [expr {1 - $level}]
            lappend changes [list $time $level]
        }
    }
    return $changes
}

# breakpoints every tick for a short span from each D change, where Q's excursion peaks; the
# step is left to ngspice elsewhere, so a 1 ms hold costs few points (a run without these spans
# read the disturb peaks about a quarter low)
proc register::spans {schedule} {
    variable span_ns
    set spans {}
    foreach case [dict get $schedule cases] {
        foreach time [dict get $case toggles] {
            lappend spans [list [expr {$time - 0.02}] [expr {$time - 0.02 + $span_ns}]]
        }
    }
    return $spans
}

proc register::deck {title cell netlist ports bits schedule vsup probes output} {
    variable tick_ps
    variable slew_ps
    set lines [list $title]
    lappend lines ".include [bench::env SIGNOFF_HEADER]" ".include $netlist"
    lappend lines "Vvdd vdd 0 $vsup" "Vvss vss 0 0"
    lappend lines "Vclk clk 0 [bench::pwl [dict get $schedule clock] $vsup $slew_ps]"
    set bit 0
    foreach pair $bits {
        lassign $pair d q
        set node [string tolower $d]
        lappend lines "V$node $node 0 [bench::pwl [data_changes $schedule $bit] $vsup $slew_ps]"
        lappend lines "Cload_[string tolower $q] [string tolower $q] vss 2f"
        incr bit
    }
    lappend lines "Xdut [string tolower [join $ports { }]] $cell"
    lappend lines {*}[bench::ticks [spans $schedule] $tick_ps 5]
    set stop [dict get $schedule stop]
    # gear integration, because the trapezoidal rule stops with a timestep too small where a
    # node left floating (a keeper cut off its storage node) flips slowly during a stop
    lappend lines ".option method=gear"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=15"
    lappend lines "tran 10p [format %.6fn $stop] 0 2u"
    lappend lines "wrdata $output [join $probes { }]"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# writes and runs a hold deck in the register's folder; returns the ports and bits and the table's path
proc register::run {register name title schedule vsup} {
    set cell [dict get $register cell]
    set netlist [dict get $register netlist]
    set folder [dict get $register folder]
    lassign [bits [bench::read_text $netlist] $cell] ports bits
    set probes {v(clk)}
    foreach pair $bits {
        lappend probes "v([string tolower [lindex $pair 0]])" "v([string tolower [lindex $pair 1]])"
    }
    bench::write_text [file join $folder $name.sp] [deck "$cell $title" $cell $netlist $ports $bits $schedule $vsup $probes $name.txt]
    bench::ngspice $folder $name.sp
    return [list $bits [file join $folder $name.txt]]
}

# reads the run's table and prints the figures of its holds
proc register::measure {path bits schedule vsup} {
    report [holds [bench::read_table $path] $bits $schedule $vsup]
}

# one bench: its cases in one deck for each register, each on its own netlist, and their figures
proc register::bench {words name title cases} {
    set registers [registers $words {}]
    set vsup [bench::env SIGNOFF_VDD]
    set schedule [schedule $cases]
    each $registers [list register::hold $name $title $schedule $vsup]
}

proc register::hold {name title schedule vsup register} {
    lassign [run $register $name $title $schedule $vsup] bits path
    measure $path $bits $schedule $vsup
}

# Q of every bit over every hold: one dict a bit and case with its excursion from the stored
# level in % of VDD, whether it crossed half swing, and when it first did
proc register::holds {table bits schedule vsup} {
    set half [expr {$vsup / 2.0}]
    set result {}
    set bit 0
    foreach pair $bits {
        set q "v([string tolower [lindex $pair 1]])"
        set n 0
        foreach case [dict get $schedule cases] {
            incr n
            set stored [expr {[dict get $case value] ^ ($bit % 2)}]
            set level [expr {$stored * $vsup}]
            set start [expr {[dict get $case start] * 1e-9}]
            set end [expr {[dict get $case end] * 1e-9}]
            set label "bit $bit, case $n (CLK [dict get $case level], stored $stored)"
            set before [bench::value_at $table $q $start]
            if {abs($before - $level) > 0.1 * $vsup} {
                error "$label: Q is [format %.3f $before] V when D first changes, so the value was not written and the hold tells nothing"
            }
            set far [bench::extreme $table $q $start $end [expr {$stored ? "min" : "max"}]]
            set excursion [expr {100.0 * abs($far - $level) / $vsup}]
            set crossed [bench::crossing $table $q $half [expr {$stored ? "fall" : "rise"}] $start $end]
            lappend result [dict create label $label excursion $excursion \
                upset [expr {$crossed ne ""}] after [expr {$crossed eq "" ? "" : $crossed - $start}]]
        }
        incr bit
    }
    return $result
}

# prints the count of upsets and the worst excursion, naming the hold that had it
proc register::report {holds} {
    set pairs {}
    set upsets 0
    foreach hold $holds {
        lappend pairs [dict get $hold label] [dict get $hold excursion]
        if {[dict get $hold upset]} {
            incr upsets
            bench::note "upset: [dict get $hold label], Q crossed half swing [format %.4g [expr {[dict get $hold after] * 1e6}]] us after D changed"
        }
    }
    lassign [bench::worst max $pairs] where worst
    bench::note "largest excursion of Q from its stored level: $where"
    bench::figure upsets $upsets
    bench::figure q_excursion_pct $worst
}
