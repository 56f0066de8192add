# Interpolation tests

source [file join [file dirname [info script]] common.tcl]

# Test table, not bilinear in x and y so that a wrong interval or weight shows
#          y = 10  20  40
#   x = 1:     1   2   5
#   x = 2:     3   7   8
#   x = 4:     6   9  20
set XS {1 2 4}
set YS {10 20 40}
set TAB {{1 2 5} {3 7 8} {6 9 20}}

# look up (x, y) in the test table
proc at {x y} {
    lassign [fugue::interp::bilinear $::XS $::YS $::TAB $x $y] v out
    return [list [format %.12g $v] $out]
}

test interp-bilinear-off-grid-first-interval {x and y off the grid, in the first interval of each axis} -body {
    # fx = (1.25-1)/(2-1) = 0.25, fy = (12-10)/(20-10) = 0.2
    # 0.75*0.8*1 + 0.75*0.2*2 + 0.25*0.8*3 + 0.25*0.2*7 = 0.6 + 0.3 + 0.6 + 0.35
    at 1.25 12
} -result {1.85 0}

test interp-bilinear-off-grid-last-interval {x and y off the grid, in the last interval of both axes} -body {
    # fx = (3.5-2)/(4-2) = 0.75, fy = (25-20)/(40-20) = 0.25
    # 0.25*0.75*7 + 0.25*0.25*8 + 0.75*0.75*9 + 0.75*0.25*20
    #   = 1.3125 + 0.5 + 5.0625 + 3.75
    at 3.5 25
} -result {10.625 0}

test interp-bilinear-on-grid {grid points return the table's values, not flagged} -body {
    list [at 1 10] [at 2 20] [at 4 40] [at 4 10] [at 1 40]
} -result {{1 0} {7 0} {20 0} {6 0} {5 0}}

test interp-bilinear-extrapolated-both-axes {beyond both axes: linear from the last cells, flagged} -body {
    # fx = (5-2)/2 = 1.5, fy = (50-20)/20 = 1.5
    # (-0.5)(-0.5)*7 + (-0.5)(1.5)*8 + (1.5)(-0.5)*9 + (1.5)(1.5)*20
    #   = 1.75 - 6 - 6.75 + 45
    at 5 50
} -result {34 1}

test interp-bilinear-extrapolated-one-axis {below x, or above y alone, is flagged too} -body {
    # (0.5, 15): fx = -0.5, fy = 0.5: 1.5*0.5*1 + 1.5*0.5*2 - 0.5*0.5*3 - 0.5*0.5*7
    #   = 0.75 + 1.5 - 0.75 - 1.75 = -0.25
    # (3.5, 45): fx = 0.75, fy = 1.25: 0.25*(-0.25)*7 + 0.25*1.25*8 + 0.75*(-0.25)*9
    #   + 0.75*1.25*20 = -0.4375 + 2.5 - 1.6875 + 18.75 = 19.125
    list [at 0.5 15] [at 3.5 45]
} -result {{-0.25 1} {19.125 1}}

test interp-1d-along-x {a one-point y axis gives 1-D interpolation along x} -body {
    set r {}
    foreach {x y} {3 10  1.5 10  5 10  0 10} {
        lassign [fugue::interp::bilinear {1 2 4} {10} {{1} {3} {6}} $x $y] v out
        lappend r [format %.12g $v] $out
    }
    # 3: 3 + 0.5*(6-3) = 4.5;  1.5: 1 + 0.5*2 = 2;  5: 6 + 0.5*3 = 7.5 (flagged);
    # 0: 1 - 1*2 = -1 (flagged)
    set r
} -result {4.5 0 2 0 7.5 1 -1 1}

test interp-1d-along-y {a one-point x axis gives 1-D interpolation along y} -body {
    set r {}
    foreach y {30 15 50} {
        lassign [fugue::interp::bilinear {5} {10 20 40} {{1 2 5}} 5 $y] v out
        lappend r [format %.12g $v] $out
    }
    # 30: 2 + 0.5*3 = 3.5;  15: 1.5;  50: 5 + 0.5*3 = 6.5 (flagged)
    set r
} -result {3.5 0 1.5 0 6.5 1}

# Waveform operations

# made-up pulses (s, A), W4 with a reverse dip
set W1 {0 0 5e-12 40e-6 12e-12 10e-6 30e-12 0}
set W2 {2e-12 0 9e-12 70e-6 20e-12 0}
set W3 {-5e-12 0 0 20e-6 3e-12 25e-6 25e-12 0}
set W4 {0 0 1e-12 -5e-6 4e-12 30e-6 40e-12 0}

# check that a blend keeps the weighted sum of charges
proc blend_check {waves ws} {
    set b [fugue::interp::blend $waves $ws]
    set want 0.0
    foreach w $waves k $ws { set want [expr {$want + $k * [fugue::interp::charge $w]}] }
    set got [fugue::interp::charge $b]
    return [list [::t::near $got $want 1e-9] [expr {$want != 0.0}]]
}

# check that times strictly rise, as Liberty's index_3 must
proc rising {w} {
    for {set k 2} {$k < [llength $w]} {incr k 2} {
        if {[lindex $w $k] <= [lindex $w [expr {$k - 2}]]} {
            return "time [lindex $w $k] at point [expr {$k / 2}] does not rise"
        }
    }
    return ok
}

test interp-blend-two-keeps-charge {blend of two different pulses: charge = sum of weight x charge (1e-9)} -body {
    blend_check [list $W1 $W2] {0.3 0.7}
} -result {1 1}

test interp-blend-four-keeps-charge {blend of four different pulses (one with a reverse dip): charge kept to 1e-9} -body {
    blend_check [list $W1 $W2 $W3 $W4] {0.1 0.2 0.3 0.4}
} -result {1 1}

test interp-blend-four-extrapolating-keeps-charge {negative weights (extrapolation) keep the charge rule too} -body {
    blend_check [list $W1 $W2 $W3 $W4] {-0.25 0.75 0.75 -0.25}
} -result {1 1}

# W2S and W2T are W2 moved 1.1 ps and 1.7 ps later and lowered.  Their
# normalised times equal W2's up to rounding, as on neighbouring grid points
# of one event.
set W2S {3.1e-12 0 10.1e-12 50e-6 21.1e-12 0}
set W2T {3.7e-12 0 10.7e-12 50e-6 21.7e-12 0}

test interp-blend-times-rise {blended waveforms keep strictly rising time, also where pulses share normalised times} -body {
    list [rising [fugue::interp::blend [list $W1 $W2] {0.3 0.7}]] \
        [rising [fugue::interp::blend [list $W2 $W2S] {0.5 0.5}]] \
        [rising [fugue::interp::blend [list $W2 $W2S] {-0.2 1.2}]] \
        [rising [fugue::interp::blend [list $W2 $W2T] {0.3 0.7}]]
} -result {ok ok ok ok}

# double exponential on a leakage floor, ends not zero
proc long_pulse {} {
    set w {}
    for {set k 0} {$k < 300} {incr k} {
        set t [expr {$k * 0.5e-12}]
        lappend w $t [expr {80e-6 * (exp(-$t / 30e-12) - exp(-$t / 4e-12)) + 2e-7}]
    }
    return $w
}

# check count, zero ends, charge, samples and kept end times of a reduction
proc reduce_check {w n} {
    set r [fugue::interp::reduce $w $n]
    set m [expr {[llength $r] / 2}]
    # knots at sample times of W, in order
    set times {}
    foreach {t i} $w { lappend times $t }
    set subset 1
    set prev -1
    foreach {t i} $r {
        set k [lsearch -exact -real $times $t]
        if {$k <= $prev} { set subset 0 }
        set prev $k
    }
    return [list \
        [expr {$m <= $n}] \
        [expr {[lindex $r 1] == 0.0 && [lindex $r end] == 0.0}] \
        [expr {abs([fugue::interp::charge $r] - [fugue::interp::charge $w]) <= 1e-12 * abs([fugue::interp::charge $w])}] \
        $subset \
        [expr {[lindex $r 0] == [lindex $w 0] && [lindex $r end-1] == [lindex $w end-1]}]]
}

test interp-reduce-long-pulse {300 samples to at most 24 points: zero ends, charge kept exactly, knots at input sample times} -body {
    reduce_check [long_pulse] 24
} -result {1 1 1 1 1}

test interp-reduce-point-count {the reduction of a long pulse has exactly N points} -body {
    expr {[llength [fugue::interp::reduce [long_pulse] 24]] / 2}
} -result 24

test interp-reduce-short-waveform {a waveform of fewer than N points keeps its sample times, ends set to zero, charge kept} -body {
    set w {0 3e-6 1e-12 20e-6 4e-12 12e-6 9e-12 1e-6}
    list {*}[reduce_check $w 24] [expr {[llength [fugue::interp::reduce $w 24]] / 2}]
} -result {1 1 1 1 1 4}

# Triangle 0 -> 1 A at t = 1 s -> 0 at t = 3 s, charge 1.5 C.  The running
# charge is t^2/2 while rising (0.5 at t = 1) and 1.5 - (3-t)^2/4 while
# falling.
#   10 % (0.15 C): t^2/2 = 0.15        -> t10 = sqrt(0.3)     = 0.547723
#   90 % (1.35 C): (3-t)^2/4 = 0.15    -> t90 = 3 - sqrt(0.6) = 2.225403
test interp-width-triangle {10-90 % charge times of a three-point triangle, against their closed form} -body {
    lassign [fugue::interp::width {0 0 1 1 3 0}] t10 t90
    list [::t::near $t10 [expr {sqrt(0.3)}] 1e-9] [::t::near $t90 [expr {3 - sqrt(0.6)}] 1e-9] \
        [format %.6f $t10] [format %.6f $t90]
} -result {1 1 0.547723 2.225403}

test interp-width-triangle-sampled {the same triangle sampled every 1 ms: the same times to 1e-5 of the width} -body {
    set w {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k / 1000.0}]
        lappend w $t [expr {$t <= 1 ? $t : (3 - $t) / 2.0}]
    }
    lassign [fugue::interp::width $w] t10 t90
    list [expr {abs($t10 - sqrt(0.3)) < 1e-5 * 3}] [expr {abs($t90 - (3 - sqrt(0.6))) < 1e-5 * 3}]
} -result {1 1}

test interp-width-no-charge {a waveform of no charge has no width: an error} -body {
    fugue::interp::width {0 0 1 0 2 0}
} -returnCodes error -match glob -result {*no charge*}

cleanupTests
