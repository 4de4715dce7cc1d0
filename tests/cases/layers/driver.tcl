# magic exits 0 after a script error, so the error is turned into an exit status here
if {[catch {
    source layout/template.tcl
    source $::env(LAYER_CASE)
} message]} {
    puts "case failed: $message"
    exit 1
}
puts "case passed"
quit -noprompt
