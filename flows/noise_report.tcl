# Noise report
package require fugue
set out [lindex $argv 0]
set cmd [lrange $argv 1 end]
fugue::report::noise build/lib/noise_summary.tcl build/signoff/noise/report.json \
    build/signoff/noise/spec/noise_unseen/tt_r_25/noise_unseen.tsv $out [join $cmd " "]
puts "wrote $out"
