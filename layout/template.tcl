# hardened row template for spire-latch on sg13g2
# every number here is given with its layout rule in doc/template.md

namespace eval template {
    variable site 0.48
    variable height 5.04

    # rails and tap strips, centred on the cell's bottom and top edges
    variable rail_half 0.13
    variable strip_half 0.15

    # device rows and inner bands
    variable nmos_bottom 0.61
    variable nmos_top 1.35
    variable ptap_bottom 1.79
    variable ptap_top 2.09
    variable nwell_edge 2.33
    variable ntap_bottom 2.57
    variable ntap_top 2.87
    variable pmos_bottom 3.31
    variable pmos_top 4.43

    # gate contact rows: centre of the contact in each gap
    variable gate_row [dict create nmos_bot 0.39 nmos_top 1.57 pmos_bot 3.09 pmos_top 4.65]

    # free channel between the bands
    variable channel 2.33

    # tap legs and contacts
    variable leg_half 0.15
    variable strap_half 0.13
    variable cont 0.16
    variable cont_space 0.18
    variable cont_pitch 0.34

    # device spacing
    variable poly_ext 0.18
    variable cont_gate 0.11
    variable cont_gate_wide 0.30
    variable cont_diff 0.07
    variable cont_inset 0.09
    variable pad_half 0.15
    variable pad_metal_half 0.13
    variable wire_half 0.08
    variable via_half 0.10
    variable via_metal_long 0.145
    variable via_metal_short 0.105
    variable device_margin 0.36

    variable metal1 {}
}

proc template::um {value} {
    return [format "%.3fum" $value]
}

proc template::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc template::paint_box {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer box $x1 $y1 $x2 $y2"
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    if {$layer eq "metal1"} {
        variable metal1
        lappend metal1 [list $x1 $y1 $x2 $y2]
    }
}

proc template::start {name} {
    variable metal1
    set metal1 {}
    load $name -silent
}

# rails, tap strips, legs, bands and wells of a row cell
proc template::frame {width} {
    variable site
    set cells [expr {round($width / $site)}]
    if {abs($cells * $site - $width) > 1e-6} {
        error "width $width is not a whole number of sites"
    }
    variable height
    variable rail_half
    variable strip_half
    variable leg_half
    variable strap_half
    variable ptap_bottom
    variable ptap_top
    variable ntap_bottom
    variable ntap_top
    variable nwell_edge
    variable cont

    # wells
    paint_box nwell [expr {-$leg_half - 0.24}] $nwell_edge [expr {$width + $leg_half + 0.24}] [expr {$height + $strip_half + 0.24}]

    # tap strips under the rails
    paint_box psd [expr {-$leg_half}] [expr {-$strip_half}] [expr {$width + $leg_half}] $strip_half
    paint_box nsd [expr {-$leg_half}] [expr {$height - $strip_half}] [expr {$width + $leg_half}] [expr {$height + $strip_half}]
    paint_box metal1 0 [expr {-$rail_half}] $width $rail_half
    paint_box metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]
    contact_row psc 0 $width 0
    contact_row nsc 0 $width $height

    # inner bands
    paint_box psd [expr {-$leg_half}] $ptap_bottom [expr {$width + $leg_half}] $ptap_top
    paint_box nsd [expr {-$leg_half}] $ntap_bottom [expr {$width + $leg_half}] $ntap_top

    # legs on both edges
    foreach edge [list 0 $width] {
        set pband [expr {($ptap_bottom + $ptap_top) / 2.0}]
        set nband [expr {($ntap_bottom + $ntap_top) / 2.0}]
        paint_box psd [expr {$edge - $leg_half}] 0 [expr {$edge + $leg_half}] $ptap_bottom
        paint_box nsd [expr {$edge - $leg_half}] $ntap_top [expr {$edge + $leg_half}] $height
        contact_column psc $edge 0 $pband
        contact_column nsc $edge $nband $height
        paint_box metal1 [expr {$edge - $strap_half}] [expr {-$rail_half}] [expr {$edge + $strap_half}] [expr {$pband + $cont / 2.0 + 0.05}]
        paint_box metal1 [expr {$edge - $strap_half}] [expr {$nband - $cont / 2.0 - 0.05}] [expr {$edge + $strap_half}] [expr {$height + $rail_half}]
    }

    # band contacts look only at the cell's own wiring
    variable metal1
    set metal1 {}
}

# strip contacts sit on the site edges so that any two abutted rows share them exactly
proc template::contact_row {type x1 x2 y} {
    variable cont
    variable site
    set half [expr {$cont / 2.0}]
    set count [expr {round(($x2 - $x1) / $site)}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [grid [expr {$x1 + $i * $site}]]
        paint_box $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc template::contact_column {type x y1 y2} {
    variable cont
    variable cont_pitch
    set count [expr {int(floor(($y2 - $y1) / $cont_pitch + 1e-9))}]
    if {$count < 1} {
        error "column from $y1 to $y2 is too short for two contacts"
    }
    set pitch [expr {($y2 - $y1) / $count}]
    set half [expr {$cont / 2.0}]
    for {set i 0} {$i <= $count} {incr i} {
        set y [grid [expr {$y1 + $i * $pitch}]]
        paint_box $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Devices are drawn as columns shared by the NMOS and PMOS rows. A plan is a list of elements,
# each a key, a kind and named options:
#   KEY contact ?-n DIR? ?-p DIR?                  diffusion contact; DIR is where its strap goes
#   KEY gate ?-n SIDE? ?-p SIDE? -w W | -wn W -wp W ?-l L | -ln L -lp L? ?-nf N? ?-inner_n DIR? ?-inner_p DIR?
#   KEY joint ?-n? ?-p?                            uncontacted diffusion between two gates
#   KEY break                                      a gap between strips
# A direction or side is in (towards the bands), out (towards the rail), both or none, and a row
# that is not named stays empty. A gate of N fingers is drawn as N gates with N - 1 contacts
# between them (KEY, KEY_contact1, KEY_finger1, ...), its pads joined in Metal1 on every side it
# has. Returns key -> centre.
proc template::columns {x0 plan} {
    variable cont
    variable cont_diff
    set plan [expand $plan]
    set centres [dict create]
    set x $x0
    set count [llength $plan]
    for {set i 0} {$i < $count} {incr i} {
        set element [lindex $plan $i]
        set previous [expr {$i > 0 ? [lindex $plan [expr {$i - 1}]] : {b}}]
        set next [expr {$i < $count - 1 ? [lindex $plan [expr {$i + 1}]] : {b}}]
        set key [lindex $element 0]
        switch -- [lindex $element 1] {
            s {
                set left [expr {[lindex $previous 1] ni {g} ? $cont_diff : [gate_clearance $element $previous]}]
                set right [expr {[lindex $next 1] ni {g} ? $cont_diff : [gate_clearance $element $next]}]
                set centre [grid [expr {$x + $left + $cont / 2.0}]]
                set x [expr {$centre + $cont / 2.0 + $right}]
            }
            u {
                set span [uncontacted_span $previous $next]
                set centre [grid [expr {$x + $span / 2.0}]]
                set x [expr {$x + $span}]
            }
            g {
                set length [gate_length $element]
                set centre [grid [expr {$x + $length / 2.0}]]
                set x [expr {$x + $length}]
            }
            b {
                set centre [grid [expr {$x + 0.105}]]
                set x [expr {$x + 0.21}]
            }
            default {
                error "unknown element $element"
            }
        }
        dict set centres $key $centre
    }
    set x [grid $x]

    # one strip per run of elements present in a row
    foreach row {0 1} kind {n p} {
        set run {}
        foreach element [concat $plan [list {end b}]] {
            set present [expr {[lindex $element 1] ne "b" && [lindex $element [expr {2 + $row}]] ne "-"}]
            if {$present} {
                lappend run $element
            } elseif {[llength $run] > 0} {
                draw_strip $kind $run $centres
                set run {}
            }
        }
    }
    join_fingers $plan $centres
    dict set centres end $x
    return $centres
}

# the plan's named elements as positional ones, {key s NDIR PDIR}, {key g NSIDE PSIDE WN WP LN LP},
# {key u N P} and {key b}, with fingers spread out
proc template::expand {plan} {
    set result {}
    set keys {}
    foreach element $plan {
        set key [lindex $element 0]
        set kind [lindex $element 1]
        set words [lrange $element 2 end]
        if {$key eq "" || $kind eq ""} {
            error "plan element '$element' has no key or no kind"
        }
        switch -- $kind {
            contact {
                set options [options $key $words {-n -p} {}]
                lappend result [list $key s [row $options -n] [row $options -p]]
            }
            gate {
                set options [options $key $words {-n -p -w -wn -wp -l -ln -lp -nf -inner_n -inner_p} {}]
                lappend result {*}[gate $key $options]
            }
            joint {
                set options [options $key $words {} {-n -p}]
                set n [expr {[dict exists $options -n] ? "+" : "-"}]
                set p [expr {[dict exists $options -p] ? "+" : "-"}]
                if {$n eq "-" && $p eq "-"} {
                    error "joint $key is in neither row"
                }
                lappend result [list $key u $n $p]
            }
            break {
                options $key $words {} {}
                lappend result [list $key b]
            }
            default {
                error "plan element $key has unknown kind '$kind'"
            }
        }
    }
    foreach element $result {
        set key [lindex $element 0]
        if {$key in $keys} {
            error "plan has key $key twice"
        }
        lappend keys $key
    }
    return $result
}

# options of one element: valued ones take a word each, flags none
proc template::options {key words valued flags} {
    set options [dict create]
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        if {$word in $flags} {
            dict set options $word 1
        } elseif {$word in $valued} {
            if {$i + 1 >= [llength $words]} {
                error "option $word of $key has no value"
            }
            incr i
            dict set options $word [lindex $words $i]
        } else {
            error "$key has unknown option '$word' (known: [join [concat $valued $flags] {, }])"
        }
    }
    return $options
}

proc template::row {options name} {
    if {![dict exists $options $name]} {
        return -
    }
    set value [dict get $options $name]
    if {$value ni {in out both none}} {
        error "$name must be in, out, both or none, not '$value'"
    }
    return $value
}

proc template::gate {key options} {
    set sides [list [row $options -n] [row $options -p]]
    if {$sides eq {- -}} {
        error "gate $key is in neither row"
    }
    foreach {both one other} {-w -wn -wp -l -ln -lp} {
        if {[dict exists $options $both] && ([dict exists $options $one] || [dict exists $options $other])} {
            error "gate $key gives $both with $one or $other"
        }
        if {[dict exists $options $both]} {
            dict set options $one [dict get $options $both]
            dict set options $other [dict get $options $both]
        }
    }
    set sizes {}
    foreach side $sides width {-wn -wp} {
        if {$side eq "-"} {
            lappend sizes 0
        } elseif {![dict exists $options $width]} {
            error "gate $key has no width for its [expr {$width eq "-wn" ? "NMOS" : "PMOS"}] row"
        } else {
            lappend sizes [dict get $options $width]
        }
    }
    foreach length {-ln -lp} {
        lappend sizes [expr {[dict exists $options $length] ? [dict get $options $length] : 0.13}]
    }
    foreach value $sizes {
        if {![string is double -strict $value] || $value < 0} {
            error "gate $key has a bad size '$value'"
        }
    }
    set fingers [expr {[dict exists $options -nf] ? [dict get $options -nf] : 1}]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "gate $key has a bad finger count '$fingers'"
    }
    set inner [list [row $options -inner_n] [row $options -inner_p]]
    if {$fingers == 1 && $inner ne {- -}} {
        error "gate $key has one finger and no inner contact"
    }

    # the inner contacts carry the rows of the gate, and none may strap towards a joined pad row
    foreach side $sides direction $inner row {NMOS PMOS} {
        if {$side eq "-" && $direction ne "-"} {
            error "gate $key has an inner $row contact but no $row row"
        }
        if {$side ne "-" && $direction eq "-"} {
            set direction none
        }
        foreach end {in out} {
            if {$fingers > 1 && $side in [list $end both] && $direction in [list $end both]} {
                error "gate $key joins its $row fingers on the $end side, where an inner contact straps"
            }
        }
    }
    set inner [lmap side $sides direction $inner {expr {$side eq "-" ? "-" : ($direction eq "-" ? "none" : $direction)}}]

    set elements [list [concat $key g $sides $sizes]]
    for {set k 1} {$k < $fingers} {incr k} {
        lappend elements [concat ${key}_contact$k s $inner]
        lappend elements [concat ${key}_finger$k g $sides $sizes]
    }
    return $elements
}

# pads of a several-finger gate joined on each side it has
proc template::join_fingers {plan centres} {
    foreach element $plan {
        set key [lindex $element 0]
        if {[lindex $element 1] ne "g" || ![dict exists $centres ${key}_finger1]} {
            continue
        }
        set last $key
        for {set k 1} {[dict exists $centres ${key}_finger$k]} {incr k} {
            set last ${key}_finger$k
        }
        foreach kind {n p} side [lrange $element 2 3] {
            foreach end {in out} pad [expr {$kind eq "n" ? {top bot} : {bot top}}] {
                if {$side in [list $end both]} {
                    set y [gate_pad $kind $pad]
                    wire [dict get $centres $key] $y [dict get $centres $last] $y
                }
            }
        }
    }
}

# drawn gate length of one row (0 or 1), or the longer of the two without a row
proc template::gate_length {element {row -1}} {
    set lengths [lrange $element 6 7]
    if {[llength $lengths] == 0} {
        return 0.13
    }
    if {[llength $lengths] == 1} {
        return [lindex $lengths 0]
    }
    if {$row < 0} {
        return [expr {max([lindex $lengths 0], [lindex $lengths 1])}]
    }
    return [lindex $lengths $row]
}

# A strip may hold gates of different widths. Each contact takes the narrower width beside it and
# the Activ steps at its centre, which keeps the step clear of both gates (Gat.d), unless that
# leaves the wider gate short of its drain/source extension (step_at).
proc template::draw_strip {kind elements centres} {
    variable poly_ext
    variable pad_half
    variable cont
    variable cont_diff
    if {[lindex $elements 0 1] ne "s" || [lindex $elements end 1] ne "s"} {
        error "a $kind strip must start and end with a contact: $elements"
    }
    set column [expr {$kind eq "n" ? 0 : 1}]
    set widths [strip_widths $kind $elements $column]
    if {$kind eq "n"} {
        set diff ndiff
        set diffc ndiffc
        set gate nfet
        set limit 0.74
        set outer bot
        set inner top
    } else {
        set diff pdiff
        set diffc pdiffc
        set gate pfet
        set limit 1.12
        set outer top
        set inner bot
    }
    foreach width $widths {
        if {$width > $limit + 1e-9 || $width < 0.36 - 1e-9} {
            error "$kind device width $width is outside the row"
        }
    }

    # Activ, one box for each run of equal width
    set x1 [expr {[dict get $centres [lindex $elements 0 0]] - $cont / 2.0 - $cont_diff}]
    set x2 [expr {[dict get $centres [lindex $elements end 0]] + $cont / 2.0 + $cont_diff}]
    set start $x1
    set run_width {}
    set contact {}
    set previous {}
    foreach element $elements width $widths {
        switch -- [lindex $element 1] {
            s {
                set contact [lindex $element 0]
            }
            g {
                if {$run_width ne "" && abs($width - $run_width) > 1e-9} {
                    set step [step_at $centres $contact $previous $element $column [expr {$width > $run_width}]]
                    lassign [strip_rows $kind $run_width] y1 y2
                    paint_box $diff $start $y1 $step $y2
                    set start $step
                }
                set run_width $width
                set previous $element
            }
        }
    }
    lassign [strip_rows $kind [lindex $widths end]] y1 y2
    paint_box $diff $start $y1 $x2 $y2

    foreach element $elements width $widths {
        set centre [dict get $centres [lindex $element 0]]
        lassign [strip_rows $kind $width] y1 y2
        switch -- [lindex $element 1] {
            s {
                diffusion_contacts $diffc $centre $y1 $y2
            }
            g {
                set length [gate_length $element $column]
                set gx1 [expr {$centre - $length / 2.0}]
                set gx2 [expr {$centre + $length / 2.0}]
                paint_box $gate $gx1 $y1 $gx2 $y2
                set side [lindex $element [expr {2 + $column}]]
                set bottom [expr {$y1 - $poly_ext}]
                set top [expr {$y2 + $poly_ext}]
                set sides {}
                if {$side in {in both}} {lappend sides $inner}
                if {$side in {out both}} {lappend sides $outer}
                foreach pad $sides {
                    set y [gate_pad $kind $pad]
                    if {$pad eq "bot"} {
                        set bottom [expr {$y - $pad_half}]
                    } else {
                        set top [expr {$y + $pad_half}]
                    }
                    poly_contact $centre $y
                }
                paint_box poly $gx1 $bottom $gx2 $y1
                paint_box poly $gx1 $y2 $gx2 $top
            }
        }
    }
}

# Activ step at the contact between two gates of different widths. Where the contact sits at the
# narrow clearance, its centre is nearer the wider gate than Act.c allows, so the step moves
# towards the narrower gate, as far as Gat.d from that gate's poly.
proc template::step_at {centres contact left right column wider_right} {
    # Act.c
    set extension 0.23
    # Gat.d
    set poly_space 0.07
    set centre [dict get $centres $contact]
    set left_edge [expr {[dict get $centres [lindex $left 0]] + [gate_length $left $column] / 2.0}]
    set right_edge [expr {[dict get $centres [lindex $right 0]] - [gate_length $right $column] / 2.0}]
    if {$wider_right} {
        set step [grid [expr {min($centre, $right_edge - $extension)}]]
        set room [expr {$step - $left_edge}]
    } else {
        set step [grid [expr {max($centre, $left_edge + $extension)}]]
        set room [expr {$right_edge - $step}]
    }
    if {$room < $poly_space - 1e-9} {
        error "no room for an Activ step at $contact between [lindex $left 0] and [lindex $right 0]"
    }
    return $step
}

# width of each element of a strip: a gate its own, a contact the narrower gate beside it
proc template::strip_widths {kind elements column} {
    set gates {}
    foreach element $elements {
        lappend gates [expr {[lindex $element 1] eq "g" ? [lindex $element [expr {4 + $column}]] : ""}]
    }
    set sizes [lsearch -all -inline -not $gates {}]
    set narrowest [expr {[llength $sizes] ? [tcl::mathfunc::min {*}$sizes] : 0}]
    set widths {}
    set count [llength $elements]
    for {set i 0} {$i < $count} {incr i} {
        set own [lindex $gates $i]
        if {$own ne ""} {
            lappend widths $own
            continue
        }
        set beside {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j >= 0 && $j < $count && [lindex $gates $j] ne ""} {
                lappend beside [lindex $gates $j]
            }
        }
        if {[lindex $elements $i 1] eq "u" && [llength $beside] == 2 && abs([lindex $beside 0] - [lindex $beside 1]) > 1e-9} {
            error "$kind joint [lindex $elements $i 0] sits between widths [join $beside { and }]"
        }
        lappend widths [expr {[llength $beside] ? [tcl::mathfunc::min {*}$beside] : $narrowest}]
    }
    return $widths
}

# Activ rows of a device of the given width: NMOS aligned to the bottom, PMOS to the top
proc template::strip_rows {kind width} {
    variable nmos_bottom
    variable pmos_top
    if {$kind eq "n"} {
        return [list $nmos_bottom [expr {$nmos_bottom + $width}]]
    }
    return [list [expr {$pmos_top - $width}] $pmos_top]
}

# names the wiring rows of the gaps in the caller
proc template::gap_rows {} {
    variable channel
    upvar 1 ngate ngate pgate pgate clock_row clock_row pin_row pin_row channel here
    set ngate [gate_pad n top]
    set pgate [gate_pad p bot]
    set clock_row [gate_pad n bot]
    set pin_row [gate_pad p top]
    set here $channel
}

proc template::gate_pad {kind side} {
    variable gate_row
    if {$kind eq "n"} {
        return [dict get $gate_row nmos_$side]
    }
    return [dict get $gate_row pmos_$side]
}

# a drain or source strap beside a gate contact in the same gap needs the wide clearance
proc template::gate_clearance {contact gate} {
    variable cont_gate
    variable cont_gate_wide
    foreach row {0 1} {
        set direction [lindex $contact [expr {2 + $row}]]
        set side [lindex $gate [expr {2 + $row}]]
        foreach end {in out} {
            if {$direction in [list $end both] && $side in [list $end both]} {
                return $cont_gate_wide
            }
        }
    }
    return $cont_gate
}

proc template::uncontacted_span {left right} {
    set padded 0
    foreach row {0 1} {
        set a [lindex $left [expr {2 + $row}]]
        set b [lindex $right [expr {2 + $row}]]
        foreach end {in out} {
            if {$a in [list $end both] && $b in [list $end both]} {
                return 0.35
            }
        }
        if {$a in {in out both} || $b in {in out both}} {
            set padded 1
        }
    }
    return [expr {$padded ? 0.27 : 0.20}]
}

proc template::diffusion_contacts {type x y1 y2} {
    variable cont
    variable cont_space
    variable cont_inset
    variable wire_half
    set height [expr {$y2 - $y1}]
    set count [expr {int(floor(($height - 2 * $cont_inset + $cont_space) / ($cont + $cont_space) + 1e-9))}]
    if {$count < 1} {
        error "no room for a contact in $height um of diffusion"
    }
    set span [expr {$count * $cont + ($count - 1) * $cont_space}]
    set bottom [grid [expr {($y1 + $y2 - $span) / 2.0}]]
    set half [expr {$cont / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$bottom + $i * ($cont + $cont_space)}]
        paint_box $type [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $cont}]
    }
    paint_box metal1 [expr {$x - $wire_half}] [expr {$bottom - 0.05}] [expr {$x + $wire_half}] [expr {$bottom + $span + 0.05}]
}

proc template::poly_contact {x y} {
    variable pad_half
    variable pad_metal_half
    variable cont
    set half [expr {$cont / 2.0}]
    paint_box poly [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
    paint_box polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_box metal1 [expr {$x - $pad_metal_half}] [expr {$y - $half}] [expr {$x + $pad_metal_half}] [expr {$y + $half}]
}

# metal1 wire along a path of points, 0.16 wide
proc template::wire {args} {
    variable wire_half
    set points $args
    for {set i 0} {$i < [llength $points] - 2} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] xa ya xb yb
        set x1 [expr {min($xa, $xb) - $wire_half}]
        set x2 [expr {max($xa, $xb) + $wire_half}]
        set y1 [expr {min($ya, $yb) - $wire_half}]
        set y2 [expr {max($ya, $yb) + $wire_half}]
        paint_box metal1 $x1 $y1 $x2 $y2
    }
}

# via1 with its metal1 and metal2 landing, long side along x
proc template::via {x y {orient h} {length 0}} {
    variable via_half
    variable via_metal_long
    variable via_metal_short
    set long [expr {max($via_metal_long, $length / 2.0)}]
    if {$orient eq "h"} {
        set dx $long
        set dy $via_metal_short
    } else {
        set dx $via_metal_short
        set dy $long
    }
    paint_box metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    paint_box metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    paint_box via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

proc template::wire2 {args} {
    set points $args
    for {set i 0} {$i < [llength $points] - 2} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] xa ya xb yb
        paint_box metal2 [expr {min($xa, $xb) - 0.10}] [expr {min($ya, $yb) - 0.10}] [expr {max($xa, $xb) + 0.10}] [expr {max($ya, $yb) + 0.10}]
    }
}

# drain and source straps that end on a band or a rail
proc template::row_mid {kind width} {
    variable nmos_bottom
    variable pmos_top
    if {$kind eq "n"} {
        return [expr {$nmos_bottom + $width / 2.0}]
    }
    return [expr {$pmos_top - $width / 2.0}]
}

proc template::tie {x kind direction width} {
    variable height
    set mid [row_mid $kind $width]
    switch -- $kind$direction {
        nin {
            band_tie $x $mid p
        }
        nout {
            wire $x $mid $x 0
        }
        pin {
            band_tie $x $mid n
        }
        pout {
            wire $x $mid $x $height
        }
        default {
            error "no tie $kind $direction"
        }
    }
}

# strap from y to its own contact on the ptap (p) or ntap (n) band, across the other band if that lies between
proc template::band_tie {x y band} {
    variable ptap_bottom
    variable ptap_top
    variable ntap_bottom
    variable ntap_top
    variable cont
    set half [expr {$cont / 2.0}]
    if {$band eq "p"} {
        set type psc
        set centre [expr {($ptap_bottom + $ptap_top) / 2.0}]
    } else {
        set type nsc
        set centre [expr {($ntap_bottom + $ntap_top) / 2.0}]
    }
    set end [expr {$y < $centre ? $centre + 0.05 : $centre - 0.05}]
    wire $x $y $x $end
    paint_box $type [expr {$x - $half}] [expr {$centre - $half}] [expr {$x + $half}] [expr {$centre + $half}]
}

# pin shape in the top gap over two metal2 tracks, next to x, or moved by some tracks to the right
proc template::pin_bar {name x use {shift 0}} {
    lassign [pin_span $x $shift] left right
    paint_box metal1 $left 4.52 $right 4.73
    pin $name $use $left 4.52 $right 4.73
}

# left and right edge of that pin shape
proc template::pin_span {x {shift 0}} {
    variable site
    set k [expr {int(floor(($x - $site / 2.0) / $site)) + $shift}]
    set left [expr {$site / 2.0 + $k * $site - 0.145}]
    set right [expr {$site / 2.0 + ($k + 1) * $site + 0.145}]
    return [list $left $right]
}

# band contacts wherever the band is free of crossing metal1
proc template::band_contacts {x1 x2} {
    variable metal1
    variable ptap_bottom
    variable ptap_top
    variable ntap_bottom
    variable ntap_top
    variable cont
    variable cont_pitch
    set half [expr {$cont / 2.0}]
    foreach {type bottom top} [list psc $ptap_bottom $ptap_top nsc $ntap_bottom $ntap_top] {
        set y [expr {($bottom + $top) / 2.0}]
        set pad_bottom [expr {$y - $half}]
        set pad_top [expr {$y + $half}]
        set crossings {}
        foreach shape $metal1 {
            lassign $shape sx1 sy1 sx2 sy2
            if {$sy2 > $pad_bottom - 0.18 && $sy1 < $pad_top + 0.18} {
                lappend crossings [list $sx1 $sx2]
            }
        }
        set run {}
        set count [expr {int(floor(($x2 - $x1) / $cont_pitch + 1e-9))}]
        if {$count < 1} {
            error "band from $x1 to $x2 is too short for two contacts"
        }
        set pitch [expr {($x2 - $x1) / $count}]
        for {set i 0} {$i <= $count + 1} {incr i} {
            set free 0
            if {$i <= $count} {
                set x [grid [expr {$x1 + $i * $pitch}]]
                set free 1
                foreach crossing $crossings {
                    lassign $crossing cx1 cx2
                    if {$x + 0.13 + 0.18 > $cx1 && $x - 0.13 - 0.18 < $cx2} {
                        set free 0
                    }
                }
            }
            if {$free} {
                lappend run $x
            } elseif {[llength $run] > 0} {
                set rx1 [expr {[lindex $run 0] - 0.13}]
                set rx2 [expr {[lindex $run end] + 0.13}]
                if {($rx2 - $rx1) * $cont >= 0.09} {
                    foreach cx $run {
                        paint_box $type [expr {$cx - $half}] $pad_bottom [expr {$cx + $half}] $pad_top
                    }
                    box [um $rx1] [um $pad_bottom] [um $rx2] [um $pad_top]
                    paint metal1
                }
                set run {}
            }
        }
    }
}

proc template::place {name x} {
    box [um $x] 0um [um $x] 0um
    getcell $name child 0 0
    identify ${name}_0
}

proc template::pin {name use x1 y1 x2 y2 {layer metal1}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    if {$use in {power ground}} {
        port use $use
        port class inout
    } else {
        port use signal
        port class $use
    }
}

proc template::finish {name width {class CORE}} {
    variable height
    variable rail_half
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass $class
    property LEFsite spire_core
    property LEFsymmetry "X Y"
    pin VSS ground 0 [expr {-$rail_half}] $width $rail_half
    pin VDD power 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]
    if {[lindex $class 0] eq "CORE"} {
        check_layers $name
    }
}

# Metal3 and up belong to the router and the power grid, so a row cell and its sub-cells stop at Metal2
proc template::check_layers {name} {
    # metal3 up to the passivation, without the comment plane of markers
    set planes [tech planes]
    set first [lsearch $planes metal3]
    set last [lsearch $planes passiv]
    if {$first < 0 || $last < $first} {
        error "the layer check of $name found no metal3 to passiv planes in the tech: $planes"
    }
    set upper [lrange $planes $first $last]

    # types on the upper planes, and contacts that land on them
    set file [open [tech filename]]
    set lines [split [read $file] \n]
    close $file
    set plane_of [dict create]
    set refused {}
    set section {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {$section eq ""} {
            set section [lindex $words 0]
            continue
        }
        if {[lindex $words 0] eq "end"} {
            set section {}
            continue
        }
        if {$section eq "types"} {
            set plane [string trimleft [lindex $words 0] -]
            set aliases [split [lindex $words 1] ,]
            foreach alias $aliases {
                dict set plane_of $alias $plane
            }
            if {$plane in $upper} {
                lappend refused [lindex $aliases 0]
            }
        } elseif {$section eq "contact"} {
            foreach residue [lrange $words 1 end] {
                if {[dict exists $plane_of $residue] && [dict get $plane_of $residue] in $upper} {
                    lappend refused [lindex $words 0]
                }
            }
        }
    }

    # the seal ring's Via2 is kept on the metal2 plane, so the planes alone miss it
    lappend refused sealvia2

    # the contact section names types by alias, so compare magic's own names
    set refused [lmap type $refused {tech layers $type}]
    if {[tech layers metal3] ni $refused || [tech layers via2] ni $refused} {
        error "the layer check of $name read no metal3 or via2 from [tech filename]"
    }

    # sub-cells count, so look at a flattened copy
    set scratch ${name}_flat
    flatten $scratch
    load $scratch
    select top cell
    select area
    set found {}
    foreach type [lindex [what -list] 0] {
        if {[tech layers $type] in $refused && $type ni $found} {
            lappend found $type
        }
    }
    select clear
    load $name
    cellname delete $scratch -noprompt
    if {[llength $found] > 0} {
        error "row cell $name contains layers above Metal2: [join $found {, }]"
    }
}
