# one-bit pulsed latch: the latch core on the left, its generator on the right
namespace eval spire_pl1_1 {}

# draws the sub-cells and returns their columns
proc spire_pl1_1::subcells {args} {
    set result {}
    foreach cell $args {
        uplevel #0 [list source cells/$cell/$cell.tcl]
        ::${cell}::draw
        lappend result [set ::${cell}::columns]
    }
    return $result
}

proc spire_pl1_1::draw {name core_cell generator_cell {class CORE}} {
    lassign [subcells $core_cell $generator_cell] core generator

    set margin $template::device_margin
    set core_x $margin
    set generator_x [expr {$core_x + [dict get $core end] + 0.21}]
    set right $margin
    if {[dict exists $generator edge_margin]} {
        set right [dict get $generator edge_margin]
    }
    set width [expr {ceil(($generator_x + [dict get $generator end] + $right) / $template::site - 1e-6) * $template::site}]

    template::start $name
    template::gap_rows
    template::frame $width
    template::place $core_cell $core_x
    template::place $generator_cell $generator_x

    # clock into the generator, window clock back to the pass stacks
    template::wire [expr {$core_x + [dict get $core m5]}] $clock_row [expr {$generator_x + [dict get $generator a]}] $clock_row
    template::wire2 [expr {$core_x + [dict get $core m6]}] $ngate [expr {$generator_x + [dict get $generator clkb]}] $ngate

    template::pin_bar D [expr {$core_x + [dict get $core mn1]}] input
    template::pin_bar Q [expr {$core_x + [dict get $core q]}] output
    template::pin_bar CLK [expr {$generator_x + [dict get $generator a]}] input

    template::finish $name $width $class
}

if {$::env(CELL) eq "spire_pl1_1"} {
    spire_pl1_1::draw spire_pl1_1 spire_dcvspg spire_pg1
}
