package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases compare]
source [file join $root benches compare.tcl]

testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && [file exists [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]}]
set kit_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set fake_kit [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] compare-kit-[pid]]

# piecewise-linear waveforms sampled on the union of their corners
proc pwl_value {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    foreach {pt pv} $points {
        if {$pt >= $t} {
            if {$pt == $previous_t} {
                return $pv
            }
            return [expr {$previous_v + ($pv - $previous_v) * ($t - $previous_t) / ($pt - $previous_t)}]
        }
        set previous_t $pt
        set previous_v $pv
    }
    return $previous_v
}

proc make_table {waves} {
    set times {}
    foreach {name points} $waves {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set table [dict create time [lsort -real -unique $times]]
    foreach {name points} $waves {
        dict set table $name [lmap t [dict get $table time] {pwl_value $points $t}]
    }
    return $table
}

proc captured {script} {
    rename ::puts ::real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured_text [lindex $args 0] \n
        } else {
            ::real_puts {*}$args
        }
    }
    set ::captured_text ""
    set status [catch {uplevel 1 $script} message]
    rename ::puts {}
    rename ::real_puts ::puts
    if {$status} {
        return -code error $message
    }
    return $::captured_text
}

proc figures {script} {
    set result [dict create]
    foreach line [split [uplevel 1 [list captured $script]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# a kit tree holding the case library as its Liberty for one corner, in place of the real kit
proc kit_tree {corner} {
    set folder [file join $::fake_kit ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    file mkdir $folder
    file copy -force [file join $::cases kit.lib] [file join $folder sg13g2_stdcell_$corner.lib]
    set ::env(PDK_ROOT) $::fake_kit
}

proc real_kit {} {
    file delete -force $::fake_kit
    if {$::kit_root eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $::kit_root
    }
}

# CLK rising at edge_ns with the bench's ramp, Q crossing half swing `after` ns later
proc edge_table {edge_ns after sense} {
    set ramp [expr {[compare::ramp_ps] * 1e-12}]
    set edge [expr {$edge_ns * 1e-9}]
    set crossing [expr {$edge + $ramp / 2 + $after * 1e-9}]
    set from [expr {$sense eq "rise" ? 0.0 : 1.2}]
    set to [expr {1.2 - $from}]
    make_table [list v(clk_cq) [list 0 0.0 $edge 0.0 [expr {$edge + $ramp}] 1.2 20e-9 1.2] \
        v(q_cq) [list 0 $from [expr {$crossing - 10e-12}] $from [expr {$crossing + 10e-12}] $to 20e-9 $to]]
}

# Liberty tables

test liberty-1 {the CLK arc's tables are read at the bench's point, past a RESET_B arc and a cell of a longer name} -body {
    set path [file join $cases kit.lib]
    list [compare::table_point [compare::liberty_table $path sg13g2_dfrbp_1 Q CLK cell_rise] 0.0186 0.0234] \
        [compare::table_point [compare::liberty_table $path sg13g2_dfrbp_1 Q CLK cell_fall] 0.0186 0.0234]
} -result {0.248624 0.223679}

test liberty-2 {a missing cell is named} -body {
    compare::liberty_table [file join $cases kit.lib] sg13g2_dfrbp_2 Q CLK cell_rise
} -returnCodes error -match glob -result {*kit.lib has no cell sg13g2_dfrbp_2}

test liberty-3 {a missing pin is named} -body {
    compare::liberty_table [file join $cases kit.lib] sg13g2_dfrbp_1 Q_N CLK cell_rise
} -returnCodes error -match glob -result {cell sg13g2_dfrbp_1 in *kit.lib has no pin Q_N}

test liberty-4 {a missing table is named, and the RESET_B arc does not stand in for it} -body {
    compare::liberty_table [file join $cases kit_no_fall.lib] sg13g2_dfrbp_1 Q CLK cell_fall
} -returnCodes error -match glob -result {no cell_fall of pin Q of sg13g2_dfrbp_1 related to CLK in *kit_no_fall.lib}

test liberty-5 {a garbled values row is named with its bad entry} -body {
    compare::liberty_table [file join $cases kit_garbled.lib] sg13g2_dfrbp_1 Q CLK cell_rise
} -returnCodes error -match glob -result {*kit_garbled.lib:51: values of cell_rise: '0.28x641' is not a number}

test liberty-6 {a point off the table's grid fails rather than being interpolated} -body {
    compare::table_point [compare::liberty_table [file join $cases kit.lib] sg13g2_dfrbp_1 Q CLK cell_rise] 0.02 0.0234
} -returnCodes error -result {0.02 is no point of index_1 (0.0186 0.0966 0.174)}

test liberty-7 {a library in other units fails} -body {
    compare::liberty_table [file join $cases kit_femtofarad.lib] sg13g2_dfrbp_1 Q CLK cell_rise
} -returnCodes error -match glob -result {*kit_femtofarad.lib is not in ns and pF}

test liberty-8 {the difference from the kit is the larger of rise and fall, signed} -setup {
    kit_tree typ_1p20V_25C
} -body {
    set text [captured {compare::against_kit dfrbp sg13g2_dfrbp_1 240.0 230.0 typ_1p20V_25C}]
    list [regexp -all -line {^# kit cell_(rise|fall) at 18.6 ps and 23.4 fF: } $text] \
        [regexp -line {^dfrbp_cq_vs_kit_pct = (\S+)$} $text -> value] $value
} -cleanup {
    real_kit
} -result {2 1 -3.469}

test liberty-9 {a corner without the kit's Liberty gives a note and no figure} -setup {
    kit_tree typ_1p20V_25C
} -body {
    captured {compare::against_kit dfrbp sg13g2_dfrbp_1 240.0 230.0 slow_1p08V_m40C}
} -cleanup {
    real_kit
} -result "# the kit ships no Liberty for slow_1p08V_m40C, so sg13g2_dfrbp_1 is not compared with its table here\n"

test liberty-10 {the kit's own typical Liberty gives its point} -constraints kit -body {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    list [compare::table_point [compare::liberty_table $path sg13g2_dfrbp_1 Q CLK cell_rise] 0.0186 0.0234] \
        [compare::table_point [compare::liberty_table $path sg13g2_dfrbp_1 Q CLK cell_fall] 0.0186 0.0234]
} -result {0.248624 0.223679}

# clock-to-Q

test cq-1 {a Q crossing just inside the CLK-high phase is measured from CLK's half swing} -body {
    format %.1f [expr {[compare::clock_to_q [edge_table 9 1.98 rise] cq 1.2 9 rise] * 1e12}]
} -result 1980.0

test cq-2 {a Q crossing just outside the CLK-high phase fails} -body {
    compare::clock_to_q [edge_table 9 2.0 rise] cq 1.2 9 rise
} -returnCodes error -result {Q of cq does not rise through half swing within 2 ns of the edge at 9 ns}

test cq-3 {a falling Q is measured with the same window} -body {
    format %.1f [expr {[compare::clock_to_q [edge_table 13 0.2 fall] cq 1.2 13 fall] * 1e12}]
} -result 200.0

test cq-4 {Q already at the new level when CLK rises fails} -body {
    compare::clock_to_q [edge_table 9 0.2 fall] cq 1.2 9 rise
} -returnCodes error -result {Q of cq is 1.200 V at the edge at 9 ns, so it cannot rise there}

# larger and mean of unequal values, in both orders

test larger-1 {clock-to-Q is the larger of rise and fall} -body {
    list [dict get [figures {compare::delays pl1 202.0 292.0}] pl1_cq_ps] \
        [dict get [figures {compare::delays pl1 292.0 202.0}] pl1_cq_ps]
} -result {292 292}

test larger-2 {the difference from the kit keeps the sign of the larger magnitude} -body {
    list [compare::largest_magnitude {-12.0 5.0}] [compare::largest_magnitude {5.0 -12.0}] \
        [compare::largest_magnitude {12.0 -5.0}] [compare::largest_magnitude {-5.0 12.0}]
} -result {-12.0 -12.0 12.0 12.0}

test mean-1 {the mean does not depend on the order} -body {
    list [compare::mean {1.0 3.0}] [compare::mean {3.0 1.0}] [compare::mean {4 1 2 1}]
} -result {2.0 2.0 2.0}

# energy, clock pin and leakage

# 10 uA static from VDD, a 1 fC triangle drawn by CLK on each rise and 1.2 fC returned on each
# fall, and a 1 fC triangle drawn by D every fourth cycle: 48 + 1.2 + 0.3 fJ a cycle at 1.2 V
proc energy_table {} {
    set vdd {0 -10e-6 100e-9 -10e-6}
    set clock {0 0}
    set data {0 0}
    for {set k 0} {$k < 24} {incr k} {
        set rise [expr {(1 + 4 * $k) * 1e-9}]
        set fall [expr {$rise + 2e-9}]
        lappend clock $rise 0 [expr {$rise + 20e-12}] -50e-6 [expr {$rise + 40e-12}] 0 \
            $fall 0 [expr {$fall + 20e-12}] 60e-6 [expr {$fall + 40e-12}] 0
        if {$k % 4 == 3} {
            set change [expr {$rise + 3e-9}]
            lappend data $change 0 [expr {$change + 20e-12}] -50e-6 [expr {$change + 40e-12}] 0
        }
    }
    lappend clock 100e-9 0
    lappend data 100e-9 0
    make_table [list i(vvdd_a25) $vdd i(vclk_a25) $clock i(vd_a25) $data]
}

test energy-1 {energy per cycle of a waveform known by hand} -body {
    format %.4f [expr {[compare::energy [energy_table] a25 1.2] * 1e15}]
} -result 49.5000

test pin-1 {clock pin capacitance from the charge drawn on a rise and returned on a fall} -body {
    lmap value [compare::pin_capacitance [energy_table] a25 1.2 0.05] {format %.4f [expr {$value * 1e15}]}
} -result {0.8333 1.0000}

test pin-2 {charge past the span is left out} -body {
    lmap value [compare::pin_capacitance [energy_table] a25 1.2 0.02] {format %.4f [expr {$value * 1e15}]}
} -result {0.4167 0.5000}

test leakage-1 {static power counts VDD and the inputs held high} -body {
    set table [make_table {v(q_high1) {0 1.2 1e-3 1.2} i(vvdd_high1) {0 -1e-9 1e-3 -1e-9}
        i(vclk_high1) {0 -0.2e-9 1e-3 -0.2e-9} i(vd_high1) {0 -0.1e-9 1e-3 -0.1e-9}
        v(q_low0) {0 0 1e-3 0} i(vvdd_low0) {0 -1e-9 1e-3 -1e-9}}]
    list [format %.3f [expr {[compare::leakage $table {high 1} 1.2] * 1e9}]] \
        [format %.3f [expr {[compare::leakage $table {low 0} 1.2] * 1e9}]]
} -result {1.560 1.200}

test leakage-2 {a state that was not written fails} -body {
    set table [make_table {v(q_low1) {0 0 1e-3 0} i(vvdd_low1) {0 -1e-9 1e-3 -1e-9}}]
    compare::leakage $table {low 1} 1.2
} -returnCodes error -result {Q of low1 is 0.000 V at the end of the run, not 1}

# deck and netlist

test deck-1 {the kit cell's RESET_B is tied to its own supply and Q_N left open} -setup {
    set ports [compare::ports ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n" sg13g2_dfrbp_1]
} -body {
    set text [compare::deck sg13g2_dfrbp_1 $ports {header.spice kit.spice} 1.2 dfrbp]
    list [regexp -line {^Xcq q_cq qn_cq clk_cq d_cq vdd_cq vdd_cq 0 sg13g2_dfrbp_1$} $text] \
        [regexp -all -line {^X} $text] [regexp -line {^tran 10p 49.0n 0 100p$} $text] \
        [regexp -line {^source dfrbp_leakage.sp$} $text]
} -result {1 5 1 1}

test deck-2 {the leakage circuit holds the four states with D equal to Q} -body {
    set ports [compare::ports ".subckt spire_pl1_1 D CLK Q VDD VSS\n.ends\n" spire_pl1_1]
    set text [compare::leakage_deck spire_pl1_1 $ports {header.spice cells.spice} 1.2]
    list [regexp -all -line {^Xlow[01] d_low[01] clk_low[01] q_low[01] vdd_low[01] 0 spire_pl1_1$} $text] \
        [regexp -all -line {^Xhigh[01] } $text] [regexp -line {^Vd_high1 d_high1 0 PWL\(0 1.2\)$} $text] \
        [regexp -line {^Vclk_high0 .* 9.031000n 1.2\)$} $text]
} -result {2 2 1 1}

test deck-3 {a port that the bench cannot drive fails} -body {
    compare::deck cell [compare::ports ".subckt cell D CLK Q SE VDD VSS\n" cell] {} 1.2 cell
} -returnCodes error -result {port SE is none that the bench drives (D CLK Q Q_N RESET_B VDD VSS)}

test deck-4 {activities toggle D in a pattern that repeats within the measured cycles} -body {
    list [compare::toggled 0.25 20] [llength [compare::toggled 1 20]] [compare::toggled 0 20]
} -result {{3 7 11 15 19} 20 {}}

test netlist-1 {a missing kit netlist stops the bench before any run} -body {
    compare::run spire_pl1_1 [file join $cases no_such_dfrbp_1.spice] sg13g2_dfrbp_1
} -returnCodes error -match glob -result {kit netlist *no_such_dfrbp_1.spice does not exist; signoff extract*}

test netlist-2 {a netlist without the cell fails} -body {
    compare::ports ".subckt other D CLK Q VDD VSS\n.ends\n" spire_pl1_1
} -returnCodes error -result {the netlist has no .subckt spire_pl1_1}

test area-1 {the area is the SIZE of the macro named, not of its neighbours} -body {
    format %.4f [char::area [file join $cases cells.lef] sg13g2_dfrbp_1]
} -result 52.6176

test area-2 {a macro without SIZE fails} -body {
    char::area [file join $cases cells.lef] sg13g2_tiehi
} -returnCodes error -match glob -result {MACRO sg13g2_tiehi in *cells.lef has no SIZE}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
