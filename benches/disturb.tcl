# Q while D toggles at the block's period outside the window, CLK stopped high and low, both states
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here register.tcl]

# ten changes of D, one a clock period, ending at the stored value
namespace eval disturb {
    variable cases [register::cases {high low} 10 $register::period_ns [expr {10 * $register::period_ns}]]
}

proc disturb::run {args} {
    variable cases
    register::bench $args disturb "D toggling outside the window" $cases
}

bench::main [info script] disturb {CELL ?CELL ...?} disturb::run
