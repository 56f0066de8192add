# flows/bench_report.tcl: the speed report of `make bench`.
# usage: bin/fugue flows/bench_report.tcl COLD WARM OUT.md COMMAND-WORDS...
package require fugue
lassign $argv cold warm out
fugue::report::bench $cold $warm $out [join [lrange $argv 3 end] " "]
puts "wrote $out"
