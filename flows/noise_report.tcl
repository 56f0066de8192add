# Noise report
# flows/noise_report.tcl ?--config NAME? ?--before NOISE.md? ?--timing TIMING.md? OUT COMMAND...
package require fugue
set config noise
set before ""
set timing ""
while {[lindex $argv 0] in {--config --before --timing}} {
    set [string range [lindex $argv 0] 2 end] [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {$timing ne "" && $before eq ""} {
    puts stderr "flows/noise_report.tcl: --timing needs --before"
    exit 2
}
set out [lindex $argv 0]
set cmd [lrange $argv 1 end]
fugue::report::noise build/lib/noise_summary.tcl build/signoff/$config/report.json \
    build/signoff/$config/spec/noise_unseen/tt_r_25/noise_unseen.tsv $out [join $cmd " "] $config $before $timing
puts "wrote $out"
