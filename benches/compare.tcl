# the registers and the kit's flip-flops on the same bench, all extracted
source [file join [file dirname [file normalize [info script]]] .. char char.tcl]
source [file join [file dirname [file normalize [info script]]] .. char liberty.tcl]
source [file join [file dirname [file normalize [info script]]] energy.tcl]

namespace eval compare {
    # 20% to 80% clock slew and the load of the kit's table point
    variable slew_ps 18.6
    variable load_ff 23.4

    variable period_ns 4
    variable high_ns 2
    variable warm_cycles 4
    variable cycles 8
    variable activities {0 0.25 0.5 1}
    variable energy_load_ff 2

    # each measured edge follows a rising edge by one period, because the register's pulse
    # generator reaches its clocked levels only after an edge
    variable cq_edges {1 5 9 13}
    variable cq_data {{0 0} {7.5 1} {11.5 0}}
    variable cq_rise_edge 9
    variable cq_fall_edge 13

    # clock pin charge is counted until 0.4 ns after the ramp, while the cell's clock inverter
    # switches, as the characteriser counts it; the ramp alone, which gives the kit's Liberty pin
    # capacitance on its schematic (2.75 fF against 2.80 fF), goes in a note
    variable settle_ns 0.4

    # states are written by three edges and then held for 1 ms; the extracted register's
    # leakage was still falling 10 us after the last edge, and 50 ns read it 4 times high
    variable states {{low 0} {low 1} {high 0} {high 1}}
    variable state_edges {1 5 9}
    variable leakage_stop_us 1000
    variable leakage_span_us 50

    variable max_step_ps 100
    variable values {}
}

# prints a figure and keeps it for the ratios
proc compare::figure {name value} {
    variable values
    bench::figure $name $value
    dict set values $name $value
}

# a value that the ratios need but that is no figure
proc compare::keep {name value} {
    variable values
    dict set values $name $value
}

proc compare::value {name} {
    variable values
    if {![dict exists $values $name]} {
        error "no figure $name was measured"
    }
    return [dict get $values $name]
}

proc compare::ramp_ps {} {
    variable slew_ps
    return [char::ramp $slew_ps]
}

proc compare::label {activity} {
    return a[expr {round($activity * 100)}]
}

proc compare::prefix {cell} {
    return [bench::prefix $cell]
}

proc compare::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# the value of largest magnitude, with its sign
proc compare::largest_magnitude {values} {
    set result ""
    foreach value $values {
        if {$result eq "" || abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

proc compare::ports {netlist cell} {
    set ports [char::ports $netlist $cell]
    foreach needed {CLK VDD VSS} {
        if {$needed ni $ports} {
            error ".subckt $cell has no port $needed (ports: $ports)"
        }
    }
    bits $ports $cell
    return $ports
}

# data and output ports of each bit, {{D Q} ...}: D with Q, or Dn with Qn
proc compare::bits {ports {cell ""}} {
    set bits {}
    foreach port $ports {
        if {[regexp {^D([0-9]*)$} $port -> index] && "Q$index" in $ports} {
            lappend bits [list $port Q$index]
        }
    }
    if {[llength $bits] == 0} {
        error ".subckt $cell has no D and Q pair (ports: $ports)"
    }
    return $bits
}

# nets of one instance, each bit's D and Q suffixed by its index; a port tied high goes to the
# instance's own supply, so its current is counted there
proc compare::nets {ports instance ties} {
    set bits [bits $ports]
    set nets {}
    foreach port $ports {
        set d [lsearch -index 0 $bits $port]
        set q [lsearch -index 1 $bits $port]
        if {$d >= 0} {
            lappend nets d_${instance}_$d
            continue
        }
        if {$q >= 0} {
            lappend nets q_${instance}_$q
            continue
        }
        switch -- $port {
            CLK { lappend nets clk_$instance }
            VDD { lappend nets vdd_$instance }
            VSS { lappend nets 0 }
            default {
                if {![dict exists $ties $port]} {
                    error "port $port is none that the bench drives (D CLK Q VDD VSS) and has no tie"
                }
                switch -- [dict get $ties $port] {
                    high { lappend nets vdd_$instance }
                    low { lappend nets 0 }
                    open { lappend nets open_${instance}_$port }
                    default { error "port $port is tied to '[dict get $ties $port]', not high, low or open" }
                }
            }
        }
    }
    return $nets
}

# the ties of each kit cell, {cell ties ...}: each cell takes those of the ties that name its own
# ports. A tie that names a port of no kit cell fails, because it would otherwise be dropped unseen.
proc compare::kit_ties {ties ports} {
    set result [dict create]
    set used {}
    dict for {cell names} $ports {
        set own [dict create]
        dict for {port tie} $ties {
            if {$port in $names} {
                dict set own $port $tie
                lappend used $port
            }
        }
        dict set result $cell $own
    }
    dict for {port tie} $ties {
        if {$port ni $used} {
            error "the kit tie of $port ($tie) names a port of none of [join [dict keys $ports] {, }]"
        }
    }
    return $result
}

proc compare::clock_changes {rises last_level} {
    variable high_ns
    set changes {{0 0}}
    foreach rise [lrange $rises 0 end-1] {
        lappend changes [list $rise 1] [list [expr {$rise + $high_ns}] 0]
    }
    lappend changes [list [lindex $rises end] 1]
    if {$last_level eq "low"} {
        lappend changes [list [expr {[lindex $rises end] + $high_ns}] 0]
    }
    return $changes
}

# cycles in which D changes: one in every 1/activity, the same pattern through warm-up and measurement
proc compare::toggled {activity total} {
    variable cycles
    if {$activity == 0} {
        return {}
    }
    set every [expr {1.0 / $activity}]
    if {abs($every - round($every)) > 1e-9 || $cycles % round($every)} {
        error "activity $activity does not repeat within $cycles cycles"
    }
    set every [expr {round($every)}]
    set result {}
    for {set k 0} {$k < $total} {incr k} {
        if {($k + 1) % $every == 0} {
            lappend result $k
        }
    }
    return $result
}

# instances of the clocked run: {name clock data load}, times in ns
proc compare::experiments {} {
    variable cq_edges
    variable cq_data
    variable load_ff
    variable period_ns
    variable warm_cycles
    variable cycles
    variable activities
    variable energy_load_ff
    set result [list [list cq [clock_changes $cq_edges low] $cq_data $load_ff]]

    set total [expr {$warm_cycles + $cycles}]
    set rises {}
    for {set k 0} {$k < $total} {incr k} {
        lappend rises [expr {1 + $k * $period_ns}]
    }
    foreach activity $activities {
        set data {{0 0}}
        set level 0
        foreach k [toggled $activity $total] {
            set level [expr {1 - $level}]
            lappend data [list [expr {1 + $k * $period_ns + 0.75 * $period_ns}] $level]
        }
        lappend result [list [label $activity] [clock_changes $rises low] $data $energy_load_ff]
    }
    return $result
}

# instances of the leakage run, one a state, with D equal to the stored value
proc compare::state_experiments {} {
    variable states
    variable state_edges
    variable energy_load_ff
    set result {}
    foreach state $states {
        lassign $state level value
        lappend result [list $level$value [clock_changes $state_edges $level] [list [list 0 $value]] $energy_load_ff]
    }
    return $result
}

# energy window: whole cycles from half a nanosecond before the first measured rise
proc compare::energy_window {} {
    variable period_ns
    variable warm_cycles
    variable cycles
    set from [expr {0.5 + $warm_cycles * $period_ns}]
    return [list $from [expr {$from + $cycles * $period_ns}]]
}

proc compare::stop_ns {} {
    return [expr {[lindex [energy_window] 1] + 0.5}]
}

proc compare::probes {experiments count} {
    set probes {}
    foreach experiment $experiments {
        set name [lindex $experiment 0]
        if {$name eq "cq"} {
            lappend probes v(clk_cq)
        } else {
            lappend probes i(vvdd_$name) i(vclk_$name)
        }
        for {set k 0} {$k < $count} {incr k} {
            lappend probes v(q_${name}_$k)
            if {$name ne "cq"} {
                lappend probes i(vd_${name}_$k)
            }
        }
    }
    return $probes
}

# every bit of an instance takes the same D, each from a source of its own, and the same load
proc compare::instances {cell ports ties experiments vsup} {
    set lines {}
    set count [llength [bits $ports $cell]]
    foreach experiment $experiments {
        lassign $experiment name clock data load
        lappend lines "Vvdd_$name vdd_$name 0 $vsup"
        lappend lines "Vclk_$name clk_$name 0 [bench::pwl $clock $vsup [ramp_ps]]"
        for {set k 0} {$k < $count} {incr k} {
            lappend lines "Vd_${name}_$k d_${name}_$k 0 [bench::pwl $data $vsup [ramp_ps]]" "Cq_${name}_$k q_${name}_$k 0 ${load}f"
        }
        lappend lines "X$name [join [nets $ports $name $ties] { }] $cell"
    }
    return $lines
}

# leakage circuit, run by the clocked deck after its own run
proc compare::leakage_deck {cell ports ties includes vsup} {
    set lines [list "$cell states held for leakage"]
    foreach include $includes {
        lappend lines ".include $include"
    }
    lappend lines {*}[instances $cell $ports $ties [state_experiments] $vsup]
    lappend lines ".option method=gear" ".end"
    return "[join $lines \n]\n"
}

# NAME.sp writes NAME.txt, then loads NAME_leakage.sp and writes NAME_leakage.txt
proc compare::deck {cell ports ties includes vsup name} {
    variable max_step_ps
    variable leakage_stop_us
    set lines [list "$cell on the compare bench"]
    foreach include $includes {
        lappend lines ".include $include"
    }
    lappend lines {*}[instances $cell $ports $ties [experiments] $vsup]
    # gear with tight truncation control: at the default tolerances the supply charge came out
    # 2 to 6% low and the kit cell's clock-to-Q 5% high, against a run at a 1 ps step
    lappend lines ".option method=gear reltol=1e-4 trtol=1"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=15"
    lappend lines "tran 10p [stop_ns]n 0 ${max_step_ps}p"
    set count [llength [bits $ports $cell]]
    lappend lines "wrdata $name.txt [join [probes [experiments] $count] { }]"
    lappend lines "source ${name}_leakage.sp"
    lappend lines "tran 10p ${leakage_stop_us}u 0 1u"
    lappend lines "wrdata ${name}_leakage.txt [join [probes [state_experiments] $count] { }]"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# the outputs of an instance in the table, by bit: v(q_NAME_0), v(q_NAME_1), ...
proc compare::outputs {table instance} {
    set outputs {}
    for {set k 0} {[dict exists $table v(q_${instance}_$k)]} {incr k} {
        lappend outputs v(q_${instance}_$k)
    }
    if {[llength $outputs] == 0} {
        error "no Q of $instance in the table (columns: [dict keys $table])"
    }
    return $outputs
}

# clock-to-Q (s) of one edge, from CLK's half swing to Q's, with Q's crossing due before CLK falls;
# the slowest bit's
proc compare::clock_to_q {table instance vsup edge_ns sense} {
    variable high_ns
    set half [expr {$vsup / 2.0}]
    set edge [expr {$edge_ns * 1e-9}]
    set clock_mid [bench::crossing $table v(clk_$instance) $half rise [expr {$edge - 0.1e-9}] [expr {$edge + 0.5e-9}]]
    if {$clock_mid eq ""} {
        error "CLK of $instance does not rise through half swing at $edge_ns ns"
    }
    set delays {}
    set k 0
    foreach q [outputs $table $instance] {
        set label [expr {$k ? "Q$k of $instance" : "Q of $instance"}]
        set before [bench::value_at $table $q $edge]
        set from_level [expr {$sense eq "rise" ? 0.0 : $vsup}]
        if {abs($before - $from_level) > 0.1 * $vsup} {
            error "$label is [format %.3f $before] V at the edge at $edge_ns ns, so it cannot $sense there"
        }
        set switched [bench::crossing $table $q $half $sense $clock_mid [expr {$edge + $high_ns * 1e-9}]]
        if {$switched eq ""} {
            error "$label does not $sense through half swing within $high_ns ns of the edge at $edge_ns ns"
        }
        lappend delays bit$k [expr {$switched - $clock_mid}]
        incr k
    }
    return [lindex [bench::worst max $delays] 1]
}

# every Q must follow D at every rising edge of the energy window
proc compare::check_capture {table instance vsup data} {
    variable period_ns
    variable high_ns
    lassign [energy_window] from to
    for {set rise [expr {$from + 0.5}]} {$rise < $to} {set rise [expr {$rise + $period_ns}]} {
        set level 0
        foreach change $data {
            if {[lindex $change 0] < $rise} {
                set level [lindex $change 1]
            }
        }
        set k 0
        foreach output [outputs $table $instance] {
            set q [bench::value_at $table $output [expr {($rise + $high_ns - 0.1) * 1e-9}]]
            if {abs($q - $level * $vsup) > 0.1 * $vsup} {
                error "Q[expr {$k ? $k : ""}] of $instance is [format %.3f $q] V after the edge at $rise ns, not $level"
            }
            incr k
        }
    }
}

# energy per bit per cycle (J) of one instance, counted as the energy bench counts it
proc compare::energy {table instance vsup} {
    variable cycles
    lassign [energy_window] from to
    set bits [llength [energy::data_sources $table $instance]]
    return [expr {[energy::per_cycle $table $instance $vsup [expr {$from * 1e-9}] [expr {$to * 1e-9}] $cycles] / $bits}]
}

# clock pin capacitance (F) on the first measured rise and the fall after it: charge drawn or
# returned over `span_ns` from the start of the ramp, divided by the swing
proc compare::pin_capacitance {table instance vsup span_ns} {
    variable high_ns
    lassign [energy_window] from
    set rise [expr {$from + 0.5}]
    set fall [expr {$rise + $high_ns}]
    set drawn [expr {-[bench::integral $table i(vclk_$instance) [expr {$rise * 1e-9}] [expr {($rise + $span_ns) * 1e-9}]]}]
    set returned [bench::integral $table i(vclk_$instance) [expr {$fall * 1e-9}] [expr {($fall + $span_ns) * 1e-9}]]
    if {$drawn <= 0 || $returned <= 0} {
        error "CLK of $instance draws [format %.4g $drawn] C on its rise and returns [format %.4g $returned] C on its fall"
    }
    return [list [expr {$drawn / $vsup}] [expr {$returned / $vsup}]]
}

# static power (W) of one state over the last span of the run, from VDD and any input held high
proc compare::leakage {table state vsup} {
    variable leakage_span_us
    lassign $state level value
    set instance $level$value
    set stop [lindex [bench::column $table time] end]
    set high {}
    set k 0
    foreach output [outputs $table $instance] {
        set q [bench::value_at $table $output $stop]
        if {abs($q - $value * $vsup) > 0.1 * $vsup} {
            error "Q[expr {$k ? $k : ""}] of $instance is [format %.3f $q] V at the end of the run, not $value"
        }
        if {$value} {
            lappend high vd_${instance}_$k
        }
        incr k
    }
    if {$level eq "high"} {
        lappend high vclk_$instance
    }
    return [energy::leakage $table $instance $vsup [expr {$stop - $leakage_span_us * 1e-6}] $stop $high]
}

proc compare::report {table held prefix vsup} {
    variable settle_ns
    variable cq_rise_edge
    variable cq_fall_edge
    variable activities
    variable states
    set rise [expr {[clock_to_q $table cq $vsup $cq_rise_edge rise] * 1e12}]
    set fall [expr {[clock_to_q $table cq $vsup $cq_fall_edge fall] * 1e12}]
    delays $prefix $rise $fall
    keep ${prefix}_bits [llength [outputs $table cq]]

    foreach experiment [experiments] {
        lassign $experiment name clock data
        if {[regexp {^a[0-9]+$} $name]} {
            check_capture $table $name $vsup $data
        }
    }
    foreach activity $activities {
        set name [label $activity]
        compare::figure ${prefix}_energy_${name}_fj [expr {[energy $table $name $vsup] * 1e15}]
    }

    lassign [pin_capacitance $table [label 0] $vsup [expr {[ramp_ps] / 1000.0}]] on_rise on_fall
    set settled [mean [pin_capacitance $table [label 0] $vsup [expr {[ramp_ps] / 1000.0 + $settle_ns}]]]
    bench::note "$prefix CLK charge over swing during the ramps alone: [format %.4g [expr {$on_rise * 1e15}]] fF on the rise, [format %.4g [expr {$on_fall * 1e15}]] fF on the fall"
    compare::figure ${prefix}_clk_cap_ff [expr {$settled * 1e15}]

    set powers {}
    set words {}
    foreach state $states {
        set power [leakage $held $state $vsup]
        lappend powers $power
        lappend words "CLK [lindex $state 0] Q [lindex $state 1] [format %.4g [expr {$power * 1e9}]]"
    }
    bench::note "$prefix leakage in nW: [join $words {, }]"
    compare::figure ${prefix}_leakage_nw [expr {[mean $powers] * 1e9}]
    return [list $rise $fall]
}

proc compare::delays {prefix rise fall} {
    compare::figure ${prefix}_cq_rise_ps $rise
    compare::figure ${prefix}_cq_fall_ps $fall
    compare::figure ${prefix}_cq_ps [expr {max($rise, $fall)}]
}

# one delay table of a Liberty file, which must be in ns and pF
proc compare::liberty_table {path cell pin related table} {
    set library [liberty::read_file $path]
    if {[liberty::time_unit $library] != 1.0 || [liberty::capacitance_unit $library] != 1.0} {
        error "$path is not in ns and pF"
    }
    if {[catch {liberty::cell $library $cell} node]} {
        error "$path has no cell $cell"
    }
    if {[catch {liberty::pin $node $pin} group]} {
        error "cell $cell in $path has no pin $pin"
    }
    foreach timing [liberty::timings $group] {
        if {[liberty::related_pin $timing] eq $related && [liberty::timing_type $timing] eq "rising_edge"} {
            set found [liberty::table $timing $table]
            if {$found ne ""} {
                return $found
            }
        }
    }
    error "no $table of pin $pin of $cell related to $related in $path"
}

# value at a point of the table's grid; no interpolation
proc compare::table_point {table first second} {
    set row [grid_index [dict get $table index_1] $first index_1]
    set column [grid_index [dict get $table index_2] $second index_2]
    return [lindex [dict get $table values] $row $column]
}

proc compare::grid_index {points value name} {
    set k 0
    foreach point $points {
        if {abs($point - $value) <= 1e-9 * max(abs($value), 1e-12)} {
            return $k
        }
        incr k
    }
    error "$value is no point of $name ($points)"
}

# difference of the measured clock-to-Q from the kit's Liberty at the same slew and load
proc compare::against_kit {prefix cell rise fall corner} {
    variable slew_ps
    variable load_ff
    set path [file join [bench::env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]
    if {![file exists $path]} {
        bench::note "the kit ships no Liberty for $corner, so $cell is not compared with its table here"
        return
    }
    set differences {}
    foreach table {cell_rise cell_fall} measured [list $rise $fall] {
        set kit [expr {[table_point [liberty_table $path $cell Q CLK $table] [expr {$slew_ps / 1000.0}] [expr {$load_ff / 1000.0}]] * 1000.0}]
        bench::note "kit $table of $cell at $slew_ps ps and $load_ff fF: [format %.4g $kit] ps"
        lappend differences [expr {100.0 * ($measured - $kit) / $kit}]
    }
    compare::figure ${prefix}_cq_vs_kit_pct [largest_magnitude $differences]
}

# one ngspice process a cell: the clocked run and the leakage run; returns both tables
proc compare::simulate {folder cell ties includes vsup} {
    set name [prefix $cell]
    set ports [ports [bench::read_text [lindex $includes end]] $cell]
    bench::write_text [file join $folder ${name}_leakage.sp] [leakage_deck $cell $ports $ties $includes $vsup]
    bench::write_text [file join $folder $name.sp] [deck $cell $ports $ties $includes $vsup $name]
    bench::ngspice $folder $name.sp
    return [list [bench::read_table [file join $folder $name.txt]] [bench::read_table [file join $folder ${name}_leakage.txt]]]
}

proc compare::usage {reason} {
    error "usage: tclsh benches/compare.tcl 'REGISTER ...' KIT_NETLIST KIT_CELL ?KIT_NETLIST KIT_CELL ...? ($reason)"
}

# the command line: the registers, the first being the entry's cell, then kit netlist and cell
# pairs, the first pair being the flip-flop that the ratios are taken against
proc compare::arguments {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] % 2 == 0} {
        usage "[llength $arguments] arguments, not a register list and kit netlist and cell pairs"
    }
    set registers [lindex $arguments 0]
    if {[catch {llength $registers} count]} {
        usage "register list '$registers' is not a list"
    }
    if {$count == 0} {
        usage "no register given"
    }
    set kits [lrange $arguments 1 end]
    set cells $registers
    foreach {netlist cell} $kits {
        lappend cells $cell
    }
    if {[catch {bench::distinct $cells} reason]} {
        usage $reason
    }
    return [list $registers $kits]
}

proc compare::runs {} {
    return [expr {$bench::runs + $char::runs}]
}

# every cell of the bench as {cell netlist area ties}, checked before any run
proc compare::cells {registers kits kit_lef} {
    set kit_ports [dict create]
    foreach {netlist cell} $kits {
        if {![file exists $netlist]} {
            error "kit netlist $netlist does not exist; signoff extract signoff/spire.toml $cell writes it"
        }
        dict set kit_ports $cell [ports [bench::read_text $netlist] $cell]
    }
    set ties [kit_ties $bench::kit_ties $kit_ports]

    set result {}
    foreach {cell netlist} [bench::netlists $registers] {
        nets [ports [bench::read_text $netlist] $cell] check {}
        lappend result [list $cell $netlist [char::area [file join lef $cell.lef] $cell] {}]
    }
    foreach {netlist cell} $kits {
        nets [dict get $kit_ports $cell] check [dict get $ties $cell]
        lappend result [list $cell [file normalize $netlist] [char::area $kit_lef $cell] [dict get $ties $cell]]
    }
    return $result
}

# the figures of one cell; returns its clock-to-Q, rising and falling
proc compare::measure {setting cell netlist area ties} {
    dict with setting {}
    lassign [simulate $folder $cell $ties [list $header $netlist] $vsup] table held
    set delays [report $table $held [prefix $cell] $vsup]
    compare::figure [prefix $cell]_area_um2 $area
    constraints [prefix $cell] $cell $netlist $corner $point [file join $folder char_[prefix $cell]] $ties
    return $delays
}

proc compare::run {registers kits} {
    set header [bench::env SIGNOFF_HEADER]
    set vsup [bench::env SIGNOFF_VDD]
    set setting [dict create folder [bench::env SIGNOFF_DIR] corner [bench::env SIGNOFF_CORNER] header $header vsup $vsup \
        point [dict create process [bench::env SIGNOFF_PROCESS] vdd $vsup temp [bench::env SIGNOFF_TEMP] header [list ".include $header"]]]
    set kit_lef [file join [bench::env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set cells [cells $registers $kits $kit_lef]
    bench::spiceinit [dict get $setting folder]

    # each cell once, registers first; every kit cell against the kit's own Liberty
    foreach entry $cells {
        lassign $entry cell netlist area ties
        set before [runs]
        set start [clock milliseconds]
        set delays [measure $setting $cell $netlist $area $ties]
        if {$cell ni $registers} {
            against_kit [prefix $cell] $cell {*}$delays [dict get $setting corner]
        }
        bench::note "$cell: [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s wall"
        compare::figure [prefix $cell]_ngspice_runs [expr {[runs] - $before}]
    }

    # the ratios of every register under one set of names, against the first kit cell only
    set kit [lindex $kits 1]
    foreach cell $registers {
        bench::note "$cell against $kit"
        ratios [prefix $cell] [prefix $kit]
    }
    compare::figure ngspice_runs [runs]
}

# setup and hold by the characteriser's definitions at the bench's point, and D-to-Q from them
proc compare::constraints {prefix cell netlist corner point folder ties} {
    variable slew_ps
    variable load_ff
    set slew [expr {$slew_ps / 1000.0}]
    set result [char::point $cell $netlist $corner $point $folder $slew $slew [expr {$load_ff / 1000.0}] $ties]
    bench::note "$prefix clock-to-Q from a preset state, a second run: [format %.4g [expr {[dict get $result cq_rise] * 1e3}]] ps rising, [format %.4g [expr {[dict get $result cq_fall] * 1e3}]] ps falling"
    foreach kind {setup hold} {
        set rise [expr {[dict get $result ${kind}_rise] * 1e3}]
        set fall [expr {[dict get $result ${kind}_fall] * 1e3}]
        bench::note "$prefix $kind: [format %.4g $rise] ps with D rising, [format %.4g $fall] ps with D falling"
        compare::figure ${prefix}_${kind}_ps [expr {max($rise, $fall)}]
    }
    compare::figure ${prefix}_d_to_q_ps [expr {[value ${prefix}_cq_ps] + [value ${prefix}_setup_ps]}]
}

# the register against the kit's flip-flop: ratios of costs, and the hold that it adds. Clock pin
# capacitance, leakage and area are printed for the whole cell and compared per bit, as energy is.
proc compare::ratios {own kit} {
    variable activities
    set names {cq_ps d_to_q_ps clk_cap_ff leakage_nw area_um2}
    foreach activity $activities {
        lappend names energy_[label $activity]_fj
    }
    foreach name $names {
        set per_bit [expr {$name in {clk_cap_ff leakage_nw area_um2}}]
        set reference [expr {double([value ${kit}_$name]) / ($per_bit ? [value ${kit}_bits] : 1)}]
        if {$reference <= 0} {
            error "${kit}_$name is [value ${kit}_$name], so no ratio can be taken"
        }
        set measured [expr {double([value ${own}_$name]) / ($per_bit ? [value ${own}_bits] : 1)}]
        compare::figure [regsub {_(ps|ff|nw|um2|fj)$} $name ""]_ratio [expr {$measured / $reference}]
    }
    compare::figure hold_added_ps [expr {[value ${own}_hold_ps] - [value ${kit}_hold_ps]}]
}

proc compare::main {arguments} {
    run {*}[arguments $arguments]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
