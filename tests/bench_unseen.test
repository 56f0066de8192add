# Unseen-point bench tests
source [file join [file dirname [info script]] common.tcl]
source [file join $::t::root benches noise_unseen.tcl]

# make bench_fail raise instead of exiting
proc bench_fail {msg} { return -code error "noise_unseen: $msg" }

test unseen-points-2d {six diagonal third-points of the log intervals and one at two thirds of the last interval} -body {
    set pts [unseen_points {1.0 2.0 4.0} {10.0 20.0 40.0}]
    lmap p $pts { lmap x $p { format %.4f $x } }
} -result {{1.2599 12.5992} {2.5198 25.1984} {3.1748 31.7480}}

test unseen-points-1d {non-switching: the same slews at the one load} -body {
    set pts [unseen_points {5.0 10.0 20.0} {0.72}]
    lmap p $pts { lmap x $p { format %.4f $x } }
} -result {{6.2996 0.7200} {12.5992 0.7200} {15.8740 0.7200}}

test unseen-not-simulated-grid-just-inside {a value within 0.1 % of a grid value is refused} -body {
    check_unseen x [expr {20.0 * (1 + 0.9e-3)}] {10.0 20.0 40.0}
} -returnCodes error -match glob -result {*coincides with a characterised value 20.0*}

test unseen-not-simulated-midpoint {a value at the midpoint of two grid values (a centre run) is refused} -body {
    check_unseen x 15.0 {10.0 20.0 40.0}
} -returnCodes error -match glob -result {*coincides with a characterised value 15.0*}

test unseen-not-simulated-just-past {a value 0.11 % away from every characterised value passes} -body {
    check_unseen x [expr {20.0 * (1 + 1.1e-3)}] {10.0 20.0 40.0}
} -result {}

test unseen-kit-grid-clear {the kit's own grid: none of its unseen points is a grid value or a centre} -body {
    set s {5.0 10.0 20.0 40.0 80.0 160.0 320.0}
    set l {0.72 1.44 2.88 5.76 11.52 23.04 46.08}
    foreach p [unseen_points $s $l] {
        check_unseen slew [lindex $p 0] $s
        check_unseen load [lindex $p 1] $l
    }
    llength [unseen_points $s $l]
} -result 7

# The bench stops before any simulation when an event is neither in the
# Liberty nor on the pending list.
test bench-unjudged-event-fails {an event neither in the Liberty nor on pending: no value, an error naming it} -setup {
    set dir [::t::tmpdir bench]
    fugue::kit asap7 -corner TT -flavour R -temp 25
    fugue::cells {DFFHQNx1_ASAP7_75t_R}
    set net [dict get [fugue::netlist::of DFFHQNx1_ASAP7_75t_R] path]
    # cell group without dynamic_current
    set lib [file join $dir empty.lib]
    set f [open $lib w]
    puts $f "library (x) {\n  time_unit : \"1ps\";\n  current_unit : \"1mA\";\n  pulling_resistance_unit : \"1kohm\";\n  capacitive_load_unit (1,ff);\n  cell (DFFHQNx1_ASAP7_75t_R) {\n    area : 0.2916;\n  }\n}"
    close $f
    set pend [file join $dir pending]
    set f [open $pend w]; puts $f "unbuilt:x  nothing"; close $f
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER [file join $dir header.sp] SIGNOFF_NETLIST $net SIGNOFF_DIR $dir \
        SIGNOFF_VDD 0.7 SIGNOFF_TEMP 25 SIGNOFF_PROCESS tt]
} -body {
    main [list --lib $lib --pending $pend]
} -cleanup {
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    array set ::env $saved
} -returnCodes error -match glob -result {*DFFHQNx1_ASAP7_75t_R CLK_rise_D0_QN0: neither in * nor on * as left_out:noise/DFFHQNx1_ASAP7_75t_R/CLK_rise_D0_QN0*}

cleanupTests
