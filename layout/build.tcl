# writes build/mag, build/gds and build/lef for the cell named in $CELL
set name $::env(CELL)
foreach folder {build/mag build/gds build/lef} {
    file mkdir $folder
}
gds nodatestamp yes

# magic stamps the write time into every BGNLIB and BGNSTR record; zero it so that builds compare equal
proc zero_gds_dates {path} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set offset 0
    set size [string length $data]
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}SuSu length type
        if {$length < 4} {
            error "$path: bad GDS record at byte $offset"
        }
        if {$type == 0x0102 || $type == 0x0502} {
            set data [string replace $data [expr {$offset + 4}] [expr {$offset + 27}] [binary format x24]]
        }
        incr offset $length
    }
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

# magic itself exits 0 after a script error, so the error is turned into an exit status here
if {[catch {
    source layout/template.tcl
    source cells/$name/$name.tcl
    load $name
    select top cell
    cd build/mag
    writeall force
    cd ../..
    gds write build/gds/$name.gds
    zero_gds_dates build/gds/$name.gds
    lef write build/lef/$name.lef
    set file [open build/lef/$name.lef]
    set text [read $file]
    close $file
    set file [open build/lef/$name.lef w]
    puts $file "# written by layout/build.tcl (Magic lef write) from cells/$name/$name.tcl and layout/template.tcl"
    puts -nonewline $file $text
    close $file
} message]} {
    puts stderr "layout of $name failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
