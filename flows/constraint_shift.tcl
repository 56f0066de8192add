# Constraint shift between two libraries
package require fugue

if {[llength $argv] < 4} {
    puts stderr "flows/constraint_shift.tcl: usage: OLD NEW OUT COMMAND..."
    exit 2
}
set command [lassign $argv old new out]
if {[catch {fugue::report::shift_report $old $new $out [join $command " "]} r]} {
    puts stderr "flows/constraint_shift.tcl: $r"
    exit 1
}
puts "wrote $out"

# exit 1 past the median or worst limit
puts [format "median shift %.3f ps (limit %.2f), worst %.3f ps (limit %.2f): %s" [dict get $r median] \
    [dict get $r median_limit] [dict get $r worst] [dict get $r worst_limit] [expr {[dict get $r ok] ? "within" : "past the limits"}]]
exit [expr {[dict get $r ok] ? 0 : 1}]
