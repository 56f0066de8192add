# Supply noise of the shift register: the case, its transistor run, each
# instance's own model and the collapsed model
package require fugue

set lib [expr {[llength $argv] ? [lindex $argv 0] : "build/lib/fugue_tt_r_25.lib"}]
set run [expr {[llength $argv] > 1 ? [join [lrange $argv 1 end] " "] : "bin/fugue flows/shreg8_noise.tcl"}]

# Run in a folder of the case's own, because make check runs this beside
# signoff, whose copies of the project must not find build/run in use
if {![info exists ::env(FUGUE_RUNDIR)] || $::env(FUGUE_RUNDIR) eq ""} {
    set ::env(FUGUE_RUNDIR) [fugue::build_dir shreg8 run]
}

fugue::kit asap7 -corner TT -flavour R -temp 25
if {[catch {fugue::collapse tests/cases/shreg8.sp -out build/shreg8/shreg8_noise.sp -lib $lib -run $run} r]} {
    puts stderr "flows/shreg8_noise.tcl: $r"
    exit 1
}

# Print the figures
foreach k {events events_placed extrapolated} { puts "shreg8: $k = [dict get $r $k]" }
foreach rail {vdd vss die common} {
    puts [format "shreg8: %s RMS bounce %.4f mV (transistor run), %.4f mV (per-instance model, error %.2f %%), %.4f mV (collapsed model, error %.2f %%)" $rail \
        [expr {[dict get $r rms_transistor_$rail] * 1e3}] \
        [expr {[dict get $r rms_instances_$rail] * 1e3}] [dict get $r rms_error_instances_${rail}_pct] \
        [expr {[dict get $r rms_collapsed_$rail] * 1e3}] [dict get $r rms_error_collapsed_${rail}_pct]]
    puts [format "shreg8: %s RMS bounce with no added decoupling %.4f mV (transistor run), %.4f mV (collapsed model, error %.2f %%)" $rail \
        [expr {[dict get $r rms_transistor_nodecap_$rail] * 1e3}] \
        [expr {[dict get $r rms_collapsed_nodecap_$rail] * 1e3}] [dict get $r rms_error_nodecap_${rail}_pct]]
}
puts [format "shreg8: CPU %.1f s (transistor run), %.1f s (per-instance model), %.1f s (collapsed model), ratio %.1f" \
    [dict get $r cpu_transistor_s] [dict get $r cpu_instances_s] [dict get $r cpu_collapsed_s] [dict get $r cpu_ratio]]

# Judge the timed edges: a miss passes only as a row of signoff/pending,
# and a row whose edge now passes is stale
set listed {}
foreach l [split [fugue::util::read_file signoff/pending] \n] { lappend listed [lindex $l 0] }
set bad 0
dict for {k p} [dict get $r probes] {
    set line [format "shreg8: %s scheduled at %.2f ps, transistor run %.2f ps, bound %.2f ps" [dict get $p what] \
        [expr {[dict get $p time] * 1e12}] [expr {[dict get $p transistor] * 1e12}] [expr {[dict get $p bound] * 1e12}]]
    set key [dict get $p key]
    if {[dict get $p ok] && $key in $listed} {
        puts "$line: pass, but signoff/pending lists $key"
        set bad 1
    } elseif {[dict get $p ok]} {
        puts "$line: pass"
    } elseif {$key in $listed} {
        puts "$line: listed miss ($key)"
    } else {
        puts "$line: FAIL"
        set bad 1
    }
}
puts "shreg8: collapsed model [dict get $r subckt], report build/shreg8/report.md, plot build/shreg8/bounce.png"
exit $bad
