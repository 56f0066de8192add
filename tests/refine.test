# Noise grid refinement tests
source [file join [file dirname [info script]] common.tcl]
namespace import -force ::tcltest::*

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::cells {DFFHQNx1_ASAP7_75t_R}

test grow-worst-first {midpoints of missing intervals join the axis, worst first} -body {
    lmap x [fugue::noise::grow {5 10 20 40} {{0.6 0} {0.9 1}}] {expr {double($x)}}
} -result {5.0 7.5 10.0 15.0 20.0 40.0}

test grow-limit-just-past {an axis of 12 points gains only the worst midpoint} -body {
    set ax {}
    for {set i 0} {$i < 12} {incr i} { lappend ax [expr {double(1 << $i)}] }
    set new [fugue::noise::grow $ax {{0.7 0} {0.9 5}}]
    list [llength $new] [expr {48.0 in $new}] [expr {1.5 in $new}]
} -result {13 1 0}

test grow-limit-reached {an axis of 13 points gains nothing} -body {
    set ax {}
    for {set i 0} {$i < 13} {incr i} { lappend ax [expr {double($i + 1)}] }
    expr {[fugue::noise::grow $ax {{2.0 3}}] eq $ax}
} -result 1

test centres-2d {centres of a 3 x 2 grid} -body {
    fugue::noise::centres {1 3 7} {10 20}
} -result {{2.0 15.0 0 0} {5.0 15.0 1 0}}

test centres-1d {centres of a slew axis at one load} -body {
    fugue::noise::centres {1 3 7} {0.5}
} -result {{2.0 0.5 0 0} {5.0 0.5 1 0}}

# Refinement loop

# Stub out the kit grids (4 x 4), states, parasitics and C_D check, and take
# charges from the function in ::qfun instead of simulating, so that only the
# loop is tested.
namespace eval fugue::noise {
    rename kit_grid _kit_grid
    rename kit_slews _kit_slews
    rename simulate _simulate
    rename states _states
    rename parasitics _parasitics
    rename cd_check _cd_check
    proc kit_grid {args} { return {{1.0 2.0 4.0 8.0} {1.0 2.0 4.0 8.0}} }
    proc kit_slews {args} { return {{1.0 2.0 4.0 8.0} 1.0} }
    proc states {args} { return {} }
    proc parasitics {args} { return {} }
    proc cd_check {args} { return {} }
    proc simulate {pts opts ctx} {
        set out [dict create]
        foreach p $pts {
            lassign $p cell en s l
            set q [apply $::qfun $s $l]
            dict set out $p [dict create qvdd $q qvss $q]
        }
        return $out
    }
}
# characterise the flop with the stubs
proc run_loop {} {
    set opts [dict create DFFHQNx1_ASAP7_75t_R {}]
    return [fugue::noise::characterise {DFFHQNx1_ASAP7_75t_R} $opts]
}

test loop-bilinear-exact {a bilinear charge needs no refinement} -body {
    set ::qfun {{s l} { expr {1e-15 * (1 + $s + 2*$l + 0.5*$s*$l)} }}
    set ctx [run_loop]
    set e [dict get $ctx DFFHQNx1_ASAP7_75t_R events CLK_rise_D1_QN1]
    list [dict get $e status] [llength [dict get $e slews]] [dict get $e added]
} -result {ok 4 0}

test loop-refines-until-pass {a curved charge gains points until every centre passes} -body {
    set ::qfun {{s l} { expr {1e-15 * (1 + 3*$s*$s + $l)} }}
    set ctx [run_loop]
    set e [dict get $ctx DFFHQNx1_ASAP7_75t_R events CLK_rise_D1_QN1]
    set n [llength [dict get $e slews]]
    list [dict get $e status] [expr {$n > 4 && $n <= 13}] [expr {[dict get $e centre_worst] <= 0.5}] \
        [expr {[dict size [dict get $e grid]] == $n * [llength [dict get $e loads]]}]
} -result {ok 1 1 1}

test loop-left-out-at-limit {a step in the charge cannot be met: left out with its error at 13 points} -body {
    set ::qfun {{s l} { expr {1e-15 * ($s < 3.3 ? 1.0 : 20.0)} }}
    set ctx [run_loop]
    set e [dict get $ctx DFFHQNx1_ASAP7_75t_R events CLK_rise_D1_QN1]
    set rows [fugue::noise::left_out_rows $ctx]
    list [dict get $e status] [llength [dict get $e slews]] [expr {[dict get $e centre_worst] > 0.5}] \
        [llength [lsearch -all -glob $rows "left_out:noise/DFFHQNx1_ASAP7_75t_R/CLK_rise_D1_QN1 *"]]
} -result {left_out 13 1 1}

# restore the stubbed procs
namespace eval fugue::noise {
    foreach p {kit_grid kit_slews simulate states parasitics cd_check} {
        rename $p {}
        rename _$p $p
    }
}

# Event window

# A triangle pulse of 100 uA and 40 ps base (2 fC) on both rails, on a
# leakage of 1 nA before the input's 50 % crossing and 2 nA after it.  The
# input ramp starts at t0 = 30 ps and lasts 25 ps (slew 20 ps), which puts
# the crossing at 42.5 ps.
proc pulse_rows {tail_level tstop} {
    set rows {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * $tstop / 1000.0}]
        set i [expr {$t < 42.5e-12 ? 1e-9 : 2e-9}]
        if {$t > 40e-12 && $t < 80e-12} { set i [expr {$i + 100e-6 * (1 - abs($t - 60e-12) / 20e-12)}] }
        if {$t > 0.95 * $tstop} { set i [expr {$i + $tail_level}] }
        lappend rows [list $t $i $i]
    }
    return $rows
}

test window-starts-at-ramp {the window starts 0.625 slew before the 50 % crossing and keeps the charge} -body {
    set d [fugue::noise::process [pulse_rows 0 400e-12] 30e-12 25e-12 400e-12 {1e-9 1e-9} {2e-9 2e-9} test]
    set w [dict get $d wvdd]
    list [format %.4g [expr {[lindex $w 0] * 1e12}]] [format %.4f [expr {[dict get $d qvdd] / 2e-15}]] \
        [expr {[llength $w] <= 2 * $fugue::noise::wave_points}] [format %.6f [expr {[fugue::interp::charge $w] / [dict get $d qvdd]}]]
} -result {-12.5 1.0000 1 1.000000}

test window-leakage-just-inside {a tail just under max(1 % of peak, 200 nA) counts as back at leakage} -body {
    set d [fugue::noise::process [pulse_rows 0.99e-6 400e-12] 30e-12 25e-12 400e-12 {1e-9 1e-9} {2e-9 2e-9} test]
    dict exists $d qvdd
} -result 1

test window-leakage-just-past {a tail just over it in the last tenth fails the point} -body {
    fugue::noise::process [pulse_rows 1.01e-6 400e-12] 30e-12 25e-12 400e-12 {1e-9 1e-9} {2e-9 2e-9} test
} -returnCodes error -match glob -result {*not back at leakage*}

cleanupTests
