# full-swing reference generator: spire_pg1's chain with the last stage on VDD and no reservoir
namespace eval spire_ref_pg1 {
    variable wn 0.36
    variable wp 0.50
    variable lmiddle 0.45
    variable columns {}
}

proc spire_ref_pg1::draw {} {
    variable wn
    variable wp
    variable lmiddle
    template::start spire_ref_pg1
    template::gap_rows

    set plan [list \
        {c1 s in in} \
        [list a g both both $wn $wp] \
        {sup s in in} \
        [list b g in in $wn $wp 0.13 $lmiddle] \
        {c2 s in in} \
        {split1 b} \
        {sup2 s out out} \
        [list c g in in $wn $wp] \
        {clkb s in in}]
    set x [template::columns 0 $plan]

    # supplies
    template::tie [dict get $x sup] n in $wn
    template::tie [dict get $x sup] p in $wp
    template::tie [dict get $x sup2] n out $wn
    template::tie [dict get $x sup2] p out $wp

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

    # CLKB out on metal2
    template::via [dict get $x clkb] $ngate v

    template::band_contacts 0.2 [expr {[dict get $x end] - 0.2}]
    variable columns
    set columns $x
}

if {$::env(CELL) eq "spire_ref_pg1"} {
    spire_ref_pg1::draw
}
