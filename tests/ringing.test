# Integration ringing tests

source [file join [file dirname [info script]] common.tcl]

set LIMIT $fugue::noise::ring_samples
set SHARE $fugue::noise::ring_share
set FLOOR $fugue::noise::ring_floor

# A 50 uA Gaussian pulse at 60 ps on 1 ps samples up to 400 ps, with TAIL
# added sample by sample from 200 ps on.  Samples of the pulse there are
# far under a femtoampere, so only the tail counts.
proc pulse {{peak 50e-6} {tail {}}} {
    set w {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 1e-12}]
        set i [expr {$peak * exp(-pow(($t - 60e-12) / 8e-12, 2))}]
        set m [expr {$k - 200}]
        if {$m >= 0 && $m < [llength $tail]} { set i [expr {$i + [lindex $tail $m]}] }
        lappend w $t $i
    }
    return $w
}

# N samples alternating in sign at amplitude A, the first positive
proc alternating {n a} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {$k % 2 ? -$a : $a}] }
    return $out
}

# trapezoidal ringing: a decaying alternation from 40 nA to about 10 nA
proc ringing_tail {n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {($k % 2 ? -1 : 1) * 40e-9 * exp(-$k / 140.0)}] }
    return $out
}

proc samples {w} {
    dict get [fugue::interp::ringing $w $::SHARE $::FLOOR] samples
}

# ---- synthetic pulses ----

test ringing-synthetic-fails {a pulse with a ringing tail of 200 samples, 40 nA decaying to 40 exp(-199/140) = 9.65 nA, is refused, naming the rail, the run, its magnitudes and its times} -body {
    fugue::noise::check_ringing [pulse 50e-6 [ringing_tail 200]] vss "INVx1 test"
} -returnCodes error -match glob -result {INVx1 test: the VSS current alternates in sign over 200 consecutive samples from 200.0 ps to 399.0 ps at 9.65 to 40 nA (peak 50 uA; at most 8 samples above max(0.0001 of the peak, 1 nA)); run the cell with method=gear}

test ringing-clean-passes {the same pulse without the tail passes: its run is one sample} -body {
    set r [fugue::noise::check_ringing [pulse] vdd "INVx1 test"]
    list [dict get $r samples] [format %.4g [dict get $r peak]] [format %.4g [dict get $r threshold]]
} -result {1 5e-05 5e-09}

test ringing-negative-pulse {a pulse of negative sign: its magnitude sets the threshold, and its ringing tail is refused} -body {
    set w [lmap {t i} [pulse 50e-6 [ringing_tail 40]] { list $t [expr {-$i}] }]
    set r [fugue::interp::ringing [concat {*}$w] $SHARE $FLOOR]
    list [format %.4g [dict get $r threshold]] [dict get $r samples] [format %.0f [expr {[dict get $r from] * 1e12}]]
} -result {5e-09 40 200}

# ---- just past each limit ----

test ringing-count-just-past {one sample more than the limit, at 10 nA on a 50 uA pulse, is refused} -body {
    fugue::noise::check_ringing [pulse 50e-6 [alternating [expr {$LIMIT + 1}] 10e-9]] vdd test
} -returnCodes error -match glob -result "test: the VDD current alternates in sign over [expr {$LIMIT + 1}] consecutive samples*"

test ringing-count-just-inside {exactly the limit passes} -body {
    samples [pulse 50e-6 [alternating $LIMIT 10e-9]]
} -result $LIMIT

test ringing-share-just-past {a run of 20 samples just above the share of a 50 uA peak counts; just under it does not} -body {
    set a [expr {$SHARE * 50e-6}]
    list [samples [pulse 50e-6 [alternating 20 [expr {$a * (1 + 1e-6)}]]]] \
        [samples [pulse 50e-6 [alternating 20 [expr {$a * (1 - 1e-6)}]]]]
} -result {20 1}

test ringing-floor-just-past {on a 2 uA peak, whose share is 0.2 nA, a run just above the 1 nA floor counts; just under it does not} -body {
    list [samples [pulse 2e-6 [alternating 20 [expr {$FLOOR * (1 + 1e-6)}]]]] \
        [samples [pulse 2e-6 [alternating 20 [expr {$FLOOR * (1 - 1e-6)}]]]]
} -result {20 1}

test ringing-share-floor-limits {the limits: 8 samples, 1e-4 of the peak, 1 nA} -body {
    list $LIMIT [expr {$SHARE == 1e-4}] [expr {$FLOOR == 1e-9}]
} -result {8 1 1}

# ---- longest of unequal runs ----

test ringing-longest-first {runs of 12 then 10 samples, split by a sample under the threshold: the 12 at its own start} -body {
    set r [fugue::interp::ringing [pulse 50e-6 [concat [alternating 12 10e-9] 0.0 [alternating 10 20e-9]]] $SHARE $FLOOR]
    list [dict get $r samples] [format %.0f [expr {[dict get $r from] * 1e12}]] [format %.3g [dict get $r greatest]]
} -result {12 200 1e-08}

test ringing-longest-second {runs of 10 then 12 samples: the 12 at its own start} -body {
    set r [fugue::interp::ringing [pulse 50e-6 [concat [alternating 10 20e-9] 0.0 [alternating 12 10e-9]]] $SHARE $FLOOR]
    list [dict get $r samples] [format %.0f [expr {[dict get $r from] * 1e12}]] [format %.3g [dict get $r greatest]]
} -result {12 211 1e-08}

test ringing-same-sign-breaks {two samples of the same sign end a run: two runs of 5, the first ending and the second starting positive, are not one of 10} -body {
    samples [pulse 50e-6 [concat [alternating 5 10e-9] [alternating 5 10e-9]]]
} -result 5

test ringing-least-greatest {the magnitudes of the run: least and greatest} -body {
    set r [fugue::interp::ringing [pulse 50e-6 {10e-9 -30e-9 20e-9 -15e-9}] $SHARE $FLOOR]
    list [dict get $r samples] [format %.3g [dict get $r least]] [format %.3g [dict get $r greatest]]
} -result {4 1e-08 3e-08}

# ---- missing or garbled waveforms ----

test ringing-empty-fails {an empty waveform fails} -body {
    fugue::noise::check_ringing {} vdd test
} -returnCodes error -result {ringing check of an empty waveform}

test ringing-odd-fails {a waveform of an odd count of values fails} -body {
    fugue::interp::ringing {0 1e-6 1e-12} $SHARE $FLOOR
} -returnCodes error -result {ringing check: the waveform has an odd count of values (3), not time and current pairs}

test ringing-one-sample-fails {a waveform of one sample fails} -body {
    fugue::interp::ringing {0 1e-6} $SHARE $FLOOR
} -returnCodes error -result {ringing check: the waveform has fewer than two samples}

test ringing-text-fails {a value that is not a number fails, naming its sample} -body {
    fugue::interp::ringing {0 1e-6 1e-12 abc 2e-12 0} $SHARE $FLOOR
} -returnCodes error -result {ringing check: sample 1 holds 'abc', not a finite number}

test ringing-nan-fails {a nan current fails} -body {
    fugue::interp::ringing {0 1e-6 1e-12 nan 2e-12 0} $SHARE $FLOOR
} -returnCodes error -result {ringing check: sample 1 holds 'nan', not a finite number}

test ringing-time-back-fails {a time that goes back fails} -body {
    fugue::interp::ringing {0 1e-6 2e-12 0 1e-12 0} $SHARE $FLOOR
} -returnCodes error -result {ringing check: time goes back at sample 2 (1e-12 s after 2e-12 s)}

# ---- recorded trapezoidal run ----

# DFFHQNx1 D_rise_CLK1_QN1 at 10 ps, recorded with the trapezoidal rule
proc recorded {col} {
    set w {}
    foreach l [split [string trim [fugue::util::read_file [file join $::t::cases event_d_rise_clk1_qn1_10ps.tsv]]] \n] {
        if {[string match "#*" $l] || [string match "t_s*" $l]} { continue }
        set f [split $l \t]
        lappend w [lindex $f 0] [lindex $f $col]
    }
    return $w
}

test ringing-recorded-vss {the recorded trapezoidal run: VSS alternates for far more than the limit, at 3 to 60 nA on a 24.8 uA peak} -body {
    set r [fugue::interp::ringing [recorded 2] $SHARE $FLOOR]
    puts [format "    VSS run of %d samples, %.3g..%.3g nA, peak %.3g uA" [dict get $r samples] \
        [expr {[dict get $r least] * 1e9}] [expr {[dict get $r greatest] * 1e9}] [expr {[dict get $r peak] * 1e6}]]
    list [expr {[dict get $r samples] > 10 * $LIMIT}] [catch {fugue::noise::check_ringing [recorded 2] vss recorded}]
} -result {1 1}

# ---- simulated: the trapezoidal rule and Gear at one point ----

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 2
::t::shared_cache
set CELLS {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFLx1_ASAP7_75t_R INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R}
fugue::cells {DFFHQNx1_ASAP7_75t_R}
::t::private_rundir

# run DFFHQNx1 D_rise_CLK1_QN1 at 10 ps and 0.72 fF with deck options
# OPTIONS: {rows t0 tr tstop lb la what}, the arguments of fugue::noise::process
proc run_with {options} {
    set cell DFFHQNx1_ASAP7_75t_R
    set opt [fugue::noise::char_opt $cell]
    dict set opt options $options
    set states [fugue::noise::states $cell $opt]
    foreach ev [fugue::catalogue::events $cell] {
        if {[dict get $ev name] eq "D_rise_CLK1_QN1"} { break }
    }
    lassign [fugue::noise::head noise_tran $cell $opt] head point
    lassign [fugue::noise::event_block $cell $point $ev 10e-12 0.72e-15] block keys tr ts
    set r [lindex [fugue::ngspice::run [list [dict create head $head points \
        [list [dict create block $block keys $keys wave 1 label "options '$options'"]]]]] 0 0]
    lassign [fugue::noise::leakage $states $cell $ev] lb la
    return [list [dict get $r wave] $fugue::noise::t0 $tr $ts $lb $la "DFFHQNx1 D_rise_CLK1_QN1 '$options'"]
}

# charge of a run's VSS current less leakage from the ramp's start
proc vss_charge {run} {
    lassign $run rows t0 tr ts lb la
    set t50 [expr {$t0 + $tr / 2.0}]
    lassign [fugue::noise::rails $rows $t50 $lb $la] wvdd wvss
    return [fugue::interp::charge [fugue::noise::window $wvss $t0]]
}

set TRAP [run_with ""]
set GEAR [run_with method=gear]

test ringing-process-trapezoidal-fails {the characterisation's processing refuses the point run with the trapezoidal rule, VDD being checked first} -body {
    fugue::noise::process {*}$TRAP
} -returnCodes error -match glob -result {DFFHQNx1 D_rise_CLK1_QN1 '': the VDD current alternates in sign over * consecutive samples*run the cell with method=gear}

test ringing-process-gear-passes {the same point run with Gear passes, and its VSS charge is within 5 % of the trapezoidal run's} -body {
    set d [fugue::noise::process {*}$GEAR]
    set qg [dict get $d qvss]
    set qt [vss_charge $TRAP]
    puts [format "    Q_VSS: Gear %.4f fC, trapezoidal %.4f fC; Gear VSS peak %.2f uA" [expr {$qg * 1e15}] [expr {$qt * 1e15}] [expr {[dict get $d peak_vss] * 1e6}]]
    list [expr {$qg > 0.1e-15}] [::t::near $qg $qt 0.05]
} -result {1 1}

# The first comment makes eight words, which pair up with # as a key; the
# second makes seven, which do not.
test ringing-catalogue-comment-refused {a catalogue entry with a comment inside its braces is refused, whether its words pair up or not} -body {
    list [lindex [::t::outcome {fugue::catalogue::define TEST_COMMENT_PAIRED {kind comb
        # three words here
        inputs {A}}}] 1] \
        [lindex [::t::outcome {fugue::catalogue::define TEST_COMMENT_UNPAIRED {kind comb
        # two words
        inputs {A}}}] 1] \
        [fugue::catalogue::known TEST_COMMENT_PAIRED] [fugue::catalogue::known TEST_COMMENT_UNPAIRED]
} -result {{catalogue entry TEST_COMMENT_PAIRED: not a list of keys and values (a comment inside its braces?)} {catalogue entry TEST_COMMENT_UNPAIRED: not a list of keys and values (a comment inside its braces?)} 0 0}

test ringing-catalogue-gear {every cell of the library runs with Gear} -body {
    lmap c $CELLS { expr {[regexp {(^|\s)method=gear(\s|$)} [fugue::noise::cell_options $c]] ? "ok" : $c} }
} -result [lrepeat 9 ok]

cleanupTests
