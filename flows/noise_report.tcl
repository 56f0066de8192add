# Noise report
# flows/noise_report.tcl ?--config NAME? OUT COMMAND...
package require fugue
set config noise
if {[lindex $argv 0] eq "--config"} {
    set config [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set out [lindex $argv 0]
set cmd [lrange $argv 1 end]
fugue::report::noise build/lib/noise_summary.tcl build/signoff/$config/report.json \
    build/signoff/$config/spec/noise_unseen/tt_r_25/noise_unseen.tsv $out [join $cmd " "] $config
puts "wrote $out"
