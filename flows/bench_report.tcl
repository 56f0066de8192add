# Speed reports
# flows/bench_report.tcl COLD WARM OUT COMMAND...
# flows/bench_report.tcl --timing COLD WARM CI CI_RUN OUT COMMAND...
# CI_RUN lists the committed stage reports of .ci/run on 2 cores, joined by
# commas, or is "-".
package require fugue
if {[lindex $argv 0] eq "--timing"} {
    lassign [lrange $argv 1 end] cold warm ci ci_run out
    set ci_run [expr {$ci_run eq "-" ? {} : [split $ci_run ,]}]
    fugue::report::bench_timing $cold $warm $out [join [lrange $argv 6 end] " "] $ci $ci_run
} else {
    lassign $argv cold warm out
    fugue::report::bench $cold $warm $out [join [lrange $argv 3 end] " "]
}
puts "wrote $out"
