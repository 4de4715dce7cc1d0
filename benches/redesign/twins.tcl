# candidate chains of the full-swing twin: the extracted spire_plf1_1 with MPB's length changed
# usage: tclsh benches/redesign/twins.tcl EXTRACTED_NETLIST OUTPUT_FOLDER LENGTH...
# Each candidate is written as rd_twNNN_1 (NNN the length in nm), so that signoff sim --schematic
# runs the register benches on it with the wiring of the drawn twin. Only the channel length moves;
# the drain areas and the wiring stay as extracted.

namespace eval twins {}

# MPB is the PMOS whose drain is x2_c2 and whose gate is x2_c1
proc twins::netlist {text name length} {
    set out {}
    set found 0
    foreach line [split $text \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt [lindex $tokens 0]]} {
            set line [join [lreplace $tokens 1 1 $name] " "]
        } elseif {[string match -nocase .ends* [lindex $tokens 0]]} {
            set line ".ends $name"
        } elseif {[lindex $tokens 5] eq "sg13_lv_pmos" && [lindex $tokens 2] eq "x2_c1"
                && "x2_c2" in [list [lindex $tokens 1] [lindex $tokens 3]]} {
            set replaced [regsub {\ml=\S+} $line "l=${length}u"]
            if {$replaced eq $line && ![regexp "\\ml=${length}u" $line]} {
                error "MPB has no l= parameter: $line"
            }
            set line $replaced
            incr found
        }
        lappend out $line
    }
    if {$found != 1} {
        error "found $found devices that could be MPB, not one"
    }
    return [join $out \n]
}

proc twins::write {netlist folder lengths} {
    set file [open $netlist]
    set text [read $file]
    close $file
    foreach length $lengths {
        if {![string is double -strict $length] || $length < 0.13} {
            error "MPB length '$length' is not a number of at least 0.13 um"
        }
    }
    file mkdir $folder
    foreach length $lengths {
        set name rd_tw[format %03d [expr {round($length * 1000)}]]_1
        set file [open [file join $folder $name.spice] w]
        puts $file "* $name, written by benches/redesign/twins.tcl from $netlist"
        puts -nonewline $file [netlist $text $name $length]
        close $file
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh benches/redesign/twins.tcl EXTRACTED_NETLIST OUTPUT_FOLDER LENGTH..."
        exit 2
    }
    twins::write [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]
}
