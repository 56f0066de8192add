# Timing report
# flows/timing_report.tcl ?--config NAME? OUT COMMAND...
package require fugue
set config fugue
if {[lindex $argv 0] eq "--config"} {
    set config [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set out [lindex $argv 0]
set cmd [lrange $argv 1 end]
fugue::report::timing build/lib/timing_summary.tcl build/signoff/$config/report.json \
    build/signoff/$config/models/reference.tt_r_25.csv $out [join $cmd " "] $config
puts "wrote $out"
