# Speed reports
package require fugue
if {[lindex $argv 0] eq "--timing"} {
    lassign [lrange $argv 1 end] cold warm out
    fugue::report::bench_timing $cold $warm $out [join [lrange $argv 4 end] " "]
} else {
    lassign $argv cold warm out
    fugue::report::bench $cold $warm $out [join [lrange $argv 3 end] " "]
}
puts "wrote $out"
