# Liberty text from the characteriser's tables

# a plain decimal number; Tcl's own test takes NaN and Inf as well
proc char::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc char::numbers {values {format %.6g}} {
    set out {}
    foreach value $values {
        if {![is_number $value]} {
            error "table value '$value' is not a number"
        }
        lappend out [format $format $value]
    }
    return "\"[join $out {, }]\""
}

proc char::table_text {indent kind template rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{"]
    set rendered {}
    foreach row $rows {
        lappend rendered [numbers $row]
    }
    lappend lines "$pad  values ( \\" "$pad    [join $rendered ", \\\n$pad    "] \\" "$pad  );" "$pad\}"
    return [join $lines \n]
}

# a 7 by 7 table from the delay run's flat list, clock slew by row and load by column
proc char::grid_rows {values columns} {
    set rows {}
    for {set i 0} {$i < [llength $values]} {incr i $columns} {
        lappend rows [lrange $values $i [expr {$i + $columns - 1}]]
    }
    return $rows
}

# SIZE of one macro in a LEF file (um2)
proc char::area {path macro} {
    set text [bench::read_text $path]
    set start [regexp -indices -line -inline "^\\s*MACRO\\s+[string map {. \\.} $macro]\\s*$" $text]
    if {$start eq ""} {
        error "$path has no MACRO $macro"
    }
    set body [string range $text [lindex $start 0 1] end]
    set end [regexp -indices -line -inline "^\\s*END\\s+[string map {. \\.} $macro]\\s*$" $body]
    if {$end ne ""} {
        set body [string range $body 0 [lindex $end 0 0]]
    }
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "MACRO $macro in $path has no SIZE"
    }
    return [expr {$width * $height}]
}

proc char::library_text {name corner cells} {
    variable clock_slews
    variable loads
    variable data_slews
    variable related_slews
    set index [list \
        clock [numbers $clock_slews] load [numbers $loads] data [numbers $data_slews] related [numbers $related_slews]]
    set lines [list \
        "/* written by char/char.tcl from the extracted netlists; do not edit */" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  capacitive_load_unit (1, pf);" \
        "  leakage_power_unit : \"1nW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  input_threshold_pct_rise : 50;" \
        "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  nom_process : 1;" \
        "  nom_temperature : [dict get $corner temp];" \
        "  nom_voltage : [dict get $corner vdd];" \
        "  default_max_transition : [lindex $clock_slews end];" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : [dict get $corner temp];" \
        "    voltage : [dict get $corner vdd];" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  lu_table_template (delay_7x7) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([dict get $index clock]);" \
        "    index_2 ([dict get $index load]);" \
        "  \}" \
        "  power_lut_template (energy_7x7) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([dict get $index clock]);" \
        "    index_2 ([dict get $index load]);" \
        "  \}" \
        "  power_lut_template (clock_energy_7) \{" \
        "    variable_1 : input_transition_time;" \
        "    index_1 ([dict get $index clock]);" \
        "  \}" \
        "  power_lut_template (data_energy_3) \{" \
        "    variable_1 : input_transition_time;" \
        "    index_1 ([dict get $index data]);" \
        "  \}" \
        "  lu_table_template (constraint_3x3) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    variable_2 : related_pin_transition;" \
        "    index_1 ([dict get $index data]);" \
        "    index_2 ([dict get $index related]);" \
        "  \}" \
        "  lu_table_template (width_3) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    index_1 ([dict get $index related]);" \
        "  \}"]
    foreach cell [lsort -index 0 $cells] {
        lappend lines [lindex $cell 1]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc char::physical_cell_text {cell area} {
    return [join [list \
        "  cell ($cell) \{" \
        "    area : [format %.4f $area];" \
        "    dont_touch : true;" \
        "    dont_use : true;" \
        "  \}"] \n]
}

# per-pin part of a job's result, {PIN value ...}, with exactly the cell's pins
proc char::by_pin {cell what table names} {
    if {[catch {dict size $table}]} {
        error "$cell: $what is not a list of pins and values"
    }
    foreach name $names {
        if {![dict exists $table $name]} {
            error "$cell: $what has no $name"
        }
    }
    foreach name [dict keys $table] {
        if {$name ni $names} {
            error "$cell: $what has $name, which is no pin of the cell"
        }
    }
    return $table
}

proc char::sized {cell what values count} {
    if {[llength $values] != $count} {
        error "$cell: $what has [llength $values] values where its axes need $count"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "$cell: $what has '$value', not a number"
        }
    }
    return $values
}

# constraint rows, one a data slew, each with one value a clock slew
proc char::sized_rows {cell what rows} {
    variable data_slews
    variable related_slews
    if {[llength $rows] != [llength $data_slews]} {
        error "$cell: $what has [llength $rows] rows where its axes need [llength $data_slews]"
    }
    set row 0
    foreach values $rows {
        sized $cell "row [incr row] of $what" $values [llength $related_slews]
    }
    return $rows
}

# IQ for D and Q, IQ0 for D0 and Q0
proc char::state_name {data} {
    return IQ[string range $data 1 end]
}

# A register of one or more bits: CLK, and for each bit D and Q around its own ff (IQ, IQN).
# CLK carries the energy of an edge that leaves every Q alone and each Q the energy that its own
# switch adds to it, so a tool that adds up the pins that switch gets any mix of bits.
proc char::register_cell_text {cell area bits tables} {
    variable clock_slews
    variable data_slews
    variable related_slews
    variable data_max_slew
    variable loads
    set needed {
        delay {cell_rise rise_transition cell_fall fall_transition switching_rise switching_fall}
        pins {clock_rise clock_fall clock_rise_cap clock_fall_cap data_rise_cap data_fall_cap leakage
            data_rise_clock_low data_fall_clock_low data_rise_clock_high data_fall_clock_high}
        width {high low} setup_rise {} setup_fall {} hold_rise {} hold_fall {}
    }
    dict for {job keys} $needed {
        if {![dict exists $tables $job] || [catch {dict size [dict get $tables $job]}]} {
            error "$cell: no $job result"
        }
        foreach key $keys {
            if {![dict exists $tables $job $key]} {
                error "$cell: the $job result has no $key"
            }
        }
    }
    set delay [dict get $tables delay]
    set pins [dict get $tables pins]
    set width [dict get $tables width]
    set count [llength $bits]
    set inputs [lmap bit $bits {lindex $bit 0}]
    set outputs [lmap bit $bits {lindex $bit 1}]
    set grid [expr {[llength $clock_slews] * [llength $loads]}]

    # every table of every pin checked before any text
    set per_pin [dict create]
    foreach {job key} {delay cell_rise delay rise_transition delay cell_fall delay fall_transition \
            pins data_rise_cap pins data_fall_cap setup_rise {} setup_fall {} hold_rise {} hold_fall {}} {
        set what [string trim "$job $key"]
        set table [expr {$key eq "" ? [dict get $tables $job] : [dict get $tables $job $key]}]
        dict set per_pin $what [by_pin $cell "the $what table" $table [expr {$job eq "delay" ? $outputs : $inputs}]]
    }
    foreach data $inputs output $outputs {
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            sized $cell "the $kind table of $output" [dict get $per_pin "delay $kind" $output] $grid
        }
        foreach kind {setup_rise setup_fall hold_rise hold_fall} {
            sized_rows $cell "the $kind table of $data" [dict get $per_pin $kind $data]
        }
        foreach key {data_rise_cap data_fall_cap} {
            sized $cell "the $key of $data" [dict get $per_pin "pins $key" $data] 1
        }
    }
    foreach key {switching_rise switching_fall} {
        sized $cell "the $key table" [dict get $delay $key] $grid
    }
    foreach key {clock_rise clock_fall} {
        sized $cell "the $key table" [dict get $pins $key] [llength $clock_slews]
    }
    foreach key {clock_rise_cap clock_fall_cap} {
        sized $cell "the $key" [dict get $pins $key] 1
    }
    foreach key {data_rise_clock_low data_fall_clock_low data_rise_clock_high data_fall_clock_high} {
        sized $cell "the $key table" [dict get $pins $key] [llength $data_slews]
    }
    foreach level {high low} {
        sized $cell "the $level pulse width table" [dict get $width $level] [llength $related_slews]
    }
    set states {000 001 010 011 100 101 110 111}
    if {[catch {lsort [dict keys [dict get $pins leakage]]} listed] || $listed ne $states} {
        error "$cell: the leakage states are '$listed', not $states"
    }
    sized $cell "the leakage" [dict values [dict get $pins leakage]] [llength $states]

    # leakage of the states in which every bit has the same D and Q, and their mean for the others
    set leakage [dict get $pins leakage]
    set mean_leakage [mean $leakage]
    set lines [list "  cell ($cell) \{" "    area : [format %.4f $area];" \
        "    cell_leakage_power : [format %.6g $mean_leakage];"]
    foreach state [lsort [dict keys $leakage]] {
        lassign [split $state ""] clock d q
        set terms [list [expr {$clock ? "CLK" : "!CLK"}]]
        foreach data $inputs output $outputs {
            lappend terms [expr {$d ? $data : "!$data"}] [expr {$q ? $output : "!$output"}]
        }
        lappend lines "    leakage_power () \{" "      when : \"[join $terms &]\";" \
            "      value : [format %.6g [dict get $leakage $state]];" "    \}"
    }
    foreach data $inputs {
        set state [state_name $data]
        lappend lines "    ff ($state, [string replace $state 1 1 QN]) \{" "      clocked_on : \"CLK\";" "      next_state : \"$data\";" "    \}"
    }

    # clock pin
    set clock_cap [expr {([dict get $pins clock_rise_cap] + [dict get $pins clock_fall_cap]) / 2}]
    lappend lines "    pin (CLK) \{" "      direction : input;" "      clock : true;" \
        "      capacitance : [format %.6g $clock_cap];" \
        "      rise_capacitance : [format %.6g [dict get $pins clock_rise_cap]];" \
        "      fall_capacitance : [format %.6g [dict get $pins clock_fall_cap]];" \
        "      max_transition : [lindex $clock_slews end];" \
        "      timing () \{" "        related_pin : \"CLK\";" "        timing_type : min_pulse_width;" \
        [table_text 8 rise_constraint width_3 [list [dict get $width high]]] \
        [table_text 8 fall_constraint width_3 [list [dict get $width low]]] "      \}" \
        "      internal_power () \{" \
        [table_text 8 rise_power clock_energy_7 [list [dict get $pins clock_rise]]] \
        [table_text 8 fall_power clock_energy_7 [list [dict get $pins clock_fall]]] "      \}" "    \}"

    # data pins; every D moves at once on the shared supply, so each has an equal share of the energy
    foreach data $inputs {
        set rise_cap [dict get $per_pin "pins data_rise_cap" $data]
        set fall_cap [dict get $per_pin "pins data_fall_cap" $data]
        lappend lines "    pin ($data) \{" "      direction : input;" "      nextstate_type : data;" \
            "      capacitance : [format %.6g [expr {($rise_cap + $fall_cap) / 2}]];" \
            "      rise_capacitance : [format %.6g $rise_cap];" \
            "      fall_capacitance : [format %.6g $fall_cap];" \
            "      max_transition : $data_max_slew;"
        foreach kind {setup hold} {
            lappend lines "      timing () \{" "        related_pin : \"CLK\";" "        timing_type : ${kind}_rising;"
            foreach sense {rise fall} {
                lappend lines [table_text 8 ${sense}_constraint constraint_3x3 [dict get $per_pin ${kind}_$sense $data]]
            }
            lappend lines "      \}"
        }
        foreach clock {low high} when {!CLK CLK} {
            lappend lines "      internal_power () \{" "        when : \"$when\";" \
                [table_text 8 rise_power data_energy_3 [list [dict get $pins data_rise_clock_$clock]]] \
                [table_text 8 fall_power data_energy_3 [list [dict get $pins data_fall_clock_$clock]]] "      \}"
        }
        lappend lines "    \}"
    }

    # output pins; both senses of Q follow a rising CLK, so the quiet rising edge is taken off both
    set columns [llength $loads]
    foreach data $inputs output $outputs {
        lappend lines "    pin ($output) \{" "      direction : output;" "      function : \"[state_name $data]\";" \
            "      max_capacitance : [lindex $loads end];" \
            "      timing () \{" "        related_pin : \"CLK\";" "        timing_type : rising_edge;" \
            "        timing_sense : non_unate;"
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            lappend lines [table_text 8 $kind delay_7x7 [grid_rows [dict get $per_pin "delay $kind" $output] $columns]]
        }
        lappend lines "      \}" "      internal_power () \{" "        related_pin : \"CLK\";"
        foreach sense {rise fall} {
            set added {}
            set index 0
            foreach switching [dict get $delay switching_$sense] {
                set quiet [lindex [dict get $pins clock_rise] [expr {$index / $columns}]]
                lappend added [expr {($switching - $quiet) / $count}]
                incr index
            }
            lappend lines [table_text 8 ${sense}_power energy_7x7 [grid_rows $added $columns]]
        }
        lappend lines "      \}" "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}
