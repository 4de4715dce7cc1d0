package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases verilog]
source [file join $root char verilog.tcl]

# the kit's own Liberty is read in place, never copied into the repository
set kit_liberty [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/nonexistent"}] \
    ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
testConstraint kitLiberty [file exists $kit_liberty]
testConstraint iverilog [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] verilog-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc model_of {file cell} {
    set library [liberty::read_file [case $file]]
    return [verilog::model $library [liberty::cell $library $cell] [verilog::source_name [case $file]]]
}

# the lines from "specify" to "endspecify"
proc specify_of {text} {
    set start [string first "\tspecify\n" $text]
    set end [string first "\tendspecify\n" $text]
    return [string range $text $start [expr {$end + [string length "\tendspecify\n"] - 1}]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# reader

test reader-1 {a well-formed library gives its cells, pins and the numbers of a table} -body {
    set library [liberty::read_file [case library.lib]]
    set cell [liberty::cell $library spire_pl1_1]
    set timing [lindex [liberty::timings [liberty::pin $cell Q]] 0]
    set table [liberty::table $timing cell_rise]
    list [lmap each [liberty::cells $library] {liberty::name $each}] [liberty::area $cell] \
        [liberty::pins $cell] [liberty::direction [liberty::pin $cell Q]] [liberty::function [liberty::pin $cell Q]] \
        [liberty::related_pin $timing] [liberty::timing_type $timing] [liberty::table_names $timing] \
        [dict get $table index_1] [dict get $table index_2] [dict get $table values]
} -result {{spire_tap spire_pl1_1 spire_inv_1} 82.2528 {CLK D Q} output IQ CLK rising_edge {cell_rise cell_fall} {0.02 0.2 1.2} {0.001 0.0234 0.1} {{0.1011 0.1523 0.301} {0.1211 0.1723 0.321} {0.1411 0.1923 0.341}}}

test reader-2 {the ff group gives its names, clock and next state} -body {
    set library [liberty::read_file [case library.lib]]
    liberty::ffs [liberty::cell $library spire_pl1_1]
} -result {{names {IQ IQN} clocked_on CLK next_state D}}

test reader-3 {a table without its own indices takes them from its template} -body {
    set library [liberty::read_file [case library.lib]]
    set pin [liberty::pin [liberty::cell $library spire_pl1_1] D]
    set table [liberty::table [lindex [liberty::timings $pin] 0] fall_constraint]
    list [dict get $table template] [dict get $table variables] [dict get $table index_1] \
        [dict get $table index_2] [dict get $table values]
} -result {constraint_2x2 {constrained_pin_transition related_pin_transition} {0.02 1.2} {0.02 1.2} {{-0.0302 0.1} {0.2 0.3}}}

test reader-4 {the min_pulse_width group of the clock pin and its one-axis tables} -body {
    set library [liberty::read_file [case library.lib]]
    set pin [liberty::pin [liberty::cell $library spire_pl1_1] CLK]
    set groups [liberty::min_pulse_widths $pin]
    set table [liberty::table [lindex $groups 0] rise_constraint]
    list [llength $groups] [dict get $table index_1] [dict get $table values] [dict exists $table index_2]
} -result {1 {0.02 1.2} {{0.2811 0.5}} 0}

test reader-5 {a missing semicolon fails with the file and the line of the attribute} -body {
    liberty::read_file [case missing_semicolon.lib]
} -returnCodes error -match glob -result {*missing_semicolon.lib:4: missing ';' after attribute area}

test reader-6 {a missing closing brace fails at the end of the file} -body {
    liberty::read_file [case brace_missing.lib]
} -returnCodes error -match glob -result {*brace_missing.lib:12: end of file inside library (spire_case), opened at line 1: a closing brace is missing}

test reader-7 {a closing brace too many fails at its line} -body {
    liberty::read_file [case brace_extra.lib]
} -returnCodes error -match glob -result {*brace_extra.lib:7: '\}' closes no group*}

test reader-8 {an empty file fails} -body {
    liberty::read_file [case empty.lib]
} -returnCodes error -match glob -result {*empty.lib:1: empty file, no library group}

test reader-9 {a file of comments only fails as an empty one} -body {
    liberty::read_file [case comments_only.lib]
} -returnCodes error -match glob -result {*comments_only.lib:1: empty file, no library group}

test reader-10 {a missing file fails with its name} -body {
    liberty::read_file [case no_such.lib]
} -returnCodes error -match glob -result {*no_such.lib: no such Liberty file}

test reader-11 {an unknown token fails with its line} -body {
    liberty::read_file [case unknown_token.lib]
} -returnCodes error -match glob -result {*unknown_token.lib:4: unknown token '='}

test reader-12 {a values row of the wrong length fails at the row} -body {
    liberty::read_file [case short_row.lib]
} -returnCodes error -match glob -result {*short_row.lib:18: a row of the values of cell_rise has 2 numbers where its indices need 3}

test reader-13 {a values table with a row too few fails} -body {
    liberty::parse "library (x) {\n  cell (y) {\n    pin (Y) { timing () {\n      cell_rise (z) { index_1 (\"1, 2\"); index_2 (\"1, 2\");\n        values (\"1, 2\"); } } }\n  }\n}\n" inline.lib
} -returnCodes error -result {inline.lib:5: values of cell_rise has 1 rows where its indices need 2}

test reader-14 {a word that is not a number fails in a table} -body {
    liberty::parse "library (x) {\n  cell (y) {\n    pin (Y) { timing () {\n      cell_rise (scalar) {\n        values (\"fast\"); } } }\n  }\n}\n" inline.lib
} -returnCodes error -result {inline.lib:5: values of cell_rise: 'fast' is not a number}

test reader-15 {an unclosed comment and an unclosed string fail where they open} -body {
    list [catch {liberty::parse "library (x) {\n /* open\n}\n" inline.lib} a] $a \
        [catch {liberty::parse "library (x) {\n  date : \"open;\n}\n" inline.lib} b] $b
} -result {1 {inline.lib:2: comment is never closed} 1 {inline.lib:2: string is never closed}}

test reader-16 {the kit's typical Liberty, read from PDK_ROOT, parses whole} -constraints kitLiberty -body {
    set library [liberty::read_file $kit_liberty]
    set cell [liberty::cell $library sg13g2_dfrbp_1]
    set clock [liberty::pin $cell CLK]
    set width [liberty::table [lindex [liberty::min_pulse_widths $clock] 0] rise_constraint]
    set statetable [lindex [liberty::groups [liberty::cell $library sg13g2_lgcp_1] statetable] 0]
    list [llength [liberty::cells $library]] [liberty::pins $cell] [dict get $width values] \
        [regexp -all {:} [liberty::attribute $statetable table]]
} -result {84 {Q Q_N CLK D RESET_B} {{0.111847 0.852051 2.08496 4.13818}} 6}

# known miss: a brace missing inside the library is found only at the end of the file,
# against the outermost group left open, not at the group that lacks it (the pin at line 5
# here), run with -constraints knownBug to see it fail
test reader-17 {a missing closing brace is reported at the group that lacks it} -constraints knownBug -body {
    liberty::read_file [case brace_missing.lib]
} -returnCodes error -match glob -result {*brace_missing.lib:5:*}

# functions

test function-1 {the Liberty operators become Verilog ones} -body {
    set names {A A B B C C}
    lmap function {!A A' {A*B} {A&B} {A+B} {A|B} {A^B} {A B} {(A+B)'} {!(A*B)} 1 0} {
        verilog::expression $function $names
    }
} -result {~A ~A {A & B} {A & B} {A | B} {A | B} {A ^ B} {A & B} {~(A | B)} {~(A & B)} 1'b1 1'b0}

test function-2 {xor binds tighter than and in Liberty, so Verilog needs parentheses} -body {
    set names {A A B B C C}
    list [verilog::expression {A*B^C} $names] [verilog::expression {A^B*C} $names] \
        [verilog::expression {A+B*C} $names] [verilog::expression {((A1*A2)+B1)} {A1 A1 A2 A2 B1 B1}]
} -result {{A & (B ^ C)} {(A ^ B) & C} {A | B & C} {((A1 & A2) | B1)}}

test function-3 {a name that is not a pin fails} -body {
    verilog::expression {A*Z} {A A}
} -returnCodes error -result {function "A*Z": 'Z' is not a pin of the cell}

# models

test model-1 {a flip-flop gives the expected specify block} -body {
    specify_of [model_of library.lib spire_pl1_1]
} -result [read_text [case flop_specify.txt]]

test model-2 {a flip-flop keeps the port order Q, CLK, D and has no initial value} -body {
    set text [model_of library.lib spire_pl1_1]
    list [regexp -line -inline {^module .*$} $text] [regexp -line {^\s*initial\M} $text] \
        [regexp -line -inline {^\t\tstate <= .*$} $text] [regexp -line -inline {^\tbuf .*$} $text]
} -result {{{module spire_pl1_1 (Q, CLK, D);}} 0 {{		state <= D;}} {{	buf (Q, state);}}}

test model-3 {the header names the generator, the Liberty file and the table points} -body {
    lrange [split [model_of library.lib spire_pl1_1] \n] 0 5
} -result {{// written by char/verilog.tcl from tests/cases/verilog/library.lib} {// specify values are in ns, read from the Liberty tables at:} {//   cell_rise and cell_fall at index_1 0.02 (first slew) and index_2 0.0234 (load nearest 5 fF)} {//   setup_rising and hold_rising at index_1 0.02 and index_2 0.02 (first of each axis), larger of rise_constraint and fall_constraint} {//   min_pulse_width at index_1 0.02 (first), rise_constraint for the high pulse and fall_constraint for the low} {`timescale 1ns/1ps}}

test model-4 {the larger setup is taken when rise_constraint is the larger} -body {
    regexp -inline {\$setuphold[^;]*;} [model_of setup_order.lib spire_rise_larger]
} -result {{$setuphold(posedge CLK, D, 0.071, 0.010, notifier);}}

test model-5 {the larger setup is taken when fall_constraint is the larger} -body {
    regexp -inline {\$setuphold[^;]*;} [model_of setup_order.lib spire_fall_larger]
} -result {{$setuphold(posedge CLK, D, 0.071, 0.010, notifier);}}

test model-6 {a tap cell gives an empty module} -body {
    model_of library.lib spire_tap
} -result "// written by char/verilog.tcl from tests/cases/verilog/library.lib\n`timescale 1ns/1ps\n`celldefine\nmodule spire_tap ();\nendmodule\n`endcelldefine\n"

test model-7 {an inverter gives a continuous assign and one path} -body {
    set text [model_of library.lib spire_inv_1]
    list [regexp -line -inline {^\tassign .*$} $text] [regexp -line -inline {^\t\t\(.*$} $text]
} -result {{{	assign Y = ~A;}} {{		(A => Y) = (0.045, 0.035);}}}

test model-8 {a latch is refused rather than modelled wrongly} -body {
    verilog::generate [case latch.lib] [file join $scratch latch]
} -returnCodes error -match glob -result {*latch.lib: cell spire_latch_1: a latch group cannot be modelled}

test model-9 {a value that rounds to minus zero is printed as zero} -body {
    list [verilog::ns -0.0004 1.0] [verilog::ns 0.1234 1.0] [verilog::ns 123.4 0.001]
} -result {0.000 0.123 0.123}

test model-10 {a two-bit register gives one path and one check a bit, from its own tables} -body {
    specify_of [model_of register2.lib spire_pl2_1]
} -result [read_text [case register2_specify.txt]]

test model-11 {a two-bit register has a state and a notifier a bit, and a shared one for the clock} -body {
    set text [model_of register2.lib spire_pl2_1]
    list [regexp -line -inline {^module .*$} $text] [regexp -all -line -inline {^\treg .*$} $text] \
        [regexp -all -line -inline {^\t\t(?:#0 )?state.*$} $text] [regexp -all -line -inline {^\talways @\(notifier.*$} $text] \
        [regexp -all -line -inline {^\tbuf .*$} $text]
} -result {{{module spire_pl2_1 (Q0, Q1, CLK, D0, D1);}} {{	reg state0, state1;} {	reg notifier, notifier0, notifier1;}} {{		state0 <= D0;} {		state1 <= D1;} {		#0 state0 <= 1'bx;} {		#0 state1 <= 1'bx;}} {{	always @(notifier or notifier0)} {	always @(notifier or notifier1)}} {{	buf (Q0, state0);} {	buf (Q1, state1);}}}

test model-12 {ff groups on two clock pins are refused} -body {
    model_of bad_registers.lib spire_two_clocks
} -returnCodes error -result {cell spire_two_clocks: the ff groups are clocked on posedge CLK and on posedge CLK2; one clock edge can be modelled}

test model-13 {ff groups on both edges of one clock are refused} -body {
    model_of bad_registers.lib spire_falling_bit
} -returnCodes error -result {cell spire_falling_bit: the ff groups are clocked on posedge CLK and on negedge CLK; one clock edge can be modelled}

test model-14 {an output of several bits' states is refused} -body {
    model_of bad_registers.lib spire_mixed_output
} -returnCodes error -result {cell spire_mixed_output: the function of output Q is "IQ0&IQ1", not the state of one ff group}

test model-15 {two ff groups of one name are refused} -body {
    model_of bad_registers.lib spire_same_state
} -returnCodes error -result {cell spire_same_state: the ff name IQ is used twice}

# command line

test command-1 {two runs give byte-identical files, one a cell} -body {
    set first [file join $scratch first]
    set second [file join $scratch second]
    exec [info nameofexecutable] [file join $root char verilog.tcl] [case library.lib] $first
    exec [info nameofexecutable] [file join $root char verilog.tcl] [case library.lib] $second
    set same 1
    foreach file [glob -directory $first -tails *.v] {
        if {[read_text [file join $first $file]] ne [read_text [file join $second $file]]} {
            set same 0
        }
    }
    list [lsort [glob -directory $first -tails *.v]] $same
} -result {{spire_inv_1.v spire_pl1_1.v spire_tap.v} 1}

test command-2 {a bad library fails with a message and no file written} -body {
    set directory [file join $scratch bad]
    set status [catch {exec [info nameofexecutable] [file join $root char verilog.tcl] [case short_row.lib] $directory} message]
    list $status [string match {verilog.tcl: *short_row.lib:18: *} $message] [file exists $directory]
} -result {1 1 0}

# simulation
# a check that fails at the clock edge must leave the register unknown whichever of the two
# events comes first within the time step
test simulation-1 {the models compile, capture on the edge and go unknown on a violation} -constraints iverilog -body {
    set directory [file join $scratch simulation]
    verilog::generate [case library.lib] $directory
    set bench [file join $directory bench.v]
    set channel [open $bench w]
    puts $channel {`timescale 1ns/1ps
module bench;
	reg CLK = 0, D = 1;
	wire Q, Y;
	spire_pl1_1 register (Q, CLK, D);
	spire_inv_1 inverter (Y, D);
	spire_tap tap ();
	initial begin
		#1 register.notifier = 0;
		#9 CLK = 1;
		#5 $display("%b %b", Q, Y);
		CLK = 0;
		#5 register.notifier = 1; CLK = 1;
		#5 $display("%b", Q);
		CLK = 0; D = 0;
		#5 CLK = 1; register.notifier = 0;
		#5 $display("%b", Q);
		CLK = 0;
		#5 CLK = 1;
		#5 $display("%b %b", Q, Y);
		$finish;
	end
endmodule}
    close $channel
    set compiled [file join $directory bench.vvp]
    exec iverilog -gspecify -o $compiled $bench {*}[glob -directory $directory spire_*.v] 2>@1
    lrange [split [exec vvp -n $compiled] \n] 0 3
} -result {{1 0} x x {0 1}}

# a failed check of one D spoils its own bit and a failed width check every bit; the checks
# are not run by iverilog, so the bench sets the notifiers as a failed check would
test simulation-2 {a two-bit model keeps the other bit when one D's check fails} -constraints iverilog -body {
    set directory [file join $scratch simulation2]
    verilog::generate [case register2.lib] $directory
    set bench [file join $directory bench.v]
    set channel [open $bench w]
    puts $channel {`timescale 1ns/1ps
module bench;
	reg CLK = 0, D0 = 1, D1 = 0;
	wire Q0, Q1;
	spire_pl2_1 register (Q0, Q1, CLK, D0, D1);
	initial begin
		#1 register.notifier = 0; register.notifier0 = 0; register.notifier1 = 0;
		#9 CLK = 1;
		#5 $display("%b%b", Q0, Q1);
		CLK = 0; D0 = 0; D1 = 1;
		#5 CLK = 1;
		#5 $display("%b%b", Q0, Q1);
		CLK = 0;
		#5 register.notifier0 = 1;
		#5 $display("%b%b", Q0, Q1);
		register.notifier1 = 1;
		#5 $display("%b%b", Q0, Q1);
		CLK = 1;
		#5 $display("%b%b", Q0, Q1);
		CLK = 0;
		#5 register.notifier = 1;
		#5 $display("%b%b", Q0, Q1);
		$finish;
	end
endmodule}
    close $channel
    set compiled [file join $directory bench.vvp]
    exec iverilog -gspecify -o $compiled $bench {*}[glob -directory $directory spire_*.v] 2>@1
    lrange [split [exec vvp -n $compiled] \n] 0 5
} -result {10 01 x1 xx 01 xx}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
