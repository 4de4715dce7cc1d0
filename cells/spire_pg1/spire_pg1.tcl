# low-swing generator for one latch: three-stage chain, the last stage on a held virtual rail
namespace eval spire_pg1 {
    # W/L in um of each stage (a, b, c), of the header on VV and of the C2 keeper, the
    # thick-oxide reservoir on VV as a gate length and a number of gates, and the power-up
    # header as the widths of MU and MS and the gate length of CU
    variable sizes {
        a {0.36 0.50 0.13} b {0.36 0.36 1.00} c {0.36 0.36}
        header {0.36 0.13} keeper {0.36 0.13}
        reservoir {4.20 2}
        powerup {0.36 0.36 1.00}
    }
    variable columns {}
}

proc spire_pg1::draw {} {
    variable columns
    variable sizes
    set columns [chain spire_pg1 $sizes]
}

# a generator cell NAME of the chain with the given sizes, drawn by NAME::draw into NAME::columns,
# as the registers' placement procedures expect of a sub-cell
proc spire_pg1::define {name sizes} {
    namespace eval ::$name [list variable sizes $sizes]
    namespace eval ::$name {variable columns {}}
    proc ::${name}::draw {} [format {
        variable columns
        variable sizes
        set columns [spire_pg1::chain %s $sizes]
    } $name]
}

# The chain of three stages. Stage sizes are {NMOS width, PMOS width, PMOS length}. With a header,
# the last stage runs from the held rail VV and a keeper from VDD holds C2 once CLKB has fallen;
# without one (the full-swing generators) the last stage is on VDD. A feedback size {W L} adds MF,
# a PMOS from VDD to C1 gated by C2. With a header, a powerup size {WU WS LC} adds MU from VDD to
# VV beside the header, MS from VDD to PU beside MPB, and CU, a thick-oxide gate on PU, at the
# reservoir's left end. Returns its columns. With a reservoir, neighbour is where the first
# contact strip of a cell placed to the right may start, nearer than end allows for a cell edge.
proc spire_pg1::chain {name sizes} {
    foreach key {a b c} {
        lassign [dict get $sizes $key] n($key) p($key) l($key)
        if {$l($key) eq ""} {
            set l($key) 0.13
        }
    }
    set header [dict exists $sizes header]
    set keeper [expr {$header && [dict exists $sizes keeper]}]
    set powerup [expr {$header && [dict exists $sizes powerup]}]
    set feedback [dict exists $sizes feedback]
    template::start $name
    template::gap_rows

    # the second stage has a strip of its own, because a narrow PMOS lifts its drain contacts
    # too near the CLK pin bar over the first
    set stages [list \
        {c1 contact -n in -p in} \
        [list a gate -n both -p both -wn $n(a) -wp $p(a) -lp $l(a)] \
        {sup contact -n in -p in} \
        {split0 break}]

    # MF shares MPB's source in the second strip, because beside stage A its narrow contacts would
    # come too near the Q and CLK pin bars. Its gate is contacted in the pin row, which is free here.
    if {$feedback} {
        lassign [dict get $sizes feedback] wfeedback lfeedback
        lappend stages \
            {feedback_c1 contact -p in} \
            [list feedback gate -p out -wp $wfeedback -lp $lfeedback]
    }

    # MS shares MPB's source, over the C1 lane. That source straps to the rails instead of the bands,
    # so that the gate contacts on either side of it keep the narrow clearance.
    if {$powerup} {
        lassign [dict get $sizes powerup] wup wset lcap
        lappend stages \
            {pu contact -p none} \
            [list ms gate -p in -wp $wset] \
            {sup_b contact -n out -p out}
    } else {
        lappend stages {sup_b contact -n in -p in}
    }
    lappend stages \
        [list b gate -n in -p in -wn $n(b) -wp $p(b) -lp $l(b)] \
        {c2 contact -n in -p in}

    # C2 keeper beside MPB, sharing its drain
    if {$keeper} {
        lassign [dict get $sizes keeper] wkeeper lkeeper
        lappend stages \
            [list keeper gate -p in -wp $wkeeper -lp $lkeeper] \
            {keeper_vdd contact -p out}
    }
    lappend stages {split1 break}

    # the header follows the last stage, so that C2 runs only to the neighbouring column
    if {$header} {
        lassign [dict get $sizes header] wheader
        set last [list \
            {vv contact -n out -p out} \
            [list c gate -n in -p in -wn $n(c) -wp $p(c) -lp $l(c)] \
            {clkb contact -n in -p in} \
            {split2 break} \
            {hv contact -p out} \
            [list h gate -p in -wp $wheader] \
            {head contact -p in}]

        # MU shares the header's VDD
        if {$powerup} {
            lappend last \
                [list mu gate -p in -wp $wup] \
                {mu_vv contact -p out}
        }
    } else {
        set last [list \
            {sup2 contact -n out -p out} \
            [list c gate -n in -p in -wn $n(c) -wp $p(c) -lp $l(c)] \
            {clkb contact -n in -p in}]
    }
    set x [template::columns 0 [concat $stages $last]]

    # supplies
    template::tie [dict get $x sup] n in $n(a)
    template::tie [dict get $x sup] p in $p(a)
    if {$powerup} {
        template::tie [dict get $x sup_b] n out $n(b)
        template::tie [dict get $x sup_b] p out [expr {min($p(b), $wset)}]
    } else {
        template::tie [dict get $x sup_b] n in $n(b)
        template::tie [dict get $x sup_b] p in $p(b)
    }
    if {$header} {
        # the header ties to the ntap band, which keeps the top gap free for VV
        template::tie [dict get $x head] p in $wheader
        template::tie [dict get $x vv] n out $n(c)
    } else {
        template::tie [dict get $x sup2] n out $n(c)
        template::tie [dict get $x sup2] p out $p(c)
    }

    if {$keeper} {
        template::tie [dict get $x keeper_vdd] p out $wkeeper
    }

    # stage outputs and inputs
    foreach key {c1 c2 clkb} stage {a b c} {
        set column [dict get $x $key]
        template::wire $column [template::row_mid n $n($stage)] $column [template::row_mid p $p($stage)]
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

    # MF drain onto the C1 lane, and C2 to its gate along the pin row
    if {$feedback} {
        set drain [dict get $x feedback_c1]
        set c2 [dict get $x c2]
        template::wire $drain [template::row_mid p $wfeedback] $drain $channel
        template::via $drain $channel
        template::wire [dict get $x feedback] $pin_row $c2 $pin_row $c2 [template::row_mid p $p(b)]
    }

    # CLKB out on metal2, and back to the header and keeper gates
    template::via [dict get $x clkb] $ngate v
    if {$header} {
        set clkb [dict get $x clkb]
        foreach key [expr {$keeper ? {keeper h} : {h}}] {
            set column [dict get $x $key]
            template::via $column $pgate v
            template::wire2 $column $pgate $column $ngate $clkb $ngate

            # a lone gate contact is below M1.d, so its Metal1 runs up over the gate
            template::wire $column $pgate $column [expr {$pgate + 0.3}]
        }

        # The reservoir starts under the header, clear of the last NMOS contact, because the header
        # and the power-up devices are in the PMOS row only. VV joins the last stage, the header, MU
        # and the reservoir's gate strap along the top gap.
        lassign [dict get $sizes reservoir] length gates
        set nmos_end [expr {[dict get $x clkb] + $template::cont / 2.0 + $template::cont_diff}]
        set x0 [expr {$nmos_end + [hv_clear]}]
        if {$powerup} {
            set reservoir [hv_reservoir $x0 $length $gates $lcap]
        } else {
            set reservoir [hv_reservoir $x0 $length $gates]
        }
        dict set x neighbour [expr {max([dict get $x end] + 0.21, [dict get $reservoir neighbour])}]
        dict set x end [expr {max([dict get $x end], [dict get $reservoir right])}]

        # a cell edge past the reservoir needs only TGO.e, which the clearance and half a tap leg give
        if {[dict get $reservoir right] >= [dict get $x end] - 1e-9} {
            dict set x edge_margin $template::leg_half
        }
        set vv_x [dict get $reservoir vv_x]
        set vv_columns [list hv [template::row_mid p $wheader]]
        if {$powerup} {
            lappend vv_columns mu_vv [template::row_mid p $wup]
        }
        foreach {key mid} $vv_columns {
            set column [dict get $x $key]
            template::wire $column $mid $column $pin_row
        }
        template::wire [dict get $x vv] [template::row_mid p $p(c)] [dict get $x vv] $pin_row $vv_x $pin_row $vv_x [dict get $reservoir vv_y]
    }

    # C1 up from its lane to MS's gate. The via stands upright so that the band contacts on both
    # sides stay clear of it, which keeps C1 off the band bars.
    if {$powerup} {
        set ms [dict get $x ms]
        template::via $ms $channel v
        template::wire $ms $channel $ms $pgate

        # PU from MS's drain along the top gap on Metal2, as high as M1.b from the VDD rail allows the
        # via's Metal1, where it crosses only the ends of the C1 and CLKB gates. It drops at MU's
        # gate to the PMOS row and runs down MU's column to CU's gate, because a riser at CU's gate
        # would pass too near the header's VDD strap.
        set pu [dict get $x pu]
        set mu [dict get $x mu]
        set top [expr {$template::height - $template::rail_half - 0.18 - $template::via_metal_short}]
        set drop 3.6
        template::wire $pu [template::row_mid p $wset] $pu $top
        template::via $pu $top
        template::wire2 $pu $top $mu $top $mu $drop
        template::via $mu $drop v
        template::wire $mu $drop $mu [dict get $reservoir pu_y] [dict get $reservoir pu_x] [dict get $reservoir pu_y]
    }

    # The band contacts stop as if a neighbour began 0.21 past the devices, because one may begin
    # at neighbour with band bars of its own.
    set band_end [dict get $x end]
    if {[dict exists $x neighbour]} {
        set band_end [expr {min($band_end, [dict get $x neighbour] - 0.21)}]
    }
    template::band_contacts 0.2 [expr {$band_end - 0.2}]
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
# source, drain and substrate on VSS. A first gate of length PU_LENGTH, when given, is CU and is
# left off the VV strap. Thin Activ, tap legs included, may come up to x0 - hv_clear and start
# again at right, or at neighbour within the same cell. Returns right, neighbour, vv_x and vv_y, a
# point on the VV strap, and with CU pu_x and pu_y, the centre of its gate contact.
proc spire_pg1::hv_reservoir {x0 length gates {pu_length {}}} {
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
    set lengths [lrepeat $gates $length]
    if {$pu_length ne ""} {
        if {$pu_length < $lmin - 1e-9} {
            error "CU needs a gate of at least $lmin um, not $pu_length"
        }
        set lengths [linsert $lengths 0 $pu_length]
    }
    foreach value $lengths {
        if {abs([template::grid $value] - $value) > 1e-9} {
            error "gate length $value is off the 5 nm grid"
        }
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
    foreach gate_length $lengths {
        set gx1 [template::grid [expr {$column + $half + $cont_gate}]]
        set gx2 [template::grid [expr {$gx1 + $gate_length}]]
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

    # VV strap along the top gap, as long as the VV gates so that one gate still meets M1.d
    set first [expr {$pu_length eq "" ? 0 : 1}]
    template::wire [lindex $columns $first] $pad [lindex $columns end] $pad

    set result [dict create \
        right [template::grid [expr {$oxide_right + $clear}]] \
        neighbour [template::grid [expr {$oxide_right + $thin_space}]] \
        vv_x [lindex $centres [expr {$first + $gates / 2}]] \
        vv_y $pad]
    if {$first} {
        dict set result pu_x [lindex $centres 0]
        dict set result pu_y $pad
    }
    return $result
}

if {$::env(CELL) eq "spire_pg1"} {
    spire_pg1::draw
}
