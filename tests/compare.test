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
        v(q_cq_0) [list 0 $from [expr {$crossing - 10e-12}] $from [expr {$crossing + 10e-12}] $to 20e-9 $to]]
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
    list [regexp -all -line {^# kit cell_(rise|fall) of sg13g2_dfrbp_1 at 18.6 ps and 23.4 fF: } $text] \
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

# two bits: Q0 crossing `first` ns and Q1 `second` ns after CLK's midpoint
proc two_bit_edge {edge_ns first second sense} {
    set one [edge_table $edge_ns $first $sense]
    set two [edge_table $edge_ns $second $sense]
    set times [lsort -real -unique [concat [dict get $one time] [dict get $two time]]]
    dict create time $times v(clk_cq) [lmap t $times {bench::value_at $one v(clk_cq) $t}] \
        v(q_cq_0) [lmap t $times {bench::value_at $one v(q_cq_0) $t}] v(q_cq_1) [lmap t $times {bench::value_at $two v(q_cq_0) $t}]
}

test cq-5 {clock-to-Q of a two-bit register is its slower bit's, whichever bit it is} -body {
    list [format %.1f [expr {[compare::clock_to_q [two_bit_edge 9 0.2 0.3 rise] cq 1.2 9 rise] * 1e12}]] \
        [format %.1f [expr {[compare::clock_to_q [two_bit_edge 9 0.3 0.2 rise] cq 1.2 9 rise] * 1e12}]]
} -result {300.0 300.0}

test cq-6 {a second bit that does not switch fails, naming it} -body {
    compare::clock_to_q [two_bit_edge 9 0.2 2.5 rise] cq 1.2 9 rise
} -returnCodes error -result {Q1 of cq does not rise through half swing within 2 ns of the edge at 9 ns}

test bits-1 {the bits of a register are its D and Q pairs, and a cell without one fails} -body {
    list [compare::bits {D0 D1 CLK Q0 Q1 VDD VSS}] [compare::bits {Q Q_N CLK D RESET_B VDD VSS}] \
        [catch {compare::ports ".subckt cell D0 CLK Q1 VDD VSS\n" cell} message] $message
} -result {{{D0 Q0} {D1 Q1}} {{D Q}} 1 {.subckt cell has no D and Q pair (ports: D0 CLK Q1 VDD VSS)}}

test deck-5 {every bit of a two-bit register has its own D source, with the same changes, and its own load} -body {
    set ports [compare::ports ".subckt spire_pl2_1 D0 D1 CLK Q0 Q1 VDD VSS\n.ends\n" spire_pl2_1]
    set text [compare::deck spire_pl2_1 $ports {} {header.spice cells.spice} 1.2 pl2]
    list [regexp -line {^Xa25 d_a25_0 d_a25_1 clk_a25 q_a25_0 q_a25_1 vdd_a25 0 spire_pl2_1$} $text] \
        [expr {[regexp -line {^Vd_a25_0 d_a25_0 0 (.*)$} $text -> a] && [regexp -line {^Vd_a25_1 d_a25_1 0 (.*)$} $text -> b] && $a eq $b}] \
        [regexp -all -line {^Cq_a25_[01] q_a25_[01] 0 2f$} $text] \
        [regexp -line {^wrdata pl2.txt v\(clk_cq\) v\(q_cq_0\) v\(q_cq_1\) i\(vvdd_a0\) i\(vclk_a0\) v\(q_a0_0\) i\(vd_a0_0\) v\(q_a0_1\) i\(vd_a0_1\) } $text]
} -result {1 1 2 1}

test leakage-3 {every bit of a state must hold its value, and each D held high counts} -body {
    set table [make_table {v(q_high1_0) {0 1.2 1e-3 1.2} v(q_high1_1) {0 1.2 1e-3 1.2} i(vvdd_high1) {0 -1e-9 1e-3 -1e-9}
        i(vclk_high1) {0 -0.2e-9 1e-3 -0.2e-9} i(vd_high1_0) {0 -0.1e-9 1e-3 -0.1e-9} i(vd_high1_1) {0 -0.1e-9 1e-3 -0.1e-9}}]
    set broken $table
    dict set broken v(q_high1_1) {0.0 0.0}
    list [format %.3f [expr {[compare::leakage $table {high 1} 1.2] * 1e9}]] [catch {compare::leakage $broken {high 1} 1.2} message] $message
} -result {1.680 1 {Q1 of high1 is 0.000 V at the end of the run, not 1}}

test ratios-1 {clock pin capacitance, leakage and area are compared per bit, delays and energy as printed} -body {
    set compare::values {}
    foreach {name value} {pl2_cq_ps 400 pl2_d_to_q_ps 450 pl2_clk_cap_ff 6 pl2_leakage_nw 1.0 pl2_area_um2 100 pl2_hold_ps 250
            dfrbp_cq_ps 200 dfrbp_d_to_q_ps 350 dfrbp_clk_cap_ff 3 dfrbp_leakage_nw 0.5 dfrbp_area_um2 50 dfrbp_hold_ps -80} {
        compare::keep $name $value
    }
    foreach activity {a0 a25 a50 a100} {
        compare::keep pl2_energy_${activity}_fj 30
        compare::keep dfrbp_energy_${activity}_fj 20
    }
    compare::keep pl2_bits 2
    compare::keep dfrbp_bits 1
    set result [figures {compare::ratios pl2 dfrbp}]
    lmap name {cq_ratio clk_cap_ratio leakage_ratio area_ratio energy_a25_ratio} {dict get $result $name}
} -result {2 1 1 1 1.5}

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
    make_table [list i(vvdd_a25) $vdd i(vclk_a25) $clock i(vd_a25_0) $data]
}

test energy-1 {energy per cycle of a waveform known by hand} -body {
    format %.4f [expr {[compare::energy [energy_table] a25 1.2] * 1e15}]
} -result 49.5000

test energy-2 {a two-bit register's energy is per bit, and both D sources draw on its pins} -body {
    set table [energy_table]
    dict set table i(vd_a25_1) [dict get $table i(vd_a25_0)]
    dict set table i(vvdd_a25) [lmap value [dict get $table i(vvdd_a25)] {expr {2 * $value}}]
    dict set table i(vclk_a25) [lmap value [dict get $table i(vclk_a25)] {expr {2 * $value}}]
    format %.4f [expr {[compare::energy $table a25 1.2] * 1e15}]
} -result 49.5000

test pin-1 {clock pin capacitance from the charge drawn on a rise and returned on a fall} -body {
    lmap value [compare::pin_capacitance [energy_table] a25 1.2 0.05] {format %.4f [expr {$value * 1e15}]}
} -result {0.8333 1.0000}

test pin-2 {charge past the span is left out} -body {
    lmap value [compare::pin_capacitance [energy_table] a25 1.2 0.02] {format %.4f [expr {$value * 1e15}]}
} -result {0.4167 0.5000}

test leakage-1 {static power counts VDD and the inputs held high} -body {
    set table [make_table {v(q_high1_0) {0 1.2 1e-3 1.2} i(vvdd_high1) {0 -1e-9 1e-3 -1e-9}
        i(vclk_high1) {0 -0.2e-9 1e-3 -0.2e-9} i(vd_high1_0) {0 -0.1e-9 1e-3 -0.1e-9}
        v(q_low0_0) {0 0 1e-3 0} i(vvdd_low0) {0 -1e-9 1e-3 -1e-9}}]
    list [format %.3f [expr {[compare::leakage $table {high 1} 1.2] * 1e9}]] \
        [format %.3f [expr {[compare::leakage $table {low 0} 1.2] * 1e9}]]
} -result {1.560 1.200}

test leakage-2 {a state that was not written fails} -body {
    set table [make_table {v(q_low1_0) {0 0 1e-3 0} i(vvdd_low1) {0 -1e-9 1e-3 -1e-9}}]
    compare::leakage $table {low 1} 1.2
} -returnCodes error -result {Q of low1 is 0.000 V at the end of the run, not 1}

# deck and netlist

test deck-1 {the kit cell's RESET_B is tied to its own supply and Q_N left open} -setup {
    set ports [compare::ports ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n" sg13g2_dfrbp_1]
} -body {
    set text [compare::deck sg13g2_dfrbp_1 $ports $bench::kit_ties {header.spice kit.spice} 1.2 dfrbp]
    list [regexp -line {^Xcq q_cq_0 open_cq_Q_N clk_cq d_cq_0 vdd_cq vdd_cq 0 sg13g2_dfrbp_1$} $text] \
        [regexp -all -line {^X} $text] [regexp -line {^tran 10p 49.0n 0 100p$} $text] \
        [regexp -line {^source dfrbp_leakage.sp$} $text]
} -result {1 5 1 1}

test deck-2 {the leakage circuit holds the four states with D equal to Q} -body {
    set ports [compare::ports ".subckt spire_pl1_1 D CLK Q VDD VSS\n.ends\n" spire_pl1_1]
    set text [compare::leakage_deck spire_pl1_1 $ports {} {header.spice cells.spice} 1.2]
    list [regexp -all -line {^Xlow[01] d_low[01]_0 clk_low[01] q_low[01]_0 vdd_low[01] 0 spire_pl1_1$} $text] \
        [regexp -all -line {^Xhigh[01] } $text] [regexp -line {^Vd_high1_0 d_high1_0 0 PWL\(0 1.2\)$} $text] \
        [regexp -line {^Vclk_high0 .* 9.031000n 1.2\)$} $text]
} -result {2 2 1 1}

test deck-3 {a port that the bench cannot drive and that has no tie fails} -body {
    compare::deck cell [compare::ports ".subckt cell D CLK Q SE VDD VSS\n" cell] $bench::kit_ties {} 1.2 cell
} -returnCodes error -result {port SE is none that the bench drives (D CLK Q VDD VSS) and has no tie}

test deck-4 {activities toggle D in a pattern that repeats within the measured cycles} -body {
    list [compare::toggled 0.25 20] [llength [compare::toggled 1 20]] [compare::toggled 0 20]
} -result {{3 7 11 15 19} 20 {}}

test netlist-1 {a missing kit netlist stops the bench before any run} -body {
    compare::cells spire_pl1_1 [list [file join $cases no_such_dfrbp_1.spice] sg13g2_dfrbp_1] kit.lef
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

# command line

test arguments-1 {the register list and the kit pairs are read in order} -body {
    compare::arguments {{spire_pl1_1 spire_plf1_1} a.spice sg13g2_dfrbp_1 b.spice sg13g2_dfrbpq_1}
} -result {{spire_pl1_1 spire_plf1_1} {a.spice sg13g2_dfrbp_1 b.spice sg13g2_dfrbpq_1}}

test arguments-2 {a kit netlist without its cell is refused} -body {
    compare::arguments {spire_pl1_1 a.spice sg13g2_dfrbp_1 b.spice}
} -returnCodes error -match glob -result {usage: tclsh benches/compare.tcl *(4 arguments, *}

test arguments-3 {a register list without a kit cell is refused} -body {
    compare::arguments {spire_pl1_1 a.spice}
} -returnCodes error -match glob -result {usage: * (2 arguments, *}

test arguments-4 {an empty register list is refused} -body {
    compare::arguments {{} a.spice sg13g2_dfrbp_1}
} -returnCodes error -match glob -result {usage: * (no register given)}

test arguments-5 {a register given twice is refused} -body {
    compare::arguments {{spire_pl1_1 spire_plf1_1 spire_pl1_1} a.spice sg13g2_dfrbp_1}
} -returnCodes error -match glob -result {usage: * (spire_pl1_1 is given twice)}

test arguments-6 {a kit cell given twice is refused} -body {
    compare::arguments {spire_pl1_1 a.spice sg13g2_dfrbp_1 b.spice sg13g2_dfrbp_1}
} -returnCodes error -match glob -result {usage: * (sg13g2_dfrbp_1 is given twice)}

test arguments-7 {two drives of one register would share their figures' names and are refused} -body {
    compare::arguments {{spire_pl1_1 spire_pl1_2} a.spice sg13g2_dfrbp_1}
} -returnCodes error -match glob -result {usage: * (spire_pl1_2 and spire_pl1_1 would print under one prefix, pl1)}

test arguments-8 {a garbled register list is refused} -body {
    compare::arguments [list "spire_pl1_1 \{spire_plf1_1" a.spice sg13g2_dfrbp_1]
} -returnCodes error -match glob -result {usage: * (register list * is not a list)}

# kit ties

set kit_ports {sg13g2_dfrbp_1 {Q Q_N CLK D RESET_B VDD VSS} sg13g2_dfrbpq_1 {Q CLK D RESET_B VDD VSS}}

test ties-1 {each kit cell takes the ties of the ports that it has} -body {
    compare::kit_ties $bench::kit_ties $kit_ports
} -result {sg13g2_dfrbp_1 {RESET_B high Q_N open} sg13g2_dfrbpq_1 {RESET_B high}}

test ties-2 {the cell without Q_N is wired without it, with RESET_B on its own supply} -body {
    set ties [dict get [compare::kit_ties $bench::kit_ties $kit_ports] sg13g2_dfrbpq_1]
    set text [compare::deck sg13g2_dfrbpq_1 [dict get $kit_ports sg13g2_dfrbpq_1] $ties {header.spice kit.spice} 1.2 dfrbpq]
    list [regexp -line {^Xcq q_cq_0 clk_cq d_cq_0 vdd_cq vdd_cq 0 sg13g2_dfrbpq_1$} $text] [regexp {open_} $text]
} -result {1 0}

test ties-3 {a tie on a port of no kit cell fails} -body {
    compare::kit_ties {RESET_B high SET_B high Q_N open} $kit_ports
} -returnCodes error -result {the kit tie of SET_B (high) names a port of none of sg13g2_dfrbp_1, sg13g2_dfrbpq_1}

test ties-4 {the Q_N tie fails when the only kit cell has no Q_N} -body {
    compare::kit_ties $bench::kit_ties [dict filter $kit_ports key sg13g2_dfrbpq_1]
} -returnCodes error -result {the kit tie of Q_N (open) names a port of none of sg13g2_dfrbpq_1}

test ties-5 {a tie that is not high, low or open fails} -body {
    compare::nets {Q CLK D RESET_B VDD VSS} cq {RESET_B up}
} -returnCodes error -result {port RESET_B is tied to 'up', not high, low or open}

# the whole bench on a tree of case files, with the measurement of each cell stood in for

set stub_figures {
    pl1 {cq_ps 400 setup_ps 50 d_to_q_ps 450 hold_ps 250 clk_cap_ff 6 leakage_nw 0.3
        energy_a0_fj 30 energy_a25_fj 40 energy_a50_fj 50 energy_a100_fj 70}
    plf1 {cq_ps 300 setup_ps 40 d_to_q_ps 340 hold_ps 150 clk_cap_ff 4.5 leakage_nw 0.25
        energy_a0_fj 27 energy_a25_fj 36 energy_a50_fj 45 energy_a100_fj 63}
    dfrbp {cq_ps 200 setup_ps 150 d_to_q_ps 350 hold_ps -80 clk_cap_ff 3 leakage_nw 0.5
        energy_a0_fj 25 energy_a25_fj 32 energy_a50_fj 40 energy_a100_fj 56}
    dfrbpq {cq_ps 250 setup_ps 120 d_to_q_ps 370 hold_ps -60 clk_cap_ff 2.5 leakage_nw 0.4
        energy_a0_fj 20 energy_a25_fj 30 energy_a50_fj 35 energy_a100_fj 50}
}

# prints a cell's figures from the table above and counts 7 runs; clock-to-Q 240 ps rising, 230 ps falling
proc stub_measure {setting cell netlist area ties} {
    lappend ::measured [list $cell [file tail $netlist] [format %.4f $area] $ties]
    set prefix [compare::prefix $cell]
    dict for {name value} [dict get $::stub_figures $prefix] {
        compare::figure ${prefix}_$name $value
    }
    compare::figure ${prefix}_area_um2 $area
    compare::keep ${prefix}_bits 1
    incr bench::runs 7
    return {240.0 230.0}
}

set run_variables {PDK_ROOT SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_PROCESS SIGNOFF_TEMP}

# a run folder with the registers' netlists and LEF where the bench reads them, and a kit tree
# with both kit cells in its Liberty and LEF
proc run_tree {} {
    set root [file join $::fake_kit run]
    file mkdir [file join $root build extracted] [file join $root lef] [file join $root signoff]
    file copy -force [file join $::cases registers.spice] [file join $root build extracted spire_plf1_1.spice]
    file copy -force [file join $::cases registers.spice] [file join $root spire_pl1_1.spice]
    foreach cell {spire_pl1_1 spire_plf1_1} {
        file copy -force [file join $::cases registers.lef] [file join $root lef $cell.lef]
    }
    set kit [file join $::fake_kit ihp-sg13g2 libs.ref sg13g2_stdcell]
    file mkdir [file join $kit lib] [file join $kit lef]
    file copy -force [file join $::cases kit_pair.lib] [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
    file copy -force [file join $::cases kit_pair.lef] [file join $kit lef sg13g2_stdcell.lef]

    set ::saved_env {}
    foreach name $::run_variables {
        if {[info exists ::env($name)]} {
            lappend ::saved_env $name $::env($name)
        }
    }
    array set ::env [list PDK_ROOT $::fake_kit SIGNOFF_DIR [file join $root signoff] \
        SIGNOFF_NETLIST [file join $root spire_pl1_1.spice] SIGNOFF_VDD 1.2 SIGNOFF_CORNER typ_1p20V_25C \
        SIGNOFF_HEADER header.spice SIGNOFF_PROCESS typ SIGNOFF_TEMP 25]
    set ::saved_pwd [pwd]
    cd $root
    rename compare::measure real_measure
    rename stub_measure compare::measure
    set ::measured {}
    set bench::runs 0
    set char::runs 0
    return $root
}

proc leave_run_tree {} {
    cd $::saved_pwd
    rename compare::measure stub_measure
    rename real_measure compare::measure
    foreach name $::run_variables {
        unset -nocomplain ::env($name)
    }
    array set ::env $::saved_env
    file delete -force $::fake_kit
}

set kit_pairs [list [file join $cases kits.spice] sg13g2_dfrbp_1 [file join $cases kits.spice] sg13g2_dfrbpq_1]

test run-1 {each cell is measured once, registers first, each with its own netlist, area and ties} -setup {
    run_tree
} -body {
    captured {compare::run {spire_pl1_1 spire_plf1_1} $kit_pairs}
    set ::measured
} -cleanup {
    leave_run_tree
} -result {{spire_pl1_1 spire_pl1_1.spice 130.6368 {}} {spire_plf1_1 spire_plf1_1.spice 67.7376 {}} {sg13g2_dfrbp_1 kits.spice 52.6176 {RESET_B high Q_N open}} {sg13g2_dfrbpq_1 kits.spice 48.9888 {RESET_B high}}}

test run-2 {the ratios and added hold of each register follow a note naming it, against the first kit cell only} -setup {
    run_tree
} -body {
    set text [captured {compare::run {spire_pl1_1 spire_plf1_1} $kit_pairs}]
    string range $text [string first "# spire_pl1_1 against" $text] end
} -cleanup {
    leave_run_tree
} -result {# spire_pl1_1 against sg13g2_dfrbp_1
cq_ratio = 2
d_to_q_ratio = 1.286
clk_cap_ratio = 2
leakage_ratio = 0.6
area_ratio = 2.483
energy_a0_ratio = 1.2
energy_a25_ratio = 1.25
energy_a50_ratio = 1.25
energy_a100_ratio = 1.25
hold_added_ps = 330
# spire_plf1_1 against sg13g2_dfrbp_1
cq_ratio = 1.5
d_to_q_ratio = 0.9714
clk_cap_ratio = 1.5
leakage_ratio = 0.5
area_ratio = 1.287
energy_a0_ratio = 1.08
energy_a25_ratio = 1.125
energy_a50_ratio = 1.125
energy_a100_ratio = 1.125
hold_added_ps = 230
ngspice_runs = 28
}

test run-3 {the second kit cell prints its own figures, its Liberty difference and its run count, and no ratio} -setup {
    run_tree
} -body {
    set text [captured {compare::run {spire_pl1_1 spire_plf1_1} $kit_pairs}]
    list [regexp -all -line -inline {^dfrbpq_\w+ = \S+$} $text] [regexp -all -line {_ratio = } $text] \
        [regexp -all -line {^hold_added_ps = } $text]
} -cleanup {
    leave_run_tree
} -result {{{dfrbpq_cq_ps = 250} {dfrbpq_setup_ps = 120} {dfrbpq_d_to_q_ps = 370} {dfrbpq_hold_ps = -60} {dfrbpq_clk_cap_ff = 2.5} {dfrbpq_leakage_nw = 0.4} {dfrbpq_energy_a0_fj = 20} {dfrbpq_energy_a25_fj = 30} {dfrbpq_energy_a50_fj = 35} {dfrbpq_energy_a100_fj = 50} {dfrbpq_area_um2 = 48.99} {dfrbpq_cq_vs_kit_pct = -7.692} {dfrbpq_ngspice_runs = 7}} 18 2}

test run-4 {every cell's run count follows its figures, and the bench's total comes last} -setup {
    run_tree
} -body {
    set text [captured {compare::run {spire_pl1_1 spire_plf1_1} $kit_pairs}]
    list [regexp -all -line -inline {^\w*ngspice_runs = \S+$|^\w+_cq_vs_kit_pct = \S+$} $text] \
        [lindex [split [string trim $text] \n] end]
} -cleanup {
    leave_run_tree
} -result {{{pl1_ngspice_runs = 7} {plf1_ngspice_runs = 7} {dfrbp_cq_vs_kit_pct = -3.469} {dfrbp_ngspice_runs = 7} {dfrbpq_cq_vs_kit_pct = -7.692} {dfrbpq_ngspice_runs = 7} {ngspice_runs = 28}} {ngspice_runs = 28}}

test run-5 {a register without its extracted netlist stops the bench before any run} -setup {
    file delete [file join [run_tree] build extracted spire_plf1_1.spice]
} -body {
    list [catch {captured {compare::run {spire_pl1_1 spire_plf1_1} $kit_pairs}} message] $message $::measured
} -cleanup {
    leave_run_tree
} -result {1 {build/extracted/spire_plf1_1.spice does not exist; make extract writes it} {}}

test run-6 {a register without its LEF stops the bench before any run} -setup {
    file delete [file join [run_tree] lef spire_plf1_1.lef]
} -body {
    list [catch {captured {compare::run {spire_pl1_1 spire_plf1_1} $kit_pairs}} message] $message $::measured
} -cleanup {
    leave_run_tree
} -result {1 {lef/spire_plf1_1.lef does not exist} {}}

test run-7 {a kit tie on a port of no kit cell stops the bench before any run} -setup {
    run_tree
    set saved_ties $bench::kit_ties
    set bench::kit_ties {RESET_B high Q_N open SET_B high}
} -body {
    list [catch {captured {compare::run spire_pl1_1 $kit_pairs}} message] $message $::measured
} -cleanup {
    set bench::kit_ties $saved_ties
    leave_run_tree
} -result {1 {the kit tie of SET_B (high) names a port of none of sg13g2_dfrbp_1, sg13g2_dfrbpq_1} {}}

test run-8 {a kit netlist without its cell stops the bench before any run} -setup {
    run_tree
} -body {
    list [catch {captured {compare::run spire_pl1_1 [list [file join $cases registers.spice] sg13g2_dfrbp_1]}} message] \
        $message $::measured
} -cleanup {
    leave_run_tree
} -result {1 {the netlist has no .subckt sg13g2_dfrbp_1} {}}

test run-9 {one register against one kit cell prints one set of ratios} -setup {
    run_tree
} -body {
    set text [captured {compare::run spire_pl1_1 [lrange $kit_pairs 0 1]}]
    list [llength $::measured] [regexp -all -line {^# \S+ against } $text] [regexp -all -line {^cq_ratio = 2$} $text] \
        [lindex [split [string trim $text] \n] end]
} -cleanup {
    leave_run_tree
} -result {2 1 1 {ngspice_runs = 14}}

test run-10 {a bad command line stops the bench before any run, with a usage message} -setup {
    run_tree
} -body {
    list [catch {captured {compare::main [list {} [file join $cases kits.spice] sg13g2_dfrbp_1]}} message] \
        [string match {usage: *(no register given)} $message] $::measured
} -cleanup {
    leave_run_tree
} -result {1 1 {}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
