# Libraries of a saved session
package require fugue

if {[llength $argv] > 1} {
    puts stderr "flows/write_liberty.tcl: usage: ?STATE? (default build/lib/session_tt_r_25.tcl)"
    exit 2
}
set path [expr {[llength $argv] ? [lindex $argv 0] : "build/lib/session_tt_r_25.tcl"}]

# Load the state, then write each library that the session wrote
if {[catch {
    set state [fugue::load_session $path]
    if {![dict size [dict get $state libraries]]} { fugue::fail "session state $path: the session wrote no library" }
    dict for {name options} [dict get $state libraries] {
        puts "write_liberty: [fugue::write_liberty [file join [file dirname $path] $name] {*}$options]"
    }
} err]} {
    puts stderr "flows/write_liberty.tcl: $err"
    exit 1
}
