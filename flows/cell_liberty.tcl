# Liberty of some cells of a saved session
package require fugue

if {[llength $argv] < 3} {
    puts stderr "flows/cell_liberty.tcl: usage: STATE OUT CELL ..."
    exit 2
}
lassign $argv path out
set cells [lrange $argv 2 end]

# Load the state, then write the timing tables of the cells named
if {[catch {
    fugue::load_session $path
    file mkdir [file dirname $out]
    puts "cell_liberty: [fugue::write_liberty $out -cells $cells -noise 0]"
} err]} {
    puts stderr "flows/cell_liberty.tcl: $err"
    exit 1
}
