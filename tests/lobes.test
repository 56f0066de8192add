# Two-lobed pulses between grid slews

source [file join [file dirname [info script]] common.tcl]

# recorded event file: {vdd vss} waveforms
proc recorded_pair {name} {
    set vdd {}
    set vss {}
    foreach l [split [string trim [fugue::util::read_file [file join $::t::cases $name]]] \n] {
        if {[string match "#*" $l] || [string match "t_s*" $l]} { continue }
        lassign [split $l \t] t a b
        lappend vdd $t $a
        lappend vss $t $b
    }
    return [list $vdd $vss]
}

# event of reduced recorded grid waveforms, one load
proc recorded_event {slews files} {
    set grid [dict create]
    foreach s $slews f $files {
        set p [dict create]
        foreach key {wvdd wvss} w [recorded_pair $f] {
            dict set p $key [fugue::interp::reduce $w $fugue::noise::wave_points $fugue::noise::wave_limit]
        }
        dict set grid [list $s 0.72e-15] $p
    }
    return [dict create slews $slews loads {0.72e-15} switching 0 grid $grid]
}

# the bench's extremes ratio: the worse of the greatest and the least sample
proc extremes_ratio {m t} {
    lassign [fugue::interp::extremes $m] a mx b mn
    lassign [fugue::interp::extremes $t] a tx b tn
    expr {max(abs($mx - $tx) / [fugue::noise::peak_bound $tx], abs($mn - $tn) / [fugue::noise::peak_bound $tn])}
}

proc charge_ratio {m t} {
    set qt [fugue::interp::charge $t]
    expr {abs([fugue::interp::charge $m] - $qt) / [fugue::noise::bound $qt]}
}

proc negate {w} {
    concat {*}[lmap {t i} $w { list $t [expr {-$i}] }]
}

# model at SLEW against the recorded run there: {rail verdict charge_ok ...}
proc judge {ev slew file} {
    lassign [fugue::noise::model_at $ev $slew 0.72e-15] mvdd mvss
    set out {}
    foreach rail {vdd vss} m [list $mvdd $mvss] t [recorded_pair $file] {
        lassign [fugue::interp::extremes $t] a tx b tn
        lassign [fugue::interp::extremes $m] a mx b mn
        set er [extremes_ratio $m $t]
        set qr [charge_ratio $m $t]
        puts [format "    %s: transistor %+.2f and %+.2f uA, model %+.2f and %+.2f uA, %.3f of the bound; charge %.3f of its bound" \
            $rail [expr {$tx * 1e6}] [expr {$tn * 1e6}] [expr {$mx * 1e6}] [expr {$mn * 1e6}] $er $qr]
        lappend out $rail [expr {$er <= 1.0 ? "pass" : "miss"}] [expr {$qr <= 1.0}]
    }
    return $out
}

set slew63 [fugue::util::logpoint 5e-12 10e-12 [expr {1.0 / 3}]]
set slew126 [fugue::util::logpoint 10e-12 20e-12 [expr {1.0 / 3}]]

test lobes-recorded-sdfl {SDFLx1 SI_fall_CLK1_D0_SE1_QN1 at 6.3 ps from the 5 and 10 ps grid: both VSS lobes (+28.9, -27.4 uA) within 5 % or 1 uA, VDD too, charges within their bound} -body {
    set ev [recorded_event {5e-12 10e-12} {event_sdfl_si_fall_clk1_d0_se1_qn1_5ps.tsv event_sdfl_si_fall_clk1_d0_se1_qn1_10ps.tsv}]
    judge $ev $slew63 {event_sdfl_si_fall_clk1_d0_se1_qn1_6p3ps.tsv}
} -result {vdd pass 1 vss pass 1}

test lobes-recorded-x3 {DFFHQNx3 CLK_fall_D1_QN0 at 6.3 ps from the 5 and 10 ps grid: the second VSS lobe (-25.7 uA) and the first within 5 % or 1 uA, VDD too, charges within their bound} -body {
    set ev [recorded_event {5e-12 10e-12} {event_x3_clk_fall_d1_qn0_5ps.tsv event_x3_clk_fall_d1_qn0_10ps.tsv}]
    judge $ev $slew63 {event_x3_clk_fall_d1_qn0_6p3ps.tsv}
} -result {vdd pass 1 vss pass 1}

# Listed miss: the 20 ps pulse's greatest VSS sample is the last one of the
# input ramp, where the 10 ps pulse's lies inside it, so the blend joins two
# different parts of the pulse and passes the 12.6 ps run's peak (38.8 uA).
test lobes-recorded-x1-listed-miss {DFFHQNx1 D_rise_CLK0_QN0 at 12.6 ps from the 10 and 20 ps grid: VDD's lobes (+25.2, -9.4 uA) pass; the VSS peak is a listed miss} -body {
    set ev [recorded_event {10e-12 20e-12} {event_d_rise_clk0_qn0_10ps.tsv event_d_rise_clk0_qn0_20ps.tsv}]
    judge $ev $slew126 {event_d_rise_clk0_qn0_12p6ps.tsv}
} -result {vdd pass 1 vss miss 1}

test lobes-recorded-charge-exact {the recorded blends' charge is the weighted sum of the grid charges (1e-9), with amplitude weights that differ from the charge weights} -body {
    set ev [recorded_event {5e-12 10e-12} {event_sdfl_si_fall_clk1_d0_se1_qn1_5ps.tsv event_sdfl_si_fall_clk1_d0_se1_qn1_10ps.tsv}]
    set k [expr {($slew63 - 5e-12) / 5e-12}]
    set out {}
    lassign [fugue::noise::model_at $ev $slew63 0.72e-15] mvdd mvss
    foreach key {wvdd wvss} m [list $mvdd $mvss] {
        set want [expr {(1 - $k) * [fugue::interp::charge [dict get $ev grid {5e-12 0.72e-15} $key]] \
            + $k * [fugue::interp::charge [dict get $ev grid {10e-12 0.72e-15} $key]]}]
        lappend out [::t::near [fugue::interp::charge $m] $want 1e-9]
    }
    set out
} -result {1 1}

test lobes-recorded-negated {the SDFLx1 event negated, so the positive lobe comes first: the same pass} -body {
    set ev [recorded_event {5e-12 10e-12} {event_sdfl_si_fall_clk1_d0_se1_qn1_5ps.tsv event_sdfl_si_fall_clk1_d0_se1_qn1_10ps.tsv}]
    dict for {p d} [dict get $ev grid] {
        dict set ev grid $p wvss [negate [dict get $d wvss]]
    }
    lassign [fugue::noise::model_at $ev $slew63 0.72e-15] mvdd mvss
    set t [negate [lindex [recorded_pair event_sdfl_si_fall_clk1_d0_se1_qn1_6p3ps.tsv] 1]]
    lassign [fugue::interp::extremes $t] tx ix tn in
    list [expr {$tx < $tn}] [expr {[extremes_ratio $mvss $t] <= 1.0}]
} -result {1 1}

# ---- made-up pulses ---------------------------------------------------------

# A pulse of slew S from its ramp's start (-0.625 S): a triangular lobe of A
# from the input, peaking at 0.3 of the ramp and 0.24 of it wide, and one of B
# from the cell, 6 ps wide, peaking at TB from the ramp's 50 % crossing.
# Both apexes are samples.
proc ramp_pulse {s a b tb} {
    set t0 [expr {-0.625 * $s}]
    set ta [expr {$t0 + 0.375 * $s}]
    set ts [list $ta $tb]
    for {set k 0} {$k <= 400} {incr k} { lappend ts [expr {$t0 + $k * 0.25e-12}] }
    set w {}
    foreach t [lsort -real -unique $ts] {
        set i [expr {$a * max(0.0, 1.0 - abs($t - $ta) / (0.15 * $s)) + $b * max(0.0, 1.0 - abs($t - $tb) / 3e-12)}]
        lappend w $t [expr {$t == $t0 ? 0.0 : $i}]
    }
    lset w end 0.0
    return $w
}

# hand weights on one interval: {charge weight, amplitude weight} of the upper end
proc hand_weights {s0 s1 s} {
    list [expr {($s - $s0) / ($s1 - $s0)}] [expr {(1.0 / $s - 1.0 / $s0) / (1.0 / $s1 - 1.0 / $s0)}]
}

test lobes-one-over-slew {an input lobe of 0.2 fC / slew on a 7-slew grid: at the bench's points in the first and a middle interval and in the last interval the model's least sample is -0.2 fC / slew (1e-9)} -body {
    set slews {5e-12 10e-12 20e-12 40e-12 80e-12 160e-12 320e-12}
    set grid [dict create]
    foreach s $slews {
        set w [ramp_pulse $s [expr {-0.2e-15 / $s}] 0.5e-6 [expr {0.625 * $s + 4e-12}]]
        dict set grid [list $s 1e-15] [dict create wvdd $w wvss $w]
    }
    set ev [dict create slews $slews loads {1e-15} switching 0 grid $grid]
    set out {}
    foreach s [list [fugue::util::logpoint 5e-12 10e-12 [expr {1.0 / 3}]] [fugue::util::logpoint 20e-12 40e-12 [expr {1.0 / 3}]] \
            [fugue::util::logpoint 160e-12 320e-12 [expr {2.0 / 3}]]] {
        lassign [fugue::noise::model_at $ev $s 1e-15] m
        lassign [fugue::interp::extremes $m] a b c mn
        lappend out [::t::near $mn [expr {-0.2e-15 / $s}] 1e-9]
    }
    set out
} -result {1 1 1}

test lobes-grid-2d-last-interval {a 3 x 3 grid whose two-lobed pulses all differ, off the grid in the last interval of both axes: both extremes are the hand-weighted sums in 1/slew and load, the charge the bilinear sum (1e-9)} -body {
    set xs {5e-12 10e-12 20e-12}
    set ys {1e-15 2e-15 4e-15}
    set grid [dict create]
    set n 0
    foreach s $xs {
        foreach l $ys {
            incr n
            set w [ramp_pulse $s [expr {-(10e-6 + 1.1e-6 * $n)}] [expr {25e-6 + 2.3e-6 * $n * $n}] [expr {3e-12 + 0.7e-12 * $n}]]
            dict set grid [list $s $l] [dict create wvdd $w wvss $w]
        }
    }
    set ev [dict create slews $xs loads $ys switching 1 grid $grid]
    set s 17e-12
    set l 3.1e-15
    lassign [fugue::noise::model_at $ev $s $l] m vss out
    lassign [hand_weights 10e-12 20e-12 $s] kx ox
    set fy [expr {($l - 2e-15) / 2e-15}]
    set q 0.0
    set mx 0.0
    set mn 0.0
    foreach i {1 2} wk [list [expr {1 - $kx}] $kx] wo [list [expr {1 - $ox}] $ox] {
        foreach j {1 2} wl [list [expr {1 - $fy}] $fy] {
            set w [dict get $grid [list [lindex $xs $i] [lindex $ys $j]] wvdd]
            lassign [fugue::interp::extremes $w] a hi b lo
            set q [expr {$q + $wk * $wl * [fugue::interp::charge $w]}]
            set mx [expr {$mx + $wo * $wl * $hi}]
            set mn [expr {$mn + $wo * $wl * $lo}]
        }
    }
    lassign [fugue::interp::extremes $m] a gx b gn
    list $out [::t::near $gx $mx 1e-9] [::t::near $gn $mn 1e-9] [::t::near [fugue::interp::charge $m] $q 1e-9]
} -result {0 1 1 1}

# two lobes of NEG and POS, in either order
proc lobes {neg pos first} {
    set w {}
    set tn [expr {$first eq "neg" ? 5e-12 : 15e-12}]
    set tp [expr {$first eq "neg" ? 15e-12 : 5e-12}]
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {$k * 0.25e-12}]
        set i [expr {$neg * exp(-pow(($t - $tn) / 1.5e-12, 2)) + $pos * exp(-pow(($t - $tp) / 4e-12, 2))}]
        lappend w $t [expr {$k == 0 || $k == 200 ? 0.0 : $i}]
    }
    return $w
}

test lobes-both-orders {unequal lobes, negative first and positive first, heavier side changing between the grid pulses: both blended extremes are the amplitude-weighted sums, the charge the charge-weighted sum} -body {
    set out {}
    foreach first {neg pos} {
        set a [lobes -40e-6 25e-6 $first]
        set b [lobes -10e-6 30e-6 $first]
        set m [fugue::interp::blend [list $a $b] {0.7 0.3} {0.6 0.4}]
        lassign [fugue::interp::extremes $a] - ax - an
        lassign [fugue::interp::extremes $b] - bx - bn
        lassign [fugue::interp::extremes $m] tx ix tn in
        lappend out $first [expr {$tx > $tn ? "neg" : "pos"}] [::t::near $ix [expr {0.6 * $ax + 0.4 * $bx}] 1e-9] \
            [::t::near $in [expr {0.6 * $an + 0.4 * $bn}] 1e-9] \
            [::t::near [fugue::interp::charge $m] [expr {0.7 * [fugue::interp::charge $a] + 0.3 * [fugue::interp::charge $b]}] 1e-9]
    }
    set out
} -result {neg neg 1 1 1 pos pos 1 1 1}

# ---- landmarks --------------------------------------------------------------

test lobes-share-just-past {a lesser lobe 5 % x (1 + 1e-6) of the peak is anchored, 5 % x (1 - 1e-6) is not, in either pulse} -body {
    set out {}
    foreach f {1.000001 0.999999} {
        foreach order {0 1} {
            set e1 [list 2e-12 100e-6 6e-12 [expr {-5e-6 * $f}]]
            set e2 {3e-12 80e-6 7e-12 -20e-6}
            set ext [expr {$order ? [list $e2 $e1] : [list $e1 $e2]}]
            lappend out [llength [lindex [fugue::interp::landmarks $ext {} {20e-12 20e-12} max] 0]]
        }
    }
    set out
} -result {2 2 1 1}

test lobes-order-differs {lobes in another order in one pulse: only the heavier extreme is anchored} -body {
    fugue::interp::landmarks {{2e-12 100e-6 6e-12 -50e-6} {7e-12 90e-6 3e-12 -40e-6}} {} {20e-12 20e-12} max
} -result {2e-12 7e-12}

test lobes-mark-sides {a mark before an extreme in one pulse and after it in the other is dropped, a mark on an extreme too; one clear of both is kept} -body {
    list [fugue::interp::landmarks {{3e-12 50e-6 0 0} {7e-12 40e-6 0 0}} {{-5e-12 5e-12} {-5e-12 5e-12}} {20e-12 20e-12} max] \
        [fugue::interp::landmarks {{3e-12 50e-6 0 0} {5.01e-12 40e-6 0 0}} {{-5e-12 5e-12} {-5e-12 5e-12}} {20e-12 20e-12} max] \
        [fugue::interp::landmarks {{3e-12 50e-6 0 0} {4e-12 40e-6 0 0}} {{-5e-12 5e-12} {-5e-12 5e-12}} {20e-12 20e-12} max]
} -result {{{-5e-12 3e-12} {-5e-12 7e-12}} {{-5e-12 3e-12} {-5e-12 5.01e-12}} {{-5e-12 3e-12 5e-12} {-5e-12 4e-12 5e-12}}}

# ---- garbled input ----------------------------------------------------------

test lobes-stretch-limit-fails {amplitudes of a pulse 100 times the other's on its times: the charge cannot be kept by stretching, an error} -body {
    set a [lobes 0 100e-6 pos]
    set b [lobes 0 1e-6 pos]
    fugue::interp::blend [list $a $b] {0 1} {1 0}
} -returnCodes error -match glob -result {interpolated pulse misses its charge by *}

test lobes-weights-count-fails {two waveforms with one amplitude weight: an error} -body {
    fugue::interp::blend [list [lobes -1e-6 2e-6 neg] [lobes -1e-6 3e-6 neg]] {0.5 0.5} {1}
} -returnCodes error -result {blend of 2 waveforms with 2 charge weights, 1 amplitude weights and 0 mark lists}

test lobes-grid-after-crossing-fails {a grid waveform that starts after the input's 50 % crossing: an error} -body {
    set w [lobes -1e-6 2e-6 neg]
    set ev [dict create slews {5e-12 10e-12} loads {1e-15} switching 0 \
        grid [dict create {5e-12 1e-15} [dict create wvdd $w wvss $w] {1e-11 1e-15} [dict create wvdd $w wvss $w]]]
    fugue::noise::model_at $ev 7e-12 1e-15
} -returnCodes error -match glob -result {grid waveform at 5e-12 s starts at 0.0 s, not before*}

test lobes-negative-slew-fails {a model at a slew of -1 ps: an error} -body {
    fugue::noise::model_at [dict create slews {5e-12 10e-12} loads {1e-15} switching 0 grid {}] -1e-12 1e-15
} -returnCodes error -result {model at a slew of -1e-12 s}

# the flow script that prints the bench's peak figures of named events
proc peaks_run {args} {
    set code [catch {exec [file join $::t::root bin fugue] [file join $::t::root flows noise_event_peaks.tcl] {*}$args} msg]
    list $code [lindex [split $msg \n] end]
}

test lobes-peaks-flow-odd-arguments-fails {the peak flow with a cell and no event: exit 1 and its usage} -body {
    peaks_run DFFHQNx1_ASAP7_75t_R
} -result {1 {noise_event_peaks: usage: bin/fugue flows/noise_event_peaks.tcl CELL EVENT ?CELL EVENT ...?}}

test lobes-peaks-flow-unknown-event-fails {the peak flow with an event the cell does not have: exit 1, naming it} -body {
    peaks_run DFFHQNx1_ASAP7_75t_R D_rise_CLK2_QN0
} -result {1 {noise_event_peaks: DFFHQNx1_ASAP7_75t_R has no event D_rise_CLK2_QN0}}

cleanupTests
