# what the second simulations share: a corner of the locked limits, a fresh run folder with the
# model header, the own deck with its includes, and the figures that a log printed
source [file join [file dirname [file normalize [info script]]] .. .. char char.tcl]

namespace eval hand {}

# {corner folder header}: the corner's settings, and build/hand/NAME/CORNER emptied, with the
# subfolders bench and deck and the corner's model header
proc hand::start {name limits corner_name} {
    set corners [char::corners $limits]
    if {![dict exists $corners $corner_name]} {
        error "$limits has no corner $corner_name"
    }
    set corner [dict get $corners $corner_name]
    set folder [file normalize [file join build hand $name $corner_name]]
    file delete -force $folder
    file mkdir [file join $folder bench] [file join $folder deck]
    set header [file join $folder header.spice]
    bench::write_text $header "[join [char::header $corner] \n]\n"
    return [list $corner $folder $header]
}

# the own deck with the given include lines after its title, run in FOLDER/deck; returns its log
proc hand::run_deck {template folder name includes} {
    set lines [split [bench::read_text $template] \n]
    bench::write_text [file join $folder deck $name] [join [linsert $lines 1 {*}$includes] \n]
    bench::spiceinit [file join $folder deck]
    return [bench::ngspice [file join $folder deck] $name]
}

# the own deck and then the bench benches/NAME.tcl, as signoff runs it, both on the schematic
# netlist of one register at one corner: {deck log, bench output}
proc hand::deck_and_bench {name limits corner_name deck register} {
    set netlist build/spice/$register.spice
    if {![file exists $netlist]} {
        error "$netlist does not exist; make schematics writes it"
    }
    lassign [start $name $limits $corner_name] corner folder header
    set includes [list ".include $header" ".include [file normalize $netlist]" ".include sg13g2_stdcell.spice"]
    set log [run_deck $deck $folder $name.sp $includes]
    set output [exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[file normalize $netlist] \
        SIGNOFF_DIR=[file join $folder bench] SIGNOFF_VDD=[dict get $corner vdd] \
        tclsh benches/$name.tcl $register]
    return [list $log $output]
}

proc hand::printed {log name what} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "$what printed no $name"
    }
    return $value
}
