source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # load of the delay paths, in pF
    variable load 0.005

    variable expression_tokens {}
    variable expression_position 0
    variable expression_text ""
    variable expression_names {}
}

# repository-relative when it can be, so that the header does not depend on the caller's directory
proc verilog::source_name {path} {
    variable root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

proc verilog::ns {value scale} {
    set text [format %.3f [expr {$value * $scale}]]
    if {$text eq "-0.000"} {
        return 0.000
    }
    return $text
}

proc verilog::identifier {name what} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$what $name is not a plain Verilog identifier"
    }
    return $name
}

# boolean functions
# Liberty binds ^ tighter than & and Verilog the other way round, so the function is parsed
# and printed again with the parentheses that Verilog needs
proc verilog::expression {text names} {
    variable expression_tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[0-9]+|\S} $text]
    variable expression_position 0
    variable expression_text $text
    variable expression_names $names
    if {[llength $expression_tokens] == 0} {
        error "empty function"
    }
    set tree [parse_or]
    if {$expression_position < [llength $expression_tokens]} {
        error "function \"$text\": unexpected '[peek]'"
    }
    return [print $tree]
}

proc verilog::peek {} {
    variable expression_tokens
    variable expression_position
    return [lindex $expression_tokens $expression_position]
}

proc verilog::advance {} {
    variable expression_tokens
    variable expression_position
    set token [lindex $expression_tokens $expression_position]
    incr expression_position
    return $token
}

proc verilog::parse_or {} {
    set terms [list [parse_and]]
    while {[peek] in {| +}} {
        advance
        lappend terms [parse_and]
    }
    return [combine | $terms]
}

# juxtaposition is an and as well, A B = A & B
proc verilog::parse_and {} {
    set terms [list [parse_xor]]
    while 1 {
        set token [peek]
        if {$token in {& *}} {
            advance
        } elseif {!($token in {( !} || [regexp {^[A-Za-z_0-9]} $token])} {
            break
        }
        lappend terms [parse_xor]
    }
    return [combine & $terms]
}

proc verilog::parse_xor {} {
    set terms [list [parse_unary]]
    while {[peek] eq "^"} {
        advance
        lappend terms [parse_unary]
    }
    return [combine ^ $terms]
}

proc verilog::parse_unary {} {
    if {[peek] eq "!"} {
        advance
        return [list not [parse_unary]]
    }
    set node [parse_primary]
    while {[peek] eq "'"} {
        advance
        set node [list not $node]
    }
    return $node
}

proc verilog::parse_primary {} {
    variable expression_text
    variable expression_names
    set token [advance]
    if {$token eq "("} {
        set node [parse_or]
        if {[advance] ne ")"} {
            error "function \"$expression_text\": a closing parenthesis is missing"
        }
        return [list paren $node]
    }
    if {$token in {0 1}} {
        return [list const $token]
    }
    if {[dict exists $expression_names $token]} {
        return [list name [dict get $expression_names $token]]
    }
    if {$token eq ""} {
        error "function \"$expression_text\" ends early"
    }
    error "function \"$expression_text\": '$token' is not a pin of the cell"
}

proc verilog::combine {operator terms} {
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [list op $operator $terms]
}

proc verilog::print {node} {
    set strength {| 1 ^ 2 & 3}
    switch [lindex $node 0] {
        name {
            return [lindex $node 1]
        }
        const {
            return 1'b[lindex $node 1]
        }
        paren {
            return ([print [lindex $node 1]])
        }
        not {
            set operand [lindex $node 1]
            if {[lindex $operand 0] eq "op"} {
                return ~([print $operand])
            }
            return ~[print $operand]
        }
        op {
            lassign $node - operator terms
            set parts {}
            foreach term $terms {
                set text [print $term]
                if {[lindex $term 0] eq "op" &&
                        [dict get $strength [lindex $term 1]] < [dict get $strength $operator]} {
                    set text ($text)
                }
                lappend parts $text
            }
            return [join $parts " $operator "]
        }
    }
}

# table points
# the load is searched by ratio because the indices grow geometrically, which picks 0.0234 pF
# over 0.001 pF for 5 fF (4.7 times above against 5 times below)
proc verilog::delay_point {table capacitance} {
    variable load
    set target [expr {$load / $capacitance}]
    set positions {}
    set words {}
    set axis 0
    foreach variable [dict get $table variables] {
        incr axis
        set index [dict get $table index_$axis]
        if {$variable eq "total_output_net_capacitance" || ($variable eq "" && $axis == 2)} {
            set best 0
            set distance Inf
            for {set i 0} {$i < [llength $index]} {incr i} {
                set value [lindex $index $i]
                if {$value > 0 && abs(log($value / $target)) < $distance} {
                    set distance [expr {abs(log($value / $target))}]
                    set best $i
                }
            }
            lappend positions $best
            lappend words "index_$axis [lindex $index $best] (load nearest [format %g [expr {$load * 1000}]] fF)"
        } else {
            lappend positions 0
            lappend words "index_$axis [lindex $index 0] (first slew)"
        }
    }
    if {$axis == 0} {
        return [list {} scalar]
    }
    return [list $positions [join $words " and "]]
}

proc verilog::first_point {table} {
    set positions {}
    set words {}
    set axis 0
    foreach variable [dict get $table variables] {
        incr axis
        lappend positions 0
        lappend words "index_$axis [lindex [dict get $table index_$axis] 0]"
    }
    if {$axis == 0} {
        return [list {} scalar]
    }
    set text [join $words " and "]
    if {$axis > 1} {
        append text " (first of each axis)"
    } else {
        append text " (first)"
    }
    return [list $positions $text]
}

proc verilog::value_at {table positions} {
    set values [dict get $table values]
    if {[llength $positions] == 0} {
        return [lindex $values 0 0]
    }
    set row 0
    set axis 0
    foreach position [lrange $positions 0 end-1] {
        incr axis
        set row [expr {$row * [llength [dict get $table index_$axis]] + $position}]
    }
    return [lindex $values $row [lindex $positions end]]
}

# rise and fall delays of an arc, and the line of the header that says where they were read
proc verilog::delays {timing library what} {
    set tables {}
    foreach name {cell_rise cell_fall} {
        set table [liberty::table $timing $name]
        if {[llength $table] == 0} {
            error "$what has no $name table"
        }
        lappend tables $table
    }
    set scale [liberty::time_unit $library]
    set capacitance [liberty::capacitance_unit $library]
    set values {}
    set points {}
    foreach table $tables {
        lassign [delay_point $table $capacitance] positions words
        lappend values [ns [value_at $table $positions] $scale]
        lappend points $words
    }
    lassign $points rise fall
    if {$rise eq $fall} {
        return [list $values [list "cell_rise and cell_fall at $rise"]]
    }
    return [list $values [list "cell_rise at $rise" "cell_fall at $fall"]]
}

# the larger of rise_constraint and fall_constraint
proc verilog::constraint {timing library what} {
    set scale [liberty::time_unit $library]
    set best ""
    set notes {}
    foreach name {rise_constraint fall_constraint} {
        set table [liberty::table $timing $name]
        if {[llength $table] == 0} {
            continue
        }
        lassign [first_point $table] positions words
        set value [value_at $table $positions]
        if {$best eq "" || $value > $best} {
            set best $value
        }
        lappend notes $words
    }
    if {$best eq ""} {
        error "$what has neither rise_constraint nor fall_constraint"
    }
    return [list [ns $best $scale] [unique $notes]]
}

# model text
proc verilog::model {library cell source} {
    set cell_name [identifier [liberty::name $cell] cell]
    set what "cell $cell_name"
    foreach group {latch ff_bank latch_bank statetable} {
        if {[llength [liberty::groups $cell $group]] > 0} {
            error "$what: a $group group cannot be modelled"
        }
    }

    set outputs {}
    set inputs {}
    foreach name [liberty::pins $cell] {
        identifier $name "pin of $what"
        set direction [liberty::direction [liberty::pin $cell $name]]
        switch -- $direction {
            output { lappend outputs $name }
            input { lappend inputs $name }
            default { error "$what: pin $name has direction '$direction', which cannot be modelled" }
        }
    }
    set names {}
    foreach name $inputs {
        dict set names $name $name
    }

    set ffs [liberty::ffs $cell]
    if {[llength $ffs] > 0} {
        lassign [flop $library $cell $ffs $outputs $inputs $names] body specify notes
    } else {
        lassign [gates $library $cell $outputs $names] body specify notes
    }

    set lines [list "// written by char/verilog.tcl from $source"]
    if {[llength $notes] > 0} {
        lappend lines "// specify values are in ns, read from the Liberty tables at:"
        foreach note $notes {
            lappend lines "//   $note"
        }
    }
    lappend lines "`timescale 1ns/1ps" "`celldefine"
    set ports [concat $outputs $inputs]
    if {[llength $ports] == 0} {
        lappend lines "module $cell_name ();" "endmodule" "`endcelldefine"
        return [join $lines \n]\n
    }
    lappend lines "module $cell_name ([join $ports {, }]);" ""
    if {[llength $outputs] > 0} {
        lappend lines "\toutput [join $outputs {, }];"
    }
    if {[llength $inputs] > 0} {
        lappend lines "\tinput [join $inputs {, }];"
    }
    lappend lines "" {*}$body
    if {[llength $specify] > 0} {
        lappend lines "" "\tspecify"
        foreach line $specify {
            lappend lines "\t\t$line"
        }
        lappend lines "\tendspecify"
    }
    lappend lines "" "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

proc verilog::gates {library cell outputs names} {
    set what "cell [liberty::name $cell]"
    set body {}
    set specify {}
    set notes {}
    foreach name [liberty::pins $cell] {
        set pin [liberty::pin $cell $name]
        set function [liberty::function $pin]
        if {$name ni $outputs} {
            if {[llength [liberty::timings $pin]] > 0} {
                error "$what: input $name has timing checks but the cell has no ff group"
            }
            continue
        }
        if {$function eq ""} {
            error "$what: output $name has no function"
        }
        lappend body "\tassign $name = [expression $function $names];"

        foreach timing [liberty::timings $pin] {
            set type [liberty::timing_type $timing]
            set related [liberty::related_pin $timing]
            if {$type ne "combinational"} {
                error "$what: the $type arc from $related to $name cannot be modelled"
            }
            if {![dict exists $names $related]} {
                error "$what: the arc to $name is related to $related, which is not an input"
            }
            lassign [delays $timing $library "the arc from $related to $name of $what"] values arc_notes
            set condition ""
            set when [liberty::attribute $timing when]
            if {$when ne ""} {
                set condition "if ([expression $when $names]) "
            }
            lappend specify "${condition}($related => $name) = ([join $values {, }]);"
            lappend notes {*}$arc_notes
        }
    }
    return [list $body $specify [unique $notes]]
}

proc verilog::flop {library cell ffs outputs inputs names} {
    set what "cell [liberty::name $cell]"
    set count [llength $ffs]
    set edge ""
    set clock ""
    set seen {}
    set bits {}
    foreach ff $ffs {
        foreach key [dict keys $ff] {
            if {$key ni {names clocked_on next_state}} {
                error "$what: the ff attribute $key cannot be modelled"
            }
        }
        if {![dict exists $ff clocked_on] || ![dict exists $ff next_state]} {
            error "$what: the ff group needs clocked_on and next_state"
        }

        # clock edge, one for every ff group
        set clocked_on [dict get $ff clocked_on]
        if {[regexp {^\s*!\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $clocked_on -> pin] ||
                [regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*'\s*$} $clocked_on -> pin]} {
            set this negedge
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $clocked_on -> pin]} {
            set this posedge
        } else {
            error "$what: clocked_on \"$clocked_on\" is not a single pin"
        }
        if {$pin ni $inputs} {
            error "$what: clocked_on names $pin, which is not an input"
        }
        if {$clock ne "" && "$this $pin" ne "$edge $clock"} {
            error "$what: the ff groups are clocked on $edge $clock and on $this $pin; one clock edge can be modelled"
        }
        set edge $this
        set clock $pin

        set ff_names [lrange [dict get $ff names] 0 1]
        foreach name $ff_names {
            if {$name in $seen || [dict exists $names $name]} {
                error "$what: the ff name $name is used twice"
            }
            lappend seen $name
        }
        set index [llength $bits]
        set state [expr {$count == 1 ? "state" : "state$index"}]
        set notifier [expr {$count == 1 ? "notifier" : "notifier$index"}]
        lappend bits [dict create names $ff_names state $state notifier $notifier \
            data [expression [dict get $ff next_state] $names] \
            reads [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $ff next_state]]]
    }
    set suffix [expr {$edge eq "posedge" ? "rising" : "falling"}]

    # registers; a register of several bits has a notifier for each bit's own checks and a
    # shared one for the clock's
    set body {}
    set states [lmap bit $bits {dict get $bit state}]
    set notifiers [lmap bit $bits {dict get $bit notifier}]
    if {$count > 1} {
        set notifiers [linsert $notifiers 0 notifier]
    }
    lappend body "\t// no initial value: the register powers up unknown" "\treg [join $states {, }];" "\treg [join $notifiers {, }];" ""
    foreach bit $bits {
        lappend body "\talways @($edge $clock)" "\t\t[dict get $bit state] <= [dict get $bit data];" ""
    }
    lappend body "\t// the #0 lets a check that fails at the clock edge act after that edge's capture"
    foreach bit $bits {
        set events [lsort -unique [list notifier [dict get $bit notifier]]]
        lappend body "\talways @([join $events { or }])" "\t\t#0 [dict get $bit state] <= 1'bx;" ""
    }

    # outputs
    set output_names $names
    foreach bit $bits {
        lassign [concat [dict get $bit names] {{} {}}] true_name inverse_name
        if {$true_name ne ""} {
            dict set output_names $true_name [dict get $bit state]
        }
        if {$inverse_name ne ""} {
            dict set output_names $inverse_name ~[dict get $bit state]
        }
    }
    set paths {}
    set notes {}
    foreach name $outputs {
        set pin [liberty::pin $cell $name]
        set function [liberty::function $pin]
        if {$function eq ""} {
            error "$what: output $name has no function"
        }
        set owner ""
        set polarity ""
        foreach bit $bits {
            lassign [concat [dict get $bit names] {{} {}}] true_name inverse_name
            if {$function eq $true_name} {
                set owner $bit
                set polarity +
                lappend body "\tbuf ($name, [dict get $bit state]);"
            } elseif {$function eq $inverse_name} {
                set owner $bit
                set polarity -
                lappend body "\tnot ($name, [dict get $bit state]);"
            }
        }
        if {$owner eq ""} {
            if {$count > 1} {
                error "$what: the function of output $name is \"$function\", not the state of one ff group"
            }
            set owner [lindex $bits 0]
            lappend body "\tassign $name = [expression $function $output_names];"
        }
        foreach timing [liberty::timings $pin] {
            set type [liberty::timing_type $timing]
            set related [liberty::related_pin $timing]
            if {$type ne "${suffix}_edge" || $related ne $clock} {
                error "$what: the $type arc from $related to $name cannot be modelled"
            }
            lassign [delays $timing $library "the arc from $clock to $name of $what"] values arc_notes
            lappend paths "($edge $clock => ($name $polarity: [dict get $owner data])) = ([join $values {, }]);"
            lappend notes {*}$arc_notes
        }
    }

    # checks
    set checks {}
    set widths {}
    set scale [liberty::time_unit $library]
    foreach name $inputs {
        set pin [liberty::pin $cell $name]
        set setup ""
        set hold ""
        foreach timing [liberty::timings $pin] {
            set type [liberty::timing_type $timing]
            set related [liberty::related_pin $timing]
            if {$type eq "min_pulse_width" && $name eq $clock} {
                continue
            }
            if {$related ne $clock || $type ni [list setup_$suffix hold_$suffix]} {
                error "$what: the $type check of $name against $related cannot be modelled"
            }
            lassign [constraint $timing $library "the $type check of $name"] value check_notes
            if {$type eq "setup_$suffix"} {
                set setup [larger $setup $value]
            } else {
                set hold [larger $hold $value]
            }
            foreach note $check_notes {
                lappend notes "setup_$suffix and hold_$suffix at $note, larger of rise_constraint and fall_constraint"
            }
        }
        # a pin that feeds one bit of several spoils that bit alone
        set fed {}
        foreach bit $bits {
            if {$name in [dict get $bit reads]} {
                lappend fed [dict get $bit notifier]
            }
        }
        set notifier [expr {[llength $fed] == 1 ? [lindex $fed 0] : "notifier"}]
        if {$setup ne "" && $hold ne ""} {
            lappend checks "\$setuphold($edge $clock, $name, $setup, $hold, $notifier);"
        } elseif {$setup ne ""} {
            lappend checks "\$setup($name, $edge $clock, $setup, $notifier);"
        } elseif {$hold ne ""} {
            lappend checks "\$hold($edge $clock, $name, $hold, $notifier);"
        }
    }

    # pulse widths
    # the pin attributes min_pulse_width_high and _low stand in when there is no min_pulse_width
    # timing group, as in the placeholder library
    set clock_pin [liberty::pin $cell $clock]
    set groups [liberty::min_pulse_widths $clock_pin]
    if {[llength $groups] > 0} {
        foreach timing $groups {
            foreach {name direction} {rise_constraint posedge fall_constraint negedge} {
                set table [liberty::table $timing $name]
                if {[llength $table] == 0} {
                    continue
                }
                lassign [first_point $table] positions words
                set value [ns [value_at $table $positions] $scale]
                lappend widths "\$width($direction $clock, $value, 0, notifier);"
                lappend notes "min_pulse_width at $words, rise_constraint for the high pulse and fall_constraint for the low"
            }
        }
    } else {
        foreach {name direction} {min_pulse_width_high posedge min_pulse_width_low negedge} {
            set value [liberty::attribute $clock_pin $name]
            if {$value ne ""} {
                lappend widths "\$width($direction $clock, [ns $value $scale], 0, notifier);"
                lappend notes "\$width from the min_pulse_width_high and min_pulse_width_low attributes of pin $clock"
            }
        }
    }

    return [list $body [concat $paths $checks $widths] [unique $notes]]
}

# arcs split by when conditions share one check, at the largest of them
proc verilog::larger {old new} {
    if {$old eq "" || $new > $old} {
        return $new
    }
    return $old
}

proc verilog::unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {
            lappend result $item
        }
    }
    return $result
}

# one NAME.v a cell, every model built before any file is written
proc verilog::generate {path directory} {
    set library [liberty::read_file $path]
    set source [source_name $path]
    set models {}
    foreach cell [liberty::cells $library] {
        set name [liberty::name $cell]
        if {[catch {model $library $cell $source} text]} {
            error "$path: $text"
        }
        dict set models $name $text
    }
    file mkdir $directory
    set written {}
    dict for {name text} $models {
        set file [file join $directory $name.v]
        set channel [open $file w]
        fconfigure $channel -translation lf -encoding ascii
        puts -nonewline $channel $text
        close $channel
        lappend written $file
    }
    return $written
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl LIB OUTDIR"
        exit 2
    }
    if {[catch {verilog::generate {*}$::argv} message]} {
        puts stderr "verilog.tcl: $message"
        exit 1
    }
}
