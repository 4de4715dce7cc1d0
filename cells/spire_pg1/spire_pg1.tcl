# low-swing generator for one latch: three-stage chain, the last stage on a held virtual rail
namespace eval spire_pg1 {
    variable wn 0.36
    variable wp 0.50
    variable wmiddle 0.36
    variable lmiddle 1.00
    variable wlast 0.36
    variable wheader 0.36
    # thick-oxide reservoir on VV: gate length and number of gates
    variable reservoir_length 4.20
    variable reservoir_gates 2
    variable columns {}
}

proc spire_pg1::draw {} {
    variable columns
    variable lmiddle
    set columns [chain spire_pg1 1 $lmiddle]
}

# the chain with the last stage on the held rail VV (header 1) or on VDD (header 0), and MPB of
# length lmiddle; returns its columns
proc spire_pg1::chain {name header lmiddle} {
    variable wn
    variable wp
    variable wmiddle
    variable wlast
    variable wheader
    variable reservoir_length
    variable reservoir_gates
    template::start $name
    template::gap_rows

    # the second stage has a strip of its own, because a narrow PMOS lifts its drain contacts
    # too near the CLK pin bar over the first
    set stages [list \
        {c1 s in in} \
        [list a g both both $wn $wp] \
        {sup s in in} \
        {split0 b} \
        {sup_b s in in} \
        [list b g in in $wn $wmiddle 0.13 $lmiddle] \
        {c2 s in in} \
        {split1 b}]

    # the header follows the last stage, so that C2 runs only to the neighbouring column
    if {$header} {
        set last [list \
            {vv s out out} \
            [list c g in in $wn $wlast] \
            {clkb s in in} \
            {split2 b} \
            {hv s - out} \
            [list h g - in 0 $wheader] \
            {head s - in}]
    } else {
        set last [list \
            {sup2 s out out} \
            [list c g in in $wn $wlast] \
            {clkb s in in}]
    }
    set x [template::columns 0 [concat $stages $last]]

    # supplies
    template::tie [dict get $x sup] n in $wn
    template::tie [dict get $x sup] p in $wp
    template::tie [dict get $x sup_b] n in $wn
    template::tie [dict get $x sup_b] p in $wmiddle
    if {$header} {
        # the header ties to the ntap band, which keeps the top gap free for VV
        template::tie [dict get $x head] p in $wheader
        template::tie [dict get $x vv] n out $wn
    } else {
        template::tie [dict get $x sup2] n out $wn
        template::tie [dict get $x sup2] p out $wlast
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

    # CLKB out on metal2, and back to the header gate
    if {!$header} {
        template::via [dict get $x clkb] $ngate v
    } else {
        set h [dict get $x h]
        template::via [dict get $x clkb] $ngate v
        template::via $h $pgate v
        template::wire2 $h $pgate $h $ngate [dict get $x clkb] $ngate

        # the header's gate contact alone is below M1.d, so its Metal1 runs up over the gate
        template::wire $h $pgate $h [expr {$pgate + 0.3}]

        # reservoir after the header; VV joins the last stage, the header and the reservoir's gate
        # strap along the top gap
        set reservoir [hv_reservoir [expr {[dict get $x end] + [hv_clear]}] $reservoir_length $reservoir_gates]
        dict set x end [dict get $reservoir right]
        set hv [dict get $x hv]
        set vv_x [dict get $reservoir vv_x]
        template::wire $hv [template::row_mid p $wheader] $hv $pin_row
        template::wire [dict get $x vv] $pmid [dict get $x vv] $pin_row $vv_x $pin_row $vv_x [dict get $reservoir vv_y]
    }

    template::band_contacts 0.2 [expr {[dict get $x end] - 0.2}]
    return $x
}

# Clearance from the reservoir's ThickGateOx to thin Activ. Tap legs and tap strips are thin Activ
# reaching 0.15 past the cell edges, and a flipped neighbour beyond an edge brings its own oxide,
# so the oxide keeps TGO.b to the tap and half of TGO.e to the edge. One grid step is added to the
# half, because Magic closes a gap of exactly 0.86 between two oxides when it writes a hierarchy.
proc spire_pg1::hv_clear {} {
    # TGO.b
    set thin_space 0.27
    # TGO.e
    set thick_space 0.86
    set edge [expr {$thick_space / 2.0 + 0.005}]
    return [template::grid [expr {max($thin_space, $edge - $template::leg_half)}]]
}

# Thick-oxide MOS reservoir (sg13_hv_nmos) in the NMOS row, from x0 rightwards: every gate on VV,
# source, drain and substrate on VSS. Thin Activ, tap legs included, may come up to x0 - hv_clear
# and start again at right. Returns right, and vv_x and vv_y, a point on the VV strap.
proc spire_pg1::hv_reservoir {x0 length gates} {
    # Cnt.a
    set cont $template::cont
    set half [expr {$cont / 2.0}]
    # Cnt.c
    set cont_diff $template::cont_diff
    # Cnt.f
    set cont_gate $template::cont_gate
    # Gat.c
    set poly_ext $template::poly_ext
    # Cnt.d
    set pad_half $template::pad_half

    # Gat.a3
    set lmin 0.45
    # TGO.a
    set over_activ 0.27
    # TGO.b
    set thin_space 0.27

    if {$gates < 1 || $length < $lmin - 1e-9} {
        error "hv reservoir needs at least one gate of at least $lmin um, not $gates of $length"
    }
    if {abs([template::grid $length] - $length) > 1e-9} {
        error "gate length $length is off the 5 nm grid"
    }
    set clear [hv_clear]

    # Magic grows ThickGateOx 0.27 around hv Activ by itself. The oxide keeps the same clearance from
    # the VSS strip as from a leg, and TGO.b from the ptap band, which leaves 0.545 of channel width.
    set bottom [template::grid [expr {$template::strip_half + $clear}]]
    set top [template::grid [expr {$template::ptap_bottom - $thin_space}]]
    set y1 [template::grid [expr {$bottom + $over_activ}]]
    set y2 [template::grid [expr {$top - $over_activ}]]
    set mid [template::grid [expr {($y1 + $y2) / 2.0}]]
    set pad [template::gate_pad n top]

    # contact columns and gates
    set left [template::grid [expr {$x0 + $over_activ}]]
    set column [template::grid [expr {$left + $cont_diff + $half}]]
    set columns [list $column]
    set edges {}
    set centres {}
    for {set i 0} {$i < $gates} {incr i} {
        set gx1 [template::grid [expr {$column + $half + $cont_gate}]]
        set gx2 [template::grid [expr {$gx1 + $length}]]
        lappend edges [list $gx1 $gx2]
        lappend centres [template::grid [expr {($gx1 + $gx2) / 2.0}]]
        set column [template::grid [expr {$gx2 + $cont_gate + $half}]]
        lappend columns $column
    }
    set right [template::grid [expr {$column + $half + $cont_diff}]]
    set oxide_right [template::grid [expr {$right + $over_activ}]]

    # device
    template::paint_box hvndiff $left $y1 $right $y2
    foreach edge $edges centre $centres {
        lassign $edge gx1 gx2
        template::paint_box hvnfet $gx1 $y1 $gx2 $y2
        template::paint_box poly $gx1 [expr {$y1 - $poly_ext}] $gx2 $y1
        template::paint_box poly $gx1 $y2 $gx2 [expr {$pad + $pad_half}]
        template::poly_contact $centre $pad
    }

    # source and drain columns straight down to the VSS rail
    foreach column $columns {
        template::diffusion_contacts hvndc $column $y1 $y2
        template::wire $column $mid $column 0
    }

    # VV strap along the top gap, as long as the device so that one gate still meets M1.d
    template::wire [lindex $columns 0] $pad [lindex $columns end] $pad

    return [dict create \
        right [template::grid [expr {$oxide_right + $clear}]] \
        vv_x [lindex $centres [expr {$gates / 2}]] \
        vv_y $pad]
}

if {$::env(CELL) eq "spire_pg1"} {
    spire_pg1::draw
}
