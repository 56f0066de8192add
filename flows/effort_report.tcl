# Effort report
# flows/effort_report.tcl ?--config NAME? OUT COMMAND...
package require fugue
set config effort
if {[lindex $argv 0] eq "--config"} {
    set config [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set out [lindex $argv 0]
set cmd [lrange $argv 1 end]
fugue::report::effort build/lib/effort_summary.tcl build/signoff/$config/report.json \
    build/signoff/$config/spec/effort_unseen/tt_r_25/effort_unseen.tsv $out [join $cmd " "] $config
puts "wrote $out"
