# keeper_leak.cir at one corner, run by hand: tclsh benches/hand/keeper_leak.tcl ss 1.08 125
# signoff runs only decks that hold a cell, and this one holds bare devices, so the model lines are its own
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench.tcl]

namespace eval keeper_leak {
    variable deck [file join $here keeper_leak.cir]
}

proc keeper_leak::run {process vsup temp} {
    variable deck
    if {$process ni {tt ss ff sf fs} || ![string is double -strict $vsup] || ![string is double -strict $temp]} {
        error "usage: tclsh benches/hand/keeper_leak.tcl PROCESS VDD TEMP, such as ss 1.08 125"
    }
    set folder [file join build hand keeper_leak ${process}_${vsup}_$temp]
    file mkdir $folder
    bench::spiceinit $folder
    set models [file join [bench::env PDK_ROOT] ihp-sg13g2 libs.tech ngspice models]
    set header [list ".lib $models/cornerMOSlv.lib mos_$process" ".temp $temp" ".param vdd=$vsup"]
    set lines [split [bench::read_text $deck] \n]
    bench::write_text [file join $folder keeper_leak.sp] [join [linsert $lines 1 {*}$header] \n]
    report [bench::ngspice $folder keeper_leak.sp]
}

proc keeper_leak::report {log} {
    foreach name {trip_v leak_0_na leak_100mv_na leak_200mv_na leak_300mv_na us_per_ff_to_trip} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "keeper_leak.sp: no measure $name in its log"
        }
        bench::figure $name $value
    }
}

bench::main [info script] hand/keeper_leak {PROCESS VDD TEMP} keeper_leak::run
