# Interpolation and waveforms

namespace eval fugue::interp {
    # lesser lobe anchored from this share of the peak
    variable lobe_share 0.05
    # largest stretch of a blend to its charge
    variable stretch_limit 0.5
}

# Locate X on an axis
# Returns {i f outside}: the value is (1-f) v(i) + f v(i+1), with f outside
# 0..1 when extrapolating from the end interval.
proc fugue::interp::locate {axis x} {
    set n [llength $axis]
    if {$n == 0} { fugue::fail "interpolation on an empty axis" }
    if {$n == 1} {
        return [list 0 0.0 [expr {$x != [lindex $axis 0]}]]
    }
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $axis $k] <= [lindex $axis [expr {$k - 1}]]} {
            fugue::fail "interpolation axis {$axis} does not rise"
        }
    }
    set i 0
    while {$i < $n - 2 && $x > [lindex $axis [expr {$i + 1}]]} { incr i }
    set a [lindex $axis $i]
    set b [lindex $axis [expr {$i + 1}]]
    set f [expr {($x - $a) / double($b - $a)}]
    set out [expr {$x < [lindex $axis 0] || $x > [lindex $axis end]}]
    return [list $i $f $out]
}

# Grid weights of a point
proc fugue::interp::weights {xs ys x y} {
    lassign [locate $xs $x] i fx ox
    lassign [locate $ys $y] j fy oy
    set out {}
    if {[llength $xs] == 1} {
        set pairs [list [list $i 1.0]]
    } else {
        set pairs [list [list $i [expr {1.0 - $fx}]] [list [expr {$i + 1}] $fx]]
    }
    if {[llength $ys] == 1} {
        set qairs [list [list $j 1.0]]
    } else {
        set qairs [list [list $j [expr {1.0 - $fy}]] [list [expr {$j + 1}] $fy]]
    }
    foreach p $pairs {
        foreach q $qairs {
            lappend out [list [lindex $p 0] [lindex $q 0] [expr {[lindex $p 1] * [lindex $q 1]}]]
        }
    }
    return [list $out [expr {$ox || $oy}]]
}

# Bilinear look-up
proc fugue::interp::bilinear {xs ys table x y} {
    lassign [weights $xs $ys $x $y] ws out
    set v 0.0
    foreach w $ws {
        lassign $w i j k
        set v [expr {$v + $k * [lindex $table $i $j]}]
    }
    return [list $v $out]
}

# ---- waveforms: flat lists {t0 i0 t1 i1 ...}, t rising ----

proc fugue::interp::charge {w} {
    set q 0.0
    set n [expr {[llength $w] / 2}]
    for {set k 1} {$k < $n} {incr k} {
        set t1 [lindex $w [expr {2*$k - 2}]]
        set i1 [lindex $w [expr {2*$k - 1}]]
        set t2 [lindex $w [expr {2*$k}]]
        set i2 [lindex $w [expr {2*$k + 1}]]
        set q [expr {$q + 0.5 * ($t2 - $t1) * ($i1 + $i2)}]
    }
    return $q
}

# Area of |i| over a segment
proc fugue::interp::abs_seg {t1 i1 t2 i2} {
    if {($i1 >= 0 && $i2 >= 0) || ($i1 <= 0 && $i2 <= 0)} {
        return [expr {0.5 * ($t2 - $t1) * abs($i1 + $i2)}]
    }
    set tz [expr {$t1 + ($t2 - $t1) * $i1 / ($i1 - $i2)}]
    return [expr {0.5 * ($tz - $t1) * abs($i1) + 0.5 * ($t2 - $tz) * abs($i2)}]
}

# Time at which the |i| area of a segment reaches A
proc fugue::interp::seg_time {t1 i1 t2 i2 a} {
    if {($i1 > 0 && $i2 < 0) || ($i1 < 0 && $i2 > 0)} {
        set tz [expr {$t1 + ($t2 - $t1) * $i1 / ($i1 - $i2)}]
        set a1 [expr {0.5 * ($tz - $t1) * abs($i1)}]
        if {$a <= $a1} { return [seg_time $t1 $i1 $tz 0.0 $a] }
        return [seg_time $tz 0.0 $t2 $i2 [expr {$a - $a1}]]
    }
    set h [expr {$t2 - $t1}]
    if {$h <= 0} { return $t1 }
    set p [expr {abs($i1)}]
    set s [expr {(abs($i2) - $p) / double($h)}]
    # solve p x + s x^2 / 2 = a, exact when s is 0
    set d [expr {$p + sqrt(max(0.0, $p * $p + 2.0 * $s * $a))}]
    set x [expr {$d > 0 ? 2.0 * $a / $d : 0.0}]
    return [expr {$t1 + min($h, max(0.0, $x))}]
}

# 10 % and 90 % charge times
proc fugue::interp::width {w} {
    set n [expr {[llength $w] / 2}]
    set cum [list 0.0]
    set tot 0.0
    for {set k 1} {$k < $n} {incr k} {
        set tot [expr {$tot + [abs_seg {*}[lrange $w [expr {2*$k - 2}] [expr {2*$k + 1}]]]}]
        lappend cum $tot
    }
    if {$tot <= 0} { fugue::fail "waveform has no charge: no 10-90 % width" }
    set out {}
    foreach frac {0.1 0.9} {
        set target [expr {$frac * $tot}]
        for {set k 1} {$k < $n} {incr k} {
            if {[lindex $cum $k] >= $target} {
                lassign [lrange $w [expr {2*$k - 2}] [expr {2*$k + 1}]] t1 i1 t2 i2
                lappend out [seg_time $t1 $i1 $t2 $i2 [expr {$target - [lindex $cum [expr {$k - 1}]]}]]
                break
            }
        }
    }
    lassign $out t10 t90
    if {$t90 <= $t10} { set t90 [expr {$t10 + 1e-15}] }
    return [list $t10 $t90]
}

# Peak sample: {t i} of the largest |i|, the first of equals
proc fugue::interp::peak {w} {
    if {[llength $w] < 2} { fugue::fail "peak of an empty waveform" }
    lassign [extreme_index $w] ix in
    set ax [expr {abs([lindex $w [expr {2*$ix + 1}]])}]
    set an [expr {abs([lindex $w [expr {2*$in + 1}]])}]
    set k [expr {$ax > $an || ($ax == $an && $ix < $in) ? $ix : $in}]
    return [lrange $w [expr {2*$k}] [expr {2*$k + 1}]]
}

# Value at a time, 0 outside
proc fugue::interp::value_at {w t} {
    set n [expr {[llength $w] / 2}]
    if {$t < [lindex $w 0] || $t > [lindex $w end-1]} { return 0.0 }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $w [expr {2*$mid}]] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t1 [lindex $w [expr {2*$lo}]]
    set t2 [lindex $w [expr {2*$hi}]]
    set i1 [lindex $w [expr {2*$lo + 1}]]
    set i2 [lindex $w [expr {2*$hi + 1}]]
    if {$t2 == $t1} { return $i2 }
    return [expr {$i1 + ($i2 - $i1) * ($t - $t1) / ($t2 - $t1)}]
}

# Reduce a waveform to N points or more
# The ends are set to zero, and the greatest and the least sample and their
# neighbours are kept as they are.  Knots are added where the filtered waveform lies
# farthest from the reduction, weighted by the span they govern.  The other knots' values
# are then the least-squares fit of the waveform with its charge kept
# exactly, which averages out the simulator's trapezoidal ringing that raw
# samples would carry into the reduction.  Where a fitted knot would pass
# an extreme by more than 0.1 % of the peak, another knot is added, up to
# LIMIT points.
proc fugue::interp::reduce {w n {limit 0}} {
    set m [expr {[llength $w] / 2}]
    if {$m < 2} { fugue::fail "waveform of fewer than two points" }
    if {$limit < $n} { set limit $n }
    set q0 [charge $w]
    lassign [extreme_index $w] ix in
    set imax [expr {max(0.0, [lindex $w [expr {2*$ix + 1}]])}]
    set imin [expr {min(0.0, [lindex $w [expr {2*$in + 1}]])}]
    set ip [expr {$imax >= -$imin ? $ix : $in}]
    set slack [expr {1e-3 * max($imax, -$imin)}]
    set fixed [list 0 [expr {$m - 1}]]
    foreach k [list $ix $in] {
        lappend fixed $k [expr {max(0, $k - 1)}] [expr {min($m - 1, $k + 1)}]
    }
    set fixed [lsort -integer -unique $fixed]
    set keep $fixed
    set sm [smooth $w]
    while {1} {
        while {[llength $keep] < min($n, $m)} {
            set best [lindex [farthest $sm $keep] 0]
            if {$best < 0} { break }
            set keep [lsort -integer [linsert $keep 0 $best]]
        }
        # a short waveform frees the extremes' neighbours, then the extremes
        set hold $fixed
        foreach less [list [list 0 [expr {$m - 1}] $ix $in] [list 0 [expr {$m - 1}] $ip] [list 0 [expr {$m - 1}]]] {
            if {[llength $keep] > [llength $hold]} { break }
            set hold $less
        }
        set r [fit $w $keep $hold $q0]
        set over 0
        foreach {t i} $r {
            if {$i > $imax + $slack || $i < $imin - $slack} { set over 1 }
        }
        if {!$over || [llength $keep] >= min($limit, $m)} { break }
        set n [expr {[llength $keep] + 1}]
    }
    return $r
}

# Waveform filtered by 1/4, 1/2, 1/4 over neighbouring samples
# The filter removes a current that alternates from sample to sample, which
# is how trapezoidal ringing shows, so knots are not spent on it.
proc fugue::interp::smooth {w} {
    set m [expr {[llength $w] / 2}]
    set out $w
    for {set k 1} {$k < $m - 1} {incr k} {
        lset out [expr {2*$k + 1}] [expr {0.25 * [lindex $w [expr {2*$k - 1}]] + 0.5 * [lindex $w [expr {2*$k + 1}]] + 0.25 * [lindex $w [expr {2*$k + 3}]]}]
    }
    return $out
}

# Indices of the greatest and the least sample, the first of equals
proc fugue::interp::extreme_index {w} {
    set ix 0
    set in 0
    set m [expr {[llength $w] / 2}]
    for {set k 1} {$k < $m} {incr k} {
        set i [lindex $w [expr {2*$k + 1}]]
        if {$i > [lindex $w [expr {2*$ix + 1}]]} { set ix $k }
        if {$i < [lindex $w [expr {2*$in + 1}]]} { set in $k }
    }
    return [list $ix $in]
}

# Greatest and least sample: {tmax imax tmin imin}
proc fugue::interp::extremes {w} {
    if {[llength $w] < 2} { fugue::fail "extremes of an empty waveform" }
    lassign [extreme_index $w] ix in
    return [concat [lrange $w [expr {2*$ix}] [expr {2*$ix + 1}]] [lrange $w [expr {2*$in}] [expr {2*$in + 1}]]]
}

# Sample farthest from the reduction KEEP, weighted by its span
proc fugue::interp::farthest {w keep} {
    set best -1
    set bestd -1.0
    foreach a [lrange $keep 0 end-1] b [lrange $keep 1 end] {
        if {$b - $a < 2} { continue }
        set ta [lindex $w [expr {2*$a}]]
        set ia [lindex $w [expr {2*$a + 1}]]
        set tb [lindex $w [expr {2*$b}]]
        set ib [lindex $w [expr {2*$b + 1}]]
        for {set k [expr {$a + 1}]} {$k < $b} {incr k} {
            set tk [lindex $w [expr {2*$k}]]
            set ik [lindex $w [expr {2*$k + 1}]]
            set d [expr {abs($ik - ($ia + ($ib - $ia) * ($tk - $ta) / ($tb - $ta))) * ($tb - $ta)}]
            if {$d > $bestd} { set bestd $d; set best $k }
        }
    }
    return [list $best $bestd]
}

# Fit knot values on sample indices KEEP to waveform W
# Knots in FIXED keep their samples (the ends are zero); the rest are the
# least-squares fit of W by the piecewise-linear reduction, under the one
# constraint that the reduction's charge is Q.
proc fugue::interp::fit {w keep fixed q} {
    set n [llength $keep]
    set ts [lmap k $keep { lindex $w [expr {2*$k}] }]
    set v [lmap k $keep { lindex $w [expr {2*$k + 1}] }]
    lset v 0 0.0
    lset v end 0.0

    # mass matrix (tridiagonal), projections of W and charges of the hats
    set diag [lrepeat $n 0.0]
    set off [lrepeat $n 0.0]
    set rhs [lrepeat $n 0.0]
    set hat [lrepeat $n 0.0]
    for {set s 0} {$s < $n - 1} {incr s} {
        set a [lindex $keep $s]
        set b [lindex $keep [expr {$s + 1}]]
        set ta [lindex $ts $s]
        set h [expr {[lindex $ts [expr {$s + 1}]] - $ta}]
        lset diag $s [expr {[lindex $diag $s] + $h / 3.0}]
        lset diag [expr {$s + 1}] [expr {[lindex $diag [expr {$s + 1}]] + $h / 3.0}]
        lset off $s [expr {$h / 6.0}]
        lset hat $s [expr {[lindex $hat $s] + $h / 2.0}]
        lset hat [expr {$s + 1}] [expr {[lindex $hat [expr {$s + 1}]] + $h / 2.0}]

        # exact integrals of W times the two hats over the segment
        set pa 0.0
        set pb 0.0
        for {set k $a} {$k < $b} {incr k} {
            set t1 [lindex $w [expr {2*$k}]]
            set i1 [lindex $w [expr {2*$k + 1}]]
            set t2 [lindex $w [expr {2*$k + 2}]]
            set i2 [lindex $w [expr {2*$k + 3}]]
            set d [expr {$t2 - $t1}]
            set u1 [expr {($t1 - $ta) / $h}]
            set u2 [expr {($t2 - $ta) / $h}]
            set pb [expr {$pb + $d * ($i1 * $u1 / 3.0 + $i2 * $u2 / 3.0 + ($i1 * $u2 + $i2 * $u1) / 6.0)}]
            set pa [expr {$pa + $d * ($i1 * (1 - $u1) / 3.0 + $i2 * (1 - $u2) / 3.0 + ($i1 * (1 - $u2) + $i2 * (1 - $u1)) / 6.0)}]
        }
        lset rhs $s [expr {[lindex $rhs $s] + $pa}]
        lset rhs [expr {$s + 1}] [expr {[lindex $rhs [expr {$s + 1}]] + $pb}]
    }

    # free knots; the fixed ones move to the right-hand side
    set free {}
    set fpos [dict create]
    for {set s 1} {$s < $n - 1} {incr s} {
        if {[lindex $keep $s] ni $fixed} {
            dict set fpos $s [llength $free]
            lappend free $s
        }
    }
    set qfix 0.0
    for {set s 0} {$s < $n} {incr s} {
        if {![dict exists $fpos $s]} { set qfix [expr {$qfix + [lindex $hat $s] * [lindex $v $s]}] }
    }
    if {![llength $free]} {
        if {abs($qfix - $q) > 1e-9 * max(abs($q), 1e-30)} {
            fugue::fail "cannot keep the charge of a waveform of [expr {[llength $w] / 2}] points"
        }
        return [interleave $ts $v]
    }
    set dd {}
    set lo {}
    set bb {}
    set cc {}
    foreach s $free {
        set r [lindex $rhs $s]
        foreach nb [list [expr {$s - 1}] [expr {$s + 1}]] {
            if {![dict exists $fpos $nb]} {
                set r [expr {$r - [lindex $off [expr {min($s, $nb)}]] * [lindex $v $nb]}]
            }
        }
        lappend dd [lindex $diag $s]
        lappend bb $r
        lappend cc [lindex $hat $s]
        set prev [expr {$s - 1}]
        lappend lo [expr {[dict exists $fpos $prev] ? [lindex $off $prev] : 0.0}]
    }

    # minimise with the charge as a Lagrange condition: x = A^-1 b - mu A^-1 c
    set xb [tridiag $lo $dd $bb]
    set xc [tridiag $lo $dd $cc]
    set num [expr {$qfix - $q}]
    set den 0.0
    foreach c $cc x $xb y $xc {
        set num [expr {$num + $c * $x}]
        set den [expr {$den + $c * $y}]
    }
    set mu [expr {$num / $den}]
    foreach s $free x $xb y $xc {
        lset v $s [expr {$x - $mu * $y}]
    }
    return [interleave $ts $v]
}

# Solve a symmetric tridiagonal system: LO (sub-diagonal, first unused), D, B
proc fugue::interp::tridiag {lo d b} {
    set n [llength $d]
    set cp {}
    set dp {}
    for {set k 0} {$k < $n} {incr k} {
        set a [expr {$k ? [lindex $lo $k] : 0.0}]
        set c [expr {$k < $n - 1 ? [lindex $lo [expr {$k + 1}]] : 0.0}]
        set den [expr {[lindex $d $k] - ($k ? $a * [lindex $cp end] : 0.0)}]
        set bk [expr {([lindex $b $k] - ($k ? $a * [lindex $dp end] : 0.0)) / $den}]
        lappend cp [expr {$c / $den}]
        lappend dp $bk
    }
    set x [lrepeat $n 0.0]
    lset x end [lindex $dp end]
    for {set k [expr {$n - 2}]} {$k >= 0} {incr k -1} {
        lset x $k [expr {[lindex $dp $k] - [lindex $cp $k] * [lindex $x [expr {$k + 1}]]}]
    }
    return $x
}

proc fugue::interp::interleave {ts vs} {
    set out {}
    foreach t $ts v $vs { lappend out $t $v }
    return $out
}

# Blend waveforms on a common time axis
# Each pulse's time is mapped piecewise linearly between its landmarks
# (the MARKS every pulse has, such as the input ramp's ends, and its
# greatest and least sample where every pulse has them in the same order)
# and in units of its 10-90 % charge width before the first and after the
# last.  The currents are blended at equal mapped times with the amplitude
# weights AMPS, so each anchored extreme is exactly the weighted sum of the
# grid extremes, and the times with the charge weights WS.  The intervals
# of the sign of the charge still missing are then stretched, and the others
# shrunk, by the same fraction, so the blend's charge is exactly the
# WS-weighted sum of the grid charges.
proc fugue::interp::blend {waves ws {amps {}} {marks {}}} {
    variable stretch_limit
    set n [llength $waves]
    if {![llength $amps]} { set amps $ws }
    if {[llength $ws] != $n || [llength $amps] != $n || ([llength $marks] && [llength $marks] != $n)} {
        fugue::fail "blend of $n waveforms with [llength $ws] charge weights, [llength $amps] amplitude weights and [llength $marks] mark lists"
    }

    # find extremes, widths and the charge to keep
    set ext {}
    set wid {}
    set q 0.0
    set up 0.0
    set down 0.0
    foreach w $waves k $ws {
        set e [extremes $w]
        lappend ext $e
        lassign [width $w] a b
        lappend wid [expr {$b - $a}]
        set q [expr {$q + $k * [charge $w]}]
        set up [expr {$up + $k * max(0.0, [lindex $e 1])}]
        set down [expr {$down - $k * min(0.0, [lindex $e 3])}]
    }
    set lands [landmarks $ext $marks $wid [expr {$up >= $down ? "max" : "min"}]]

    # place every pulse's knots and the landmarks on the common axis
    set us {}
    foreach w $waves land $lands wd $wid {
        foreach {t i} $w { lappend us [to_axis $t $land $wd] }
    }
    for {set s 0} {$s < [llength [lindex $lands 0]]} {incr s} { lappend us $s }
    set merged {}
    foreach u [lsort -real -unique $us] {
        if {[llength $merged] && $u - [lindex $merged end] <= 1e-9 * max(1.0, abs($u))} { continue }
        lappend merged $u
    }

    # blend currents and times
    set out {}
    foreach u $merged {
        set tb 0.0
        set ib 0.0
        foreach w $waves land $lands wd $wid k $ws a $amps {
            set t [from_axis $u $land $wd]
            set tb [expr {$tb + $k * $t}]
            set ib [expr {$ib + $a * [value_at $w $t]}]
        }
        lappend out $tb $ib
    }
    for {set m 2} {$m < [llength $out]} {incr m 2} {
        if {[lindex $out $m] <= [lindex $out [expr {$m - 2}]]} {
            fugue::fail "interpolated pulse time does not rise ([lindex $out [expr {$m - 2}]] s then [lindex $out $m] s)"
        }
    }

    # stretch the intervals to the charge
    set dq [expr {$q - [charge $out]}]
    set area 0.0
    foreach {t1 i1} [lrange $out 0 end-2] {t2 i2} [lrange $out 2 end] {
        set area [expr {$area + ($t2 - $t1) * abs($i1 + $i2) / 2.0}]
    }
    if {$area <= 0} { fugue::fail "interpolated pulse has no current" }
    set f [expr {$dq / $area}]
    if {abs($f) > $stretch_limit} {
        fugue::fail "interpolated pulse misses its charge by [format %.3g $dq] C, [format %.0f [expr {100 * abs($f)}]] % of its current's area"
    }
    set res [lrange $out 0 1]
    set t [lindex $out 0]
    foreach {t1 i1} [lrange $out 0 end-2] {t2 i2} [lrange $out 2 end] {
        set sg [expr {$i1 + $i2 > 0 ? 1 : ($i1 + $i2 < 0 ? -1 : 0)}]
        set t [expr {$t + ($t2 - $t1) * (1.0 + $f * $sg)}]
        lappend res $t $i2
    }
    return $res
}

# Landmark times of each pulse, the same kinds in the same order
# The extreme of the heavier sign is always a landmark, and the other one
# where it reaches LOBE_SHARE of the peak in every pulse and comes in the
# same order.  A smaller lobe is not anchored, because its sample can lie
# anywhere in the pulse's tail or at its start.  A mark is kept where it lies
# on the same side of every anchored extreme in every pulse, by more than
# 0.1 % of the pulse's width.
proc fugue::interp::landmarks {ext marks wid major} {
    variable lobe_share
    set n [llength $ext]
    if {![llength $marks]} { set marks [lrepeat $n {}] }
    set nm [llength [lindex $marks 0]]
    foreach mk $marks {
        if {[llength $mk] != $nm} { fugue::fail "blended pulses have [llength $mk] and $nm marks" }
    }

    # pick the extremes to anchor
    set kinds [list $major]
    set both 1
    foreach e $ext {
        lassign $e tx ix tn in
        if {$ix <= 0 || $in >= 0 || min($ix, -$in) < $lobe_share * max($ix, -$in)} { set both 0 }
    }
    if {$both && [llength [lsort -unique [lmap e $ext { expr {[lindex $e 0] < [lindex $e 2]} }]]] == 1} {
        lappend kinds [expr {$major eq "max" ? "min" : "max"}]
    }

    # keep marks clear of the extremes, on one side of each
    set marked {}
    for {set j 0} {$j < $nm} {incr j} {
        set ok 1
        foreach kind $kinds {
            set sides {}
            foreach e $ext mk $marks wd $wid {
                set d [expr {[lindex $mk $j] - [lindex $e [expr {$kind eq "max" ? 0 : 2}]]}]
                if {abs($d) <= 1e-3 * $wd} { set ok 0 }
                lappend sides [expr {$d > 0}]
            }
            if {[llength [lsort -unique $sides]] > 1} { set ok 0 }
        }
        if {$ok} { lappend marked $j }
    }

    # sort each pulse's landmark times
    set lands {}
    foreach e $ext mk $marks {
        set ts [lmap j $marked { lindex $mk $j }]
        foreach kind $kinds { lappend ts [lindex $e [expr {$kind eq "max" ? 0 : 2}]] }
        lappend lands [lsort -real $ts]
    }
    return $lands
}

# Axis value of a pulse's time T
# Landmark s is at s; outside the landmarks the axis runs in widths WD.
proc fugue::interp::to_axis {t land wd} {
    set last [expr {[llength $land] - 1}]
    if {$t <= [lindex $land 0]} { return [expr {($t - [lindex $land 0]) / $wd}] }
    if {$t >= [lindex $land end]} { return [expr {$last + ($t - [lindex $land end]) / $wd}] }
    for {set s 0} {$s < $last} {incr s} {
        set a [lindex $land $s]
        set b [lindex $land [expr {$s + 1}]]
        if {$t <= $b} { return [expr {$b > $a ? $s + ($t - $a) / ($b - $a) : $s}] }
    }
    return $last
}

# Time of a pulse at axis value U
proc fugue::interp::from_axis {u land wd} {
    set last [expr {[llength $land] - 1}]
    if {$u <= 0} { return [expr {[lindex $land 0] + $u * $wd}] }
    if {$u >= $last} { return [expr {[lindex $land end] + ($u - $last) * $wd}] }
    set s [expr {int(floor($u))}]
    set a [lindex $land $s]
    set b [lindex $land [expr {$s + 1}]]
    return [expr {$a + ($u - $s) * ($b - $a)}]
}
