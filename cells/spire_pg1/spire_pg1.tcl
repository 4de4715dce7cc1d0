# low-swing generator for one latch: three-stage chain, the last stage on a held virtual rail
namespace eval spire_pg1 {
    variable wn 0.36
    variable wp 0.50
    variable lmiddle 0.45
    variable wheader 1.00
    variable wcapn 0.74
    variable wcapp 1.12
    variable lcap 0.50
    variable columns {}
}

proc spire_pg1::draw {} {
    variable wn
    variable wp
    variable lmiddle
    variable wheader
    variable wcapn
    variable wcapp
    variable lcap
    template::start spire_pg1
    template::gap_rows

    # the header is wider than the last stage, so the two get strips of their own
    # the PMOS reservoir starts one gate left of the NMOS one, and the PMOS row is empty over the last NMOS
    # gate, so VV rises there in Metal1 over the 0.50 gate, which leaves M1.b to the straps on either side
    set plan [list \
        {c1 s in in} \
        [list a g both both $wn $wp] \
        {sup s in in} \
        [list b g in in $wn $wp 0.13 $lmiddle] \
        {c2 s in in} \
        {split1 b} \
        {head s - out} \
        [list h g - in 0 $wheader] \
        {hv s - out} \
        [list h2 g - in 0 $wheader] \
        {head2 s - in} \
        {split2 b} \
        {vv s out out} \
        [list c g in in $wn $wp] \
        {clkb s in in} \
        {split3 b} \
        {capa s - out} \
        [list mca g - in 0 $wcapp $lcap $lcap] \
        {cap0 s in out} \
        [list mc1 g out in $wcapn $wcapp $lcap $lcap] \
        {cap1 s in out} \
        [list mc2 g out in $wcapn $wcapp $lcap $lcap] \
        {cap2 s in out} \
        [list mc3 g out - $wcapn 0 $lcap $lcap] \
        {cap3 s in -}]
    set x [template::columns 0 $plan]

    # supplies
    template::tie [dict get $x sup] n in $wn
    template::tie [dict get $x sup] p in $wp
    template::tie [dict get $x head] p out $wheader
    template::tie [dict get $x head2] p in $wheader
    template::tie [dict get $x vv] n out $wn
    foreach key {cap0 cap1 cap2 cap3} {
        template::tie [dict get $x $key] n in $wcapn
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

    # CLKB out on metal2 and back to both header gates
    set h2 [dict get $x h2]
    template::wire [dict get $x h] $pgate $h2 $pgate
    template::via [dict get $x clkb] $ngate v
    template::via $h2 $pgate v
    template::wire2 $h2 $pgate $h2 $ngate [dict get $x clkb] $ngate

    # VV along the top gap to the PMOS reservoir, and down over the last NMOS gate
    set last [dict get $x mc3]
    set hv [dict get $x hv]
    template::wire $hv [template::row_mid p $wheader] $hv $pin_row
    template::wire [dict get $x vv] $pmid [dict get $x vv] $pin_row
    template::wire $hv $pin_row $last $pin_row
    foreach key {capa cap0 cap1 cap2} {
        set column [dict get $x $key]
        template::wire $column [template::row_mid p $wcapp] $column $pin_row
    }
    template::wire [dict get $x mc1] $clock_row $last $clock_row $last $pin_row

    # PMOS reservoir gates to VSS on the ptap band
    foreach key {mca mc1 mc2} {
        template::band_tie [dict get $x $key] $pgate p
    }

    template::band_contacts 0.2 [expr {[dict get $x end] - 0.2}]
    variable columns
    set columns $x
}

if {$::env(CELL) eq "spire_pg1"} {
    spire_pg1::draw
}
