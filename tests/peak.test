# Peak current tests

source [file join [file dirname [info script]] common.tcl]

# recorded event: DFFHQNx1 D_rise_CLK1_QN1 at 10 ps, rails less leakage
proc recorded {col} {
    set w {}
    foreach l [split [string trim [fugue::util::read_file [file join $::t::cases event_d_rise_clk1_qn1_10ps.tsv]]] \n] {
        if {[string match "#*" $l] || [string match "t_s*" $l]} { continue }
        set f [split $l \t]
        lappend w [lindex $f 0] [lindex $f $col]
    }
    return $w
}

# recorded event: DFFHQNx3 CLK_fall_D0_QN0 at 5 ps, VSS
proc recorded_x3 {} {
    set w {}
    foreach l [split [string trim [fugue::util::read_file [file join $::t::cases event_x3_clk_fall_d0_qn0_5ps.tsv]]] \n] {
        if {[string match "#*" $l] || [string match "t_s*" $l]} { continue }
        set f [split $l \t]
        lappend w [lindex $f 0] [lindex $f 2]
    }
    return $w
}

# greatest and least of a waveform's values
proc span_of {w} {
    set mx -1e99
    set mn 1e99
    foreach {t i} $w { set mx [expr {max($mx, $i)}]; set mn [expr {min($mn, $i)}] }
    return [list $mx $mn]
}

test peak-reduce-more-points-where-needed {recorded DFFHQNx3 event: 24 fitted points pass the 37.8 uA peak, so more are placed, within the limit, none past it} -body {
    set w [recorded_x3]
    lassign [fugue::interp::extremes $w] tx ix tn in
    lassign [span_of [fugue::interp::reduce $w 24]] mx24
    set r [fugue::interp::reduce $w $fugue::noise::wave_points $fugue::noise::wave_limit]
    set n [expr {[llength $r] / 2}]
    lassign [span_of $r] mx mn
    puts "    $n points; 24 points reach [format %.2f [expr {$mx24 * 1e6}]] uA against [format %.2f [expr {$ix * 1e6}]] uA"
    list [expr {$mx24 > $ix * 1.001}] [expr {$n > 24 && $n <= $fugue::noise::wave_limit}] \
        [expr {$mx <= $ix * 1.001 && $mn >= $in - 1e-3 * $ix}] [expr {[fugue::interp::extremes $r] eq [list $tx $ix $tn $in]}] \
        [::t::near [fugue::interp::charge $r] [fugue::interp::charge $w] 1e-9 1e-21]
} -result {1 1 1 1 1}

# broad pulse plus a narrow triangle whose apex lies between samples
proc synthetic {apex} {
    set w {}
    for {set k 0} {$k <= 300} {incr k} {
        set t [expr {$k * 1e-12}]
        set tri [expr {max(0.0, 1.0 - abs($t - $apex) / 3e-12) * 30e-6}]
        set i [expr {$k == 0 || $k == 300 ? 0.0 : 10e-6 * exp(-pow(($t - 100e-12) / 40e-12, 2)) + $tri}]
        lappend w $t $i
    }
    return $w
}

# peak time, peak value and charge kept by the reduction: {time value charge}
proc kept {w} {
    set r [fugue::interp::reduce $w $fugue::noise::wave_points]
    lassign [fugue::interp::peak $w] tf pf
    lassign [fugue::interp::peak $r] tr pr
    list [expr {$tr == $tf}] [::t::near $pr $pf 1e-9] \
        [::t::near [fugue::interp::charge $r] [fugue::interp::charge $w] 1e-9 1e-21]
}

test peak-reduce-recorded-vss {recorded event, VSS (24.8 uA peak): the reduction keeps the peak's time and value and the charge} -body {
    kept [recorded 2]
} -result {1 1 1}

test peak-reduce-recorded-vdd {recorded event, VDD: the reduction keeps the peak's time and value and the charge} -body {
    kept [recorded 1]
} -result {1 1 1}

test peak-reduce-synthetic-between-samples {a spike whose apex (150.3 ps) lies between 1 ps samples on a broad pulse: peak and charge kept} -body {
    kept [synthetic 150.3e-12]
} -result {1 1 1}

test peak-reduce-synthetic-early {the same spike before the broad peak (40.5 ps): peak and charge kept} -body {
    kept [synthetic 40.5e-12]
} -result {1 1 1}

# two triangles of equal charge whose peaks sit at other fractions of their widths
proc triangle {t0 tp t1 q} {
    set h [expr {2.0 * $q / ($t1 - $t0)}]
    set w {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {$t0 + ($t1 - $t0) * $k / 200.0}]
        if {$t <= $tp} {
            set i [expr {$h * ($t - $t0) / ($tp - $t0)}]
        } else {
            set i [expr {$h * ($t1 - $t) / ($t1 - $tp)}]
        }
        lappend w $t $i
    }
    return $w
}

# a pulse with a negative lobe of NEG amplitude before a positive one of POS
proc two_lobes {neg pos} {
    set w {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {$k * 0.25e-12}]
        set i [expr {$neg * exp(-pow(($t - 5e-12) / 1.5e-12, 2)) + $pos * exp(-pow(($t - 15e-12) / 4e-12, 2))}]
        lappend w $t [expr {$k == 0 || $k == 200 ? 0.0 : $i}]
    }
    return $w
}

test peak-reduce-two-lobes {a pulse of two lobes: the greatest and the least sample both kept, and the charge} -body {
    set w [two_lobes -30e-6 20e-6]
    set r [fugue::interp::reduce $w 24]
    set e [fugue::interp::extremes $w]
    list [expr {[fugue::interp::extremes $r] eq $e}] \
        [::t::near [fugue::interp::charge $r] [fugue::interp::charge $w] 1e-9 1e-21]
} -result {1 1}

test peak-blend-lobe-sign {grid pulses whose largest lobes differ in sign: the heavier side's lobe is aligned and bracketed} -body {
    set a [two_lobes -40e-6 25e-6]
    set b [two_lobes -10e-6 24e-6]
    set out {}
    foreach ws {{0.75 0.25} {0.25 0.75}} {
        set m [fugue::interp::blend [list $a $b] $ws]
        lassign [fugue::interp::extremes $m] tx ix tn in
        set down [expr {[lindex $ws 0] * 40e-6 + [lindex $ws 1] * 10e-6}]
        set up [expr {[lindex $ws 0] * 25e-6 + [lindex $ws 1] * 24e-6}]
        if {$down > $up} {
            lappend out neg [expr {$in <= -10e-6 * (1 - 1e-9) && $in >= -40e-6 * (1 + 1e-9)}]
        } else {
            lappend out pos [expr {$ix >= 24e-6 * (1 - 1e-9) && $ix <= 25e-6 * (1 + 1e-9)}]
        }
    }
    set out
} -result {neg 1 pos 1}

test peak-extremes-both-orders {greatest and least samples, whichever comes first} -body {
    list [fugue::interp::extremes {0 1 1 -3 2 2}] [fugue::interp::extremes {0 2 1 -3 2 1}] [fugue::interp::extremes {0 -1 1 3 2 -2}]
} -result {{2 2 1 -3} {0 2 1 -3} {1 3 2 -2}}

# peak of a blend lies between the least and greatest grid peak
proc bracketed {waves ws} {
    set b [fugue::interp::blend $waves $ws]
    set pk [expr {abs([lindex [fugue::interp::peak $b] 1])}]
    set ps [lmap w $waves { expr {abs([lindex [fugue::interp::peak $w] 1])} }]
    set lo [tcl::mathfunc::min {*}$ps]
    set hi [tcl::mathfunc::max {*}$ps]
    list [expr {$pk >= $lo * (1 - 1e-9)}] [expr {$pk <= $hi * (1 + 1e-9)}]
}

test peak-blend-bracketed-two {two pulses with peaks early and late in their widths, blended at 0.3: the peak is between theirs} -body {
    bracketed [list [triangle 0 2e-12 20e-12 1e-15] [triangle 0 30e-12 40e-12 1e-15]] {0.7 0.3}
} -result {1 1}

test peak-blend-bracketed-two-reversed {the same two pulses in the other order and weights} -body {
    bracketed [list [triangle 0 30e-12 40e-12 1e-15] [triangle 0 2e-12 20e-12 1e-15]] {0.3 0.7}
} -result {1 1}

# a 2 x 2 grid whose four pulses all differ, looked up off the grid in the
# last interval of both axes
test peak-blend-bracketed-grid-last-interval {four different pulses, weights of an off-grid point in the last interval: peak bracketed} -body {
    set xs {5e-12 10e-12 20e-12}
    set ys {1e-15 2e-15 4e-15}
    lassign [fugue::interp::weights $xs $ys 17e-12 3.1e-15] ws out
    set grid [dict create \
        {1 1} [triangle 0 3e-12 20e-12 1.0e-15] {1 2} [triangle 0 12e-12 30e-12 1.6e-15] \
        {2 1} [triangle 0 25e-12 35e-12 1.3e-15] {2 2} [triangle 0 20e-12 60e-12 2.2e-15]]
    set waves {}
    set ks {}
    foreach w $ws {
        lassign $w i j k
        lappend waves [dict get $grid [list $i $j]]
        lappend ks $k
    }
    concat $out [llength $waves] [bracketed $waves $ks]
} -result {0 4 1 1}

# the peak ratio: |pm - pt| / max(5 % |pt|, 1 uA)
test peak-bound-floor {below 20 uA the 1 uA floor holds: 10 uA gives 1 uA, 30 uA gives 1.5 uA} -body {
    list [format %.6g [fugue::noise::peak_bound 10e-6]] [format %.6g [fugue::noise::peak_bound -30e-6]]
} -result {1e-06 1.5e-06}

test peak-bound-just-past {30 uA: a model 1.5 uA x (1 + 1e-6) away passes the bound, either way round; just inside does not} -body {
    set pt 30e-6
    set out {}
    foreach d [list [expr {1.5e-6 * (1 + 1e-6)}] [expr {-1.5e-6 * (1 + 1e-6)}] [expr {1.5e-6 * (1 - 1e-6)}]] {
        lappend out [expr {abs(($pt + $d) - $pt) / [fugue::noise::peak_bound $pt] > 1.0}]
    }
    set out
} -result {1 1 0}

test peak-of-unequal-both-orders {the peak is the sample of largest magnitude, whichever sign or order} -body {
    list [fugue::interp::peak {0 1 1 -3 2 2}] [fugue::interp::peak {0 2 1 -3 2 1}] [fugue::interp::peak {0 -1 1 3 2 -2}]
} -result {{1 -3} {1 -3} {1 3}}

test peak-of-empty-fails {an empty waveform has no peak: an error} -body {
    fugue::interp::peak {}
} -returnCodes error -result {peak of an empty waveform}

# the noise report's reading of the bench rows
proc tsv_with {row} {
    set path [file join [::t::tmpdir tsv] noise_unseen.tsv]
    fugue::util::write_file $path "header\n$row\n"
    return $path
}

test peak-report-rows-read {a row of 14 fields is read} -body {
    llength [lindex [fugue::report::bench_rows [tsv_with "c\te\t6.3\t0.72\tvss\t1\t1\t0\t30\t31\t-2\t-2\t0.6\t0.6"]] 0]
} -result 14

test peak-report-rows-short-fails {a row without the peak columns fails, naming the line} -body {
    fugue::report::bench_rows [tsv_with "c\te\t6.3\t0.72\tvss\t1\t1\t0"]
} -returnCodes error -match glob -result {*noise_unseen.tsv:2: 8 fields, not 14}

test peak-report-rows-nan-fails {a nan figure fails} -body {
    fugue::report::bench_rows [tsv_with "c\te\t6.3\t0.72\tvss\t1\t1\t0\t30\tnan\t-2\t-2\t0.6\t0.6"]
} -returnCodes error -match glob -result {*'nan' is not a finite number}

test peak-report-rows-empty-fails {a bench file with no row fails} -body {
    set path [file join [::t::tmpdir tsv] noise_unseen.tsv]
    fugue::util::write_file $path "header\n"
    fugue::report::bench_rows $path
} -returnCodes error -match glob -result {*no bench rows}

# second simulation of the transistor peak: the same point, maxstep / 4
fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 2
::t::shared_cache
fugue::cells {DFFHQNx1_ASAP7_75t_R}
::t::private_rundir

# run D_rise_CLK1_QN1 at 8 ps with the deck's maxstep divided by DIV
proc run_at {div} {
    set cell DFFHQNx1_ASAP7_75t_R
    set opt [fugue::noise::char_opt $cell]
    set states [fugue::noise::states $cell $opt]
    foreach ev [fugue::catalogue::events $cell] {
        if {[dict get $ev name] eq "D_rise_CLK1_QN1"} { break }
    }
    lassign [fugue::noise::head noise_tran $cell $opt] head point
    lassign [fugue::noise::event_block $cell $point $ev 8e-12 0.72e-15] block keys tr ts
    set ms [fugue::noise::maxstep $tr]
    set block [string map [list " 0 [fugue::util::num $ms]\n" " 0 [fugue::util::num [expr {$ms / $div}]]\n"] $block]
    set r [lindex [fugue::ngspice::run [list [dict create head $head points \
        [list [dict create block $block keys $keys wave 1 label "maxstep / $div"]]]]] 0 0]
    lassign [fugue::noise::leakage $states $cell $ev] lb la
    set d [fugue::noise::process [dict get $r wave] $fugue::noise::t0 $tr $ts $lb $la "maxstep / $div"]
    return [list [dict get $d peak_vss] [llength [dict get $r wave]]]
}

test peak-transistor-second-simulation {the transistor run's VSS peak at 8 ps: positive, and within 5 % of a run at a quarter of the maxstep} -body {
    lassign [run_at 1] pa na
    lassign [run_at 4] pb nb
    puts [format "    VSS peak %.2f uA (%d samples), at maxstep / 4 %.2f uA (%d samples)" [expr {$pa * 1e6}] $na [expr {$pb * 1e6}] $nb]
    list [expr {$pa > 10e-6}] [::t::near $pa $pb 0.05] [expr {$nb > $na}]
} -result {1 1 1}

cleanupTests
