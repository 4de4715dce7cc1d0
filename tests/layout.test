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

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
