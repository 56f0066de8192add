# Integration ringing

namespace eval fugue::noise {
    # Limits of the ringing check: the longest run of samples allowed to
    # alternate in sign, counted only where the magnitude is above both a
    # share of the peak and a floor.  A current that changes sign at every
    # time step of a picosecond is the integrator's, not the circuit's.  In
    # the ringing scan at 687194e Gear's longest run over 1068 rails is 3
    # samples, also at a tenth of the share and floor, while the
    # trapezoidal rule runs to 3709 and 198 rails pass 8 at ten times both.
    variable ring_samples 8
    variable ring_share 1e-4
    variable ring_floor 1e-9
}

# Longest run of samples that alternate in sign, above the larger of SHARE
# x |peak| and FLOOR.  Returns a dict: samples (the run's length, 0 where no
# sample is above the threshold), from and to (the run's first and last
# times), least and greatest (the magnitudes in the run), peak and
# threshold.  Of runs of equal length the first is given.
proc fugue::interp::ringing {w share floor} {
    set n [llength $w]
    if {$n == 0} { fugue::fail "ringing check of an empty waveform" }
    if {$n % 2} { fugue::fail "ringing check: the waveform has an odd count of values ($n), not time and current pairs" }
    if {$n < 4} { fugue::fail "ringing check: the waveform has fewer than two samples" }

    # read the samples and the peak
    set peak 0.0
    set before ""
    set k 0
    foreach {t i} $w {
        foreach x [list $t $i] {
            if {![fugue::util::finite $x]} {
                fugue::fail "ringing check: sample $k holds '$x', not a finite number"
            }
        }
        if {$before ne "" && $t < $before} {
            fugue::fail "ringing check: time goes back at sample $k ([format %g $t] s after [format %g $before] s)"
        }
        set before $t
        set peak [expr {max($peak, abs($i))}]
        incr k
    }
    set thr [expr {max($share * $peak, $floor)}]

    # scan for the longest alternating run
    set best [dict create samples 0 from 0.0 to 0.0 least 0.0 greatest 0.0]
    set run 0
    set sign 0
    foreach {t i} $w {
        set a [expr {abs($i)}]
        set s [expr {$a > $thr ? ($i > 0 ? 1 : -1) : 0}]
        if {$s == 0} {
            set run 0
        } elseif {$run && $s == -$sign} {
            incr run
            set least [expr {min($least, $a)}]
            set greatest [expr {max($greatest, $a)}]
        } else {
            set run 1
            set from $t
            set least $a
            set greatest $a
        }
        set sign $s
        if {$run > [dict get $best samples]} {
            set best [dict create samples $run from $from to $t least $least greatest $greatest]
        }
    }
    return [dict merge $best [dict create peak $peak threshold $thr]]
}

# Refuse a rail current that rings
# The trapezoidal rule leaves an undamped alternation at stiff nodes, which
# biases the kept extremes and the charge; Gear integration (method=gear in
# the cell's spice_options) damps it.
proc fugue::noise::check_ringing {w rail what} {
    variable ring_samples
    variable ring_share
    variable ring_floor
    set r [fugue::interp::ringing $w $ring_share $ring_floor]
    if {[dict get $r samples] > $ring_samples} {
        fugue::fail [format "%s: the %s current alternates in sign over %d consecutive samples from %.1f ps to %.1f ps at %.3g to %.3g nA (peak %.3g uA; at most %d samples above max(%g of the peak, %g nA)); run the cell with method=gear" \
            $what [string toupper $rail] [dict get $r samples] [expr {[dict get $r from] * 1e12}] [expr {[dict get $r to] * 1e12}] \
            [expr {[dict get $r least] * 1e9}] [expr {[dict get $r greatest] * 1e9}] [expr {[dict get $r peak] * 1e6}] \
            $ring_samples $ring_share [expr {$ring_floor * 1e9}]]
    }
    return $r
}
