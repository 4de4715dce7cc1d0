namespace eval liberty {
    variable source ""
    variable tokens {}
    variable position 0
}

proc liberty::fail {file line message} {
    error "$file:$line: $message" "" [list LIBERTY $file $line]
}

proc liberty::read_file {path} {
    if {![file exists $path]} {
        error "$path: no such Liberty file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read: $channel"
    }
    fconfigure $channel -encoding iso8859-1
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# tokens
# every character falls into one alternative, and a character that fits no token comes out
# as a piece of its own
proc liberty::tokenize {text file} {
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|\\[ \t\r]*\n|\s+|[(){}:;,]|[-A-Za-z0-9_.+!\[\]]+|.}
    set result {}
    set line 1
    foreach range [regexp -all -inline -indices -- $pattern $text] {
        lassign $range start end
        set piece [string range $text $start $end]
        set first [string index $piece 0]
        if {[string match {/\**} $piece] && [string length $piece] >= 4} {
            incr line [regexp -all {\n} $piece]
        } elseif {$first eq "\"" && [string length $piece] >= 2} {
            set value [regsub -all {\\[ \t\r]*\n} [string range $piece 1 end-1] {}]
            lappend result string $value $line
            incr line [regexp -all {\n} $piece]
        } elseif {[string is space $piece] || ($first eq "\\" && [string length $piece] > 1)} {
            incr line [regexp -all {\n} $piece]
        } elseif {[string first $first "()\{\}:;,"] >= 0} {
            lappend result punct $piece $line
        } elseif {[regexp {^[-A-Za-z0-9_.+!\[\]]+$} $piece]} {
            lappend result word $piece $line
        } elseif {$piece eq "\""} {
            fail $file $line "string is never closed"
        } elseif {$piece eq "/" && [string index $text $end+1] eq "*"} {
            fail $file $line "comment is never closed"
        } else {
            fail $file $line "unknown token '$piece'"
        }
    }
    return $result
}

proc liberty::take {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        return [list eof "end of file" [last_line]]
    }
    set token [lrange $tokens $position $position+2]
    incr position 3
    return $token
}

proc liberty::last_line {} {
    variable tokens
    if {[llength $tokens] == 0} {
        return 1
    }
    return [lindex $tokens end]
}

proc liberty::describe {name arguments} {
    return "$name ([join $arguments {, }])"
}

# statements
proc liberty::statements {opener} {
    variable source
    set body {}
    while 1 {
        lassign [take] type value line
        if {$type eq "eof"} {
            if {[llength $opener] == 0} {
                return $body
            }
            lassign $opener name arguments opened
            fail $source $line "end of file inside [describe $name $arguments], opened at line $opened: a closing brace is missing"
        }
        if {$type eq "punct" && $value eq "\}"} {
            if {[llength $opener] == 0} {
                fail $source $line "'\}' closes no group: there is one closing brace too many"
            }
            return $body
        }
        if {$type ne "word"} {
            fail $source $line "expected an attribute or group name, found '$value'"
        }
        lappend body [statement $value $line]
    }
}

proc liberty::statement {name line} {
    variable source
    lassign [take] type value where

    # simple attribute
    if {$type eq "punct" && $value eq ":"} {
        lassign [take] type value where
        if {$type ni {word string}} {
            fail $source $where "attribute $name has no value"
        }
        lassign [take] after_type after_value
        if {$after_type ne "punct" || $after_value ne ";"} {
            fail $source $where "missing ';' after attribute $name"
        }
        return [dict create kind simple name $name value $value line $line]
    }

    if {$type ne "punct" || $value ne "("} {
        fail $source $where "expected ':' or '(' after $name, found '$value'"
    }

    # arguments
    set arguments {}
    set lines {}
    lassign [take] type value where
    if {$type ne "punct" || $value ne ")"} {
        while 1 {
            if {$type ni {word string}} {
                fail $source $where "unexpected '$value' in the arguments of $name"
            }
            lappend arguments $value
            lappend lines $where
            lassign [take] type value where
            if {$type eq "punct" && $value eq ")"} {
                break
            }
            if {$type ne "punct" || $value ne ","} {
                fail $source $where "expected ',' or ')' in the arguments of $name, found '$value'"
            }
            lassign [take] type value where
        }
    }

    # group or complex attribute
    set close $where
    lassign [take] type value where
    if {$type eq "punct" && $value eq "\{"} {
        set body [statements [list $name $arguments $line]]
        return [dict create kind group name $name args $arguments line $line body $body]
    }
    if {$type eq "punct" && $value eq ";"} {
        return [dict create kind complex name $name args $arguments lines $lines line $line]
    }
    fail $source $close "missing ';' after attribute [describe $name $arguments]"
}

proc liberty::parse {text file} {
    variable source $file
    variable tokens [tokenize $text $file]
    variable position 0
    if {[llength $tokens] == 0} {
        fail $file 1 "empty file, no library group"
    }
    set body [statements {}]
    set library [lindex $body 0]
    if {[dict get $library kind] ne "group" || [dict get $library name] ne "library"} {
        fail $file [dict get $library line] "expected a library group, found [dict get $library name]"
    }
    if {[llength $body] > 1} {
        fail $file [dict get [lindex $body 1] line] "text after the end of library [name $library]"
    }
    set library [resolve_tables $library $file]
    dict set library file $file
    return $library
}

# tables
# every group with a values attribute is checked against its indices while the file is read,
# and the accessors take the tables as sound
proc liberty::resolve_tables {library file} {
    set templates {}
    foreach node [dict get $library body] {
        if {[dict get $node kind] eq "group" && [string match *_template [dict get $node name]]} {
            dict set templates [name $node] $node
        }
    }
    dict set library body [resolve_body [dict get $library body] $templates $file]
    return $library
}

proc liberty::resolve_body {body templates file} {
    set result {}
    foreach node $body {
        if {[dict get $node kind] eq "group"} {
            dict set node body [resolve_body [dict get $node body] $templates $file]
            if {[complex $node values] ne ""} {
                dict set node table [read_table $node $templates $file]
            }
        }
        lappend result $node
    }
    return $result
}

proc liberty::read_table {node templates file} {
    set what [dict get $node name]
    set template [name $node]
    set known [dict exists $templates $template]
    if {!$known && $template ni {"" scalar} && [complex $node index_1] eq ""} {
        fail $file [dict get $node line] "table $what uses template $template, which the library does not define"
    }

    set indices {}
    set variables {}
    for {set axis 1} {$axis <= 3} {incr axis} {
        set own [complex $node index_$axis]
        if {$own ne ""} {
            set source $own
        } elseif {$known && [complex [dict get $templates $template] index_$axis] ne ""} {
            set source [complex [dict get $templates $template] index_$axis]
        } else {
            break
        }
        set index [numbers [join [dict get $source args] ,] $file [dict get $source line] "index_$axis of $what"]
        if {[llength $index] == 0} {
            fail $file [dict get $source line] "index_$axis of $what is empty"
        }
        for {set i 1} {$i < [llength $index]} {incr i} {
            if {[lindex $index $i] <= [lindex $index $i-1]} {
                fail $file [dict get $source line] "index_$axis of $what does not increase"
            }
        }
        lappend indices $index
        set variable ""
        if {$known} {
            set variable [attribute [dict get $templates $template] variable_$axis]
        }
        lappend variables $variable
    }

    # shape of the values
    set values [complex $node values]
    set rows 1
    foreach index [lrange $indices 0 end-1] {
        set rows [expr {$rows * [llength $index]}]
    }
    set width [expr {[llength $indices] ? [llength [lindex $indices end]] : 1}]
    set arguments [dict get $values args]
    if {[llength $arguments] != $rows} {
        fail $file [dict get $values line] "values of $what has [llength $arguments] rows where its indices need $rows"
    }
    set table {}
    foreach text $arguments line [dict get $values lines] {
        set row [numbers $text $file $line "values of $what"]
        if {[llength $row] != $width} {
            fail $file $line "a row of the values of $what has [llength $row] numbers where its indices need $width"
        }
        lappend table $row
    }

    set result [dict create template $template variables $variables values $table line [dict get $node line]]
    set axis 0
    foreach index $indices {
        dict set result index_[incr axis] $index
    }
    return $result
}

proc liberty::numbers {text file line what} {
    set result {}
    foreach item [split $text ", \t\r\n"] {
        if {$item eq ""} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $item]} {
            fail $file $line "$what: '$item' is not a number"
        }
        scan $item %g number
        lappend result $number
    }
    return $result
}

# generic accessors
proc liberty::name {node} {
    return [lindex [dict get $node args] 0]
}

proc liberty::groups {node type} {
    set result {}
    foreach child [dict get $node body] {
        if {[dict get $child kind] eq "group" && [dict get $child name] eq $type} {
            lappend result $child
        }
    }
    return $result
}

proc liberty::attribute {node name {default ""}} {
    foreach child [dict get $node body] {
        if {[dict get $child kind] eq "simple" && [dict get $child name] eq $name} {
            return [dict get $child value]
        }
    }
    return $default
}

# the whole complex attribute node, or nothing
proc liberty::complex {node name} {
    foreach child [dict get $node body] {
        if {[dict get $child kind] eq "complex" && [dict get $child name] eq $name} {
            return $child
        }
    }
    return ""
}

# library
proc liberty::cells {library} {
    return [groups $library cell]
}

proc liberty::cell {library name} {
    foreach cell [cells $library] {
        if {[name $cell] eq $name} {
            return $cell
        }
    }
    error "[dict get $library file]: no cell $name"
}

# nanoseconds in one time unit of the library
proc liberty::time_unit {library} {
    set text [attribute $library time_unit 1ns]
    if {![regexp {^\s*([0-9.]+)\s*(ps|ns|us)\s*$} $text -> count unit]} {
        error "[dict get $library file]: time_unit $text is not understood"
    }
    return [expr {$count * [dict get {ps 0.001 ns 1.0 us 1000.0} $unit]}]
}

# picofarads in one capacitive load unit of the library
proc liberty::capacitance_unit {library} {
    set node [complex $library capacitive_load_unit]
    if {$node eq ""} {
        return 1.0
    }
    lassign [dict get $node args] count unit
    set scales {ff 0.001 pf 1.0 nf 1000.0}
    set unit [string tolower $unit]
    if {![string is double -strict $count] || ![dict exists $scales $unit]} {
        error "[dict get $library file]: capacitive_load_unit ([join [dict get $node args] {, }]) is not understood"
    }
    return [expr {$count * [dict get $scales $unit]}]
}

# cells and pins
proc liberty::area {cell} {
    return [attribute $cell area]
}

# one group can declare several pins, pin (A, B) { ... }
proc liberty::pins {cell} {
    set result {}
    foreach group [groups $cell pin] {
        lappend result {*}[dict get $group args]
    }
    return $result
}

proc liberty::pin {cell name} {
    foreach group [groups $cell pin] {
        if {$name in [dict get $group args]} {
            return $group
        }
    }
    error "cell [name $cell] has no pin $name"
}

proc liberty::direction {pin} {
    return [attribute $pin direction]
}

proc liberty::function {pin} {
    return [attribute $pin function]
}

# every ff group of the cell in the order written, each with its names, clocked_on, next_state
# and any other attribute
proc liberty::ffs {cell} {
    set result {}
    foreach group [groups $cell ff] {
        set ff [dict create names [dict get $group args]]
        foreach child [dict get $group body] {
            if {[dict get $child kind] eq "simple"} {
                dict set ff [dict get $child name] [dict get $child value]
            }
        }
        lappend result $ff
    }
    return $result
}

# timing
proc liberty::timings {pin} {
    return [groups $pin timing]
}

proc liberty::related_pin {timing} {
    return [attribute $timing related_pin]
}

proc liberty::timing_type {timing} {
    return [attribute $timing timing_type combinational]
}

proc liberty::table_names {timing} {
    set result {}
    foreach child [dict get $timing body] {
        if {[dict exists $child table]} {
            lappend result [dict get $child name]
        }
    }
    return $result
}

# template, variables, index_1 .. index_3 and values (one row a list) of a table
proc liberty::table {timing name} {
    foreach child [dict get $timing body] {
        if {[dict get $child name] eq $name && [dict exists $child table]} {
            return [dict get $child table]
        }
    }
    return {}
}

proc liberty::min_pulse_widths {pin} {
    set result {}
    foreach timing [timings $pin] {
        if {[timing_type $timing] eq "min_pulse_width"} {
            lappend result $timing
        }
    }
    return $result
}
