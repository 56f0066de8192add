# Effort table of a saved session
package require fugue

if {[llength $argv] > 1} {
    puts stderr "flows/char_effort.tcl: usage: ?STATE? (default build/lib/session_tt_r_25.tcl)"
    exit 2
}
set path [expr {[llength $argv] ? [lindex $argv 0] : "build/lib/session_tt_r_25.tcl"}]

# Fit afresh on the saved timing context
# The saved fits are dropped first, so that the table is always written
# from this run's own fits and the delays come from the result cache.
if {[catch {
    set state [fugue::load_session $path]
    if {![dict exists $state effort ref]} { fugue::fail "session state $path: the session ran no fugue::char_effort" }
    dict unset fugue::S effort
    fugue::char_effort -ref [dict get $state effort ref]
} err]} {
    puts stderr "flows/char_effort.tcl: $err"
    exit 1
}
