# energy a cycle of each register and of its full-swing reference, taken apart by supply branch
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here energy.tcl]

namespace eval breakdown {
    # a device that draws from VDD belongs to the group of its drain and source nets, matched in
    # lower case, so every latch core (x1_, x3_, ...) falls in buffer, core and output. The
    # generator's C2 keeper, on C2 with its gate on CLKB, is taken out of the chain into a group
    # of its own, which a generator without the keeper leaves empty. The power-up header's gate
    # net PU goes with the header, in the last stage.
    variable groups {
        chain {^x2_c[12]$}
        keeper {}
        last_stage {^x2_vv$ ^clkb$ ^x2_pu$}
        buffer {^x[0-9]+_d[bt]$}
        core {^x[0-9]+_q[qb]$}
        output {^q[0-9]*$}
    }
    variable optional {keeper}
    variable supply vdd
    variable window_clock clkb

    # gate width drawing from VDD in each group, netlist against schematic
    variable width_tolerance_pct 1

    # the static part is the mean current of the last 50 ns of each stop
    variable static_span_ns 50
}

# logical lines of a SPICE netlist: continuations joined, comments dropped
proc breakdown::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation line '$line' has nothing to continue"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# subcircuits of a netlist: lower-case name -> {ports {...} body {lines}}
proc breakdown::subckts {text} {
    set result [dict create]
    set name ""
    foreach line [logical_lines $text] {
        set tokens [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $tokens 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "subcircuit $name has no .ends before the next .subckt"
            }
            set name [string tolower [lindex $tokens 1]]
            set ports {}
            foreach port [lrange $tokens 2 end] {
                if {[string first = $port] >= 0} {
                    break
                }
                lappend ports [string tolower $port]
            }
            dict set result $name [dict create ports $ports body {}]
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} {
                error ".ends outside a subcircuit"
            }
            set name ""
        } elseif {$name ne ""} {
            dict with result $name {
                lappend body $tokens
            }
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $result
}

# nodes and model of an instance line: the model is the last word before the first parameter
proc breakdown::instance_parts {tokens} {
    set first [lsearch -glob $tokens *=*]
    if {$first < 0} {
        set first [llength $tokens]
    }
    if {$first < 3} {
        error "instance line '[join $tokens]' has no nodes or no model"
    }
    return [list [lrange $tokens 1 [expr {$first - 2}]] [lindex $tokens [expr {$first - 1}]] [lrange $tokens $first end]]
}

# the subcircuit flattened into kit devices and capacitors, its inner nets prefixed as
# signoff extract names them (x1/n becomes x1_n); each element is {kind name nodes model parameters}
proc breakdown::flatten {subckts cell {prefix ""} {map {}}} {
    set cell [string tolower $cell]
    if {![dict exists $subckts $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    set ports [dict get $subckts $cell ports]
    if {$map eq ""} {
        foreach port $ports {
            dict set map $port $port
        }
    }
    set elements {}
    foreach tokens [dict get $subckts $cell body] {
        set name [string tolower [lindex $tokens 0]]
        set kind [string index $name 0]
        if {$kind eq "."} {
            continue
        }
        if {$kind eq "x"} {
            lassign [instance_parts $tokens] nodes model parameters
        } elseif {$kind in {c r}} {
            if {[llength $tokens] < 4} {
                error "element line '[join $tokens]' is short"
            }
            set nodes [lrange $tokens 1 2]
            set model ""
            set parameters [lrange $tokens 3 end]
        } else {
            error "element [lindex $tokens 0] of $cell is neither a subcircuit, a capacitor nor a resistor"
        }
        set mapped {}
        foreach node $nodes {
            set node [string tolower $node]
            if {[dict exists $map $node]} {
                lappend mapped [dict get $map $node]
            } elseif {$node in {0 gnd}} {
                lappend mapped $node
            } else {
                lappend mapped $prefix$node
            }
        }
        set model [string tolower $model]
        if {$kind eq "x" && [dict exists $subckts $model]} {
            set inner [dict get $subckts $model ports]
            if {[llength $inner] != [llength $mapped]} {
                error "$name has [llength $mapped] nodes, but $model has [llength $inner] ports"
            }
            set child [dict create]
            foreach port $inner node $mapped {
                dict set child $port $node
            }
            lappend elements {*}[flatten $subckts $model "$prefix${name}_" $child]
            continue
        }
        # a flattened element keeps its type letter first
        if {$prefix ne ""} {
            set name $kind$prefix$name
        }
        lappend elements [list $kind $name $mapped $model $parameters]
    }
    return $elements
}

proc breakdown::parameter {parameters key default} {
    foreach parameter $parameters {
        lassign [split $parameter =] name value
        if {[string tolower $name] eq $key} {
            return $value
        }
    }
    return $default
}

proc breakdown::group_of {net} {
    variable groups
    set found {}
    foreach {group patterns} $groups {
        foreach pattern $patterns {
            if {[regexp $pattern $net] && $group ni $found} {
                lappend found $group
            }
        }
    }
    if {[llength $found] > 1} {
        error "net $net is in the groups [join $found {, }]"
    }
    return [lindex $found 0]
}

# each device with a terminal on VDD, its group, and the width it draws through (um)
proc breakdown::branches {elements} {
    variable supply
    variable window_clock
    set result {}
    foreach element $elements {
        lassign $element kind name nodes model parameters
        if {$supply ni $nodes} {
            continue
        }
        if {$kind eq "c"} {
            continue
        }
        if {$kind eq "r"} {
            error "resistor $name touches $supply; the breakdown needs a netlist without supply resistance"
        }
        if {[llength $nodes] != 4} {
            error "device $name ($model) on $supply is not a transistor"
        }
        lassign $nodes drain gate source
        set channel {}
        foreach net [list $drain $source] {
            if {$net ne $supply && $net ni {vss 0}} {
                lappend channel $net
            }
        }
        set found {}
        foreach net $channel {
            set group [group_of $net]
            if {$group ne "" && $group ni $found} {
                lappend found $group
            }
        }
        if {[llength $found] != 1} {
            error "device $name (drain $drain, source $source) belongs to [expr {[llength $found] ? "the groups [join $found {, }]" : "no group"}]"
        }
        set group [lindex $found 0]
        if {$group eq "chain" && $gate eq $window_clock} {
            set group keeper
        }
        set width [expr {[bench::micron [parameter $parameters w 0]] * [parameter $parameters m 1]}]
        lappend result [dict create name $name group $group width $width \
            pull_up [expr {$window_clock in [list $drain $source]}]]
    }
    if {[llength $result] == 0} {
        error "no device draws from $supply"
    }
    return $result
}

# width drawing from VDD by group
proc breakdown::widths {branches} {
    variable groups
    set result [dict create]
    foreach {group nets} $groups {
        dict set result $group 0.0
    }
    foreach branch $branches {
        dict set result [dict get $branch group] [expr {[dict get $result [dict get $branch group]] + [dict get $branch width]}]
    }
    return $result
}

# a device that the netlist lost, or one that it gained, shows as a group whose width differs from the schematic's
proc breakdown::compare_widths {netlist schematic what} {
    variable width_tolerance_pct
    variable optional
    dict for {group expected} $schematic {
        set found [dict get $netlist $group]
        if {$expected <= 0 && $group in $optional} {
            if {$found > 0} {
                error "$what: group $group draws through [format %.3f $found] um of gate in the netlist and none in the schematic, so a device is extra"
            }
            continue
        }
        if {$expected <= 0} {
            error "$what: the schematic has no device in group $group"
        }
        if {abs($found - $expected) > $width_tolerance_pct / 100.0 * $expected} {
            error "$what: group $group draws through [format %.3f $found] um of gate in the netlist against [format %.3f $expected] um in the schematic, so a device is missing or extra"
        }
    }
}

# the flattened subcircuit with a 0 V source in every branch from VDD, one for the capacitors
# on VDD, and one between each last-stage pull-up and CLKB
proc breakdown::split_text {elements branches name ports} {
    variable supply
    variable window_clock
    set pull_ups {}
    foreach branch $branches {
        if {[dict get $branch pull_up]} {
            lappend pull_ups [dict get $branch name]
        }
    }
    set lines [list ".subckt $name [join $ports { }]"]
    set wiring 0
    foreach element $elements {
        lassign $element kind element_name nodes model parameters
        set renamed {}
        foreach node $nodes {
            if {$node eq $supply} {
                if {$kind eq "c"} {
                    set node ${supply}_wiring
                    set wiring 1
                } else {
                    set node ${supply}_$element_name
                }
            } elseif {$node eq $window_clock && $element_name in $pull_ups} {
                set node ${window_clock}_$element_name
            }
            lappend renamed $node
        }
        lappend lines [join [concat $element_name $renamed $model $parameters] " "]
    }
    foreach branch $branches {
        set device [dict get $branch name]
        lappend lines "vbr_$device $supply ${supply}_$device 0"
    }
    if {$wiring} {
        lappend lines "vbr_wiring $supply ${supply}_wiring 0"
    }
    foreach device $pull_ups {
        lappend lines "vclkb_$device ${window_clock}_$device $window_clock 0"
    }
    lappend lines ".ends $name"
    return [dict create text "[join $lines \n]\n" wiring $wiring pull_ups $pull_ups]
}

# one register's split subcircuit and what the report needs to read it
proc breakdown::prepare {netlist schematic cell instance} {
    set subckts [subckts [bench::read_text $netlist]]
    set elements [flatten $subckts $cell]
    set branches [branches $elements]
    set expected [branches [flatten [subckts [bench::read_text $schematic]] $cell]]
    compare_widths [widths $branches] [widths $expected] $cell
    # the ports keep their case, by which the energy deck finds each bit's D and Q
    set ports [lindex [register::bits [bench::read_text $netlist] $cell] 0]
    set split [split_text $elements $branches ${cell}_split $ports]
    set probes {}
    foreach branch $branches {
        lappend probes "i(v.x$instance.vbr_[dict get $branch name])"
    }
    if {[dict get $split wiring]} {
        lappend probes "i(v.x$instance.vbr_wiring)"
    }
    foreach device [dict get $split pull_ups] {
        lappend probes "i(v.x$instance.vclkb_$device)"
    }
    return [dict create cell $cell instance $instance text [dict get $split text] probes $probes \
        branches $branches wiring [dict get $split wiring] pull_ups [dict get $split pull_ups]]
}

# energy a cycle (J) of every branch of one register over the measured cycles, and the static part
# of each supply branch from the two stops
proc breakdown::measure {table register vsup high_from end} {
    variable groups
    variable static_span_ns
    set period_ns $energy::period_ns
    set cycles $energy::cycles
    set from [expr {(0.5 + $energy::warm_cycles * $period_ns) * 1e-9}]
    set to [expr {$from + $cycles * $period_ns * 1e-9}]
    set instance [dict get $register instance]
    set stops [list [list [expr {($high_from - $static_span_ns) * 1e-9}] [expr {$high_from * 1e-9}]] \
        [list [expr {($end - $static_span_ns) * 1e-9}] [expr {$end * 1e-9}]]]

    set supply_branches {}
    foreach branch [dict get $register branches] {
        lappend supply_branches [dict get $branch name] [dict get $branch group]
    }
    if {[dict get $register wiring]} {
        lappend supply_branches wiring wiring
    }
    set parts [dict create]
    foreach {group nets} $groups {
        dict set parts $group 0.0
    }
    dict set parts wiring 0.0
    dict set parts static 0.0
    set devices {}
    foreach {name group} $supply_branches {
        set column "i(v.x$instance.vbr_$name)"
        set drawn [expr {$vsup * [bench::integral $table $column $from $to] / $cycles}]
        set static 0.0
        foreach stop $stops {
            lassign $stop start stop_end
            set current [expr {[bench::integral $table $column $start $stop_end] / ($stop_end - $start)}]
            set static [expr {$static + $vsup * $current * $period_ns * 1e-9 / [llength $stops]}]
        }
        dict set parts $group [expr {[dict get $parts $group] + $drawn - $static}]
        dict set parts static [expr {[dict get $parts static] + $static}]
        lappend devices $name $group $drawn $static
    }
    dict set parts clock_pin [energy::pin $table vclk_$instance $vsup $from $to $cycles]
    set data 0.0
    foreach source [energy::data_sources $table $instance] {
        set data [expr {$data + [energy::pin $table $source $vsup $from $to $cycles]}]
    }
    dict set parts data_pin $data

    # CLKB's share is the net charge that the last stage's pull-up delivers into CLKB, so the
    # charge that C2 couples through its gate in and out again cancels over the cycles
    set clkb 0.0
    foreach device [dict get $register pull_ups] {
        set column "i(v.x$instance.vclkb_$device)"
        set clkb [expr {$clkb + $vsup * [bench::integral $table $column $from $to] / $cycles}]
    }
    set sum 0.0
    dict for {part energy} $parts {
        set sum [expr {$sum + $energy}]
    }
    set total [energy::per_cycle $table $instance $vsup $from $to $cycles]
    if {$total <= 0} {
        error "[dict get $register cell]: energy per cycle is not positive ($total J)"
    }
    return [dict create parts $parts clkb $clkb sum $sum total $total devices $devices]
}

# the largest of the register's own branches, pins and static part apart
proc breakdown::largest {parts} {
    variable groups
    set pairs {}
    foreach {group nets} $groups {
        lappend pairs $group [dict get $parts $group]
    }
    return [bench::worst max $pairs]
}

proc breakdown::error_pct {result} {
    return [expr {100.0 * abs([dict get $result sum] - [dict get $result total]) / [dict get $result total]}]
}

# the figures of one pair, register and reference, under the prefix given; returns the larger
# error of the two and the cell that has it
proc breakdown::report {table registers vsup high_from end {prefix ""}} {
    set errors {}
    foreach register $registers role {"" reference_} {
        set result [measure $table $register $vsup $high_from $end]
        set cell [dict get $register cell]
        foreach {name group drawn static} [dict get $result devices] {
            bench::note "$cell $name ($group): [format %.3f [expr {$drawn * 1e15}]] fJ, static [format %.4f [expr {$static * 1e15}]] fJ"
        }
        set name $prefix$role
        dict for {part energy} [dict get $result parts] {
            bench::figure ${name}${part}_fj [expr {$energy * 1e15}]
        }
        bench::figure ${name}clkb_fj [expr {[dict get $result clkb] * 1e15}]
        bench::figure ${name}total_fj [expr {[dict get $result total] * 1e15}]
        bench::figure ${name}sum_fj [expr {[dict get $result sum] * 1e15}]
        lassign [largest [dict get $result parts]] group energy
        bench::note "largest branch of $cell: $group"
        bench::figure ${name}largest_branch_fj [expr {$energy * 1e15}]
        lappend errors $cell [error_pct $result]
    }
    set worst [bench::worst max $errors]
    bench::note "branches furthest from the total: [lindex $worst 0]"
    bench::figure ${prefix}sum_error_pct [lindex $worst 1]
    return $worst
}

# one pair: the split netlists of both, the energy deck on them, and their figures
proc breakdown::pair {pair folder vsup name figure_prefix} {
    dict with pair {}
    foreach path [list build/spice/$cell.spice build/spice/$reference_cell.spice] {
        if {![file exists $path]} {
            error "$path does not exist; make schematics and make extract write it"
        }
    }
    set registers [list \
        [prepare $netlist build/spice/$cell.spice $cell dut] \
        [prepare $reference build/spice/$reference_cell.spice $reference_cell ref]]
    set split [file join $folder ${name}_split.spice]
    bench::write_text $split "[dict get [lindex $registers 0] text][dict get [lindex $registers 1] text]"
    set probes [concat [dict get [lindex $registers 0] probes] [dict get [lindex $registers 1] probes]]
    lassign [energy::deck [list $netlist $reference $split] ${cell}_split $split ${reference_cell}_split $split $vsup $name.txt $probes] \
        text high_from end bits
    bench::write_text [file join $folder $name.sp] $text
    bench::ngspice $folder $name.sp
    set table [bench::read_table [file join $folder $name.txt]]
    lassign [report $table $registers $vsup $high_from $end $figure_prefix] where error

    # the energy bench's figures come from the same run, so the pair is simulated once
    set saving [energy::report $table $vsup $high_from $end $bits $figure_prefix]
    return [list $where $error $saving]
}

# each pair in a deck of its own, through register::each; the sum's error is the largest
proc breakdown::run {args} {
    set pairs [energy::pairs $args breakdown]
    set several [expr {[llength $pairs] > 1}]
    register::each $pairs [list breakdown::one_pair [bench::env SIGNOFF_VDD] $several] [list breakdown::over_pairs $several]
}

proc breakdown::one_pair {vsup several pair} {
    bench::note "[dict get $pair cell] against [dict get $pair reference_cell]"
    set prefix [expr {$several ? "[dict get $pair prefix]_" : ""}]
    return [pair $pair [dict get $pair folder] $vsup breakdown $prefix]
}

# results are {pair {where error saving} ...}
proc breakdown::over_pairs {several results} {
    if {!$several} {
        return
    }
    set errors {}
    set savings {}
    foreach {pair result} $results {
        lassign $result where error saving
        lappend errors $where $error
        lappend savings $pair $saving
    }
    lassign [bench::worst max $errors] where worst
    bench::note "branches furthest from the total over every pair: $where"
    bench::figure sum_error_pct $worst
    energy::least 1 $savings
}

bench::main [info script] breakdown {CELL REFERENCE_NETLIST REFERENCE_CELL ?CELL REFERENCE_NETLIST REFERENCE_CELL ...?} breakdown::run
