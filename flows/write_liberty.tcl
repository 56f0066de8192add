# Libraries of saved sessions
package require fugue

set paths [expr {[llength $argv] ? $argv : [list build/lib/session_tt_r_25.tcl]}]

# Load each state, then write each library that its session wrote
foreach path $paths {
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
}
