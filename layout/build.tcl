# writes build/mag, build/gds and build/lef for the cell named in $CELL
set name $::env(CELL)
foreach folder {build/mag build/gds build/lef} {
    file mkdir $folder
}
gds nodatestamp yes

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
