# low-swing generator for one latch: gated header and footer around a three-stage chain
namespace eval spire_pg1 {
    variable wfoot 0.74
    variable whead 1.12
    variable wn 0.36
    variable wp 0.50
    variable lmiddle 0.30
    variable columns {}
}

proc spire_pg1::draw {} {
    variable wfoot
    variable whead
    variable wn
    variable wp
    variable lmiddle
    template::start spire_pg1
    template::gap_rows

    set plan [list \
        {sup s in in} \
        [list gate g in in $wfoot $whead] \
        {virtual s in in} \
        {split1 b} \
        {va s none none} \
        [list a g both both $wn $wp] \
        {c1 s in in} \
        {split2 b} \
        {vb s none none} \
        [list b g in in $wn $wp $lmiddle 0.13] \
        {c2 s in in} \
        {split3 b} \
        {vc s none none} \
        [list c g in in $wn $wp] \
        {clkb s in in}]
    set x [template::columns 0 $plan]

    # supplies and the diode connections
    template::tie [dict get $x sup] n in $wfoot
    template::tie [dict get $x sup] p in $whead
    set virtual [dict get $x virtual]
    set gate [dict get $x gate]
    template::wire $virtual [template::row_mid n $wfoot] $virtual $ngate $gate $ngate
    template::wire $virtual [template::row_mid p $whead] $virtual $pgate $gate $pgate

    # virtual rails on metal2 over the rows
    foreach key {virtual va vb vc} {
        template::via [dict get $x $key] 0.875 v 0.43
        template::via [dict get $x $key] 4.125 v 0.43
    }
    template::wire2 $virtual 0.875 [dict get $x vc] 0.875
    template::wire2 $virtual 4.125 [dict get $x vc] 4.125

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
    template::wire [dict get $x c1] $ngate [dict get $x b] $ngate
    template::wire [dict get $x c2] $ngate [dict get $x c] $ngate
    template::via [dict get $x clkb] $ngate v

    template::band_contacts 0.2 [expr {[dict get $x end] - 0.2}]
    variable columns
    set columns $x
}

if {$::env(CELL) eq "spire_pg1"} {
    spire_pg1::draw
}
