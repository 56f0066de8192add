# Timing report
package require fugue
set out [lindex $argv 0]
set cmd [lrange $argv 1 end]
fugue::report::timing build/lib/timing_summary.tcl build/signoff/fugue/report.json \
    build/signoff/fugue/models/reference.tt_r_25.csv $out [join $cmd " "]
puts "wrote $out"
