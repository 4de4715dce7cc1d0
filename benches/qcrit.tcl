# critical charge of every node with a drain of the registers and of the kit flip-flop beside them
# (architecture: Critical charge). Each node is struck by a double-exponential current by its
# diffusion: an n+ drain is discharged into its substrate and a p+ drain is charged from its
# NWell. The search is a bisection on a logarithmic bracket; strike runs start from a preset
# state by .ic and change the charge by alter, one ngspice process a state and clock level.
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here register.tcl]
source [file join $here .. char char.tcl]

namespace eval qcrit {
    # bracket in fC, bisected in 8 steps on a logarithmic scale
    variable bracket {0.5 100}
    variable steps 8
    # the strike: ngspice's exp source with both delays equal, rise 5 ps and fall 50 ps
    variable rise_ps 5
    variable fall_ps 50
    variable strike_ns 0.1
    variable stop_ns 1.1
    variable max_step_ps 10
    variable load_ff 2

    # preset run: a whole clock cycle, then the states. Instances l0 and l1 end with CLK low
    # 3 ns after its fall, h0 and h1 with CLK high 2 ns after its rise; D changes to the
    # complement of the stored bits 1 ns after the edge that stored them, past every window.
    variable slew_ps 18.6
    variable first_rise 0.3
    variable first_fall 2.3
    variable second_rise 3.3
    variable preset_ns 5.3
    variable settle_ns 0.3
    variable settle_share 0.05

    # which clock levels each class is struck at; the states are always both stored patterns
    variable levels {storage {low high} output {low high} other {low high} generator high pass high buffer high}

    # charge a micrometre of track for a linear energy transfer of 1 MeV cm2/mg in silicon:
    # 1 MeV cm2/mg x 2.329 g/cm3 = 0.2329 MeV/um, at 3.6 eV a pair and 1.602e-19 C a pair
    variable fc_per_let_um [expr {0.2329e6 / 3.6 * 1.602e-19 * 1e15}]
    variable seegen_depth_um 1.0

    variable runs 0
    variable flip_runs 0
    variable script [file normalize [info script]]
}

# class assignments from the entry: "storage=x*_qq,x*_qb output=Q generator=x*_c1 ..."
proc qcrit::parse_classes {text} {
    variable levels
    set classes [dict create]
    if {[string trim $text] eq ""} {
        error "no node list: the entry names no class of nodes (CLASS=PATTERN,... for [join [dict keys $levels] {, }])"
    }
    foreach item [regexp -all -inline {\S+} $text] {
        if {![regexp {^([a-z]+)=(.+)$} $item -> class patterns]} {
            error "node list item '$item' is not CLASS=PATTERN,..."
        }
        if {![dict exists $levels $class]} {
            error "class $class of '$item' is none of [join [dict keys $levels] {, }]"
        }
        foreach pattern [split $patterns ,] {
            if {$pattern eq ""} {
                error "node list item '$item' has an empty pattern"
            }
            dict lappend classes $class $pattern
        }
    }
    return $classes
}

# nets of the cell's .subckt that touch a source or drain: {net {n BULK p BULK} ...}
proc qcrit::diffusions {netlist cell} {
    regsub -all {\n\+} $netlist " " netlist
    set inside 0
    set found 0
    set result [dict create]
    foreach line [split $netlist \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0 || [string index [lindex $tokens 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $tokens 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string match {[cr]*} $first]} {
            continue
        }
        set last [expr {[llength $tokens] - 1}]
        for {set i 1} {$i < [llength $tokens]} {incr i} {
            if {[string first = [lindex $tokens $i]] >= 0} {
                set last [expr {$i - 1}]
                break
            }
        }
        set model [lindex $tokens $last]
        if {![string match x* $first] || $last < 2} {
            error "netlist line of $cell not understood: $line"
        }
        if {![regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model -> - type] || $last != 5} {
            error "device model $model of $cell is not a MOS device of the kit: $line"
        }
        lassign $tokens - drain gate source bulk
        set kind [expr {$type eq "nmos" ? "n" : "p"}]
        foreach net [list $drain $source] {
            if {[dict exists $result $net $kind] && [dict get $result $net $kind] ne $bulk} {
                error "net $net of $cell has $kind diffusions over bulks [dict get $result $net $kind] and $bulk"
            }
            dict set result $net $kind $bulk
        }
    }
    if {!$found} {
        error "the netlist has no .subckt $cell"
    }
    return $result
}

# the strikes of a cell: one for each diffusion kind of each classed node. Supplies and the
# ports the bench drives are not struck; every node with a drain must be in exactly one class,
# and every pattern must name at least one such node.
proc qcrit::strikes {netlist cell classes driven} {
    set diffusions [diffusions $netlist $cell]
    set nodes {}
    foreach net [lsort [dict keys $diffusions]] {
        if {$net ni $driven} {
            lappend nodes $net
        }
    }
    if {[llength $nodes] == 0} {
        error "$cell has no node with a drain to strike"
    }
    set class_of [dict create]
    dict for {class patterns} $classes {
        foreach pattern $patterns {
            set matched [lsearch -all -inline -glob $nodes $pattern]
            if {[llength $matched] == 0} {
                error "node $pattern of class $class is not a node with a drain of $cell (nodes: [join $nodes { }])"
            }
            foreach node $matched {
                if {[dict exists $class_of $node] && [dict get $class_of $node] ne $class} {
                    error "node $node of $cell is in classes [dict get $class_of $node] and $class"
                }
                dict set class_of $node $class
            }
        }
    }
    set result {}
    foreach node $nodes {
        if {![dict exists $class_of $node]} {
            error "node $node of $cell is in no class"
        }
        foreach kind {n p} {
            if {[dict exists $diffusions $node $kind]} {
                lappend result [dict create node $node class [dict get $class_of $node] kind $kind bulk [dict get $diffusions $node $kind]]
            }
        }
    }
    return $result
}

# stored bits of a state: state 0 stores 0101... and state 1 its complement
proc qcrit::pattern {state count} {
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        lappend bits [expr {($k + $state) % 2}]
    }
    return $bits
}

# the state and clock level groups that the strikes need, each with the indices of its strikes
proc qcrit::groups {strikes} {
    variable levels
    set groups [dict create]
    set i 0
    foreach strike $strikes {
        foreach level [dict get $levels [dict get $strike class]] {
            foreach state {0 1} {
                dict lappend groups [string index $level 0]$state $i
            }
        }
        incr i
    }
    return $groups
}

# the copy of the netlist that the strike decks include: a zero strike source for each strike
# of the list inside the cell, named iq0, iq1, ... after the strike's index
proc qcrit::strike_netlist {netlist cell strikes indices {extra {}}} {
    variable strike_ns
    variable rise_ps
    variable fall_ps
    set lines {}
    foreach i $indices {
        set strike [lindex $strikes $i]
        set node [dict get $strike node]
        set bulk [dict get $strike bulk]
        set ends [expr {[dict get $strike kind] eq "n" ? "$node $bulk" : "$bulk $node"}]
        lappend lines "iq$i $ends EXP(0 0 ${strike_ns}n ${rise_ps}p ${strike_ns}n ${fall_ps}p)"
    }
    lappend lines {*}$extra
    set out {}
    set inside 0
    set done 0
    foreach line [split $netlist \n] {
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $tokens 1] eq $cell}]
        } elseif {$first eq ".ends" && $inside} {
            lappend out {*}$lines
            set inside 0
            set done 1
        }
        lappend out $line
    }
    if {!$done} {
        error "the netlist has no .subckt $cell closed by .ends"
    }
    return "[join $out \n]\n"
}

# exp source values that inject the charge (fC) with the strike's rise and fall
proc qcrit::exp_values {charge} {
    variable strike_ns
    variable rise_ps
    variable fall_ps
    set peak [expr {$charge * 1e-15 / (($fall_ps - $rise_ps) * 1e-12)}]
    return [format "0 %.6e %gn %gp %gn %gp" $peak $strike_ns $rise_ps $strike_ns $fall_ps]
}

# class of a strike run: none, glitch or flip. A flip leaves some Q more than 10% of the swing
# from its stored bit, or a storage node past half swing from the level it started at; a glitch
# takes some Q past half swing away from its stored bit and back to within 10% of it.
proc qcrit::classify {table bits stored vsup {storage {}}} {
    set half [expr {$vsup / 2.0}]
    set band [expr {0.1 * $vsup}]
    set stop [lindex [bench::column $table time] end]
    set glitch 0
    set flip 0
    foreach k [lsort -integer [dict keys $bits]] {
        set name [dict get $bits $k]
        set bit [lindex $stored $k]
        set start [lindex [bench::column $table $name] 0]
        if {abs($start - $bit * $vsup) > $band} {
            error "$name starts at $start V, not at the stored bit $bit"
        }
        # a Q that has not settled by the end counts as a flip, never as a glitch
        if {abs([bench::value_at $table $name $stop] - $bit * $vsup) > $band} {
            set flip 1
        } elseif {[bench::crossing $table $name $half [expr {$bit ? "fall" : "rise"}] 0 $stop] ne ""} {
            set glitch 1
        }
    }
    foreach name $storage {
        set start [lindex [bench::column $table $name] 0]
        if {abs($start - $half) < $half - $band} {
            error "storage node $name starts at $start V, not within 10% of the supply of either rail"
        }
        set end [bench::value_at $table $name $stop]
        if {$start < $half ? $end >= $half : $end <= $half} {
            set flip 1
        }
    }
    return [expr {$flip ? "flip" : ($glitch ? "glitch" : "none")}]
}

# whether the run at a charge is of one of the classes. A charge that has run before is taken
# from the record, a dict of charge and class that the searches of one strike share; a new one
# runs the trial in the frame at the level given.
proc qcrit::is {classes recordName level trial charge} {
    upvar 1 $recordName record
    set key [format %.12g $charge]
    if {![dict exists $record $key]} {
        set class [uplevel #$level [list {*}$trial $charge]]
        if {$class ni {none glitch flip}} {
            error "the run at $key fC is classed '$class', not none, glitch or flip"
        }
        dict set record $key $class
    }
    return [expr {[dict get $record $key] in $classes}]
}

# bisection on a logarithmic bracket. trial takes a charge and returns 1 for an upset, or for a
# flip where the flip search falls back to the whole bracket. The upper end runs first: no upset
# there gives "above". An upset at the lower end is an error. The result is the least charge that
# upset, the upper end of the final bracket.
proc qcrit::search {deck label trial} {
    variable bracket
    variable steps
    lassign $bracket low high
    if {![uplevel 1 [list {*}$trial $high]]} {
        return above
    }
    if {[uplevel 1 [list {*}$trial $low]]} {
        error "$deck: $label upsets at the lower end of the bracket, $low fC"
    }
    return [uplevel 1 [list qcrit::halve $trial $low $high $steps]]
}

# geometric halvings of a bracket whose upper end upsets and lower end does not, in the caller's frame
proc qcrit::halve {trial low high steps} {
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[uplevel 1 [list {*}$trial $middle]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# the upset and flip figures of one strike and the runs that the flip search added. trial takes
# a charge and returns the class of the run, and runs in the caller's frame.
proc qcrit::figures {deck label trial} {
    set level [expr {[info level] - 1}]
    set record {}
    set upset [search $deck $label [list is {glitch flip} record $level $trial]]
    set before [dict size $record]
    lassign [flip_seeds $record $upset] flip low high
    if {$flip eq ""} {
        set flip [seeded $deck $label [list is flip record $level $trial] $low $high]
    }
    return [list $upset $flip [expr {[dict size $record] - $before}]]
}

# the flip figure from the record of the upset search: {value} where the record decides it, or
# {"" low high} for the seeded search, low being the greatest charge run below the least that flipped
proc qcrit::flip_seeds {record upset} {
    variable bracket
    if {$upset eq "above"} {
        return above
    }
    set key [format %.12g $upset]
    if {![dict exists $record $key]} {
        error "the record has no run at the upset figure, $upset fC"
    }
    switch -- [dict get $record $key] {
        flip {return [list $upset]}
        glitch {}
        default {error "the run at the upset figure, $upset fC, is classed '[dict get $record $key]', not glitch or flip"}
    }
    set top [format %.12g [lindex $bracket 1]]
    if {![dict exists $record $top]} {
        error "the record has no run at the upper end of the bracket, $top fC"
    }
    set high ""
    dict for {charge class} $record {
        if {$class eq "flip" && $charge > $key && ($high eq "" || $charge < $high)} {
            set high $charge
        }
    }
    if {$high eq ""} {
        return above
    }
    set low $key
    dict for {charge class} $record {
        if {$charge > $low && $charge < $high} {
            set low $charge
        }
    }
    return [list "" $low $high]
}

# steps that take a bracket down to the width of the full bracket's last step, on the log scale
proc qcrit::seeded_steps {low high} {
    variable bracket
    variable steps
    lassign $bracket bottom top
    set final [expr {log($top / double($bottom)) / pow(2, $steps)}]
    return [expr {max(0, int(ceil(log(log($high / double($low)) / $final) / log(2) - 1e-9)))}]
}

# bisection of a seeded bracket to the full search's resolution. Both ends run first, the upper
# one first; when the upper end does not flip or the lower one does, the full bracket is searched.
proc qcrit::seeded {deck label trial low high} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low <= 0 || $high <= $low} {
        error "$deck: the seeds of the flip search of $label, '$low' and '$high' fC, are no bracket"
    }
    if {![uplevel 1 [list {*}$trial $high]] || [uplevel 1 [list {*}$trial $low]]} {
        return [uplevel 1 [list qcrit::search $deck $label $trial]]
    }
    return [uplevel 1 [list qcrit::halve $trial $low $high [seeded_steps $low $high]]]
}

# the least critical charge of the rows that pass the filter, with its row; above the bound
# when none upset. A row is {node class kind state level upset flip}, and the figure is the
# least charge that upsets (glitch or flip) or the least that flips.
proc qcrit::lowest {rows classes {figure upset}} {
    set column [dict get {upset 5 flip 6} $figure]
    set pairs {}
    set label ""
    foreach row $rows {
        if {[llength $row] != 7} {
            error "row '$row' is not {node class kind state level upset flip}"
        }
        lassign $row node class kind state level
        set value [lindex $row $column]
        if {$class ni $classes} {
            continue
        }
        if {$value eq "above"} {
            if {$label eq ""} {
                set label $row
            }
            continue
        }
        lappend pairs $row $value
    }
    if {$label eq "" && [llength $pairs] == 0} {
        error "no node of class [join $classes { or }] was struck"
    }
    if {[llength $pairs] == 0} {
        return [list $label above]
    }
    return [bench::worst min $pairs]
}

# --- ngspice parts

proc qcrit::context {cell netlist_path ties folder} {
    set point [dict create process [bench::env SIGNOFF_PROCESS] vdd [bench::env SIGNOFF_VDD] \
        temp [bench::env SIGNOFF_TEMP] header [list ".include [bench::env SIGNOFF_HEADER]"]]
    return [char::context $cell $netlist_path [bench::env SIGNOFF_CORNER] $point $folder $ties]
}

proc qcrit::driven {context} {
    set driven {VDD VSS CLK}
    foreach bit [dict get $context bits] {
        lappend driven [lindex $bit 0]
    }
    dict for {port tie} [dict get $context ties] {
        if {$tie ne "open"} {
            lappend driven $port
        }
    }
    return $driven
}

# the preset run: instances l0, l1 (CLK low) and h0, h1 (CLK high after the window), each with
# its stored pattern and D at the complement. Returns {GROUP {net value ... q_K value}}.
proc qcrit::preset {contextName} {
    upvar 1 $contextName context
    variable slew_ps
    variable first_rise
    variable first_fall
    variable second_rise
    variable preset_ns
    set vsup [dict get $context vsup]
    set count [llength [dict get $context bits]]
    set slew [expr {$slew_ps / 1000.0}]
    set instances {l0 l1 h0 h1}
    set session [char::new_deck context preset $instances [lrepeat 4 ""] $char::search_options]
    set vectors {}
    foreach instance $instances {
        set state [string index $instance 1]
        set stored [pattern $state $count]
        if {[string index $instance 0] eq "l"} {
            set clock [list [list $first_rise $slew 1] [list $first_fall $slew 0]]
            set change [expr {$first_rise + 1.0}]
        } else {
            set clock [list [list $first_rise $slew 1] [list $first_fall $slew 0] [list $second_rise $slew 1]]
            set change [expr {$second_rise + 1.0}]
        }
        char::set_source session vclk_$instance [char::clock_points $vsup $clock]
        for {set k 0} {$k < $count} {incr k} {
            set bit [lindex $stored $k]
            char::set_source session vd_${instance}_$k [char::data_points $vsup $bit [list [list $change $slew [expr {1 - $bit}]]]]
            lappend vectors v(q_${instance}_$k)
        }
        foreach net [dict get $context nets] {
            lappend vectors v(x$instance.$net)
        }
    }
    set table [char::transient session $preset_ns $vectors]
    incr qcrit::runs
    char::close_session session
    set deck [file join [dict get $context folder] preset.sp]
    set result [dict create]
    foreach instance $instances {
        set outputs [lmap bit [dict get $context bits] {lindex $bit 1}]
        if {[catch {state_values $table $instance $outputs [dict get $context nets] $vsup} values]} {
            error "$deck: $values"
        }
        dict set result $instance $values
    }
    return $result
}

# node values at the end of the preset run: every Q at its stored bit, every net settled
proc qcrit::state_values {table instance outputs nets vsup} {
    variable preset_ns
    variable settle_ns
    variable settle_share
    set stored [pattern [string index $instance 1] [llength $outputs]]
    set before [expr {$preset_ns - $settle_ns}]
    set values [dict create]
    for {set k 0} {$k < [llength $outputs]} {incr k} {
        set level [bench::value_at $table v(q_${instance}_$k) $preset_ns]
        if {abs($level - [lindex $stored $k] * $vsup) > 0.1 * $vsup} {
            error "the preset run left [lindex $outputs $k] of $instance at $level V, not [lindex $stored $k]"
        }
        dict set values q_$k $level
    }
    foreach net $nets {
        set name v(x$instance.$net)
        set level [bench::value_at $table $name $preset_ns]
        if {abs($level - [bench::value_at $table $name $before]) > $settle_share * $vsup} {
            error "$net of $instance still moves by more than [expr {$settle_share * 100}]% of the supply in the last $settle_ns ns"
        }
        dict set values $net $level
    }
    return $values
}

# one transient of a strike session, Q of every bit and the storage nodes read back
proc qcrit::run {sessionName bits {storage {}}} {
    upvar 1 $sessionName session
    variable stop_ns
    variable max_step_ps
    variable runs
    char::command session "tran 1p ${stop_ns}n 0 ${max_step_ps}p"
    incr runs
    set name "run$runs.txt"
    set path [file join [dict get $session folder] $name]
    file delete $path
    char::command session "wrdata $name [join [concat [dict values $bits] $storage] { }]"
    set status [catch {char::scaled [bench::read_table $path] $stop_ns} table]
    file delete $path
    if {$status} {
        error "[dict get $session deck]: $table"
    }
    return $table
}

proc qcrit::strike_trial {sessionName source bits stored vsup storage charge} {
    upvar 1 $sessionName session
    char::command session "alter @$source\[exp\] = \[ [exp_values $charge] \]"
    return [verdict session $bits $stored $vsup $storage]
}

proc qcrit::verdict {sessionName bits stored vsup storage} {
    upvar 1 $sessionName session
    set table [run session $bits $storage]
    if {[catch {classify $table $bits $stored $vsup $storage} result]} {
        error "[dict get $session deck]: $result"
    }
    return $result
}

# an ngspice process on a netlist copy, from the group's preset state with CLK and D held
# and D at the complement of every stored bit; returns {session bits stored vsup}
proc qcrit::open_strike {contextName folder name text group} {
    upvar 1 $contextName context
    variable load_ff
    set presets [dict get [char::read_result [file join [file dirname $folder] preset]] result]
    file mkdir $folder
    set copy [file join $folder $name.spice]
    bench::write_text $copy $text
    dict set context netlist $copy
    dict set context presets $group [dict get $presets $group]
    set session [char::new_deck context ${name}_$group s $group $char::search_options]
    set vsup [dict get $context vsup]
    set count [llength [dict get $context bits]]
    set stored [pattern [string index $group 1] $count]
    set level [expr {[string index $group 0] eq "h" ? $vsup : 0}]
    char::set_source session vclk_s [list 0 $level 1 $level]
    set bits [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set d [expr {(1 - [lindex $stored $k]) * $vsup}]
        char::set_source session vd_s_$k [list 0 $d 1 $d]
        char::set_load session s $k [expr {$load_ff * 1e-15}]
        dict set bits $k v(q_s_$k)
    }
    return [list $session $bits $stored $vsup]
}

# vectors of the storage nodes of the struck instance
proc qcrit::storage_vectors {strikes} {
    set vectors {}
    foreach strike $strikes {
        if {[dict get $strike class] eq "storage"} {
            lappend vectors v(xs.[dict get $strike node])
        }
    }
    return [lsort -unique $vectors]
}

# a worker: the strikes of one group, in one ngspice process from the group's preset state
proc qcrit::strike_job {cell netlist_path ties classes_text folder group indices} {
    set context [context $cell $netlist_path $ties $folder]
    set strikes [strikes [dict get $context text] $cell [parse_classes $classes_text] [driven $context]]
    set text [strike_netlist [dict get $context text] $cell $strikes $indices]
    lassign [open_strike context $folder strike $text $group] session bits stored vsup
    set storage [storage_vectors $strikes]
    set deck [dict get $session deck]
    set rows {}
    foreach i $indices {
        set strike [lindex $strikes $i]
        set label "[dict get $strike kind]+ strike on [dict get $strike node] in state $group"
        lassign [figures $deck $label [list strike_trial session i.xs.iq$i $bits $stored $vsup $storage]] value flip extra
        incr qcrit::flip_runs $extra
        char::command session "alter @i.xs.iq$i\[exp\] = \[ [exp_values 0] \]"
        lappend rows [list [dict get $strike node] [dict get $strike class] [dict get $strike kind] \
            [string index $group 1] [expr {[string index $group 0] eq "h" ? "high" : "low"}] $value $flip]
    }
    char::close_session session
    return $rows
}

# --- seegen: the second simulation of one strike

# the charge that seegen and the exp source put through a 0 V source, each set to the charge
proc qcrit::charge_deck {charge} {
    variable fc_per_let_um
    variable seegen_depth_um
    variable strike_ns
    variable rise_ps
    variable fall_ps
    set let [expr {$charge / ($fc_per_let_um * $seegen_depth_um)}]
    set lines [list "* charge that seegen and the exp source inject, for $charge fC"]
    lappend lines "vsee see 0 0" "vexp exp 0 0" "vctrl ctrl 0 1" "rmon mon 0 1k"
    lappend lines "aseegen ctrl mon \[%id(see 0)\] qcrit_see"
    lappend lines [format ".model qcrit_see seegen (tdelay=%gn tperiod=100n trise=%gp tfall=%gp let=%.6g cdepth=%g)" \
        $strike_ns $rise_ps $fall_ps $let $seegen_depth_um]
    lappend lines "iexp exp 0 EXP([exp_values $charge])"
    lappend lines ".control" "tran 0.1p 2n 0 1p"
    lappend lines "meas tran q_seegen integ i(vsee) from=0 to=2n" "meas tran q_exp integ i(vexp) from=0 to=2n"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc qcrit::measured_charge {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "the charge deck printed no $name"
    }
    return [expr {abs($value) * 1e15}]
}

# the strike search again with seegen in place of the exp source on one strike
proc qcrit::seegen_job {cell netlist_path ties classes_text folder group index} {
    variable seegen_depth_um
    variable strike_ns
    variable rise_ps
    variable fall_ps
    set context [context $cell $netlist_path $ties $folder]
    set strikes [strikes [dict get $context text] $cell [parse_classes $classes_text] [driven $context]]
    set strike [lindex $strikes $index]
    set node [dict get $strike node]
    set bulk [dict get $strike bulk]
    set ends [expr {[dict get $strike kind] eq "n" ? "$node $bulk" : "$bulk $node"}]
    set extra [list "vseectrl seectrl $bulk 1" "rseemon seemon $bulk 1k" "aseegen seectrl seemon \[%id($ends)\] qcrit_see"]
    set text [strike_netlist [dict get $context text] $cell $strikes {} $extra]
    append text [format ".model qcrit_see seegen (tdelay=%gn tperiod=100n trise=%gp tfall=%gp let=1 cdepth=%g)\n" \
        $strike_ns $rise_ps $fall_ps $seegen_depth_um]
    lassign [open_strike context $folder seegen $text $group] session bits stored vsup
    set label "seegen [dict get $strike kind]+ strike on $node in state $group"
    set trial [list seegen_trial session $bits $stored $vsup [storage_vectors $strikes]]
    set record {}
    set value [search [dict get $session deck] $label [list is {glitch flip} record [info level] $trial]]
    char::close_session session
    return $value
}

proc qcrit::seegen_trial {sessionName bits stored vsup storage charge} {
    upvar 1 $sessionName session
    variable fc_per_let_um
    variable seegen_depth_um
    char::command session [format "altermod qcrit_see let = %.6g" [expr {$charge / ($fc_per_let_um * $seegen_depth_um)}]]
    return [verdict session $bits $stored $vsup $storage]
}

# --- jobs and the bench

# a worker's entry: writes {result ... runs ... seconds ...} into its folder
proc qcrit::job {kind cell netlist_path ties classes_text folder args} {
    set start [clock milliseconds]
    file mkdir $folder
    switch -- $kind {
        preset {
            set context [context $cell $netlist_path $ties $folder]
            # the node list is checked before any run
            strikes [dict get $context text] $cell [parse_classes $classes_text] [driven $context]
            set result [preset context]
        }
        strike {set result [strike_job $cell $netlist_path $ties $classes_text $folder {*}$args]}
        seegen {set result [seegen_job $cell $netlist_path $ties $classes_text $folder {*}$args]}
        default {error "no job $kind"}
    }
    variable runs
    variable flip_runs
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    bench::write_text [file join $folder result.tcl] [list result $result runs $runs flip_runs $flip_runs sessions $char::sessions seconds $seconds]
}

# the strike jobs of one register: each group split so that the workers are all busy
proc qcrit::items {cell netlist_path ties classes_text folder workers} {
    set context [context $cell $netlist_path $ties [file join $folder preset]]
    set strikes [strikes [dict get $context text] $cell [parse_classes $classes_text] [driven $context]]
    set groups [groups $strikes]
    set items [list [list $cell/preset "" [list preset $cell $netlist_path $ties $classes_text [file join $folder preset]]]]
    set parts [expr {max(1, int(ceil($workers / double([dict size $groups]))))}]
    dict for {group indices} $groups {
        set size [expr {int(ceil([llength $indices] / double($parts)))}]
        for {set p 0} {$p * $size < [llength $indices]} {incr p} {
            set chunk [lrange $indices [expr {$p * $size}] [expr {($p + 1) * $size - 1}]]
            lappend items [list $cell/$group$p $cell/preset [list strike $cell $netlist_path $ties $classes_text \
                [file join $folder $group$p] $group $chunk]]
        }
    }
    return [list $strikes $items]
}

proc qcrit::rows {items} {
    set rows {}
    set runs 0
    set flip_runs 0
    foreach item $items {
        lassign [lindex $item 2] kind
        set folder [lindex $item 2 5]
        set result [char::read_result $folder]
        if {![dict exists $result flip_runs]} {
            error "$folder/result.tcl has no count of flip search runs"
        }
        incr runs [dict get $result runs]
        incr flip_runs [dict get $result flip_runs]
        if {$kind eq "strike"} {
            lappend rows {*}[dict get $result result]
        }
    }
    return [list $rows $runs $flip_runs]
}

proc qcrit::format_charge {value} {
    return [expr {$value eq "above" ? "above 100" : [format %.3g $value]}]
}

# the least charge that only glitches Q: the upset figure where the run there was a glitch,
# none where it already flipped
proc qcrit::glitch_charge {upset flip} {
    if {$upset ne "above" && $flip ne "above" && $flip <= $upset} {
        return none
    }
    return [format_charge $upset]
}

# the table of one register for the doc, as notes: a row for each node and strike, a glitch
# and a flip column for each stored state and clock level; a dash where the node is not struck
proc qcrit::table {cell rows} {
    set cells [dict create]
    foreach row $rows {
        if {[llength $row] != 7} {
            error "row '$row' is not {node class kind state level upset flip}"
        }
        lassign $row node class kind state level upset flip
        dict set cells [list $node $class $kind] $level$state [list [glitch_charge $upset $flip] [format_charge $flip]]
    }
    bench::note "$cell, least charge that glitches Q and that flips a bit, in fC"
    set header "| node | class | strike |"
    foreach column {"stored 0, CLK low" "stored 1, CLK low" "stored 0, CLK high" "stored 1, CLK high"} {
        append header " $column, glitch | $column, flip |"
    }
    bench::note $header
    bench::note "| --- | --- | --- |[string repeat { --- |} 8]"
    foreach key [lsort -dictionary -index 0 [dict keys $cells]] {
        lassign $key node class kind
        set line "| $node | $class | [expr {$kind eq "n" ? "n+ into substrate" : "p+ from NWell"}] |"
        foreach column {low0 low1 high0 high1} {
            set values [expr {[dict exists $cells $key $column] ? [dict get $cells $key $column] : {- -}}]
            append line " [join $values { | }] |"
        }
        bench::note $line
    }
}

proc qcrit::describe {row} {
    lassign $row node class kind state level value
    return "$kind+ on $node, stored $state, CLK $level"
}

# prints the figures of one register from its rows; returns the lowest storage charge
proc qcrit::report {prefix rows} {
    lassign [lowest $rows storage] row value
    if {$value eq "above"} {
        error "no storage node of $prefix upsets at the upper end of the bracket, so its critical charge is no number"
    }
    bench::note "$prefix lowest storage node: [describe $row], [format_charge $value] fC"
    bench::figure ${prefix}_storage_min_fc $value
    flip_figure $prefix storage storage $rows
    lassign [lowest $rows output] output_row output
    bench::note "$prefix lowest output node: [describe $output_row], [format_charge $output] fC"
    if {$output ne "above"} {
        bench::figure ${prefix}_output_min_fc $output
    }
    flip_figure $prefix output output $rows
    return [list $value $row]
}

# the least charge that flips a bit, beside the upset figure of the same classes
proc qcrit::flip_figure {prefix name classes rows} {
    lassign [lowest $rows $classes flip] row value
    if {$value eq "above"} {
        bench::note "$prefix: no $name node flips a bit within the bracket"
        return
    }
    bench::note "$prefix lowest $name flip: [describe $row], [format_charge $value] fC"
    bench::figure ${prefix}_${name}_flip_min_fc $value
}

# the generator and pass-stack nodes against the storage nodes; above the bound counts as the bound
proc qcrit::generator_ratio {prefix rows storage} {
    variable bracket
    lassign [lowest $rows {generator pass}] row value
    if {$value eq "above"} {
        bench::note "$prefix: no generator or pass-stack node upsets at [lindex $bracket 1] fC; the ratio printed is a lower bound"
        set value [lindex $bracket 1]
    } else {
        bench::note "$prefix lowest generator or pass-stack node: [describe $row], [format_charge $value] fC"
        bench::figure ${prefix}_generator_min_fc $value
    }
    flip_figure $prefix generator {generator pass} $rows
    bench::figure generator_to_storage [expr {$value / $storage}]
}

# the figures of the kit once, then those of each register, every register against the kit under
# the same names; returns the first register's lowest storage charge and its row
proc qcrit::summary {register_rows kit_cell kit_rows} {
    set kit [bench::prefix $kit_cell]
    table $kit_cell $kit_rows
    lassign [report $kit $kit_rows] kit_storage
    set first {}
    foreach {cell rows} $register_rows {
        set prefix [bench::prefix $cell]
        table $cell $rows
        bench::note "$cell against $kit_cell"
        lassign [report $prefix $rows] storage row
        generator_ratio $prefix $rows $storage
        bench::figure storage_vs_kit [expr {$storage / $kit_storage}]
        if {$first eq ""} {
            set first [list $storage $row]
        }
    }
    return $first
}

# the seegen job on one strike of a register, found by its node and diffusion
proc qcrit::seegen_item {cell netlist classes_text strikes row folder} {
    lassign $row node class kind state level
    set index [lsearch -exact [lmap strike $strikes {list [dict get $strike node] [dict get $strike kind]}] [list $node $kind]]
    if {$index < 0} {
        error "no $kind+ strike on $node among the strikes of $cell"
    }
    set group [string index $level 0]$state
    return [list $cell/seegen "" [list seegen $cell $netlist {} $classes_text $folder $group $index]]
}

proc qcrit::usage {reason} {
    error "usage: tclsh benches/qcrit.tcl CELL CLASSES ?CELL CLASSES ...? KIT_NETLIST KIT_CELL KIT_CLASSES ($reason)"
}

# the command line: register and class pairs, the first register being the entry's cell, then the
# kit's netlist, cell and classes; returns {registers kit_netlist kit_cell kit_classes}
proc qcrit::arguments {arguments} {
    if {[llength $arguments] < 5 || [llength $arguments] % 2 == 0} {
        usage "[llength $arguments] arguments, not register and class pairs and the kit's three"
    }
    set registers [lrange $arguments 0 end-3]
    lassign [lrange $arguments end-2 end] kit_netlist kit_cell kit_classes
    if {[catch {bench::distinct [concat [lmap {cell classes} $registers {set cell}] [list $kit_cell]]} reason]} {
        usage $reason
    }
    return [list $registers $kit_netlist $kit_cell $kit_classes]
}

proc qcrit::run_bench {registers kit_netlist kit_cell kit_classes_text} {
    set start [clock milliseconds]
    if {![file exists $kit_netlist]} {
        error "kit netlist $kit_netlist does not exist; signoff extract signoff/spire.toml $kit_cell writes it"
    }
    set folder [bench::env SIGNOFF_DIR]
    set kit_netlist [file normalize $kit_netlist]
    set netlists [bench::netlists [dict keys $registers]]
    set workers [exec nproc]

    # every strike of every register and of the kit in one schedule; the node lists are checked
    # here, before any run
    set plans [dict create]
    set all {}
    foreach {cell classes_text} $registers {
        set netlist [dict get $netlists $cell]
        lassign [items $cell $netlist {} $classes_text [file join $folder [bench::prefix $cell]] $workers] strikes cell_items
        dict set plans $cell [dict create netlist $netlist classes $classes_text strikes $strikes items $cell_items]
        lappend all {*}$cell_items
    }
    lassign [items $kit_cell $kit_netlist $bench::kit_ties $kit_classes_text [file join $folder kit] $workers] - kit_items
    char::schedule [concat $all $kit_items] $workers $qcrit::script

    set register_rows {}
    set counts [dict create]
    set flip_counts [dict create]
    foreach {cell classes_text} $registers {
        lassign [rows [dict get $plans $cell items]] cell_rows cell_runs cell_flip_runs
        lappend register_rows $cell $cell_rows
        dict set counts $cell $cell_runs
        dict set flip_counts $cell $cell_flip_runs
    }
    lassign [rows $kit_items] kit_rows kit_runs kit_flip_runs
    lassign [summary $register_rows $kit_cell $kit_rows] own_storage own_row

    # the second simulation: seegen on the first register's lowest storage strike
    set cell [lindex $registers 0]
    set plan [dict get $plans $cell]
    set see_folder [file join $folder [bench::prefix $cell] seegen]
    set item [seegen_item $cell [dict get $plan netlist] [dict get $plan classes] [dict get $plan strikes] $own_row $see_folder]
    char::schedule [list $item] 1 $qcrit::script
    set see [char::read_result $see_folder]
    dict incr counts $cell [dict get $see runs]
    set see_value [dict get $see result]
    if {$see_value eq "above"} {
        error "the seegen strike on [lindex $own_row 0] of $cell did not upset at the upper end of the bracket, where the exp strike upset at [format_charge $own_storage] fC"
    }
    bench::note "seegen on the same strike of $cell ([describe $own_row]): [format_charge $see_value] fC"
    bench::figure seegen_agreement_pct [expr {100.0 * abs($see_value - $own_storage) / $own_storage}]

    set log [charge_run $folder $own_storage]
    foreach name {q_seegen q_exp} figure {seegen_charge_error_pct exp_charge_error_pct} {
        set measured [measured_charge $log $name]
        bench::note "$name: [format %.4g $measured] fC against [format %.4g $own_storage] fC intended"
        bench::figure $figure [expr {100.0 * abs($measured - $own_storage) / $own_storage}]
    }

    # the first register's count takes its seegen search; the charge deck is in the total only
    set total 1
    dict set counts $kit_cell $kit_runs
    dict set flip_counts $kit_cell $kit_flip_runs
    dict for {cell count} $counts {
        bench::figure [bench::prefix $cell]_ngspice_runs $count
        bench::figure [bench::prefix $cell]_flip_search_runs [dict get $flip_counts $cell]
        incr total $count
    }
    bench::figure ngspice_runs $total
    bench::note "[format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s wall, [format %.1f [char::children_seconds]] s of processor time in the workers and their ngspice runs, $workers workers"
}

# the charge deck runs in batch mode in the bench's folder
proc qcrit::charge_run {folder charge} {
    bench::spiceinit $folder
    bench::write_text [file join $folder charge.sp] [qcrit::charge_deck $charge]
    return [bench::ngspice $folder charge.sp]
}

proc qcrit::main {arguments} {
    if {[lindex $arguments 0] eq "job"} {
        job {*}[lrange $arguments 1 end]
        return
    }
    run_bench {*}[arguments $arguments]
}

if {[info exists argv0] && [file normalize $argv0] eq $qcrit::script} {
    if {[catch {qcrit::main $argv} message]} {
        puts stderr "qcrit: $message"
        exit 1
    }
}
