# Speed reports
package require fugue

# arguments: COLD WARM OUT COMMAND..., or ?--ab OLD NEW NAME WORDS? --timing
# COLD WARM CI CI_RUN OUT COMMAND... where CI_RUN is the 2-core stage reports
# joined by commas, or -, and --ab compares two cold summaries run side by side
set ab {}
if {[lindex $argv 0] eq "--ab"} {
    set ab [lrange $argv 1 4]
    set argv [lrange $argv 5 end]
}
if {[lindex $argv 0] eq "--timing"} {
    lassign [lrange $argv 1 end] cold warm ci ci_run out
    set ci_run [expr {$ci_run eq "-" ? {} : [split $ci_run ,]}]
    fugue::report::bench_timing $cold $warm $out [join [lrange $argv 6 end] " "] $ci $ci_run $ab
} else {
    lassign $argv cold warm out
    fugue::report::bench $cold $warm $out [join [lrange $argv 3 end] " "]
}
puts "wrote $out"
