# Speed reports
# flows/bench_report.tcl COLD WARM OUT COMMAND...
# flows/bench_report.tcl --timing COLD WARM CI OUT COMMAND...
package require fugue
if {[lindex $argv 0] eq "--timing"} {
    lassign [lrange $argv 1 end] cold warm ci out
    fugue::report::bench_timing $cold $warm $out [join [lrange $argv 5 end] " "] $ci
} else {
    lassign $argv cold warm out
    fugue::report::bench $cold $warm $out [join [lrange $argv 3 end] " "]
}
puts "wrote $out"
