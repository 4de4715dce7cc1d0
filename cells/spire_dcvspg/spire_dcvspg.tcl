# latch core: keeper and load, doubled pass stacks around the input buffer, output inverter
namespace eval spire_dcvspg {
    variable wn 0.74
    variable wp 1.12
    variable wload 0.36
    variable wkeep 0.74
    variable jumper 4.125
    variable columns {}
}

proc spire_dcvspg::draw {} {
    variable columns
    set columns [core spire_dcvspg 2]
}

# the core with one or two pass stacks a side; returns its columns
proc spire_dcvspg::core {name stacks} {
    variable wn
    variable wp
    variable wload
    variable wkeep
    variable jumper
    template::start $name
    template::gap_rows

    set keeper [list \
        {qq_keep s in in} \
        [list k1 g in in $wkeep $wload] \
        {vss2 s out out} \
        [list k2 g in in $wkeep $wload] \
        {qb_keep s in in} \
        {split1 b}]
    set buffer [list \
        {dt s in in} \
        [list mn2 g in in $wn $wp] \
        {vss1 s in in} \
        [list mn1 g in both $wn $wp] \
        {db s in in}]
    set output [list \
        {split2 b} \
        {vss3 s in in} \
        [list mn3 g in in $wn $wp] \
        {q s in both}]

    # each stack pair shares its storage node in the middle, so the outer ends are joined over the empty PMOS row
    if {$stacks == 2} {
        set qq_side [list \
            {dt_outer s in -} \
            [list m4 g in - $wn 0] \
            {n1 u + -} \
            [list m3 g out - $wn 0] \
            {qq s in -} \
            [list m3b g out - $wn 0] \
            {n1b u + -} \
            [list m4b g in - $wn 0]]
        set qb_side [list \
            [list m6b g in - $wn 0] \
            {n2b u + -} \
            [list m5b g out - $wn 0] \
            {qb s in -} \
            [list m5 g out - $wn 0] \
            {n2 u + -} \
            [list m6 g in - $wn 0] \
            {db_outer s in -}]
        set clkb_gates {m4 m4b m6b m6}
    } elseif {$stacks == 1} {
        set qq_side [list \
            {qq s in -} \
            [list m3 g out - $wn 0] \
            {n1 u + -} \
            [list m4 g in - $wn 0]]
        set qb_side [list \
            [list m6 g in - $wn 0] \
            {n2 u + -} \
            [list m5 g out - $wn 0] \
            {qb s in -}]
        set clkb_gates {m4 m6}
    } else {
        error "$name: a core has one or two pass stacks a side, not $stacks"
    }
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

    # outer stack ends to the buffer drains
    if {$stacks == 2} {
        foreach {outer inner} {dt_outer dt db_outer db} {
            template::wire [dict get $x $outer] $nmid [dict get $x $outer] $jumper [dict get $x $inner] $jumper
        }
    }

    # clock pair
    template::wire [dict get $x m3] $clock_row [dict get $x m5] $clock_row
    foreach key $clkb_gates {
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
