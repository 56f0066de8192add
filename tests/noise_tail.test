# Event window: settling and slow tails

source [file join [file dirname [info script]] common.tcl]

# ---- synthetic runs --------------------------------------------------------

# A slow input (t0 = 30 ps, 400 ps ramp, so the 50 % crossing is at 230 ps
# and the run ends at 830 ps) draws 10 uA on both rails from 50 ps to 430 ps
# after a 20 ps rise, then a tail given by the lambda TAIL of t, in 1 ps
# steps.  Leakage is 1 nA before the crossing and 2 nA after it.
set T0 30e-12
set TR 400e-12
set TSTOP 830e-12
set LB {1e-9 1e-9}
set LA {2e-9 2e-9}

proc slow_rows {tail {extra {}}} {
    set rows {}
    for {set k 0} {$k <= 830} {incr k} {
        set t [expr {$k * 1e-12}]
        set i [expr {$t < 230e-12 ? 1e-9 : 2e-9}]
        if {$t > 30e-12 && $t < 50e-12} {
            set i [expr {$i + 10e-6 * ($t - 30e-12) / 20e-12}]
        } elseif {$t >= 50e-12 && $t <= 430e-12} {
            set i [expr {$i + 10e-6}]
        } elseif {$t > 430e-12} {
            set i [expr {$i + [apply $tail $t]}]
        }
        if {$extra ne ""} { set i [expr {$i + [apply $extra $k $t]}] }
        lappend rows [list $t $i $i]
    }
    return $rows
}

proc run_slow {tail {extra {}}} {
    return [fugue::noise::process [slow_rows $tail $extra] $::T0 $::TR $::TSTOP $::LB $::LA test]
}

# exponential decay from 10 uA at 430 ps
proc exp_tail {tau} {
    return [list t "expr {10e-6 * exp(-(\$t - 430e-12) / $tau)}"]
}

# Window of the slow run from t0, less leakage, as process passes to tail
proc slow_window {tail} {
    lassign [fugue::noise::rails [slow_rows $tail] 230e-12 $::LB $::LA] w
    return [fugue::noise::window $w $::T0]
}

# With tau = 100 ps the rail is still at 0.41 uA at the last tenth's start
# (750 ps), over its 200 nA threshold, and each tenth carries exp(-0.8) =
# 0.449 of the one before.  Exact: 0.1 fC rise, 3.8 fC plateau and 1 fC of
# tail, of which 10 uA x 100 ps x exp(-4) = 0.018316 fC lies past 830 ps.
test tail-exponential-charge {an exponential tail unsettled at the end: its charge past the end is added within 1 % of exact, the whole within 0.1 %} -body {
    set d [run_slow [exp_tail 100e-12]]
    set q [dict get $d qvdd]
    set qt [dict get $d qtail_vdd]
    puts [format "    Q_VDD %.6f fC (exact 4.9), past the end %.6f fC (exact 0.018316)" [expr {$q * 1e15}] [expr {$qt * 1e15}]]
    list [expr {abs($q - 4.9e-15) <= 1e-3 * 4.9e-15}] [expr {abs($qt - 0.018316e-15) <= 0.01 * 0.018316e-15}] \
        [expr {abs([dict get $d qwhole_vss] - [dict get $d qvss]) < 1e-3 * [dict get $d qvss]}]
} -result {1 1 1}

test tail-exponential-model-carries-it {the written waveform ends past the transient's end at zero and carries the charge with its tail} -body {
    set d [run_slow [exp_tail 100e-12]]
    set w [dict get $d wvdd]
    set tend [expr {[lindex $w end-1] + [dict get $d t50]}]
    list [expr {$tend > $TSTOP}] [lindex $w end] \
        [expr {abs([fugue::interp::charge $w] - [dict get $d qvdd]) <= 1e-6 * [dict get $d qvdd]}]
} -result {1 0.0 1}

test tail-flat-fails {a tail that neither decays nor settles (0.5 uA held) fails with its figures} -body {
    run_slow {t {expr {0.5e-6}}}
} -returnCodes error -match glob -result {*not back at leakage*VDD tail: mean currents 500, 500, 500 nA*, 1 of the tenth before (at most 0.8)}

test tail-growing-fails {a tail that grows fails} -body {
    run_slow {t {expr {0.3e-6 * exp(($t - 430e-12) / 400e-12)}}}
} -returnCodes error -match glob -result {*VDD tail: *of the tenth before (at most 0.8)}

# A subthreshold discharge falls as 1/t.  Begun with the event, its tenths
# carry about 0.9 of the tenth before.
test tail-power-law-fails {a 1/t tail from the event (0.49 uA at the end) is not extrapolated} -body {
    run_slow {t {expr {10e-6 * 40e-12 / ($t - 10e-12)}}}
} -returnCodes error -match glob -result {*VDD tail: *, 0.89* of the tenth before (at most 0.8)}

# tenth = 80 ps, so a ratio R is tau = 80 ps / ln(1/R)
test tail-ratio-just-inside {an exponential tail whose tenths fall to 0.8 x 0.99 is extrapolated} -body {
    set tau [expr {80e-12 / log(1.0 / (0.8 * 0.99))}]
    lassign [fugue::noise::tail [slow_window [exp_tail $tau]] $T0 1e-12] q close
    expr {$q > 0}
} -result 1

test tail-ratio-just-past {an exponential tail whose tenths fall to 0.8 x 1.01 fails, with the ratio} -body {
    set tau [expr {80e-12 / log(1.0 / (0.8 * 1.01))}]
    fugue::noise::tail [slow_window [exp_tail $tau]] $T0 1e-12
} -returnCodes error -match glob -result {*, 0.808 of the tenth before (at most 0.8)}

# The limit is a quarter of the bound, set here around the exact 0.018316 fC
test tail-share-just-inside {charge past the end at 0.99 of a quarter of the bound: extrapolated} -body {
    set bound [expr {0.018316e-15 / (0.25 * 0.99)}]
    lassign [fugue::noise::tail [slow_window [exp_tail 100e-12]] $T0 $bound] q close
    format %.4f [expr {$q * 1e15}]
} -result 0.0183

test tail-share-just-past {charge past the end at 1.01 of a quarter of the bound: fails, with both figures} -body {
    set bound [expr {0.018316e-15 / (0.25 * 1.01)}]
    fugue::noise::tail [slow_window [exp_tail 100e-12]] $T0 $bound
} -returnCodes error -match glob -result {*0.01832 fC left past the end (at most 0.01813 fC, 0.25 of the bound)}

test tail-sign-fails {a tail that crosses zero within the last three tenths fails} -body {
    run_slow {t {expr {3e-6 * exp(-($t - 430e-12) / 100e-12) - 0.3e-6}}}
} -returnCodes error -match glob -result {*VDD tail: *, not of one sign}

# The closing segment from the last sample to zero carries the charge, so
# it is 2 Q / i long; the run is 800 ps.
proc last_sample_window {i} {
    set w [slow_window [exp_tail 100e-12]]
    lset w end $i
    return $w
}

test tail-closing-just-inside {a last sample that carries the charge in 0.99 of the run's length: kept, closing point at zero} -body {
    set i [expr {2.0 * 0.018316e-15 / (800e-12 * 0.99)}]
    lassign [fugue::noise::tail [last_sample_window $i] $T0 1e-12] q close
    list [expr {[lindex $close 0] < $TSTOP + 800e-12}] [lindex $close 1]
} -result {1 0.0}

test tail-closing-just-past {a last sample that needs 1.01 of the run's length fails} -body {
    set i [expr {2.0 * 0.018316e-15 / (800e-12 * 1.01)}]
    fugue::noise::tail [last_sample_window $i] $T0 1e-12
} -returnCodes error -match glob -result {*cannot carry it within the run's length}

test tail-closing-wrong-sign {a last sample of the other sign fails} -body {
    fugue::noise::tail [last_sample_window -1e-9] $T0 1e-12
} -returnCodes error -match glob -result {*last sample (-1 nA) cannot carry it*}

# Trapezoidal ringing: a current that alternates in sign every step
proc ringing {amp offset} {
    return [list {k t} "expr {\$t > 500e-12 ? $offset + ((\$k % 2) ? $amp : -$amp) : 0.0}"]
}

# Step means of the same ringing, through the settling rule itself: a
# whole run that rings is refused by the ringing check first.
proc ringing_last {mean} {
    lassign [fugue::noise::rails [slow_rows {t {expr {0.0}}} [ringing 0.3e-6 $mean]] 230e-12 $::LB $::LA] w
    return [fugue::noise::last_above $w $::T0 2e-7]
}

test settle-ringing-no-charge {0.3 uA alternating every step (1.5 x the 200 nA threshold) in the last 40 % on a zero mean: no step mean passes the threshold in the last tenth (from 750 ps)} -body {
    expr {[ringing_last 0.0] < 750e-12}
} -result 1

test settle-ringing-offset-just-inside {the same ringing on a mean of 0.99 x 200 nA: no step mean passes the threshold in the last tenth} -body {
    expr {[ringing_last [expr {0.99 * 2e-7}]] < 750e-12}
} -result 1

test settle-ringing-offset-just-past {the same ringing on a mean of 1.01 x 200 nA: the step means pass the threshold to the run's end} -body {
    expr {[ringing_last [expr {1.01 * 2e-7}]] > 820e-12}
} -result 1

test settle-ringing-refused {the ringing run through process: refused by the ringing check, naming the rail} -body {
    run_slow {t {expr {0.0}}} [ringing 0.3e-6 0.0]
} -returnCodes error -match glob -result {test: the VDD current alternates in sign over *}

# ---- the unseen point that stopped the bench ---------------------------------

set CELL SDFLx1_ASAP7_75t_R
set EVENT SE_rise_CLK1_D1_SI1_QN0
set SLEW 10.71e-12
set LOAD 0.72e-15

# Recorded rails of the point with SDFLx1's own options (trapezoidal rule),
# as rows from time 0 with no leakage left to subtract.
proc recorded_rows {} {
    global SLEW
    set t50 [expr {$::fugue::noise::t0 + [fugue::noise::ramp $SLEW] / 2.0}]
    set rows {}
    foreach l [split [fugue::util::read_file [file join $::t::cases event_sdfl_se_rise_clk1_d1_si1_qn0_10p71ps.tsv]] \n] {
        if {$l eq "" || [string match "#*" $l] || [string match t_s* $l]} { continue }
        lassign $l t a b
        lappend rows [list [expr {$t + $t50}] $a $b]
    }
    return $rows
}

fugue::kit asap7 -corner TT -flavour R -temp 25

test point-recorded-ringing {recorded point, last tenth: VDD samples pass 1 % of the VDD peak, the step means stay under 1 % of it} -body {
    set rows [recorded_rows]
    set t0 $::fugue::noise::t0
    set tstop [lindex $rows end 0]
    set from [expr {$tstop - 0.1 * ($tstop - $t0)}]
    set w {}
    foreach r $rows { lappend w [lindex $r 0] [lindex $r 1] }
    set thr [expr {0.01 * abs([lindex [fugue::interp::peak $w] 1])}]
    set sample 0.0
    set mean 0.0
    foreach {t1 i1} [lrange $w 0 end-2] {t2 i2} [lrange $w 2 end] {
        if {$t1 < $from} { continue }
        set sample [expr {max($sample, abs($i1), abs($i2))}]
        set mean [expr {max($mean, abs($i1 + $i2) / 2.0)}]
    }
    puts [format "    VDD threshold %.4g uA, last tenth: samples up to %.4f of it, step means up to %.4f" [expr {$thr * 1e6}] [expr {$sample / $thr}] [expr {$mean / $thr}]]
    list [expr {$sample > $thr}] [expr {$mean < 0.01 * $thr}]
} -result {1 1}

test point-recorded-refused {recorded trapezoidal point: refused by the ringing check before its settling is judged} -body {
    set rows [recorded_rows]
    fugue::noise::process $rows $::fugue::noise::t0 [fugue::noise::ramp $SLEW] [lindex $rows end 0] {0 0} {0 0} recorded
} -returnCodes error -match glob -result {recorded: the VDD current alternates in sign over *}

# suite cache and private run folder, 1 worker
fugue::jobs 1
::t::shared_cache
fugue::cells [list $CELL NAND2xp33_ASAP7_75t_R]
::t::private_rundir

proc ctx_of {cell opt} {
    set ctx [dict create]
    dict set ctx $cell states [fugue::noise::states $cell $opt]
    foreach ev [fugue::catalogue::events $cell] {
        dict set ctx $cell events [dict get $ev name] $ev
    }
    return $ctx
}

# The point through the bench's own call, with the cell's options or with
# OPTIONS added.  The session's store keys a point by cell, event, slew and
# load alone, so the point is dropped from it first.
proc point_run {{options ""}} {
    global CELL EVENT SLEW LOAD
    set opt [fugue::noise::char_opt $CELL]
    if {$options ne ""} { dict append opt options " $options" }
    set p [list $CELL $EVENT $SLEW $LOAD]
    if {[dict exists $fugue::S points $p]} { dict unset fugue::S points $p }
    return [dict get [fugue::noise::simulate [list $p] [dict create $CELL $opt] [ctx_of $CELL $opt]] $p]
}

proc fC {q} { return [format %.4f [expr {$q * 1e15}]] }

# The same point's window charges from the raw rail currents with the
# catalogue's method replaced by METHOD, for a method whose runs the
# ringing check refuses
proc point_raw {method} {
    global CELL EVENT SLEW LOAD
    set opt [fugue::noise::char_opt $CELL]
    dict set opt options [string trim "[regsub {method=\S+} [dict get $opt options] {}] method=$method"]
    set ctx [ctx_of $CELL $opt]
    set ev [dict get $ctx $CELL events $EVENT]
    set preset [fugue::noise::preset_of [dict get $ctx $CELL states] $CELL $ev]
    lassign [fugue::noise::head noise_tran $CELL $opt [dict keys $preset]] head point
    lassign [fugue::noise::event_block $CELL $point $ev $SLEW $LOAD 1 1 $preset] block keys tr ts
    set r [lindex [fugue::ngspice::run [list [dict create head $head points [list [dict create block $block keys $keys wave 1 label "$CELL $EVENT $method"]]]]] 0 0]
    lassign [fugue::noise::leakage [dict get $ctx $CELL states] $CELL $ev] lb la
    set t0 $::fugue::noise::t0
    set out {}
    foreach w [fugue::noise::rails [dict get $r wave] [expr {$t0 + $tr / 2.0}] $lb $la] {
        lappend out [fugue::interp::charge [fugue::noise::window $w $t0]]
    }
    return $out
}

test point-judged-first-run {SDFLx1 SE_rise_CLK1_D1_SI1_QN0 at 10.71 ps, 0.72 fF, with the catalogue's Gear: judged at the first run's end (271.7 ps), nothing added past it} -body {
    set d [point_run]
    puts "    Gear: Q_VDD [fC [dict get $d qvdd]] fC, Q_VSS [fC [dict get $d qvss]] fC, peaks [format %.2f [expr {[dict get $d peak_vdd] * 1e6}]] and [format %.2f [expr {[dict get $d peak_vss] * 1e6}]] uA"
    list [format %.1f [expr {[dict get $d tstop] * 1e12}]] [dict get $d qtail_vdd] [dict get $d qtail_vss]
} -result {271.7 0.0 0.0}

test point-trapezoidal-second-simulation {the same point with the trapezoidal rule, from its raw rail currents: window charges within 5 % of the Gear run's} -body {
    set g [point_run]
    lassign [point_raw trap] qdd qss
    puts "    trapezoidal: Q_VDD [fC $qdd] fC, Q_VSS [fC $qss] fC"
    list [::t::near $qdd [dict get $g qvdd] 0.05] [::t::near $qss [dict get $g qvss] 0.05]
} -result {1 1}

# The slow tail under the ringing: net 14 of the scan mux (N_M18_s) is
# lifted when SE rises and drains through the PMOS pass gate into net 11,
# in subthreshold, far under the 200 nA floor.
test point-pumped-node-tail {with the catalogue's Gear, N_M18_s is over 0.15 V at the run's end and the VSS current's mean over the last tenth is 1 to 50 nA} -body {
    set opt [fugue::noise::char_opt $CELL]
    set ctx [ctx_of $CELL $opt]
    set ev [dict get $ctx $CELL events $EVENT]
    set preset [fugue::noise::preset_of [dict get $ctx $CELL states] $CELL $ev]
    lassign [fugue::noise::head noise_tran $CELL $opt [dict keys $preset]] head point
    lassign [fugue::noise::event_block $CELL $point $ev $SLEW $LOAD 1 1 $preset] block keys tr ts
    set t0 $::fugue::noise::t0
    set from [expr {$ts - 0.1 * ($ts - $t0)}]
    append block "\nmeas tran x_n14 find v(xdut.N_M18_s) at=[fugue::util::num $ts]"
    append block "\nmeas tran x_iss avg ivss from=[fugue::util::num $from] to=[fugue::util::num $ts]"
    append block "\necho \"@@ID@ n14 = \$&x_n14\"\necho \"@@ID@ iss = \$&x_iss\""
    set r [fugue::ngspice::run [list [dict create head $head points [list [dict create block $block keys [concat $keys n14 iss] wave 0 label "$CELL $EVENT probes"]]]]]
    set v [dict get [lindex $r 0 0] values]
    lassign [fugue::noise::leakage [dict get $ctx $CELL states] $CELL $ev] lb la
    set iss [expr {[dict get $v iss] - [lindex $la 1]}]
    puts [format "    N_M18_s %.4f V at %.1f ps, VSS %.3g nA over the last tenth" [dict get $v n14] [expr {$ts * 1e12}] [expr {$iss * 1e9}]]
    list [expr {[dict get $v n14] > 0.15}] [expr {$iss > 1e-9 && $iss < 50e-9}]
} -result {1 1}

# A NAND2xp33 output that rises into 10.51 fF through one PMOS is still
# over its threshold when the first run ends, and decays steadily.  The
# second simulation is the same point with eight times the tail, which
# settles.
test tail-second-simulation-nand2 {NAND2xp33 B_fall_A1_Y0 at 11.31 ps, 10.51 fF: Q_VDD with the tail added at the first run's end is within 10 % of that tail of a run eight times as long} -body {
    set cell NAND2xp33_ASAP7_75t_R
    set opt [fugue::noise::char_opt $cell]
    set ctx [ctx_of $cell $opt]
    set p [list $cell B_fall_A1_Y0 11.31e-12 10.51e-15]
    set one [dict get [lindex [fugue::noise::simulate_once [list $p] [dict create $cell $opt] $ctx 1 0] 0] $p]
    set long [dict get [lindex [fugue::noise::simulate_once [list $p] [dict create $cell $opt] $ctx 8 0] 0] $p]
    set qt [dict get $one qtail_vdd]
    set gap [expr {[dict get $one qvdd] - [dict get $long qvdd]}]
    puts "    first run (to [format %.1f [expr {[dict get $one tstop] * 1e12}]] ps): Q_VDD [fC [dict get $one qvdd]] fC with [fC $qt] fC added; eight times the tail: [fC [dict get $long qvdd]] fC"
    list [expr {$qt > 0.03e-15}] [dict get $long qtail_vdd] [expr {abs($gap) <= 0.1 * $qt}]
} -result {1 0.0 1}

# ---- the window of an output edge ------------------------------------------------

# Stop time of the deck of EN of CELL at SLEW and LOAD
proc stop_of {cell en slew load} {
    fugue::cells [list $cell]
    set ev [lindex [lsearch -inline -index 1 [lmap e [fugue::catalogue::events $cell] { list $e [dict get $e name] }] $en] 0]
    lassign [fugue::noise::head noise_tran $cell [fugue::noise::char_opt $cell]] head point
    return [lindex [fugue::noise::event_block $cell $point $ev $slew $load] 3]
}

test tail-window-slow-corner {at SS 100 C NAND2xp33's rising output at 5 ps and 23.04 fF gets the kit's delay plus transition after the ramp (1433 ps), past the fixed 891 ps} -body {
    fugue::kit asap7 -corner SS -flavour R -temp 100
    set ts [stop_of NAND2xp33_ASAP7_75t_R A_fall_B1_Y0 5e-12 23.04e-15]
    set kit [fugue::noise::kit_window NAND2xp33_ASAP7_75t_R A Y rise 5e-12 23.04e-15]
    set fixed [fugue::noise::tstop [fugue::noise::ramp 5e-12] 23.04e-15]
    puts "  stop [format %.1f [expr {$ts * 1e12}]] ps, fixed [format %.1f [expr {$fixed * 1e12}]] ps, kit delay plus transition [format %.1f [expr {$kit * 1e12}]] ps"
    list [expr {$ts > $fixed}] [expr {abs($ts - (30e-12 + 1.5 * [fugue::noise::ramp 5e-12] + $kit)) < 1e-15}]
} -cleanup {
    fugue::kit asap7 -corner TT -flavour R -temp 25
} -result {1 1}

test tail-window-tt-kept {at TT 25 C INVx1 at 20 ps and 1.44 fF keeps the fixed window, which the kit's delay plus transition does not reach} -body {
    fugue::kit asap7 -corner TT -flavour R -temp 25
    set ts [stop_of INVx1_ASAP7_75t_R A_rise_Y1 20e-12 1.44e-15]
    set fixed [fugue::noise::tstop [fugue::noise::ramp 20e-12] 1.44e-15]
    list [expr {$ts == $fixed}] [expr {[fugue::noise::kit_window INVx1_ASAP7_75t_R A Y fall 20e-12 1.44e-15] < 200e-12}]
} -result {1 1}

cleanupTests
