# latch core: keeper and load, pass stacks around the input buffer, output inverter
namespace eval spire_dcvspg {
    variable wn 0.74
    variable wp 1.12
    variable wload 0.36
    variable lload 0.50
    variable wkeep 0.74
    variable columns {}
}

proc spire_dcvspg::draw {} {
    variable columns
    set columns [core spire_dcvspg]
}

# returns the core's columns
proc spire_dcvspg::core {name} {
    variable wn
    variable wp
    variable wload
    variable lload
    variable wkeep
    template::start $name
    template::gap_rows

    set keeper [list \
        {qq_keep contact -n in -p in} \
        [list k1 gate -n in -p in -wn $wkeep -wp $wload -lp $lload] \
        {vss2 contact -n out -p out} \
        [list k2 gate -n in -p in -wn $wkeep -wp $wload -lp $lload] \
        {qb_keep contact -n in -p in} \
        {split1 break}]
    set buffer [list \
        {dt contact -n in -p in} \
        [list mn2 gate -n in -p in -wn $wn -wp $wp] \
        {vss1 contact -n in -p in} \
        [list mn1 gate -n in -p both -wn $wn -wp $wp] \
        {db contact -n in -p in}]
    set output [list \
        {split2 break} \
        {vss3 contact -n in -p in} \
        [list mn3 gate -n in -p in -wn $wn -wp $wp] \
        {q contact -n in -p both}]

    set qq_side [list \
        {qq contact -n in} \
        [list m3 gate -n out -wn $wn] \
        {n1 joint -n} \
        [list m4 gate -n in -wn $wn]]
    set qb_side [list \
        [list m6 gate -n in -wn $wn] \
        {n2 joint -n} \
        [list m5 gate -n out -wn $wn] \
        {qb contact -n in}]
    set x [template::columns 0 [concat $keeper $qq_side $buffer $qb_side $output]]

    # supplies
    foreach key {vss1 vss3} {
        template::tie [dict get $x $key] n in $wn
        template::tie [dict get $x $key] p in $wp
    }
    template::tie [dict get $x vss2] n out $wkeep
    template::tie [dict get $x vss2] p out $wload

    # drains through the bands
    set nmid [template::row_mid n $wn]
    foreach {key width} [list dt $wp db $wp qq_keep $wload qb_keep $wload q $wp] {
        set column [dict get $x $key]
        template::wire $column $nmid $column [template::row_mid p $width]
    }

    # gates through the bands
    foreach key {mn2 mn1 k1 k2 mn3} {
        set column [dict get $x $key]
        template::wire $column $ngate $column $pgate
    }

    # clock pair
    template::wire [dict get $x m3] $clock_row [dict get $x m5] $clock_row
    foreach key {m4 m6} {
        template::via [dict get $x $key] $ngate v 0.44
    }
    template::wire2 [dict get $x m4] $ngate [dict get $x m6] $ngate

    # DB to the second input inverter
    template::via [dict get $x db] $channel
    template::via [dict get $x mn2] $channel
    template::wire2 [dict get $x mn2] $channel [dict get $x db] $channel

    # QQ to the keeper and the K2 and M2 gates
    set qq [dict get $x qq]
    template::wire $qq $nmid $qq $pgate
    foreach key {qq qq_keep k2} {
        template::via [dict get $x $key] $pgate v
    }
    template::wire2 [dict get $x qq_keep] $pgate $qq $pgate

    # QB to the keeper and the K1, M1 and output gates
    set qb [dict get $x qb]
    template::wire $qb $nmid $qb 3.6
    template::wire [dict get $x k1] $pgate [dict get $x k1] 3.6
    foreach key {qb k1 qb_keep} {
        template::via [dict get $x $key] 3.6 v
    }
    template::via [dict get $x mn3] $channel
    template::wire2 [dict get $x k1] 3.6 [dict get $x mn3] 3.6 [dict get $x mn3] $channel

    # Q up to its pin
    template::wire [dict get $x q] [template::row_mid p $wp] [dict get $x q] $pin_row

    template::band_contacts 0.2 [expr {[dict get $x end] - 0.2}]
    return $x
}

if {$::env(CELL) eq "spire_dcvspg"} {
    spire_dcvspg::draw
}
