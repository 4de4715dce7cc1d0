# two-bit pulsed latch: the generator between bit 0's latch core and a mirror image of it for bit 1
source cells/spire_pl1_1/spire_pl1_1.tcl

namespace eval spire_pl2_1 {}

proc spire_pl2_1::draw {name core_cell generator_cell {class CORE}} {
    lassign [spire_pl1_1::subcells $core_cell $generator_cell] core generator

    set margin $template::device_margin
    set core_end [dict get $core end]
    set left $margin
    set generator_x [expr {$left + $core_end + 0.21}]
    set right [expr {$generator_x + [dict get $generator end] + 0.21}]

    # A reservoir at the generator's right end keeps half of TGO.e from a cell edge, but only TGO.b
    # from bit 1's Activ. Bit 1 starts with a contact strip, which keeps its gates TGO.d away.
    if {[dict exists $generator neighbour]} {
        set right [expr {$generator_x + [dict get $generator neighbour]}]
    }
    set width [expr {ceil(($right + $core_end + $margin) / $template::site - 1e-6) * $template::site}]

    # columns of both cores in the cell's coordinates; bit 1 is mirrored about its own middle
    foreach key [dict keys $core] {
        dict set bit0 $key [expr {$left + [dict get $core $key]}]
        dict set bit1 $key [expr {$right + $core_end - [dict get $core $key]}]
    }
    set a [expr {$generator_x + [dict get $generator a]}]
    set clkb [expr {$generator_x + [dict get $generator clkb]}]

    template::start $name
    template::gap_rows
    template::frame $width
    template::place $core_cell $left
    box [template::um [expr {$right + $core_end}]] 0um [template::um [expr {$right + $core_end}]] 0um
    getcell $core_cell h child 0 0 parent [template::um [expr {$right + $core_end}]] 0um
    identify ${core_cell}_1
    template::place $generator_cell $generator_x

    # CLK to the generator and bit 0 on Metal1, and to bit 1 over the generator on Metal2. The vias
    # sit above the clock row to keep M1.b from the VSS rail, and bit 1's lands where its clock wire
    # passes under the gate mn1, clear of the drain straps.
    template::wire [dict get $bit0 m5] $clock_row $a $clock_row
    set lane [expr {$clock_row + 0.04}]
    template::via $a $lane
    template::via [dict get $bit1 mn1] $lane
    template::wire2 $a $lane [dict get $bit1 mn1] $lane

    # window clock out to both pass-stack pairs
    template::wire2 [dict get $bit0 m6] $ngate $clkb $ngate [dict get $bit1 m6] $ngate

    template::pin_bar D0 [dict get $bit0 mn1] input
    template::pin_bar Q0 [dict get $bit0 q] output
    template::pin_bar D1 [dict get $bit1 mn1] input
    # Bit 1's Q bar takes the tracks away from the generator, whose last stage is beside it. It stays
    # on the nearer tracks where the far ones would miss Q1's strap.
    set q1 [dict get $bit1 q]
    set shift [expr {[lindex [template::pin_span $q1 1] 0] < $q1 + $template::wire_half ? 1 : 0}]
    template::pin_bar Q1 $q1 output $shift
    template::pin_bar CLK $a input

    template::finish $name $width $class
}

if {$::env(CELL) eq "spire_pl2_1"} {
    spire_pl2_1::draw spire_pl2_1 spire_dcvspg spire_pg2
}
