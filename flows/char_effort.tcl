# Effort tables of saved sessions
package require fugue

set paths [expr {[llength $argv] ? $argv : [list build/lib/session_tt_r_25.tcl]}]

# Fit afresh on each saved timing context
# The saved fits are dropped first, so that the table is always written
# from this run's own fits and the delays come from the result cache.
foreach path $paths {
    if {[catch {
        set state [fugue::load_session $path]
        if {![dict exists $state effort ref]} { fugue::fail "session state $path: the session ran no fugue::char_effort" }
        dict unset fugue::S effort
        fugue::char_effort -ref [dict get $state effort ref]
    } err]} {
        puts stderr "flows/char_effort.tcl: $err"
        exit 1
    }
}
