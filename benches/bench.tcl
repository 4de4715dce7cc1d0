namespace eval bench {
    variable runs 0

    # ports of the kit's sg13g2_dfrbp_1 that the registers do not have
    variable kit_ties {RESET_B high Q_N open}
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set; the bench runs under signoff's command bench"
    }
    return $::env($name)
}

proc bench::read_text {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc bench::write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# own .spiceinit with the kit's paths spelt out, so that a stray PDK setting cannot pick another kit
proc bench::spiceinit {folder} {
    write_text [file join $folder .spiceinit] [spiceinit_text]
}

proc bench::spiceinit_text {} {
    set kit [file join [env PDK_ROOT] ihp-sg13g2]
    set lines {}
    lappend lines "set num_threads=1"
    lappend lines "setcs sourcepath = ( \$sourcepath $kit/libs.tech/ngspice/models $kit/libs.ref/sg13g2_stdcell/spice )"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi '$kit/libs.tech/ngspice/osdi/$model.osdi'"
    }
    return "[join $lines \n]\n"
}

# netlist of each register of a bench: the first is signoff's own, the others are the extracted
# netlists that make extract writes; returns {cell path ...}
proc bench::netlists {cells} {
    if {[llength $cells] == 0} {
        error "no register given"
    }
    prefixes $cells
    set result [list [lindex $cells 0] [file normalize [env SIGNOFF_NETLIST]]]
    foreach cell [lrange $cells 1 end] {
        set path [file join build extracted $cell.spice]
        if {![file exists $path]} {
            error "$path does not exist; make extract writes it"
        }
        lappend result $cell [file normalize $path]
    }
    return $result
}

# the cells of one bench, each printing its figures under a prefix of its own: a cell given twice,
# or two cells that would share a prefix, fail
proc bench::distinct {cells} {
    set prefixes [dict create]
    foreach cell $cells {
        set prefix [prefix $cell]
        if {[dict exists $prefixes $prefix]} {
            set other [dict get $prefixes $prefix]
            if {$other eq $cell} {
                error "$cell is given twice"
            }
            error "$cell and $other would print under one prefix, $prefix"
        }
        dict set prefixes $prefix $cell
    }
}

# prefixes of a bench's cells, as distinct requires them. A study candidate whose name has no drive
# (rd_mim) is taken when it is the bench's only cell, and then prints no prefixed figures.
proc bench::prefixes {cells} {
    if {[llength $cells] == 1 && ![regexp {^[a-z0-9]+_(.+)_[0-9]+$} [lindex $cells 0]]} {
        return [list ""]
    }
    distinct $cells
    return [lmap cell $cells {prefix $cell}]
}

# hex SHA-256 of a text, from coreutils, because the CI machine has Tcl without tcllib
proc bench::checksum {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# runs one deck in its folder and fails with the deck's name on any ngspice error
proc bench::ngspice {folder deck} {
    variable runs
    set log [file rootname $deck].log
    set status [catch {
        exec -ignorestderr sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b '$deck' >'$log' 2>&1"
    } message]
    incr runs
    set text ""
    if {[file exists [file join $folder $log]]} {
        set text [read_text [file join $folder $log]]
    }
    if {$status} {
        error "$deck: ngspice failed: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|singular matrix} $line]} {
            error "$deck: ngspice reported: [string trim $line]"
        }
    }
    return $text
}

# piecewise-linear source from {time_ns level} changes, each a ramp of slew_ps from the time given
proc bench::pwl {changes vsup slew_ps} {
    set points [list 0 [expr {[lindex $changes 0 1] * $vsup}]]
    foreach change [lrange $changes 1 end] {
        lassign $change time level
        set previous [lindex $points end]
        lappend points "${time}n" $previous
        lappend points "[format %.6f [expr {$time + $slew_ps / 1000.0}]]n" [expr {$level * $vsup}]
    }
    return "PWL([join $points { }])"
}

# pulse sources whose edges are breakpoints, one every tick over each {from_ns to_ns} span
proc bench::ticks {spans tick_ps edge_ps} {
    set lines {}
    set k 0
    foreach span $spans {
        lassign $span from to
        set count [expr {int(($to - $from) * 1000 / $tick_ps) + 1}]
        lappend lines "Vtick$k tick$k 0 PULSE(0 1 ${from}n ${edge_ps}p ${edge_ps}p ${edge_ps}p ${tick_ps}p $count)" "Rtick$k tick$k 0 1k"
        incr k
    }
    return $lines
}

# table written by wrdata with wr_singlescale and wr_vecnames: one header of names, then numbers
proc bench::read_table {path} {
    set text [read_text $path]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "$path: no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path: the first column is not time"
    }
    set count [llength $names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set previous -inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "$path: line $row has [llength $values] values, not $count"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$path: line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        set time [lindex $values 0]
        if {$time < $previous} {
            error "$path: line $row: time runs backwards"
        }
        set previous $time
    }
    return $columns
}

proc bench::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name in the table (columns: [dict keys $table])"
    }
    return [dict get $table $name]
}

# first index whose time is not below t
proc bench::index_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t is outside the run ([lindex $times 0] to [lindex $times end])"
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

proc bench::value_at {table name t} {
    set times [column $table time]
    set values [column $table $name]
    set i [index_at $times $t]
    if {$i == 0} {
        return [lindex $values 0]
    }
    set t1 [lindex $times [expr {$i - 1}]]
    set t2 [lindex $times $i]
    set v1 [lindex $values [expr {$i - 1}]]
    set v2 [lindex $values $i]
    if {$t2 == $t1} {
        return $v2
    }
    return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
}

# first time in [from, to] at which the column crosses level in the given sense; "" if it does not
proc bench::crossing {table name level sense from to} {
    set times [column $table time]
    set values [column $table $name]
    set i [index_at $times $from]
    set last [expr {[llength $times] - 1}]
    set previous [value_at $table $name $from]
    set previous_time $from
    for {} {$i <= $last} {incr i} {
        set t [lindex $times $i]
        if {$t > $to} {
            set t $to
            set v [value_at $table $name $to]
        } else {
            set v [lindex $values $i]
        }
        if {$t > $previous_time} {
            set up [expr {$previous < $level && $v >= $level}]
            set down [expr {$previous > $level && $v <= $level}]
            if {($sense eq "rise" && $up) || ($sense eq "fall" && $down)} {
                return [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / ($v - $previous)}]
            }
        }
        if {$t >= $to} {
            break
        }
        set previous $v
        set previous_time $t
    }
    return ""
}

proc bench::extreme {table name from to kind} {
    set times [column $table time]
    set values [column $table $name]
    set result [value_at $table $name $from]
    set end [value_at $table $name $to]
    set result [expr {$kind eq "max" ? max($result, $end) : min($result, $end)}]
    for {set i [index_at $times $from]} {$i < [llength $times] && [lindex $times $i] <= $to} {incr i} {
        set v [lindex $values $i]
        set result [expr {$kind eq "max" ? max($result, $v) : min($result, $v)}]
    }
    return $result
}

# trapezoidal integral of a column, or of its positive part only
proc bench::integral {table name from to {part all}} {
    set times [column $table time]
    set values [column $table $name]
    if {$to <= $from} {
        error "empty interval $from to $to"
    }
    set sum 0.0
    set t1 $from
    set v1 [value_at $table $name $from]
    for {set i [index_at $times $from]} {$i <= [llength $times]} {incr i} {
        if {$i == [llength $times] || [lindex $times $i] >= $to} {
            set t2 $to
            set v2 [value_at $table $name $to]
        } else {
            set t2 [lindex $times $i]
            set v2 [lindex $values $i]
        }
        if {$part eq "positive"} {
            set sum [expr {$sum + [positive_area $t1 $v1 $t2 $v2]}]
        } else {
            set sum [expr {$sum + 0.5 * ($v1 + $v2) * ($t2 - $t1)}]
        }
        if {$t2 >= $to} {
            break
        }
        set t1 $t2
        set v1 $v2
    }
    return $sum
}

proc bench::positive_area {t1 v1 t2 v2} {
    if {$v1 >= 0 && $v2 >= 0} {
        return [expr {0.5 * ($v1 + $v2) * ($t2 - $t1)}]
    }
    if {$v1 <= 0 && $v2 <= 0} {
        return 0.0
    }
    set zero [expr {$t1 + $v1 * ($t2 - $t1) / ($v1 - $v2)}]
    if {$v1 > 0} {
        return [expr {0.5 * $v1 * ($zero - $t1)}]
    }
    return [expr {0.5 * $v2 * ($t2 - $zero)}]
}

# worst of labelled values: {label value ...} -> {label value}
proc bench::worst {kind pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "worst needs label and value pairs, got '$pairs'"
    }
    set best_label ""
    set best ""
    foreach {label value} $pairs {
        if {![string is double -strict $value]} {
            error "value of $label is '$value', not a number"
        }
        if {$best eq "" || ($kind eq "max" && $value > $best) || ($kind eq "min" && $value < $best)} {
            set best $value
            set best_label $label
        }
    }
    return [list $best_label $best]
}

# prints one figure as signoff reads it
proc bench::figure {name value {digits 4}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "figure $name has no value ('$value')"
    }
    puts [format "%s = %.${digits}g" $name $value]
}

# short name for figures: spire_pl1_1 -> pl1, sg13g2_dfrbp_1 -> dfrbp
proc bench::prefix {cell} {
    if {![regexp {^[a-z0-9]+_(.+)_[0-9]+$} $cell -> name]} {
        error "cell name $cell is not LIBRARY_NAME_DRIVE"
    }
    return $name
}

# note lines are read by people; signoff reads only name = number
proc bench::note {text} {
    puts "# [string map {= :} $text]"
}

# mismatch sigma of the threshold voltage of one device, from the kit's own mismatch parameters
proc bench::vth_sigma {kind w_um l_um} {
    variable mismatch
    if {![info exists mismatch]} {
        set path [file join [env PDK_ROOT] ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
        set mismatch [dict create]
        foreach {- name value} [regexp -all -inline -line {^\.param\s+sg13g2_lv_(nmos|pmos)_delvto_mm\s*=\s*(\S+)} [read_text $path]] {
            dict set mismatch $name $value
        }
    }
    if {![dict exists $mismatch $kind]} {
        error "no delvto_mm for $kind in the kit's mismatch model"
    }
    return [expr {[dict get $mismatch $kind] / sqrt($w_um * $l_um)}]
}

proc bench::micron {text} {
    if {![regexp {^([0-9.eE+-]+)(u|n)?$} $text -> number unit]} {
        error "size '$text' is not in um or nm"
    }
    if {$unit eq "n"} {
        return [expr {$number / 1000.0}]
    }
    if {$unit eq ""} {
        return [expr {$number * 1e6}]
    }
    return $number
}

# entry point of a command bench: checks the argument count and turns an error into exit status 1.
# A list that ends in ...? takes any number of the group that starts at its first ?NAME, none
# included; a bench checks the count of a group of several names itself.
proc bench::main {script name arguments command} {
    global argv argv0
    if {![info exists argv0] || [file normalize $argv0] ne [file normalize $script]} {
        return
    }
    set least [llength $arguments]
    set repeats [expr {[lindex $arguments end] eq "...?"}]
    if {$repeats} {
        set least [lsearch -glob $arguments {\?*}]
    }
    if {[llength $argv] < $least || (!$repeats && [llength $argv] > $least)} {
        puts stderr "usage: tclsh benches/$name.tcl [join $arguments { }]"
        exit 2
    }
    if {[catch {{*}$command {*}$argv} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
