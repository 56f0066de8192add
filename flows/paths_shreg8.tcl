# Timed paths and SDF of the shift register on the written library
package require fugue

set lib [expr {[llength $argv] ? [lindex $argv 0] : "build/lib/fugue_tt_r_25.lib"}]
set run [expr {[llength $argv] > 1 ? [join [lrange $argv 1 end] " "] : "bin/fugue flows/paths_shreg8.tcl"}]

# Run in a folder of the case's own, as the supply-noise flow does
if {![info exists ::env(FUGUE_RUNDIR)] || $::env(FUGUE_RUNDIR) eq ""} {
    set ::env(FUGUE_RUNDIR) [fugue::build_dir shreg8 paths_run]
}

fugue::kit asap7 -corner TT -flavour R -temp 25
if {[catch {
    set kitlib [fugue::paths::kit_liberty {ICGx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}]
    fugue::paths tests/cases/shreg8.sp -out build/shreg8 -lib $lib -kitlib $kitlib -run $run
} r]} {
    puts stderr "flows/paths_shreg8.tcl: $r"
    exit 1
}
foreach row [dict get $r rows] {
    puts [format "paths: %-5s %-4s OpenSTA max %7.2f ps latest %7.2f ps (%5.2f %%), min %7.2f ps earliest %7.2f ps (%5.2f %%)" \
        [dict get $row net] [dict get $row edge] [expr {[dict get $row sta_max] * 1e12}] [expr {[dict get $row spice_max] * 1e12}] \
        [dict get $row err_max] [expr {[dict get $row sta_min] * 1e12}] [expr {[dict get $row spice_min] * 1e12}] [dict get $row err_min]]
}
foreach row [dict get $r iopath] {
    puts [format "paths: IOPATH %s %s SDF %.3f ps, tables %.4f ps" [dict get $row edge] [dict get $row m] \
        [expr {[dict get $row sdf] * 1e12}] [expr {[dict get $row hand] * 1e12}]]
}
puts [format "paths: worst %.2f %% at %s, %d path ends; SDF read back with %d warnings, worst arrival %.3f ps from the first session" \
    [dict get $r path_error_pct_worst] [dict get $r worst_at] [dict get $r paths_judged] [dict get $r sdf_warnings] \
    [expr {[dict get $r readback_worst_s] * 1e12}]]
puts "paths: report build/shreg8/paths_report.md"
set bad 0
if {[dict get $r path_error_pct_worst] > [dict get $r bound]} { puts "paths: FAIL, past the bound of [dict get $r bound] %"; set bad 1 }
if {[dict get $r sdf_warnings]} { puts "paths: FAIL, the SDF's read-back warns"; set bad 1 }
# The read-back's 0.5 ps: a miss passes only as a row of signoff/pending,
# and a row whose check now passes is stale
set listed {}
foreach l [split [fugue::util::read_file signoff/pending] \n] { lappend listed [lindex $l 0] }
set key miss:sdf/shreg8/readback
if {![dict get $r readback_ok] && $key ni $listed} {
    puts "paths: FAIL, the read-back moves an arrival by more than 0.5 ps"
    set bad 1
} elseif {![dict get $r readback_ok]} {
    puts "paths: the read-back moves an arrival by more than 0.5 ps: listed miss ($key)"
} elseif {$key in $listed} {
    puts "paths: the read-back passes, but signoff/pending lists $key"
    set bad 1
}
if {![dict get $r iopath_ok]} { puts "paths: FAIL, an IOPATH value is more than 0.1 ps from the tables"; set bad 1 }
exit $bad
