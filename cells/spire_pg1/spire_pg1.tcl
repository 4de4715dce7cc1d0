# low-swing generator for one latch: three-stage chain, the last stage on a held virtual rail
namespace eval spire_pg1 {
    variable wn 0.36
    variable wp 0.50
    variable lmiddle 0.45
    variable wheader 1.00
    # cap_cmim at 1.5 fF/um2 and 0.04 fF/um of edge: 7.55 x 3.63 is 42.0 fF, which keeps CLKB's clocked
    # high level where the MOS reservoir had it (36 fF lowered it by 20 mV and the -40 C write margin to 15 ps)
    variable mim_width 7.55
    variable mim_length 3.63
    variable columns {}
}

proc spire_pg1::draw {} {
    variable columns
    set columns [chain spire_pg1 1]
}

# the chain with the last stage on the held rail VV (header 1) or on VDD (header 0); returns its columns
proc spire_pg1::chain {name header} {
    variable wn
    variable wp
    variable lmiddle
    variable wheader
    template::start $name
    template::gap_rows

    set stages [list \
        {c1 s in in} \
        [list a g both both $wn $wp] \
        {sup s in in} \
        [list b g in in $wn $wp 0.13 $lmiddle] \
        {c2 s in in} \
        {split1 b}]

    # the header is wider than the last stage, so the two get strips of their own
    if {$header} {
        set last [list \
            {head s - out} \
            [list h g - in 0 $wheader] \
            {hv s - out} \
            [list h2 g - in 0 $wheader] \
            {head2 s - in} \
            {split2 b} \
            {vv s out out} \
            [list c g in in $wn $wp] \
            {clkb s in in}]
    } else {
        set last [list \
            {sup2 s out out} \
            [list c g in in $wn $wp] \
            {clkb s in in}]
    }
    set x [template::columns 0 [concat $stages $last]]

    # supplies
    template::tie [dict get $x sup] n in $wn
    template::tie [dict get $x sup] p in $wp
    if {$header} {
        template::tie [dict get $x head] p out $wheader
        template::tie [dict get $x head2] p in $wheader
        template::tie [dict get $x vv] n out $wn
    } else {
        template::tie [dict get $x sup2] n out $wn
        template::tie [dict get $x sup2] p out $wp
    }

    # stage outputs and inputs
    set nmid [template::row_mid n $wn]
    set pmid [template::row_mid p $wp]
    foreach key {c1 c2 clkb} {
        set column [dict get $x $key]
        template::wire $column $nmid $column $pmid
    }
    foreach key {a b c} {
        set column [dict get $x $key]
        template::wire $column $ngate $column $pgate
    }
    template::wire [dict get $x c2] $ngate [dict get $x c] $ngate

    # C1 over the first stage on metal2
    foreach key {c1 b} {
        template::via [dict get $x $key] $channel
    }
    template::wire2 [dict get $x c1] $channel [dict get $x b] $channel

    # CLKB out on metal2, and back to both header gates
    if {!$header} {
        template::via [dict get $x clkb] $ngate v
    } else {
        set h2 [dict get $x h2]
        template::wire [dict get $x h] $pgate $h2 $pgate
        template::via [dict get $x clkb] $ngate v
        template::via $h2 $pgate v
        template::wire2 $h2 $pgate $h2 $ngate [dict get $x clkb] $ngate

        # VV joins the header and the last stage in the top gap
        set hv [dict get $x hv]
        template::wire $hv [template::row_mid p $wheader] $hv $pin_row
        template::wire [dict get $x vv] $pmid [dict get $x vv] $pin_row
        template::wire $hv $pin_row [dict get $x vv] $pin_row

        reservoir [dict get $x sup] $hv
    }

    template::band_contacts 0.2 [expr {[dict get $x end] - 0.2}]
    return $x
}

# stacked vias from a Metal1 strap up to Metal5, one via a layer
proc spire_pg1::stack {x y} {
    template::paint_box metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    foreach metal {metal2 metal3 metal4 metal5} {
        template::paint_box $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach cut {via1 via2 via3 via4} {
        template::paint_box $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# MIM reservoir from VV (top plate, TopMetal1) to VSS (bottom plate, Metal5), held over the latch core
# to the left. Every plate keeps half its own spacing rule from the cell edges, so that abutted and
# flipped rows stay legal: Metal5 0.105 (M5.b), MIM 0.705 (MIM.c inside it) and TopMetal1 0.82 (TM1.b).
proc spire_pg1::reservoir {ground_x vv_x} {
    variable mim_width
    variable mim_length
    set height $template::height
    set ground_y 1.0
    set vv_y 4.0

    # Via4 stays 0.81 clear of the MIM (MIM.i in Magic's rules)
    set right [expr {$ground_x - 0.1 - 0.81}]
    set left [expr {$right - $mim_width}]
    set bottom [expr {($height - $mim_length) / 2.0}]
    set top [expr {$bottom + $mim_length}]
    set tv_y [expr {$top - 0.2 - 0.82}]
    if {$bottom < 0.705 - 1e-9} {
        error "MIM of $mim_length um does not fit the cell height"
    }

    # bottom plate, with its tab over the VSS stack
    stack $ground_x $ground_y
    template::paint_box metal5 [expr {$left - 0.6}] 0.105 [expr {$ground_x + 0.15}] [expr {$height - 0.105}]

    # capacitor and its Vmim array, inset as the kit's generator does it
    template::paint_box mimcap $left $bottom $right $top
    template::paint_box mimcc [expr {$left + 0.2}] [expr {$bottom + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]

    # top plate out to TopVia1 on a Metal5 island over the VV stack
    stack $vv_x $vv_y
    template::paint_box metal5 [expr {$vv_x - 0.31}] [expr {$tv_y - 0.31}] [expr {$vv_x + 0.31}] [expr {$vv_y + 0.2}]
    template::paint_box via5 [expr {$vv_x - 0.31}] [expr {$tv_y - 0.31}] [expr {$vv_x + 0.31}] [expr {$tv_y + 0.31}]
    template::paint_box metal6 [expr {$left + 0.2}] [expr {$bottom + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]
    template::paint_box metal6 [expr {$right - 0.2}] [expr {$tv_y - 0.82}] [expr {$vv_x + 0.63}] [expr {$tv_y + 0.82}]
}

if {$::env(CELL) eq "spire_pg1"} {
    spire_pg1::draw
}
