# latch core: input buffer, pass stacks, cross-coupled load and keeper, output inverter
namespace eval spire_dcvspg {
    variable wn 0.74
    variable wp 1.12
    variable wload 0.36
    variable lload 0.20
    variable wkeep 0.74
    variable columns {}
}

proc spire_dcvspg::draw {} {
    variable wn
    variable wp
    variable wload
    variable lload
    variable wkeep
    template::start spire_dcvspg
    template::gap_rows

    set plan [list \
        {vss1 s in out} \
        [list k1 g in in $wkeep $wload 0.13 $lload] \
        {qq s in in} \
        [list m3 g out - $wn 0] \
        {n1 u + -} \
        [list m4 g in - $wn 0] \
        {dt s in in} \
        [list mn2 g in in $wn $wp] \
        {vss2 s in in} \
        [list mn1 g in both $wn $wp] \
        {db s in in} \
        [list m6 g in - $wn 0] \
        {n2 u + -} \
        [list m5 g out - $wn 0] \
        {qb s in in} \
        [list k2 g in in $wkeep $wload 0.13 $lload] \
        {vss3 s in in} \
        {split b} \
        {vss4 s in in} \
        [list mn3 g in in $wn $wp] \
        {q s in both}]
    set x [template::columns 0 $plan]

    # supplies
    template::tie [dict get $x vss1] n in $wkeep
    template::tie [dict get $x vss1] p out $wload
    foreach key {vss2 vss3 vss4} {
        template::tie [dict get $x $key] n in $wn
    }
    template::tie [dict get $x vss2] p in $wp
    template::tie [dict get $x vss3] p in $wload
    template::tie [dict get $x vss4] p in $wp

    # drains through the bands
    set nmid [template::row_mid n $wn]
    foreach {key width} [list qq $wload dt $wp db $wp qb $wload q $wp] {
        set column [dict get $x $key]
        template::wire $column $nmid $column [template::row_mid p $width]
    }

    # gates through the bands
    foreach key {k1 mn2 mn1 k2 mn3} {
        set column [dict get $x $key]
        template::wire $column $ngate $column $pgate
    }

    # clock pair
    template::wire [dict get $x m3] $clock_row [dict get $x m5] $clock_row
    template::via [dict get $x m4] $ngate v 0.44
    template::via [dict get $x m6] $ngate v 0.44
    template::wire2 [dict get $x m4] $ngate [dict get $x m6] $ngate

    # DB to the second input inverter
    template::via [dict get $x db] $channel
    template::via [dict get $x mn2] $channel
    template::wire2 [dict get $x mn2] $channel [dict get $x db] $channel

    # QQ to the K2 and M2 gates
    template::via [dict get $x qq] $pgate v
    template::via [dict get $x k2] $pgate v
    template::wire2 [dict get $x qq] $pgate [dict get $x k2] $pgate

    # QB to the K1, M1 and output gates
    template::wire [dict get $x k1] $pgate [dict get $x k1] 3.6
    template::via [dict get $x k1] 3.6 v
    template::via [dict get $x qb] 3.6 v
    template::via [dict get $x mn3] $channel
    template::wire2 [dict get $x k1] 3.6 [dict get $x mn3] 3.6 [dict get $x mn3] $channel

    # Q up to its pin
    template::wire [dict get $x q] [template::row_mid p $wp] [dict get $x q] $pin_row

    template::band_contacts 0.2 [expr {[dict get $x end] - 0.2}]
    variable columns
    set columns $x
}

if {$::env(CELL) eq "spire_dcvspg"} {
    spire_dcvspg::draw
}
