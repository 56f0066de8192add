# interp.tcl: 1-D and bilinear interpolation with linear extrapolation
# (flagged), and the waveform operations of the noise model (architecture,
# section 6): trapezoid charge, 10-90 % charge width, reduction to at most N
# points keeping the charge exactly, and interpolation of waveforms after
# normalising time by each pulse's 10-90 % charge width, so that the
# interpolated charge equals the same interpolation of the grid charges.
#
# A waveform is a flat list {t0 i0 t1 i1 ...} with rising t.

namespace eval fugue::interp {}

# Interval of X on AXIS (ascending, 1 or more points): {i f outside}, where
# the value is (1-f)*v(i) + f*v(i+1).  Outside the axis f < 0 or f > 1
# (linear extrapolation from the end interval) and outside is 1.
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

# Weights of the grid points for (X, Y) on XS x YS: list of {i j w}, and
# the extrapolation flag.  A one-point YS gives 1-D weights along XS.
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

# Bilinear (or 1-D) interpolation of TABLE (rows over XS, columns over YS).
# Returns {value outside}.
proc fugue::interp::bilinear {xs ys table x y} {
    lassign [weights $xs $ys $x $y] ws out
    set v 0.0
    foreach w $ws {
        lassign $w i j k
        set v [expr {$v + $k * [lindex $table $i $j]}]
    }
    return [list $v $out]
}

# --- waveforms ------------------------------------------------------------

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

# Area of |i| over one trapezoid segment (exact where i changes sign).
proc fugue::interp::abs_seg {t1 i1 t2 i2} {
    if {($i1 >= 0 && $i2 >= 0) || ($i1 <= 0 && $i2 <= 0)} {
        return [expr {0.5 * ($t2 - $t1) * abs($i1 + $i2)}]
    }
    set tz [expr {$t1 + ($t2 - $t1) * $i1 / ($i1 - $i2)}]
    return [expr {0.5 * ($tz - $t1) * abs($i1) + 0.5 * ($t2 - $tz) * abs($i2)}]
}

# Time within the segment (t1, i1)-(t2, i2) at which the area of |i| from t1
# reaches A: the current is linear in the segment, so the area is quadratic
# in time (split at a sign change).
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
    # p x + s x^2 / 2 = a, in the form that is exact when s is 0
    set d [expr {$p + sqrt(max(0.0, $p * $p + 2.0 * $s * $a))}]
    set x [expr {$d > 0 ? 2.0 * $a / $d : 0.0}]
    return [expr {$t1 + min($h, max(0.0, $x))}]
}

# Times at which the running charge of |i| reaches 10 % and 90 % of its total.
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

# Value of waveform W at time T (linear; 0 outside its span).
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

# Reduce W to at most N points: both ends, then repeatedly the sample that
# lies farthest from the current piecewise-linear reduction; the ends are
# set to zero current, and the inner values are then moved in proportion to
# their size so that the trapezoid charge equals W's exactly.
proc fugue::interp::reduce {w n} {
    set m [expr {[llength $w] / 2}]
    if {$m < 2} { fugue::fail "waveform of fewer than two points" }
    set q0 [charge $w]
    set keep [list 0 [expr {$m - 1}]]
    if {$m > $n} {
        while {[llength $keep] < $n} {
            set keep [lsort -integer $keep]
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
                    set il [expr {$ia + ($ib - $ia) * ($tk - $ta) / ($tb - $ta)}]
                    # deviation weighted by the span it governs (an area)
                    set d [expr {abs($ik - $il) * ($tb - $ta)}]
                    if {$d > $bestd} { set bestd $d; set best $k }
                }
            }
            if {$best < 0} { break }
            lappend keep $best
        }
        set keep [lsort -integer $keep]
    } else {
        set keep {}
        for {set k 0} {$k < $m} {incr k} { lappend keep $k }
    }
    set r {}
    foreach k $keep { lappend r [lindex $w [expr {2*$k}]] [lindex $w [expr {2*$k + 1}]] }
    # ends at zero
    lset r 1 0.0
    lset r end 0.0
    return [fix_charge $r $q0]
}

# Move the inner values of R in proportion to |value| so that its charge is Q.
proc fugue::interp::fix_charge {r q} {
    set m [expr {[llength $r] / 2}]
    set dq [expr {$q - [charge $r]}]
    if {$dq == 0.0} { return $r }
    set s 0.0
    for {set k 1} {$k < $m - 1} {incr k} {
        set span [expr {([lindex $r [expr {2*$k + 2}]] - [lindex $r [expr {2*$k - 2}]]) / 2.0}]
        set s [expr {$s + abs([lindex $r [expr {2*$k + 1}]]) * $span}]
    }
    if {$s <= 0} {
        if {$m < 3} { fugue::fail "cannot keep the charge of a two-point waveform" }
        # all inner values zero: spread evenly
        set s 0.0
        for {set k 1} {$k < $m - 1} {incr k} {
            lset r [expr {2*$k + 1}] 1.0
            set s [expr {$s + ([lindex $r [expr {2*$k + 2}]] - [lindex $r [expr {2*$k - 2}]]) / 2.0}]
        }
        set c [expr {$dq / $s}]
        for {set k 1} {$k < $m - 1} {incr k} { lset r [expr {2*$k + 1}] $c }
        return $r
    }
    set c [expr {$dq / $s}]
    for {set k 1} {$k < $m - 1} {incr k} {
        set v [lindex $r [expr {2*$k + 1}]]
        lset r [expr {2*$k + 1}] [expr {$v + $c * abs($v)}]
    }
    return $r
}

# Interpolate waveforms WAVES (list) with weights WS (same length, summing
# to 1; negative when extrapolating): time is normalised per waveform by
# its 10-90 % charge width, the charge density per normalised time is
# blended, and mapped back with the blended t10 and width.  The result's
# charge is sum(w_k * charge_k).
proc fugue::interp::blend {waves ws} {
    set t10 0.0
    set wd 0.0
    set norm {}
    set taus {}
    foreach w $waves k $ws {
        lassign [width $w] a b
        set W [expr {$b - $a}]
        set t10 [expr {$t10 + $k * $a}]
        set wd [expr {$wd + $k * $W}]
        set g {}
        foreach {t i} $w {
            set tau [expr {($t - $a) / $W}]
            lappend g $tau [expr {$i * $W}]
            lappend taus $tau
        }
        lappend norm $g
    }
    if {$wd <= 0} { fugue::fail "interpolated pulse width is not positive ($wd s)" }
    # one time per normalised instant: instants equal up to rounding merge
    set merged {}
    foreach tau [lsort -real -unique $taus] {
        if {[llength $merged] && $tau - [lindex $merged end] <= 1e-9 * max(1.0, abs($tau))} { continue }
        lappend merged $tau
    }
    set taus $merged
    set out {}
    foreach tau $taus {
        set g 0.0
        foreach n $norm k $ws {
            set g [expr {$g + $k * [value_at $n $tau]}]
        }
        lappend out [expr {$t10 + $wd * $tau}] [expr {$g / $wd}]
    }
    return $out
}
