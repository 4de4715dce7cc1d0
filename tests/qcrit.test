package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases qcrit]
source [file join $root benches qcrit.tcl]

proc case_text {name} {
    return [bench::read_text [file join $::cases $name]]
}

# Q of one bit through straight segments of {time_ns volts} corners
proc q_table {corners} {
    set times {}
    set values {}
    foreach {t v} $corners {
        lappend times $t
        lappend values $v
    }
    return [dict create time $times v(q_s_0) $values]
}

# a trial that upsets from the threshold up, counting its calls
proc threshold_trial {threshold charge} {
    incr ::trials
    return [expr {$charge >= $threshold}]
}

# a trial whose run glitches Q from one charge up and flips a bit from another, counting its calls
proc class_trial {glitch flip charge} {
    incr ::trials
    if {$charge >= $flip} {
        return flip
    }
    return [expr {$charge >= $glitch ? "glitch" : "none"}]
}

# the width of the full search's last step, as a ratio
set final_ratio [expr {pow(200, 1.0 / 256)}]

proc garbled_trial {charge} {
    return upset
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

# the node list of the entry
test classes-1 {an entry with no node list is refused} -body {
    qcrit::parse_classes "  "
} -returnCodes error -match glob -result {no node list:*}

test classes-2 {an item without = is refused} -body {
    qcrit::parse_classes "storage=a output"
} -returnCodes error -result {node list item 'output' is not CLASS=PATTERN,...}

test classes-3 {an unknown class is refused} -body {
    qcrit::parse_classes "store=a"
} -returnCodes error -match glob -result {class store of 'store=a' is none of *}

test classes-4 {an empty pattern is refused} -body {
    qcrit::parse_classes "storage=a,,b"
} -returnCodes error -result {node list item 'storage=a,,b' has an empty pattern}

test classes-5 {patterns are gathered by class} -body {
    qcrit::parse_classes "storage=x*_qq,x*_qb output=Q"
} -result {storage {x*_qq x*_qb} output Q}

# nodes with a drain, from the netlist
test nodes-1 {n+ and p+ diffusions are found with their bulks; gates and capacitors add none} -body {
    qcrit::diffusions [case_text cell.spice] tiny_reg_1
} -result {a {n VSS p VDD} VSS {n VSS} VDD {p VDD} s {n VSS} Q {n VSS p VDD}}

test nodes-2 {a cell the netlist lacks is refused} -body {
    qcrit::diffusions [case_text cell.spice] nokit_reg_1
} -returnCodes error -result {the netlist has no .subckt nokit_reg_1}

test nodes-3 {a device that is no MOS device of the kit is refused} -body {
    qcrit::diffusions [case_text resistor.spice] tiny_reg_1
} -returnCodes error -match glob -result {device model rppd of tiny_reg_1 is not a MOS device of the kit*}

test nodes-4 {a node whose p+ diffusions sit in two wells is refused} -body {
    qcrit::diffusions [case_text two_wells.spice] tiny_reg_1
} -returnCodes error -result {net Q of tiny_reg_1 has p diffusions over bulks VDD and nw2}

test nodes-5 {every classed node is struck by each of its diffusions; driven ports are not} -body {
    set strikes [qcrit::strikes [case_text cell.spice] tiny_reg_1 [qcrit::parse_classes "storage=s output=Q buffer=a"] {VDD VSS CLK D}]
    lmap strike $strikes {list [dict get $strike node] [dict get $strike class] [dict get $strike kind] [dict get $strike bulk]}
} -result {{Q output n VSS} {Q output p VDD} {a buffer n VSS} {a buffer p VDD} {s storage n VSS}}

test nodes-6 {a missing node is refused} -body {
    qcrit::strikes [case_text cell.spice] tiny_reg_1 [qcrit::parse_classes "storage=s,x1_qq output=Q buffer=a"] {VDD VSS CLK D}
} -returnCodes error -match glob -result {node x1_qq of class storage is not a node with a drain of tiny_reg_1*}

test nodes-7 {a node in no class is refused} -body {
    qcrit::strikes [case_text cell.spice] tiny_reg_1 [qcrit::parse_classes "storage=s output=Q"] {VDD VSS CLK D}
} -returnCodes error -result {node a of tiny_reg_1 is in no class}

test nodes-8 {a node in two classes is refused} -body {
    qcrit::strikes [case_text cell.spice] tiny_reg_1 [qcrit::parse_classes "storage=s,a output=Q buffer=a"] {VDD VSS CLK D}
} -returnCodes error -result {node a of tiny_reg_1 is in classes storage and buffer}

test nodes-9 {a driven port named in a class is refused as missing} -body {
    qcrit::strikes [case_text cell.spice] tiny_reg_1 [qcrit::parse_classes "storage=s output=Q buffer=a other=D"] {VDD VSS CLK D}
} -returnCodes error -match glob -result {node D of class other is not a node with a drain*}

test groups-1 {storage and output nodes at both clock levels, generator and pass nodes with CLK high, both states} -body {
    set strikes [list [dict create node s class storage kind n bulk VSS] [dict create node c class generator kind p bulk VDD] \
        [dict create node n class pass kind n bulk VSS]]
    qcrit::groups $strikes
} -result {l0 0 l1 0 h0 {0 1 2} h1 {0 1 2}}

test pattern-1 {state 0 stores 0101 and state 1 its complement} -body {
    list [qcrit::pattern 0 4] [qcrit::pattern 1 4] [qcrit::pattern 1 1]
} -result {{0 1 0 1} {1 0 1 0} 1}

test netlist-1 {strike sources go inside the cell: n+ from the node into the bulk, p+ from the bulk into the node} -body {
    set strikes [qcrit::strikes [case_text cell.spice] tiny_reg_1 [qcrit::parse_classes "storage=s output=Q buffer=a"] {VDD VSS CLK D}]
    set text [qcrit::strike_netlist [case_text cell.spice] tiny_reg_1 $strikes {1 4}]
    set lines [split [string trim $text] \n]
    lrange $lines end-2 end
} -result {{iq1 VDD Q EXP(0 0 0.1n 5p 0.1n 50p)} {iq4 s VSS EXP(0 0 0.1n 5p 0.1n 50p)} .ends}

test netlist-2 {a netlist without the cell's .ends is refused} -body {
    qcrit::strike_netlist ".subckt tiny_reg_1 D CLK Q VDD VSS\nX0 Q D VSS VSS sg13_lv_nmos\n" tiny_reg_1 {} {}
} -returnCodes error -result {the netlist has no .subckt tiny_reg_1 closed by .ends}

# the strike's charge: peak times (fall - rise) is the charge, 45 fC at 1 mA (hand calculation)
test charge-1 {45 fC is a 1 mA exp source with 5 ps rise and 50 ps fall} -body {
    qcrit::exp_values 45
} -result {0 1.000000e-03 0.1n 5p 0.1n 50p}

test charge-2 {one MeV cm2/mg over 1 um gives 10.36 fC} -body {
    format %.2f $qcrit::fc_per_let_um
} -result 10.36

test charge-3 {a charge deck whose measure is missing stops the check} -body {
    qcrit::measured_charge "q_exp = 1.0e-14\n" q_seegen
} -returnCodes error -result {the charge deck printed no q_seegen}

test charge-4 {a garbled measure stops the check} -body {
    qcrit::measured_charge "q_seegen = failed\n" q_seegen
} -returnCodes error -result {the charge deck printed no q_seegen}

test charge-5 {a measured charge is read in fC whatever its sign} -body {
    format %.3f [qcrit::measured_charge "q_seegen = -1.0464e-14\n" q_seegen]
} -result 10.464

# class of one run on a 1.2 V supply: half swing is 0.6 V, the 10% band 0.12 V
test classify-1 {Q stored 0 rising to 49.9% of the swing and back is no upset} -body {
    qcrit::classify [q_table {0 0 0.2 0.5988 0.4 0 1.1 0}] {0 v(q_s_0)} 0 1.2
} -result none

test classify-2 {Q stored 0 rising to 50.1% of the swing and back is a glitch} -body {
    qcrit::classify [q_table {0 0 0.2 0.6012 0.4 0 1.1 0}] {0 v(q_s_0)} 0 1.2
} -result glitch

test classify-3 {Q stored 1 falling to 50.1% of the swing and back is no upset} -body {
    qcrit::classify [q_table {0 1.2 0.2 0.6012 0.4 1.2 1.1 1.2}] {0 v(q_s_0)} 1 1.2
} -result none

test classify-4 {Q stored 1 falling to 49.9% of the swing and back is a glitch} -body {
    qcrit::classify [q_table {0 1.2 0.2 0.5988 0.4 1.2 1.1 1.2}] {0 v(q_s_0)} 1 1.2
} -result glitch

test classify-5 {Q stored 0 past half swing and back to 9.9% of the swing is a glitch} -body {
    qcrit::classify [q_table {0 0 0.2 0.9 0.6 0.1188 1.1 0.1188}] {0 v(q_s_0)} 0 1.2
} -result glitch

test classify-6 {Q stored 0 past half swing and back to only 10.1% has not settled, a flip and no glitch} -body {
    qcrit::classify [q_table {0 0 0.2 0.9 0.6 0.1212 1.1 0.1212}] {0 v(q_s_0)} 0 1.2
} -result flip

test classify-7 {Q stored 1 ending 9.9% of the swing below it without crossing is no upset} -body {
    qcrit::classify [q_table {0 1.2 0.2 1.0812 1.1 1.0812}] {0 v(q_s_0)} 1 1.2
} -result none

test classify-8 {Q stored 1 ending 10.1% of the swing below it without crossing has not settled, a flip} -body {
    qcrit::classify [q_table {0 1.2 0.2 1.0788 1.1 1.0788}] {0 v(q_s_0)} 1 1.2
} -result flip

test classify-9 {Q stored 0 ending at the complement is a flip} -body {
    qcrit::classify [q_table {0 0 0.3 1.2 1.1 1.2}] {0 v(q_s_0)} 0 1.2
} -result flip

test classify-10 {Q stored 1 ending 9.9% and 10.1% of the swing above 0 are both flips} -body {
    list [qcrit::classify [q_table {0 1.2 0.3 0.1188 1.1 0.1188}] {0 v(q_s_0)} 1 1.2] \
        [qcrit::classify [q_table {0 1.2 0.3 0.1212 1.1 0.1212}] {0 v(q_s_0)} 1 1.2]
} -result {flip flip}

test classify-11 {Q on its way back past half swing, 30% of the swing from its bit at the end, is a flip and no glitch} -body {
    qcrit::classify [q_table {0 0 0.2 0.9 1.1 0.36}] {0 v(q_s_0)} 0 1.2
} -result flip

# two bits, or Q with the storage nodes: the worse class is taken, whichever comes first
proc two_bits {first second} {
    return [dict create time {0 0.2 0.4 1.1} v(q_s_0) [concat 0 $first] v(q_s_1) [concat 1.2 $second]]
}

test classify-12 {a glitch on bit 0 and a flip on bit 1 is a flip} -body {
    qcrit::classify [two_bits {0.9 0 0} {0.2 0 0}] {0 v(q_s_0) 1 v(q_s_1)} {0 1} 1.2
} -result flip

test classify-13 {a flip on bit 0 and a glitch on bit 1 is a flip} -body {
    qcrit::classify [two_bits {0.9 1.2 1.2} {0.2 1.2 1.2}] {0 v(q_s_0) 1 v(q_s_1)} {0 1} 1.2
} -result flip

test classify-14 {a glitch on one bit and none on the other is a glitch, in both orders} -body {
    list [qcrit::classify [two_bits {0.2 0 0} {0.2 1.2 1.2}] {0 v(q_s_0) 1 v(q_s_1)} {0 1} 1.2] \
        [qcrit::classify [two_bits {0.9 0 0} {1.0 1.2 1.2}] {0 v(q_s_0) 1 v(q_s_1)} {0 1} 1.2]
} -result {glitch glitch}

# a storage node with Q quiet: Q stored 0 and the node starting high or low
proc with_node {start end {middle ""}} {
    set table [q_table {0 0 0.4 0.05 1.1 0}]
    set middle [expr {$middle eq "" ? $end : $middle}]
    dict set table v(xs.x1_qb) [list $start $middle $end]
    return $table
}

test storage-1 {a storage node that starts high and ends at 49.9% of the swing has flipped} -body {
    qcrit::classify [with_node 1.2 0.5988] {0 v(q_s_0)} 0 1.2 v(xs.x1_qb)
} -result flip

test storage-2 {a storage node that starts high and ends at 50.1% of the swing has not flipped} -body {
    qcrit::classify [with_node 1.2 0.6012] {0 v(q_s_0)} 0 1.2 v(xs.x1_qb)
} -result none

test storage-3 {a storage node that starts low and ends at 50.1% of the swing has flipped} -body {
    qcrit::classify [with_node 0 0.6012] {0 v(q_s_0)} 0 1.2 v(xs.x1_qb)
} -result flip

test storage-4 {a storage node that starts low and ends at 49.9% of the swing has not flipped} -body {
    qcrit::classify [with_node 0 0.5988] {0 v(q_s_0)} 0 1.2 v(xs.x1_qb)
} -result none

test storage-5 {a storage node that crosses half swing and recovers is no flip, and Q past half swing with it is a glitch} -body {
    set table [q_table {0 0 0.4 0.9 1.1 0}]
    dict set table v(xs.x1_qb) {1.2 0.1 1.2}
    list [qcrit::classify [with_node 1.2 1.2 0.1] {0 v(q_s_0)} 0 1.2 v(xs.x1_qb)] \
        [qcrit::classify $table {0 v(q_s_0)} 0 1.2 v(xs.x1_qb)]
} -result {none glitch}

test storage-6 {a storage node that flips while Q only glitches is a flip} -body {
    set table [q_table {0 0 0.4 0.9 1.1 0}]
    dict set table v(xs.x1_qb) {1.2 0.1 0}
    qcrit::classify $table {0 v(q_s_0)} 0 1.2 v(xs.x1_qb)
} -result flip

test storage-7 {storage nodes starting 9.9% of the supply from either rail are taken} -body {
    list [qcrit::classify [with_node 0.1188 0.1188] {0 v(q_s_0)} 0 1.2 v(xs.x1_qb)] \
        [qcrit::classify [with_node 1.0812 1.0812] {0 v(q_s_0)} 0 1.2 v(xs.x1_qb)]
} -result {none none}

test storage-8 {a storage node starting 10.1% of the supply above 0 is in no state and stops the run} -body {
    qcrit::classify [with_node 0.1212 0.1212] {0 v(q_s_0)} 0 1.2 v(xs.x1_qb)
} -returnCodes error -result {storage node v(xs.x1_qb) starts at 0.1212 V, not within 10% of the supply of either rail}

test storage-9 {a storage node starting 10.1% of the supply below VDD is in no state and stops the run} -body {
    qcrit::classify [with_node 1.0788 1.0788] {0 v(q_s_0)} 0 1.2 v(xs.x1_qb)
} -returnCodes error -match glob -result {storage node v(xs.x1_qb) starts at 1.0788 V, not within 10%*}

test storage-10 {a storage node missing from the table is refused} -body {
    qcrit::classify [q_table {0 0 1.1 0}] {0 v(q_s_0)} 0 1.2 v(xs.x1_qq)
} -returnCodes error -match glob -result {no column v(xs.x1_qq) in the table*}

test classify-15 {a run that does not start from the stored bit is refused} -body {
    qcrit::classify [q_table {0 1.2 1.1 1.2}] {0 v(q_s_0)} 0 1.2
} -returnCodes error -result {v(q_s_0) starts at 1.2 V, not at the stored bit 0}

test classify-16 {a Q missing from the table is refused} -body {
    qcrit::classify [q_table {0 0 1.1 0}] {0 v(q_s_1)} 0 1.2
} -returnCodes error -match glob -result {no column v(q_s_1) in the table*}

test classify-17 {a table without a time column is refused} -body {
    qcrit::classify [dict create v(q_s_0) {0 0}] {0 v(q_s_0)} 0 1.2
} -returnCodes error -match glob -result {no column time in the table*}

test classify-18 {a garbled table file stops the run with its line} -setup {
    set path [makeFile "time v(q_s_0)\n0 0\n5e-10 0.01x\n1.1e-09 0\n" garbled_run.txt]
} -body {
    qcrit::classify [bench::read_table $path] {0 v(q_s_0)} 0 1.2
} -cleanup {
    removeFile garbled_run.txt
} -returnCodes error -match glob -result {*line 3: '0.01x' is not a number}

# the preset state: Q of h1 stored 1 and one inner net, on a 1.2 V supply, ending at 5.3 ns
proc preset_table {q_end net_move} {
    return [dict create time {0 5.0 5.3} v(q_h1_0) [list 0 1.2 $q_end] v(xh1.x1_qq) [list 0 0.6 [expr {0.6 + $net_move}]]]
}

test preset-1 {a net that moved 4.9% of the supply in the last 0.3 ns is settled} -body {
    set values [qcrit::state_values [preset_table 1.2 0.0588] h1 Q x1_qq 1.2]
    list [dict get $values q_0] [format %.4f [dict get $values x1_qq]]
} -result {1.2 0.6588}

test preset-2 {a net that moved 5.1% of the supply in the last 0.3 ns stops the bench} -body {
    qcrit::state_values [preset_table 1.2 0.0612] h1 Q x1_qq 1.2
} -returnCodes error -result {x1_qq of h1 still moves by more than 5.0% of the supply in the last 0.3 ns}

test preset-3 {a Q 10.1% of the supply below its stored 1 stops the bench} -body {
    qcrit::state_values [preset_table 1.0788 0] h1 Q x1_qq 1.2
} -returnCodes error -result {the preset run left Q of h1 at 1.0788 V, not 1}

test preset-4 {a Q 9.9% of the supply below its stored 1 is taken} -body {
    dict get [qcrit::state_values [preset_table 1.0812 0] h1 Q x1_qq 1.2] q_0
} -result 1.0812

# the doc's table: a row for each node and strike, a dash where the node is not struck
test table-1 {each node and strike has one row, a glitch and a flip column for each of its four states} -body {
    captured {qcrit::table tiny_reg_1 {{s storage n 0 low 9.5 9.5} {s storage n 1 low above above} {s storage n 0 high 11 26.6} {s storage n 1 high 40 above} {c generator p 0 high 6.25 6.25} {c generator p 1 high above above}}}
} -result {# tiny_reg_1, least charge that glitches Q and that flips a bit, in fC
# | node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
# | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
# | c | generator | p+ from NWell | - | - | - | - | none | 6.25 | above 100 | above 100 |
# | s | storage | n+ into substrate | none | 9.5 | above 100 | above 100 | 11 | 26.6 | 40 | above 100 |
}

test table-2 {a row without its flip figure is refused} -body {
    captured {qcrit::table tiny_reg_1 {{s storage n 0 low 9.5}}}
} -returnCodes error -result {row 's storage n 0 low 9.5' is not {node class kind state level upset flip}}

# the search
test search-1 {a node that never upsets is reported above the bound after one run} -body {
    set ::trials 0
    list [qcrit::search deck.sp "n+ on s" {threshold_trial 1000}] $::trials
} -result {above 1}

test search-2 {a node that upsets at the lower end stops the run with the deck's name} -body {
    qcrit::search run/strike_l0.sp "n+ on s in state l0" {threshold_trial 0.1}
} -returnCodes error -result {run/strike_l0.sp: n+ on s in state l0 upsets at the lower end of the bracket, 0.5 fC}

test search-3 {a node that upsets just above the lower end is found, in 10 runs} -body {
    set ::trials 0
    set value [qcrit::search deck.sp "n+ on s" {threshold_trial 0.51}]
    list [expr {$value >= 0.51 && $value < 0.51 * 1.021}] $::trials
} -result {1 10}

test search-4 {the least upsetting charge is found within one step of 2.1%} -body {
    set value [qcrit::search deck.sp "n+ on s" {threshold_trial 12.34}]
    expr {$value >= 12.34 && $value < 12.34 * pow(200, 1.0 / 256)}
} -result 1

test search-5 {a node that upsets only at the upper end gives the upper end} -body {
    qcrit::search deck.sp "n+ on s" {threshold_trial 99.99}
} -result 100

test search-6 {a trial that fails stops the search} -body {
    qcrit::search deck.sp "n+ on s" {error "deck.sp: v(q_s_0) is 'nan', not a number"}
} -returnCodes error -result {deck.sp: v(q_s_0) is 'nan', not a number}

# the record that the searches of one strike share
test record-1 {a charge that has run is taken from the record, not run again} -body {
    set ::trials 0
    set record {}
    set level [info level]
    list [qcrit::is {glitch flip} record $level {class_trial 10 20} 15] [qcrit::is flip record $level {class_trial 10 20} 15] \
        [qcrit::is flip record $level {class_trial 10 20} 25] $record $::trials
} -result {1 0 1 {15 glitch 25 flip} 2}

test record-2 {a run classed other than none, glitch or flip stops the search} -body {
    set record {}
    qcrit::search deck.sp "n+ on s" [list qcrit::is {glitch flip} record [info level] garbled_trial]
} -returnCodes error -result {the run at 100 fC is classed 'upset', not none, glitch or flip}

# the flip figure from the upset search's runs
test seeds-1 {no upset at the upper end gives no flip either} -body {
    qcrit::flip_seeds {100 none} above
} -result above

test seeds-2 {a flip at the upset figure makes the two figures one} -body {
    qcrit::flip_seeds {100 flip 7.07 none 12.5 flip 11 none} 12.5
} -result 12.5

test seeds-3 {the seeds are the greatest glitch below the least flip, runs in one order} -body {
    qcrit::flip_seeds {100 flip 7 none 40 flip 20 glitch 30 glitch 10 glitch 35 flip} 10
} -result {{} 30 35}

test seeds-4 {the seeds are the greatest glitch below the least flip, runs in the other order} -body {
    qcrit::flip_seeds {35 flip 10 glitch 30 glitch 20 glitch 40 flip 7 none 100 flip} 10
} -result {{} 30 35}

test seeds-5 {a glitch at the upper end and no flip below it gives no flip figure, with no run} -body {
    qcrit::flip_seeds {100 glitch 7.07 none 12.5 glitch 11 none} 12.5
} -result above

test seeds-6 {an upset figure that is not in the record is refused} -body {
    qcrit::flip_seeds {100 flip 7.07 none} 12.5
} -returnCodes error -result {the record has no run at the upset figure, 12.5 fC}

test seeds-7 {an upset figure whose run did not upset is refused} -body {
    qcrit::flip_seeds {100 flip 12.5 none} 12.5
} -returnCodes error -result {the run at the upset figure, 12.5 fC, is classed 'none', not glitch or flip}

test seeds-8 {a garbled class at the upset figure is refused} -body {
    qcrit::flip_seeds {100 flip 12.5 glich} 12.5
} -returnCodes error -result {the run at the upset figure, 12.5 fC, is classed 'glich', not glitch or flip}

test seeds-9 {a record without the upper end is refused} -body {
    qcrit::flip_seeds {12.5 glitch 40 flip} 12.5
} -returnCodes error -result {the record has no run at the upper end of the bracket, 100 fC}

# the seeded flip search, against a trial that flips from 30 fC up
test seeded-1 {the full bracket takes 8 steps, its upper half 7 and a bracket narrower than the last step none} -body {
    list [qcrit::seeded_steps 0.5 100] [qcrit::seeded_steps [expr {sqrt(50)}] 100] [qcrit::seeded_steps 30 [expr {30 * $final_ratio * 0.999}]]
} -result {8 7 0}

test seeded-2 {a seeded bracket is bisected to the full search's last step after both ends run} -body {
    set ::trials 0
    set value [qcrit::seeded deck.sp "n+ on s" {threshold_trial 30} 20 40]
    list [expr {$value >= 30 && $value < 30 * $::final_ratio}] $::trials [qcrit::seeded_steps 20 40]
} -result {1 8 6}

test seeded-3 {an upper end that does not flip falls back to the full bracket} -body {
    set ::trials 0
    set value [qcrit::seeded deck.sp "n+ on s" {threshold_trial 30} 10 20]
    list [expr {$value == [qcrit::search deck.sp "n+ on s" {threshold_trial 30}]}] $::trials
} -result {1 21}

test seeded-4 {a lower end that flips falls back to the full bracket} -body {
    set ::trials 0
    set value [qcrit::seeded deck.sp "n+ on s" {threshold_trial 30} 40 80]
    list [expr {$value == [qcrit::search deck.sp "n+ on s" {threshold_trial 30}]}] $::trials
} -result {1 22}

test seeded-5 {a fallback that finds no flip at the upper end of the bracket gives above} -body {
    qcrit::seeded deck.sp "n+ on s" {threshold_trial 1000} 10 20
} -result above

test seeded-6 {a trial that fails stops the seeded search} -body {
    qcrit::seeded deck.sp "n+ on s" {error "deck.sp: v(q_s_0) is 'nan', not a number"} 10 20
} -returnCodes error -result {deck.sp: v(q_s_0) is 'nan', not a number}

test seeded-7 {seeds in the wrong order are refused before any run} -body {
    set ::trials 0
    list [catch {qcrit::seeded deck.sp "n+ on s" {threshold_trial 30} 40 20} message] $message $::trials
} -result {1 {deck.sp: the seeds of the flip search of n+ on s, '40' and '20' fC, are no bracket} 0}

test seeded-8 {a garbled seed is refused} -body {
    qcrit::seeded deck.sp "n+ on s" {threshold_trial 30} 20 4O
} -returnCodes error -result {deck.sp: the seeds of the flip search of n+ on s, '20' and '4O' fC, are no bracket}

# both figures of one strike, with the runs that the flip search added
test figures-1 {a flip at the upper end of the final upset bracket costs no run more} -body {
    set ::trials 0
    lassign [qcrit::figures deck.sp "n+ on s" {class_trial 12.34 12.34}] upset flip extra
    list [expr {$upset >= 12.34 && $upset < 12.34 * $::final_ratio}] [expr {$flip == $upset}] $extra $::trials
} -result {1 1 0 10}

test figures-2 {a glitch band below the flip is searched from the seeds the upset runs left, to the full search's point} -body {
    set ::trials 0
    lassign [qcrit::figures deck.sp "n+ on s" {class_trial 12.34 30}] upset flip extra
    set runs [expr {$::trials - 10}]
    set full [qcrit::search deck.sp "n+ on s" {threshold_trial 30}]
    list [expr {$upset >= 12.34 && $upset < 12.34 * $::final_ratio}] [format %.6g $flip] [format %.6g $full] $extra $runs
} -result {1 30.1074 30.1074 6 6}

test figures-3 {a strike that only glitches has no flip figure and no run more} -body {
    set ::trials 0
    lassign [qcrit::figures deck.sp "n+ on Q" {class_trial 18.3 1000}] upset flip extra
    list [format %.4g $upset] $flip $extra $::trials
} -result {18.32 above 0 10}

test figures-4 {a strike that never upsets has neither figure after one run} -body {
    set ::trials 0
    list {*}[qcrit::figures deck.sp "n+ on s" {class_trial 1000 1000}] $::trials
} -result {above above 0 1}

test figures-5 {a flip that needs the upper end of the bracket is found there} -body {
    lassign [qcrit::figures deck.sp "n+ on s" {class_trial 12.34 99.99}] upset flip extra
    list $flip $extra
} -result {100 6}

test figures-6 {an upset at the lower end of the bracket stops the strike with the deck's name} -body {
    qcrit::figures run/strike_l0.sp "n+ on s in state l0" {class_trial 0.1 10}
} -returnCodes error -result {run/strike_l0.sp: n+ on s in state l0 upsets at the lower end of the bracket, 0.5 fC}

test storage-11 {the storage nodes read back are those of the storage class, each once} -body {
    qcrit::storage_vectors [list [dict create node x1_qq class storage kind n] [dict create node x1_qq class storage kind p] \
        [dict create node Q class output kind n] [dict create node x1_qb class storage kind n]]
} -result {v(xs.x1_qb) v(xs.x1_qq)}

# the lowest critical charge
test lowest-1 {the lowest storage node is picked, lower one first} -body {
    qcrit::lowest {{a storage n 0 low 9.5 9.5} {b storage n 0 low 12.1 12.1} {c pass n 0 high 3.0 3.0}} storage
} -result {{a storage n 0 low 9.5 9.5} 9.5}

test lowest-2 {the lowest storage node is picked, lower one last} -body {
    qcrit::lowest {{b storage n 0 low 12.1 12.1} {c pass n 0 high 3.0 3.0} {a storage n 0 low 9.5 9.5}} storage
} -result {{a storage n 0 low 9.5 9.5} 9.5}

test lowest-3 {a node above the bound is never the lowest of nodes that upset} -body {
    qcrit::lowest {{a generator n 0 high above above} {b pass n 1 high 40.2 40.2}} {generator pass}
} -result {{b pass n 1 high 40.2 40.2} 40.2}

test lowest-4 {when no node of the classes upsets, the lowest is above the bound} -body {
    qcrit::lowest {{a generator n 0 high above above} {b pass n 1 high above above}} {generator pass}
} -result {{a generator n 0 high above above} above}

test lowest-5 {a class that was never struck is refused} -body {
    qcrit::lowest {{a storage n 0 low 9.5 9.5}} {generator pass}
} -returnCodes error -result {no node of class generator or pass was struck}

test lowest-6 {the lowest flip is picked from the flip column, lower one first} -body {
    qcrit::lowest {{a storage n 0 low 9.5 30.1} {b storage n 1 low 12.1 12.1} {c storage n 0 high 11 above}} storage flip
} -result {{b storage n 1 low 12.1 12.1} 12.1}

test lowest-7 {the lowest flip is picked from the flip column, lower one last} -body {
    qcrit::lowest {{c storage n 0 high 11 above} {a storage n 0 low 9.5 30.1} {b storage n 1 low 12.1 12.1}} storage flip
} -result {{b storage n 1 low 12.1 12.1} 12.1}

test lowest-8 {the upset figure stays the least charge that glitches or flips} -body {
    qcrit::lowest {{a storage n 0 low 9.5 30.1} {b storage n 1 low 12.1 12.1}} storage
} -result {{a storage n 0 low 9.5 30.1} 9.5}

test lowest-9 {a row without its flip figure is refused} -body {
    qcrit::lowest {{a storage n 0 low 9.5 9.5} {b storage n 1 low 12.1}} storage flip
} -returnCodes error -result {row 'b storage n 1 low 12.1' is not {node class kind state level upset flip}}

test lowest-10 {a garbled flip figure is refused} -body {
    qcrit::lowest {{a storage n 0 low 9.5 9.5x}} storage flip
} -returnCodes error -match glob -result {value of * is '9.5x', not a number}

test report-1 {a register whose storage nodes never upset has no critical charge to print} -body {
    captured {qcrit::report pl1 {{a storage n 0 low above above} {q output n 0 low 20 above}}}
} -returnCodes error -match glob -result {no storage node of pl1 upsets*}

test report-2 {the flip figures follow the upset figures of storage and output nodes} -body {
    set text [captured {qcrit::report pl1 {{a storage n 0 low 9.5 30.1} {b storage n 1 low 12.1 12.1} {q output n 0 low 20 above}}}]
    regexp -all -line -inline {^(?:\w+ = \S+|# pl1: .*)$} $text
} -result {{pl1_storage_min_fc = 9.5} {pl1_storage_flip_min_fc = 12.1} {pl1_output_min_fc = 20} {# pl1: no output node flips a bit within the bracket}}

test ratio-1 {the generator ratio takes the lowest generator or pass node} -body {
    captured {qcrit::generator_ratio pl1 {{c generator n 0 high 6.0 6.0} {n pass n 0 high 5.0 5.0} {a storage n 0 low 10 10}} 10.0}
} -match glob -result {*pl1_generator_min_fc = 5
*pl1_generator_flip_min_fc = 5
generator_to_storage = 0.5
}

test ratio-2 {generator nodes above the bound give the bound's ratio as a lower bound} -body {
    captured {qcrit::generator_ratio pl1 {{c generator n 0 high above above} {n pass n 0 high above above}} 10.0}
} -match glob -result {*lower bound*no generator node flips*generator_to_storage = 10
}

test ratio-3 {the generator ratio stays on the upset figure where a glitch comes before the flip} -body {
    set text [captured {qcrit::generator_ratio pl1 {{c generator n 0 high 6.0 14.0} {n pass n 0 high 8.0 8.0}} 10.0}]
    regexp -all -line -inline {^\w+ = \S+$} $text
} -result {{pl1_generator_min_fc = 6} {pl1_generator_flip_min_fc = 8} {generator_to_storage = 0.6}}

test bench-1 {a cell name without a drive is refused before any run} -body {
    set saved [array get ::env]
    array set ::env {SIGNOFF_DIR /nonexistent SIGNOFF_NETLIST /nonexistent}
    set status [catch {qcrit::main [list rd_chosen storage=x1_qq [file join $::cases cell.spice] tiny_reg_1 storage=s]} message]
    array set ::env $saved
    list $status $message
} -result {1 {usage: tclsh benches/qcrit.tcl CELL CLASSES ?CELL CLASSES ...? KIT_NETLIST KIT_CELL KIT_CLASSES (cell name rd_chosen is not LIBRARY_NAME_DRIVE)}}

# the command line
test arguments-1 {register and class pairs, then the kit's netlist, cell and classes} -body {
    qcrit::arguments {spire_pl1_1 storage=a spire_plf1_1 storage=b kit.spice sg13g2_dfrbp_1 storage=c}
} -result {{spire_pl1_1 storage=a spire_plf1_1 storage=b} kit.spice sg13g2_dfrbp_1 storage=c}

test arguments-2 {fewer than five arguments are refused} -body {
    qcrit::arguments {spire_pl1_1 kit.spice sg13g2_dfrbp_1 storage=c}
} -returnCodes error -match glob -result {usage: tclsh benches/qcrit.tcl * (4 arguments, *}

test arguments-3 {a register without its classes is refused} -body {
    qcrit::arguments {spire_pl1_1 storage=a spire_plf1_1 kit.spice sg13g2_dfrbp_1 storage=c}
} -returnCodes error -match glob -result {usage: * (6 arguments, *}

test arguments-4 {a register given twice is refused} -body {
    qcrit::arguments {spire_pl1_1 storage=a spire_pl1_1 storage=b kit.spice sg13g2_dfrbp_1 storage=c}
} -returnCodes error -match glob -result {usage: * (spire_pl1_1 is given twice)}

test arguments-5 {two drives of one register would share their figures' names and are refused} -body {
    qcrit::arguments {spire_pl1_1 storage=a spire_pl1_2 storage=b kit.spice sg13g2_dfrbp_1 storage=c}
} -returnCodes error -match glob -result {usage: * (spire_pl1_2 and spire_pl1_1 would print under one prefix, pl1)}

test arguments-6 {a bad command line stops the bench before anything is read} -body {
    qcrit::main {spire_pl1_1 storage=a no_such_kit.spice sg13g2_dfrbp_1}
} -returnCodes error -match glob -result {usage: * (4 arguments, *}

# the figures of two registers; each register is judged on its own, whichever has the lower ratio
set kit_rows {{net6 storage n 0 high 4.0 4.0} {Q output n 1 low 12.0 above}}

test summary-1 {each register's figures follow a note naming it, the first with the lower generator ratio} -body {
    set text [captured {qcrit::summary [list spire_pl1_1 {{s storage n 0 low 10.0 10.0} {Q output n 1 low 18.0 above} {c generator n 0 high 5.0 5.0}} \
        spire_plf1_1 {{s storage n 0 low 8.0 11.0} {Q output n 1 low 16.0 above} {c generator n 0 high 6.0 9.0}}] sg13g2_dfrbp_1 $kit_rows}]
    regexp -all -line -inline {^(?:\w+ = \S+|# \S+ against \S+)$} $text
} -result {{dfrbp_storage_min_fc = 4} {dfrbp_storage_flip_min_fc = 4} {dfrbp_output_min_fc = 12} {# spire_pl1_1 against sg13g2_dfrbp_1} {pl1_storage_min_fc = 10} {pl1_storage_flip_min_fc = 10} {pl1_output_min_fc = 18} {pl1_generator_min_fc = 5} {pl1_generator_flip_min_fc = 5} {generator_to_storage = 0.5} {storage_vs_kit = 2.5} {# spire_plf1_1 against sg13g2_dfrbp_1} {plf1_storage_min_fc = 8} {plf1_storage_flip_min_fc = 11} {plf1_output_min_fc = 16} {plf1_generator_min_fc = 6} {plf1_generator_flip_min_fc = 9} {generator_to_storage = 0.75} {storage_vs_kit = 2}}

test summary-2 {each register's figures follow a note naming it, the second with the lower generator ratio} -body {
    set text [captured {qcrit::summary [list spire_pl1_1 {{s storage n 0 low 10.0 10.0} {Q output n 1 low 18.0 18.0} {c generator n 0 high 8.0 8.0}} \
        spire_plf1_1 {{s storage n 0 low 8.0 8.0} {Q output n 1 low 16.0 16.0} {c generator n 0 high 3.0 3.0}}] sg13g2_dfrbp_1 $kit_rows}]
    regexp -all -line -inline {^(?:\w+ = \S+|# \S+ against \S+)$} $text
} -result {{dfrbp_storage_min_fc = 4} {dfrbp_storage_flip_min_fc = 4} {dfrbp_output_min_fc = 12} {# spire_pl1_1 against sg13g2_dfrbp_1} {pl1_storage_min_fc = 10} {pl1_storage_flip_min_fc = 10} {pl1_output_min_fc = 18} {pl1_output_flip_min_fc = 18} {pl1_generator_min_fc = 8} {pl1_generator_flip_min_fc = 8} {generator_to_storage = 0.8} {storage_vs_kit = 2.5} {# spire_plf1_1 against sg13g2_dfrbp_1} {plf1_storage_min_fc = 8} {plf1_storage_flip_min_fc = 8} {plf1_output_min_fc = 16} {plf1_output_flip_min_fc = 16} {plf1_generator_min_fc = 3} {plf1_generator_flip_min_fc = 3} {generator_to_storage = 0.375} {storage_vs_kit = 2}}

test summary-3 {the node tables come as notes, the kit's first and then each register's} -body {
    set text [captured {qcrit::summary [list spire_pl1_1 {{s storage n 0 low 10.0 10.0} {Q output n 1 low 18.0 18.0} {c generator n 0 high 8.0 8.0}} \
        spire_plf1_1 {{s storage n 0 low 8.0 8.0} {Q output n 1 low 16.0 16.0} {c generator n 0 high 3.0 3.0}}] sg13g2_dfrbp_1 $kit_rows}]
    regexp -all -line -inline {^# \S+, least charge .*$} $text
} -result {{# sg13g2_dfrbp_1, least charge that glitches Q and that flips a bit, in fC} {# spire_pl1_1, least charge that glitches Q and that flips a bit, in fC} {# spire_plf1_1, least charge that glitches Q and that flips a bit, in fC}}

test summary-4 {the seegen strike is the first register's lowest storage strike, though the second's is lower} -body {
    captured {set first [qcrit::summary [list spire_pl1_1 {{s storage n 0 low 10.0 10.0} {s storage n 1 high 9.0 9.0} {Q output n 1 low 18.0 18.0} {c generator n 0 high 8.0 8.0}} \
        spire_plf1_1 {{s storage n 0 low 7.0 7.0} {Q output n 1 low 16.0 16.0} {c generator n 0 high 3.0 3.0}}] sg13g2_dfrbp_1 $kit_rows]}
    set first
} -result {9.0 {s storage n 1 high 9.0 9.0}}

test seegen-1 {the seegen job names the register, its strike's index and the state and clock level of the row} -body {
    set strikes [qcrit::strikes [case_text pair.spice] tiny_pl_1 [qcrit::parse_classes "storage=s output=Q buffer=a generator=c,vv"] {VDD VSS CLK D}]
    qcrit::seegen_item tiny_pl_1 pair.spice classes $strikes {s storage n 1 high 9.0 9.0} see
} -result {tiny_pl_1/seegen {} {seegen tiny_pl_1 pair.spice {} classes see h1 6}}

test seegen-2 {a row whose strike is not among the register's strikes fails} -body {
    set strikes [qcrit::strikes [case_text pair.spice] tiny_plf_1 [qcrit::parse_classes "storage=s output=Q buffer=a generator=c"] {VDD VSS CLK D}]
    qcrit::seegen_item tiny_plf_1 pair.spice classes $strikes {vv generator p 0 high 9.0 9.0} see
} -returnCodes error -result {no p+ strike on vv among the strikes of tiny_plf_1}

# the whole bench on two small registers and a small kit cell, with the workers and the charge
# deck stood in for: each job leaves 3 runs and the seegen search 10, and each strike job 1 run
# of a flip search among its 3
set fake_rows {
    tiny_pl_1 {{s storage n 0 low 10.0 10.0} {s storage n 1 high 9.0 9.0} {Q output n 1 low 18.0 18.0} {c generator n 0 high 5.0 5.0}}
    tiny_plf_1 {{s storage n 0 low 7.0 7.0} {Q output n 1 low 16.0 above} {c generator n 0 high 6.0 6.0}}
    tiny_reg_1 {{s storage n 0 high 4.0 4.0} {Q output n 1 low 12.0 above}}
}

proc stub_schedule {items workers runner} {
    lappend ::schedules [lmap item $items {lindex $item 0}]
    foreach item $items {
        set arguments [lindex $item 2]
        lassign $arguments kind cell
        set folder [lindex $arguments 5]
        file mkdir $folder
        switch -- $kind {
            preset {set result {}}
            strike {
                set result {}
                if {![dict exists $::handed $cell]} {
                    set result [dict get $::fake_rows $cell]
                    dict set ::handed $cell 1
                }
            }
            seegen {
                lappend ::seegen [lrange $arguments 1 end]
                set result 9.2
            }
        }
        set counts [list runs [expr {$kind eq "seegen" ? 10 : 3}] flip_runs [expr {$kind eq "strike" ? 1 : 0}]]
        if {$::drop_flip_runs && $kind eq "strike"} {
            dict unset counts flip_runs
        }
        bench::write_text [file join $folder result.tcl] [list result $result {*}$counts sessions 1 seconds 0]
    }
}

proc stub_charge_run {folder charge} {
    return "q_seegen = [expr {-$charge * 1.001e-15}]\nq_exp = [expr {$charge * 1.002e-15}]\n"
}

# the bench splits its strikes by nproc, which honours OMP_NUM_THREADS, so the counts are held to eight workers on any machine
set run_variables {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_PROCESS SIGNOFF_TEMP OMP_NUM_THREADS}
set run_root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] qcrit-run-[pid]]

proc run_tree {} {
    file mkdir [file join $::run_root build extracted] [file join $::run_root signoff]
    file copy -force [file join $::cases pair.spice] [file join $::run_root build extracted tiny_plf_1.spice]
    set ::saved_env {}
    foreach name $::run_variables {
        if {[info exists ::env($name)]} {
            lappend ::saved_env $name $::env($name)
        }
    }
    array set ::env [list SIGNOFF_DIR [file join $::run_root signoff] SIGNOFF_NETLIST [file join $::cases pair.spice] \
        SIGNOFF_VDD 1.2 SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_HEADER header.spice SIGNOFF_PROCESS typ SIGNOFF_TEMP 25 \
        OMP_NUM_THREADS 8]
    set ::saved_pwd [pwd]
    cd $::run_root
    rename char::schedule real_schedule
    rename stub_schedule char::schedule
    rename qcrit::charge_run real_charge_run
    rename stub_charge_run qcrit::charge_run
    set ::schedules {}
    set ::seegen {}
    set ::handed {}
    set ::drop_flip_runs 0
}

proc leave_run_tree {} {
    cd $::saved_pwd
    rename char::schedule stub_schedule
    rename real_schedule char::schedule
    rename qcrit::charge_run stub_charge_run
    rename real_charge_run qcrit::charge_run
    foreach name $::run_variables {
        unset -nocomplain ::env($name)
    }
    array set ::env $::saved_env
    file delete -force $::run_root
}

set run_arguments [list tiny_pl_1 "storage=s output=Q buffer=a generator=c,vv" tiny_plf_1 "storage=s output=Q buffer=a generator=c" \
    [file join $cases cell.spice] tiny_reg_1 "storage=s output=Q buffer=a"]

test run-1 {every job of both registers and the kit goes into one schedule, then the seegen job alone} -setup {
    run_tree
} -body {
    captured {qcrit::main $run_arguments}
    list [llength $::schedules] [lsort -unique [lmap key [lindex $::schedules 0] {lindex [split $key /] 0}]] [lindex $::schedules 1]
} -cleanup {
    leave_run_tree
} -result {2 {tiny_pl_1 tiny_plf_1 tiny_reg_1} tiny_pl_1/seegen}

test run-2 {seegen runs on the first register's lowest storage strike, though the second's is lower} -setup {
    run_tree
} -body {
    set text [captured {qcrit::main $run_arguments}]
    lassign [lindex $::seegen 0] cell netlist ties classes folder group index
    list $cell [file tail $netlist] $group $index [regexp -line -inline {^# seegen .*$} $text] \
        [regexp -line -inline {^seegen_agreement_pct = \S+$} $text]
} -cleanup {
    leave_run_tree
} -result {tiny_pl_1 pair.spice h1 6 {{# seegen on the same strike of tiny_pl_1 (n+ on s, stored 1, CLK high): 9.2 fC}} {{seegen_agreement_pct = 2.222}}}

test run-3 {the figures of each register after a note naming it, the run counts, and the total last} -setup {
    run_tree
} -body {
    set text [captured {qcrit::main $run_arguments}]
    set lines [regexp -all -line -inline {^(?:\w+ = \S+|# \S+ against \S+)$} $text]
    list $lines [lindex [split [string trim $text] \n] end-1]
} -cleanup {
    leave_run_tree
} -result {{{reg_storage_min_fc = 4} {reg_storage_flip_min_fc = 4} {reg_output_min_fc = 12} {# tiny_pl_1 against tiny_reg_1} {pl_storage_min_fc = 9} {pl_storage_flip_min_fc = 9} {pl_output_min_fc = 18} {pl_output_flip_min_fc = 18} {pl_generator_min_fc = 5} {pl_generator_flip_min_fc = 5} {generator_to_storage = 0.5556} {storage_vs_kit = 2.25} {# tiny_plf_1 against tiny_reg_1} {plf_storage_min_fc = 7} {plf_storage_flip_min_fc = 7} {plf_output_min_fc = 16} {plf_generator_min_fc = 6} {plf_generator_flip_min_fc = 6} {generator_to_storage = 0.8571} {storage_vs_kit = 1.75} {seegen_agreement_pct = 2.222} {seegen_charge_error_pct = 0.1} {exp_charge_error_pct = 0.2} {pl_ngspice_runs = 37} {pl_flip_search_runs = 8} {plf_ngspice_runs = 27} {plf_flip_search_runs = 8} {reg_ngspice_runs = 27} {reg_flip_search_runs = 8} {ngspice_runs = 92}} {ngspice_runs = 92}}

test run-4 {a class pattern that names no node of the second register stops the bench before any run} -setup {
    run_tree
} -body {
    set arguments [lreplace $run_arguments 3 3 "storage=s output=Q buffer=a generator=c,vv"]
    list [catch {captured {qcrit::main $arguments}} message] $message $::schedules
} -cleanup {
    leave_run_tree
} -result {1 {node vv of class generator is not a node with a drain of tiny_plf_1 (nodes: Q a c s)} {}}

test run-5 {a second register without its extracted netlist stops the bench before any run} -setup {
    run_tree
    file delete [file join $::run_root build extracted tiny_plf_1.spice]
} -body {
    list [catch {captured {qcrit::main $run_arguments}} message] $message $::schedules
} -cleanup {
    leave_run_tree
} -result {1 {build/extracted/tiny_plf_1.spice does not exist; make extract writes it} {}}

test run-6 {a strike job that left no count of flip search runs stops the bench} -setup {
    run_tree
    set ::drop_flip_runs 1
} -body {
    list [catch {captured {qcrit::main $run_arguments}} message] $message
} -cleanup {
    leave_run_tree
} -match glob -result {1 {*/pl/*/result.tcl has no count of flip search runs}}

# the strike session against a fake ngspice in pipe mode: Q stays at 0 and the storage node x1_qb
# at 1.2 V, or falls to 0 in the mode flip
proc fake_ngspice {folder mode} {
    set path [file join $folder ngspice]
    set script [string map [list @MODE@ $mode] {#!/usr/bin/env tclsh
while {[gets stdin line] >= 0} {
    if {[regexp {^echo (.*)$} $line -> tag]} {
        puts $tag
    } elseif {[regexp {^wrdata (\S+) (.*)$} $line -> name vectors]} {
        set file [open $name w]
        puts $file "time $vectors"
        set rows {0 {0 1.2} 5e-10 {0.01 0.6} 1.1e-09 {0 1.2}}
        if {"@MODE@" eq "garbled"} {
            set rows {0 {0 1.2} 5e-10 {nan 0.6} 1.1e-09 {0 1.2}}
        } elseif {"@MODE@" eq "flip"} {
            set rows {0 {0 1.2} 5e-10 {0.01 0.6} 1.1e-09 {0 0}}
        }
        foreach {time values} $rows {
            puts $file "$time [lrange $values 0 [expr {[llength $vectors] - 1}]]"
        }
        close $file
    } elseif {$line eq "quit"} {
        exit 0
    }
    flush stdout
}
}]
    set file [open $path w]
    puts -nonewline $file $script
    close $file
    file attributes $path -permissions 0755
}

proc fake_strike {mode {storage v(xs.x1_qb)}} {
    set folder [makeDirectory fake_[clock microseconds]]
    fake_ngspice $folder $mode
    set ::saved_path $::env(PATH)
    set ::env(PATH) "$folder:$::env(PATH)"
    set ::env(PDK_ROOT) $folder
    close [open [file join $folder strike_l0.sp] w]
    set session [char::open_session $folder strike_l0.sp]
    set deck [dict get $session deck]
    set status [catch {qcrit::strike_trial session i.xs.iq0 {0 v(q_s_0)} 0 1.2 $storage 10} message]
    char::close_session session
    set ::env(PATH) $::saved_path
    return [list $status $message $deck]
}

test session-1 {a quiet run from the fake ngspice is no upset} -body {
    lrange [fake_strike good] 0 1
} -result {0 none}

test session-3 {a storage node read back from ngspice that ends at the other rail is a flip} -body {
    lrange [fake_strike flip] 0 1
} -result {0 flip}

test session-4 {without its storage nodes the same run is no upset, as Q never moves} -body {
    lrange [fake_strike flip {}] 0 1
} -result {0 none}

test session-2 {a garbled table from ngspice stops the trial with the deck's name} -body {
    lassign [fake_strike garbled] status message deck
    list $status [string match "$deck:*is not a number" $message]
} -result {1 1}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}
