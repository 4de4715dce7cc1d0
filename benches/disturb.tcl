# Q while D toggles at the block's period outside the window, CLK stopped high and low, both states
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here register.tcl]

namespace eval disturb {
    # ten changes of D, one a clock period, in each hold; D ends at the stored value
    variable changes 10
    variable cases {}
    foreach level {high low} {
        foreach value {0 1} {
            lappend cases [list $level $value $changes $register::period_ns \
                [expr {$changes * $register::period_ns}]]
        }
    }
}

proc disturb::run {cell} {
    variable cases
    set folder [bench::env SIGNOFF_DIR]
    set vsup [bench::env SIGNOFF_VDD]
    bench::spiceinit $folder
    set schedule [register::schedule $cases]
    lassign [register::run $cell disturb "D toggling outside the window" $schedule $vsup] bits path
    register::measure $path $bits $schedule $vsup
    bench::figure ngspice_runs $bench::runs
}

bench::main [info script] disturb {CELL} disturb::run
