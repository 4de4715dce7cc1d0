# Liberty text from the characteriser's tables

proc char::numbers {values {format %.6g}} {
    set out {}
    foreach value $values {
        if {![string is double -strict $value]} {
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

# a one-bit register: D, CLK and Q around ff (IQ, IQN)
proc char::register_cell_text {cell area tables} {
    variable clock_slews
    variable data_max_slew
    variable loads
    set delay [dict get $tables delay]
    set pins [dict get $tables pins]
    set width [dict get $tables width]
    set leakage [dict get $pins leakage]
    set mean_leakage [mean $leakage]
    set lines [list "  cell ($cell) \{" "    area : [format %.4f $area];" \
        "    cell_leakage_power : [format %.6g $mean_leakage];"]
    foreach state [lsort [dict keys $leakage]] {
        lassign [split $state ""] clock d q
        set when [join [list [expr {$clock ? "CLK" : "!CLK"}] [expr {$d ? "D" : "!D"}] [expr {$q ? "Q" : "!Q"}]] &]
        lappend lines "    leakage_power () \{" "      when : \"$when\";" \
            "      value : [format %.6g [dict get $leakage $state]];" "    \}"
    }
    lappend lines "    ff (IQ, IQN) \{" "      clocked_on : \"CLK\";" "      next_state : \"D\";" "    \}"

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
        "      internal_power () \{" "        when : \"(D&Q)|(!D&!Q)\";" \
        [table_text 8 rise_power clock_energy_7 [list [dict get $pins clock_rise]]] \
        [table_text 8 fall_power clock_energy_7 [list [dict get $pins clock_fall]]] "      \}" \
        "      internal_power () \{" "        when : \"(D&!Q)|(!D&Q)\";" \
        "        rise_power (scalar) \{" "          values (\"0\");" "        \}" \
        [table_text 8 fall_power clock_energy_7 [list [dict get $pins clock_fall]]] "      \}" "    \}"

    # data pin
    set data_cap [expr {([dict get $pins data_rise_cap] + [dict get $pins data_fall_cap]) / 2}]
    lappend lines "    pin (D) \{" "      direction : input;" "      nextstate_type : data;" \
        "      capacitance : [format %.6g $data_cap];" \
        "      rise_capacitance : [format %.6g [dict get $pins data_rise_cap]];" \
        "      fall_capacitance : [format %.6g [dict get $pins data_fall_cap]];" \
        "      max_transition : $data_max_slew;"
    foreach kind {setup hold} {
        lappend lines "      timing () \{" "        related_pin : \"CLK\";" "        timing_type : ${kind}_rising;" \
            [table_text 8 rise_constraint constraint_3x3 [dict get $tables ${kind}_rise]] \
            [table_text 8 fall_constraint constraint_3x3 [dict get $tables ${kind}_fall]] "      \}"
    }
    foreach clock {low high} when {!CLK CLK} {
        lappend lines "      internal_power () \{" "        when : \"$when\";" \
            [table_text 8 rise_power data_energy_3 [list [dict get $pins data_rise_clock_$clock]]] \
            [table_text 8 fall_power data_energy_3 [list [dict get $pins data_fall_clock_$clock]]] "      \}"
    }
    lappend lines "    \}"

    # output pin
    set columns [llength $loads]
    lappend lines "    pin (Q) \{" "      direction : output;" "      function : \"IQ\";" \
        "      max_capacitance : [lindex $loads end];" \
        "      timing () \{" "        related_pin : \"CLK\";" "        timing_type : rising_edge;" \
        "        timing_sense : non_unate;"
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines [table_text 8 $kind delay_7x7 [grid_rows [dict get $delay $kind] $columns]]
    }
    lappend lines "      \}" "      internal_power () \{" "        related_pin : \"CLK\";" \
        [table_text 8 rise_power energy_7x7 [grid_rows [dict get $delay energy_rise] $columns]] \
        [table_text 8 fall_power energy_7x7 [grid_rows [dict get $delay energy_fall] $columns]] "      \}" "    \}" "  \}"
    return [join $lines \n]
}
