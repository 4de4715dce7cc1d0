package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layers]
set magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]
cd $root

# runs one case script in magic through the driver and returns its exit status and output
proc run_case {case} {
    global cases magic
    set ::env(LAYER_CASE) [file join $cases $case]
    set status [catch {exec {*}$magic [file join $cases driver.tcl] </dev/null 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "magic did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

proc line {text output} {
    return [expr {$text in [split $output \n]}]
}

test layers-1 {a row cell with Metal1 and Metal2 only is built} -body {
    lassign [run_case clean.tcl] code output
    list $code [line "case passed" $output]
} -result {0 1}

test layers-2 {one Metal3 shape in a row cell is refused, naming the cell and the layer} -body {
    lassign [run_case metal3.tcl] code output
    list $code [line "case failed: row cell layers_metal3 contains layers above Metal2: metal3" $output]
} -result {1 1}

test layers-3 {Metal3 in a placed sub-cell is refused on the row cell} -body {
    lassign [run_case child_metal3.tcl] code output
    list $code [line "case failed: row cell layers_parent contains layers above Metal2: metal3" $output]
} -result {1 1}

test layers-4 {a BLOCK cell is not checked} -body {
    lassign [run_case block_metal3.tcl] code output
    list $code [line "case passed" $output]
} -result {0 1}

test layers-5 {a broken case script fails, and not as a refusal} -body {
    lassign [run_case broken.tcl] code output
    list $code [regexp -line {^case failed: } $output] [regexp {above Metal2} $output]
} -result {1 1 0}

test layers-6 {a missing magic is an error} -setup {
    set saved $magic
    set magic [list magic_not_installed -dnull]
} -body {
    list [catch {run_case clean.tcl} message] [string match "magic did not run: *" $message]
} -cleanup {
    set magic $saved
} -result {1 1}

# device plans: named options read into the template's columns, without magic
source [file join $root layout template.tcl]

test plan-1 {named contacts, gates, joints and breaks read as positional elements} -body {
    template::expand {
        {vss contact -n in -p out}
        {m1 gate -n in -p both -wn 0.74 -wp 1.12 -lp 0.50}
        {mid joint -n}
        {m2 gate -n out -wn 0.74}
        {drain contact -n in}
        {gap break}
    }
} -result {{vss s in out} {m1 g in both 0.74 1.12 0.13 0.5} {mid u + -} {m2 g out - 0.74 0 0.13 0.13} {drain s in -} {gap b}}

test plan-2 {a gate of three fingers is spread into gates and inner contacts} -body {
    template::expand {{m gate -n in -w 0.5 -nf 3 -inner_n out}}
} -result {{m g in - 0.5 0 0.13 0.13} {m_contact1 s out -} {m_finger1 g in - 0.5 0 0.13 0.13} {m_contact2 s out -} {m_finger2 g in - 0.5 0 0.13 0.13}}

test step-1 {an Activ step that leaves Act.c to the wider gate stays at the contact's centre} -body {
    template::step_at {a 0.0 c 0.36 b 0.72} c {a g in in 0.36 0.36 0.13 0.13} {b g in in 0.72 0.72 0.13 0.15} 1 1
} -result 0.36

test step-2 {at the narrow clearance the step moves towards the narrower gate, on either side} -body {
    list [template::step_at {a 0.0 c 0.30 b 0.60} c {a g in in 0.36 0.36 0.13 0.13} {b g in in 0.72 0.72 0.13 0.15} 1 1] \
        [template::step_at {a 0.0 c 0.30 b 0.60} c {a g in in 0.72 0.72 0.13 0.15} {b g in in 0.36 0.36 0.13 0.13} 1 0]
} -result {0.295 0.305}

test step-3 {a step with less than Gat.d to the narrower gate is refused} -body {
    list [catch {template::step_at {a 0.0 c 0.15 b 0.30} c {a g in in 0.36 0.36 0.13 0.13} {b g in in 0.72 0.72 0.13 0.15} 1 1} message] $message
} -result {1 {no room for an Activ step at c between a and b}}

test plan-3 {an inner contact that straps towards the joined pads is refused} -body {
    template::expand {{m gate -n in -w 0.5 -nf 2 -inner_n in}}
} -returnCodes error -result {gate m joins its NMOS fingers on the in side, where an inner contact straps}

test plan-4 {an inner contact on a gate of one finger is refused} -body {
    template::expand {{m gate -n in -w 0.5 -inner_n out}}
} -returnCodes error -result {gate m has one finger and no inner contact}

test plan-5 {a gate without the width of a row it is in is refused} -body {
    template::expand {{m gate -n in -p in -wn 0.5}}
} -returnCodes error -result {gate m has no width for its PMOS row}

test plan-6 {an unknown option is refused with the known ones} -body {
    template::expand {{c contact -n in -x out}}
} -returnCodes error -result {c has unknown option '-x' (known: -n, -p)}

test plan-7 {an option without its value is refused} -body {
    template::expand {{c contact -n}}
} -returnCodes error -result {option -n of c has no value}

test plan-8 {a bad side, a bad size and a bad finger count are refused} -body {
    list [catch {template::expand {{c contact -n up}}} one] $one \
        [catch {template::expand {{m gate -n in -w wide}}} two] $two \
        [catch {template::expand {{m gate -n in -w 0.5 -nf 0}}} three] $three
} -result {1 {-n must be in, out, both or none, not 'up'} 1 {gate m has a bad size 'wide'} 1 {gate m has a bad finger count '0'}}

test plan-9 {a key given twice, a fingered key that meets a plain one, and an unknown kind are refused} -body {
    list [catch {template::expand {{c contact -n in} {c contact -n in}}} one] $one \
        [catch {template::expand {{m gate -n in -w 0.5 -nf 2} {m_contact1 contact -n in}}} two] $two \
        [catch {template::expand {{c diode -n in}}} three] $three
} -result {1 {plan has key c twice} 1 {plan has key m_contact1 twice} 1 {plan element c has unknown kind 'diode'}}

test plan-10 {a gate or joint in neither row and a width given twice are refused} -body {
    list [catch {template::expand {{m gate -w 0.5}}} one] $one \
        [catch {template::expand {{j joint}}} two] $two \
        [catch {template::expand {{m gate -n in -w 0.5 -wn 0.6}}} three] $three
} -result {1 {gate m is in neither row} 1 {joint j is in neither row} 1 {gate m gives -w with -wn or -wp}}

test layers-7 {a gate of two fingers sharing its drain is drawn, with both fingers placed} -body {
    lassign [run_case fingers.tcl] code output
    list $code [line "case passed" $output] [regexp {pair_finger1 [0-9.]+} $output]
} -result {0 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
