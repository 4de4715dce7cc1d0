# one-bit pulsed latch: the latch core on the left, its generator on the right
source cells/spire_dcvspg/spire_dcvspg.tcl
source cells/spire_pg1/spire_pg1.tcl
spire_dcvspg::draw
spire_pg1::draw
set core $spire_dcvspg::columns
set generator $spire_pg1::columns

set margin $template::device_margin
set core_x $margin
set generator_x [expr {$core_x + [dict get $core end] + 0.21}]
set width [expr {ceil(($generator_x + [dict get $generator end] + $margin) / $template::site - 1e-6) * $template::site}]

template::start spire_pl1_1
template::gap_rows
template::frame $width
template::place spire_dcvspg $core_x
template::place spire_pg1 $generator_x

proc core {key} {
    return [expr {$::core_x + [dict get $::core $key]}]
}
proc generator {key} {
    return [expr {$::generator_x + [dict get $::generator $key]}]
}

# clock into the generator, window clock back to the pass stacks
template::wire [core m5] $clock_row [generator a] $clock_row
template::wire2 [core m6] $ngate [generator clkb] $ngate

template::pin_bar D [core mn1] input
template::pin_bar Q [core q] output
template::pin_bar CLK [generator a] input

template::finish spire_pl1_1 $width
