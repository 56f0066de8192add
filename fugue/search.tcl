# Constraint searches

namespace eval fugue::search {
    # confirmed bracket
    variable resolution 0.25e-12
    variable first_step 2e-12
    # limits, counts
    variable trial_limit 14
    variable widen_limit 8
    # Passing margins under minus this are flat tails far from the
    # boundary, so they are not used to place trials.
    variable trust 0.5
    # criteria: delay limit, glitch limit, pulse height
    variable delay_share 1.10
    variable glitch_share 0.10
    # Output counts as settled once inside this band around its final level,
    # kept under the glitch limit so that the settling tail is not a glitch.
    variable settle_share 0.05
    # Pushout under 0.1 % of the relaxed delay is taken as 0.1 %, so that
    # the margin stays finite on runs far on the passing side.
    variable pushout_floor 1e-3
    variable t0 30e-12
    # window past the last clock edge, and past a later data edge (this
    # many of the cell's delay, at least the floor)
    variable tail_clock 200e-12
    variable tail_share 2.0
    variable tail_floor 50e-12
    # first trial of each table
    variable starts {setup 20e-12 hold 0.0 pulse 40e-12}
    # Edges of a clocked history lie this far apart, end to start, and the
    # free nets are read this long after the last: the window that a
    # storage node gets to resolve after a clock edge
    variable history_spacing 200e-12
    variable rail_margin 1e-3
    variable types {setup_rising setup_falling hold_rising hold_falling min_pulse_width}
    # instances simulated by table type, since the last reset (two to a transient)
    variable runs [dict create]
}

# ---- one point -----------------------------------------------------------

# Search options over the defaults
proc fugue::search::options {opts} {
    variable resolution
    variable first_step
    variable trial_limit
    variable widen_limit
    variable trust
    set o [dict create resolution $resolution step $first_step trials $trial_limit \
        widen $widen_limit trust $trust progress ""]
    dict for {k v} $opts {
        if {![dict exists $o $k]} { fugue::fail "search option '$k' is not known ([dict keys $o])" }
        dict set o $k $v
    }
    return $o
}

# New search of one point
# SLOPE is the expected margin slope (per second, negative) or "".
proc fugue::search::start {name seed slope opts} {
    set o [options $opts]
    return [dict create name $name seed $seed hint $slope \
        step [dict get $o step] resolution [dict get $o resolution] \
        trial_limit [dict get $o trials] widen_limit [dict get $o widen] trust [dict get $o trust] \
        trials {} fail {} pass {} weight_fail 1.0 weight_pass 1.0 last_end "" \
        widths {} status open value "" check 0]
}

proc fugue::search::known {m} {
    return [expr {$m ne "none" && $m ne ""}]
}

# Read a trial's result
# A result is pass or fail, with a margin that is a number or none.  A
# margin must be positive on a failing run and not positive on a passing one.
proc fugue::search::parse {result name} {
    set st [lindex $result 0]
    set m [expr {[llength $result] > 1 ? [lindex $result 1] : "none"}]
    if {[llength $result] < 1 || [llength $result] > 2 || $st ni {pass fail}
        || ($m ne "none" && ![fugue::util::finite $m])
        || ($m ne "none" && $st eq "fail" && $m <= 0)
        || ($m ne "none" && $st eq "pass" && $m > 0)} {
        fugue::fail "$name: garbled trial result '$result' (pass or fail with a margin or none)"
    }
    return [list $st $m]
}

# Margin slope from the latest two known margins, or the hint
proc fugue::search::slope {s} {
    set pts {}
    foreach t [dict get $s trials] {
        lassign $t x st m
        if {[known $m]} { lappend pts [list $x $m] }
    }
    if {[llength $pts] >= 2} {
        lassign [lindex $pts end-1] x1 m1
        lassign [lindex $pts end] x2 m2
        if {$x2 != $x1} {
            set k [expr {($m2 - $m1) / double($x2 - $x1)}]
            if {$k < 0} { return $k }
        }
    }
    return [dict get $s hint]
}

proc fugue::search::clamp {x lo hi} {
    return [expr {min(max($x, $lo), $hi)}]
}

# Next trial of an open search
proc fugue::search::propose {s} {
    set d [dict get $s resolution]
    if {![llength [dict get $s trials]]} { return [dict get $s seed] }
    set f [dict get $s fail]
    set p [dict get $s pass]

    # widen from the one end known
    if {$f eq "" || $p eq ""} {
        set span [expr {[dict get $s step] * (1 << ([llength [dict get $s trials]] - 1))}]
        set k [slope $s]
        if {$p eq ""} {
            lassign $f xf mf
            if {[known $mf] && $k ne ""} {
                return [clamp [expr {$xf - $mf / $k + $d / 2.0}] [expr {$xf + $d}] [expr {$xf + $span}]]
            }
            return [expr {$xf + $span}]
        }
        lassign $p xp mp
        if {[known $mp] && $k ne ""} {
            return [clamp [expr {$xp - $mp / $k - $d / 2.0}] [expr {$xp - $span}] [expr {$xp - $d}]]
        }
        return [expr {$xp - $span}]
    }

    # Place the trial one step inside an end when the estimate lies that
    # close, so that a failing (or passing) result there ends the search.
    lassign $f xf
    lassign $p xp
    set r [estimate $s]
    if {$xp - $xf <= 2 * $d} {
        return [expr {$r >= ($xf + $xp) / 2.0 ? $xp - $d : $xf + $d}]
    }
    if {$r >= $xp - $d} { return [expr {$xp - $d}] }
    if {$r <= $xf + $d} { return [expr {$xf + $d}] }
    return $r
}

# Boundary estimate inside the bracket
# Regula falsi with the Illinois weights where both margins are known,
# Newton from one end with the slope otherwise, and the middle when the
# bracket did not halve over the last two trials.
proc fugue::search::estimate {s} {
    lassign [dict get $s fail] xf mf
    lassign [dict get $s pass] xp mp
    set mid [expr {($xf + $xp) / 2.0}]
    set ws [dict get $s widths]
    if {[llength $ws] >= 3 && [lindex $ws end] > 0.5 * [lindex $ws end-2]} { return $mid }
    if {[known $mf] && [known $mp]} {
        set a [expr {$mf * [dict get $s weight_fail]}]
        set b [expr {$mp * [dict get $s weight_pass]}]
        return [expr {$xf + $a * ($xp - $xf) / ($a - $b)}]
    }
    set k [slope $s]
    set r $mid
    if {$k ne "" && [known $mf]} {
        set r [expr {$xf - $mf / $k}]
    } elseif {$k ne "" && [known $mp]} {
        set r [expr {$xp - $mp / $k}]
    }
    # a slope that points outside the bracket is not trusted
    if {$r <= $xf || $r >= $xp} { return $mid }
    return $r
}

# Take the result of trial X
proc fugue::search::update {s x result} {
    set name [dict get $s name]
    lassign [parse $result $name] st m
    if {[known $m] && $m < -[dict get $s trust]} { set m none }
    dict lappend s trials [list $x $st $m]
    set bracket [expr {[dict get $s fail] ne "" && [dict get $s pass] ne ""}]
    set other [expr {$st eq "pass" ? "fail" : "pass"}]
    set end [dict get $s $st]
    set inward [expr {$end eq "" || ($st eq "pass" ? $x < [lindex $end 0] : $x > [lindex $end 0])}]
    if {$inward} {
        dict set s $st [list $x $m]
        # halve the margin of an end kept twice
        if {$bracket && [dict get $s last_end] eq $st} {
            dict set s weight_$other [expr {[dict get $s weight_$other] * 0.5}]
        }
        dict set s weight_$st 1.0
        dict set s last_end $st
    }
    set f [dict get $s fail]
    set p [dict get $s pass]
    set n [llength [dict get $s trials]]

    # a check at the group's worst that passes ends the search there
    if {[dict get $s check] && $n == 1 && $st eq "pass"} {
        dict set s status done
        dict set s value $x
        return $s
    }
    if {$f ne "" && $p ne ""} {
        set w [expr {[lindex $p 0] - [lindex $f 0]}]
        if {$w <= 0} {
            fugue::fail "$name: passes at [ps [lindex $p 0]] but fails at [ps [lindex $f 0]] above it"
        }
        dict lappend s widths $w
        if {$w <= [dict get $s resolution] * (1 + 1e-9)} {
            dict set s status done
            dict set s value [lindex $p 0]
            return $s
        }
        if {$n >= [dict get $s trial_limit]} {
            fugue::fail "$name: no confirmed boundary within [dict get $s trial_limit] trials (bracket [ps [lindex $f 0]] to [ps [lindex $p 0]])"
        }
    } else {
        if {$n - 1 >= [dict get $s widen_limit]} {
            set at [expr {$p eq "" ? "fails up to [ps [lindex $f 0]]" : "passes down to [ps [lindex $p 0]]"}]
            fugue::fail "$name: no bracket after [dict get $s widen_limit] widenings ($at)"
        }
        if {$n >= [dict get $s trial_limit]} {
            fugue::fail "$name: no bracket within [dict get $s trial_limit] trials"
        }
    }
    return $s
}

# Margin slope at the confirmed bracket, or ""
proc fugue::search::final_slope {s} {
    lassign [dict get $s fail] xf mf
    lassign [dict get $s pass] xp mp
    if {[known $mf] && [known $mp] && $xp > $xf} {
        set k [expr {($mp - $mf) / double($xp - $xf)}]
        if {$k < 0} { return $k }
    }
    return ""
}

proc fugue::search::ps {x} {
    return "[format %.3f [expr {$x * 1e12}]] ps"
}

# ---- tables in diagonal waves ----------------------------------------------

# Seed and slope of point I J from its solved neighbours
# Inside the table the seed lies on the plane through the three neighbours
# before it.  On the first row or column it lies on the line through the two
# points before it, in the units of AXES (the table's index values, or the
# point numbers when AXES is empty), or at the one point before it.
proc fugue::search::seed_of {solved key i j start {axes {}}} {
    set near {}
    foreach {di dj} {1 0 0 1 1 1 2 0 0 2} {
        set id [list $key [expr {$i - $di}] [expr {$j - $dj}]]
        lappend near [expr {[dict exists $solved $id] ? [dict get $solved $id] : ""}]
    }
    lassign $near a b c a2 b2
    if {$a ne "" && $b ne "" && $c ne ""} {
        set seed [expr {[dict get $a value] + [dict get $b value] - [dict get $c value]}]
    } elseif {$a ne "" && $a2 ne ""} {
        set seed [extend [dict get $a2 value] [dict get $a value] [lindex $axes 0] $i]
    } elseif {$a ne ""} {
        set seed [dict get $a value]
    } elseif {$b ne "" && $b2 ne ""} {
        set seed [extend [dict get $b2 value] [dict get $b value] [lindex $axes 1] $j]
    } elseif {$b ne ""} {
        set seed [dict get $b value]
    } else {
        return [list $start "" ""]
    }
    set near [lrange $near 0 2]
    set ks {}
    set miss 0.0
    foreach n $near {
        if {$n eq ""} { continue }
        if {[dict get $n slope] ne ""} { lappend ks [dict get $n slope] }
        set miss [expr {max($miss, [dict get $n miss])}]
    }
    set k [expr {[llength $ks] ? [tcl::mathop::+ {*}$ks] / [llength $ks] : ""}]
    return [list $seed $k $miss]
}

# Table of group G searched first at point I J: the one that gave the
# worst at the point before, else the first of KEYS
proc fugue::search::first_member {worst g i j keys} {
    foreach {pi pj} [list [expr {$i - 1}] $j $i [expr {$j - 1}]] {
        set u [list $g $pi $pj]
        if {[dict exists $worst $u]} { return [lindex [dict get $worst $u] 1] }
    }
    return [lindex $keys 0]
}

# Value at point K on the line through V2 at K-2 and V1 at K-1 of AXIS
proc fugue::search::extend {v2 v1 axis k} {
    if {[llength $axis] > $k} {
        set x0 [lindex $axis [expr {$k - 2}]]
        set x1 [lindex $axis [expr {$k - 1}]]
        set x2 [lindex $axis $k]
        if {$x1 != $x0} { return [expr {$v1 + ($v1 - $v2) * ($x2 - $x1) / double($x1 - $x0)}] }
    }
    return [expr {2.0 * $v1 - $v2}]
}

# Solve tables of points, every open point one trial a round
# TABLES maps a key to a dict: n1 n2 start label, and optionally axes (the
# index values of both axes, for the seeds), group and corner (rows of first
# trials from a seed corner, in place of the neighbours').  EVALUATE is called at
# global level with a dict {key i j} -> x and returns {key i j} -> result.
# A point starts once the points before it in both indexes are solved.
# Tables of one group (the side states of one table) are only needed for
# their worst, the greatest value at each point.  One of them, the one that
# gave the worst at the point before, is searched first; each other one then
# takes a first trial at that value, and a pass there ends its search with
# that value, because its own boundary lies no higher.
# Returns a dict: tables (key -> {values rows trials N}), rounds, trials.
proc fugue::search::run {tables evaluate {opts {}}} {
    set o [options $opts]
    set solved [dict create]
    set open [dict create]
    set total 0
    set members [dict create]
    set group_of [dict create]
    dict for {key t} $tables {
        incr total [expr {[dict get $t n1] * [dict get $t n2]}]
        dict set group_of $key [expr {[dict exists $t group] ? [dict get $t group] : [list $key]}]
        dict lappend members [dict get $group_of $key] $key
    }
    # per group point: lead table, and the worst so far {value key}
    set lead [dict create]
    set worst [dict create]
    set round 0
    set ntrials 0
    while {[dict size $solved] < $total} {
        # start points whose neighbours are solved
        dict for {g keys} $members {
            set t [dict get $tables [lindex $keys 0]]
            for {set i 0} {$i < [dict get $t n1]} {incr i} {
                for {set j 0} {$j < [dict get $t n2]} {incr j} {
                    set ready 1
                    foreach key $keys {
                        foreach {pi pj} [list [expr {$i - 1}] $j $i [expr {$j - 1}]] {
                            if {$pi >= 0 && $pj >= 0 && ![dict exists $solved [list $key $pi $pj]]} { set ready 0 }
                        }
                    }
                    if {!$ready} { continue }
                    set u [list $g $i $j]
                    if {![dict exists $lead $u]} { dict set lead $u [first_member $worst $g $i $j $keys] }
                    set lk [dict get $lead $u]
                    foreach key $keys {
                        set id [list $key $i $j]
                        if {[dict exists $solved $id] || [dict exists $open $id]} { continue }
                        if {$key ne $lk && ![dict exists $solved [list $lk $i $j]]} { continue }
                        set tk [dict get $tables $key]
                        lassign [seed_of $solved $key $i $j [dict get $tk start] \
                            [expr {[dict exists $tk axes] ? [dict get $tk axes] : {}}]] seed k miss
                        # first trial at the seed corner's answer
                        if {[dict exists $tk corner]} { set seed [lindex [dict get $tk corner] $i $j] }
                        set s [start "[dict get $tk label] point ($i,$j)" $seed $k $opts]
                        # first step the neighbours' seed miss
                        if {$miss ne ""} {
                            set d [dict get $o resolution]
                            dict set s step [clamp $miss [expr {2 * $d}] [expr {8 * [dict get $o step]}]]
                        }
                        if {$key ne $lk} {
                            dict set s seed [lindex [dict get $worst $u] 0]
                            dict set s check 1
                        }
                        dict set open $id $s
                    }
                }
            }
        }

        # one trial per open point
        incr round
        set trials [dict create]
        dict for {id s} $open { dict set trials $id [propose $s] }
        if {[dict get $o progress] ne ""} {
            uplevel #0 [list {*}[dict get $o progress] $round [dict size $trials] [dict size $solved] $total]
        }
        set res [uplevel #0 [list {*}$evaluate $trials]]
        dict for {id x} $trials {
            incr ntrials
            set s [dict get $open $id]
            if {![dict exists $res $id]} { fugue::fail "[dict get $s name]: no result for its trial" }
            set s [update $s $x [dict get $res $id]]
            if {[dict get $s status] eq "done"} {
                lassign $id key i j
                dict set solved $id [dict create value [dict get $s value] slope [final_slope $s] \
                    trials [llength [dict get $s trials]] miss [expr {abs([dict get $s value] - [dict get $s seed])}]]
                dict unset open $id
                set u [list [dict get $group_of $key] $i $j]
                if {![dict exists $worst $u] || [dict get $s value] > [lindex [dict get $worst $u] 0]} {
                    dict set worst $u [list [dict get $s value] $key]
                }
            } else {
                dict set open $id $s
            }
        }
    }

    # tables of values
    set out [dict create rounds $round trials $ntrials]
    dict for {key t} $tables {
        set rows {}
        set n 0
        for {set i 0} {$i < [dict get $t n1]} {incr i} {
            set row {}
            for {set j 0} {$j < [dict get $t n2]} {incr j} {
                set r [dict get $solved [list $key $i $j]]
                lappend row [dict get $r value]
                incr n [dict get $r trials]
            }
            lappend rows $row
        }
        dict set out tables $key [dict create values $rows trials $n]
    }
    return $out
}

# ---- stimulus --------------------------------------------------------------

# Source levels {l0 l1 l2 l3 t1 t2 t3 t4}: l0 until t1, then straight
# segments to l1 at t2, l2 at t3 and l3 at t4.

# The corners of a level held lie far past any window, because a
# breakpoint in the first picoseconds can stall the start.
proc fugue::search::steady {a} {
    return [list $a $a $a $a 1e-6 2e-6 3e-6 4e-6]
}

# Edge from A to B with its 50 % crossing at T
proc fugue::search::edge {a b t tr} {
    set e [expr {$t + $tr / 2.0}]
    return [list $a $b $b $b [expr {$t - $tr / 2.0}] $e [expr {$e + 1e-9}] [expr {$e + 2e-9}]]
}

# End of a source's last change, or 0 when it holds its level
proc fugue::search::last_edge {src} {
    lassign $src l0 l1 l2 l3 t1 t2 t3 t4
    if {$l3 != $l2} { return $t4 }
    if {$l2 != $l1} { return $t3 }
    if {$l1 != $l0} { return $t2 }
    return 0.0
}

# Pulse from A to B and back, crossing 50 % at TA and TB
# A pulse shorter than its ramp is a triangle whose top lies below B.
proc fugue::search::pulse {a b ta tb tr} {
    set h [expr {$tr / 2.0}]
    if {$tb - $ta >= $tr} {
        return [list $a $b $b $a [expr {$ta - $h}] [expr {$ta + $h}] [expr {$tb - $h}] [expr {$tb + $h}]]
    }
    set frac [expr {($tb - $ta + $tr) / (2.0 * $tr)}]
    if {$frac <= 0} { return [steady $a] }
    set tm [expr {($ta + $tb) / 2.0}]
    set top [expr {$a + ($b - $a) * $frac}]
    set t4 [expr {$tb + $h}]
    return [list $a $top [expr {($a + $top) / 2.0}] $a [expr {$ta - $h}] $tm [expr {($tm + $t4) / 2.0}] $t4]
}

# Clock, storage variable and output of a cell with a criterion
proc fugue::search::pins {cell} {
    set c [fugue::catalogue::get $cell]
    if {[dict get $c kind] ni {flop latch icg}} {
        fugue::fail "cell $cell: kind [dict get $c kind] has no constraint criterion in FUGUE"
    }
    if {[llength [dict get $c outputs]] != 1} {
        fugue::fail "cell $cell: the constraint criteria take one output"
    }
    return [list [dict get $c clock] [lindex [dict get $c state] 0] [lindex [dict get $c outputs] 0]]
}

# Short name of a table type: setup, hold or pulse
proc fugue::search::family {type} {
    return [expr {$type eq "min_pulse_width" ? "pulse" : [lindex [split $type _] 0]}]
}

# Clock level before the edge that a table's type is related to
proc fugue::search::clock_before {type} {
    if {[string match *_rising $type]} { return 0 }
    if {[string match *_falling $type]} { return 1 }
    fugue::fail "constraint type '$type' is not known"
}

# Value stored by the edge from state S to the clock level C1
proc fugue::search::stored {cell s c1} {
    lassign [pins $cell] clock q
    if {[fugue::catalogue::get $cell kind] ne "flop"} {
        # an open latch stores its data as it closes
        if {![fugue::catalogue::open_in $cell $s] || [fugue::catalogue::open_in $cell [dict merge $s [dict create $clock $c1]]]} {
            fugue::fail "cell $cell: the clock edge to $c1 does not close the latch in {$s}"
        }
        return [fugue::catalogue::eval_bool [dict get [fugue::catalogue::get $cell latch] data_in] $s]
    }
    set after [fugue::catalogue::next_state $cell [dict merge $s [dict create $q 0]] $clock $c1]
    set a [dict get $after $q]
    set after [fugue::catalogue::next_state $cell [dict merge $s [dict create $q 1]] $clock $c1]
    if {[dict get $after $q] != $a} { fugue::fail "cell $cell: the clock edge to $c1 keeps the old value in {$s}" }
    return $a
}

# Stimulus of one instance
# TYPE and EDGE name the table, PIN its constrained pin, SIDE the levels
# of the other inputs, SD and SC the constrained and the clock slews.
# Returns a dict: tref (the time the output delay is taken from), end (the
# last input edge's end), clock_end (the last clock edge's end), before (the
# state at the start), stored (the value the trial's clock edges leave
# stored), expect (the output's final level), crit (capture, keep or
# pulse), rel and rslew (the relaxed arc {pin output-edge} and its slew, for
# capture), sources.
proc fugue::search::stimulus {cell pin type edge side x sd sc} {
    variable t0
    lassign [pins $cell] clock q out
    set kind [fugue::catalogue::get $cell kind]
    set trc [fugue::noise::ramp $sc]
    set trd [fugue::noise::ramp $sd]
    set up [expr {$edge eq "rise"}]
    set src [dict create]
    if {$type eq "min_pulse_width"} {
        lassign [pulse_stimulus $cell $side $up $x $trc] before tc end clocksrc from
        set cend $end
        dict set src $clock $clocksrc
    } else {
        set c0 [clock_before $type]
        set c1 [expr {!$c0}]
        set d0 [expr {!$up}]
        if {[string match setup_* $type]} {
            set dstore $up
            set tc [expr {$t0 + max($trc / 2.0, $x + $trd / 2.0)}]
            set td [expr {$tc - $x}]
        } else {
            set dstore $d0
            set tc [expr {$t0 + max($trc / 2.0, $trd / 2.0 - $x)}]
            set td [expr {$tc + $x}]
        }
        dict set src $clock [edge $c0 $c1 $tc $trc]
        dict set src $pin [edge $d0 $up $td $trd]
        set cend [expr {$tc + $trc / 2.0}]
        set end [expr {max($cend, $td + $trd / 2.0)}]

        # state at the start: a flop holds the opposite of the value it
        # captures; a latch is open and holds its data
        set at [dict merge $side [dict create $clock $c0 $pin $dstore]]
        set qs [stored $cell $at $c1]
        set before [dict merge $side [dict create $clock $c0 $pin $d0]]
        if {$kind eq "flop"} {
            dict set before $q [expr {!$qs}]
        } else {
            dict set before $q [fugue::catalogue::eval_bool [dict get [fugue::catalogue::get $cell latch] data_in] $before]
            if {![fugue::catalogue::open_in $cell $before]} {
                fugue::fail "cell $cell $type: the latch is not open before the clock edge"
            }
        }
        set after [dict merge $before [dict create $clock $c1 $pin $up $q $qs]]
        set from [expr {$kind eq "latch" ? $pin : $clock}]
    }
    dict for {p v} $side {
        if {![dict exists $src $p]} { dict set src $p [steady $v] }
    }

    # criterion from the output's levels before and after
    set o0 [dict get [fugue::catalogue::outputs_of $cell $before] $out]
    set own 0
    if {$type eq "min_pulse_width"} {
        lassign [pulse_outcome $cell $before $up] o1 own qs
    } else {
        set o1 [dict get [fugue::catalogue::outputs_of $cell $after] $out]
    }
    set st [dict create end $end clock_end $cend before $before stored $qs expect $o1 rel "" rslew "" sources $src]
    if {$own} {
        dict set st crit pulse
        dict set st tref $tc
    } elseif {$o1 == $o0} {
        dict set st crit keep
        dict set st tref $t0
    } else {
        dict set st crit capture
        set oe [expr {$o1 ? "rise" : "fall"}]
        if {$from eq $clock} {
            dict set st tref $tc
            dict set st rel [list $clock $oe]
            dict set st rslew $sc
        } else {
            dict set st tref $td
            dict set st rel [list $from $oe]
            dict set st rslew $sd
        }
    }
    return $st
}

# Clock pulse of a pulse-width run
# UP 1 is a high pulse.  A flop captures on the pulse's capturing edge, a
# latch stores through its open pulse, and a clock gate passes a high
# pulse or stores during a low one.  Returns {before tc end clock-source
# pin-that-causes}; tc is the edge the output is timed from.
proc fugue::search::pulse_stimulus {cell side up x trc} {
    variable t0
    lassign [pins $cell] clock q out
    set kind [fugue::catalogue::get $cell kind]
    set a [expr {!$up}]
    set b [expr {!$a}]
    set first [expr {$t0 + $trc / 2.0}]
    set src [pulse $a $b $first [expr {$first + $x}] $trc]
    set s [dict merge $side [dict create $clock $a]]
    switch -- $kind {
        flop {
            # capture on the first edge or on the second
            set on [dict get [fugue::catalogue::get $cell ff] clocked_on]
            set first_captures [expr {![fugue::catalogue::eval_bool $on $s]}]
            if {$first_captures} {
                set qs [stored $cell $s $b]
                set tc $first
            } else {
                set qs [stored $cell [dict merge $s [dict create $clock $b]] $a]
                set tc [expr {$first + max($x, 0.0)}]
                set src [pulse $a $b [expr {$tc - $x}] $tc $trc]
            }
            dict set s $q [expr {!$qs}]
        }
        latch {
            # the open pulse stores the data
            set open [dict merge $s [dict create $clock $b]]
            if {![fugue::catalogue::open_in $cell $open] || [fugue::catalogue::open_in $cell $s]} {
                fugue::fail "cell $cell: the [expr {$up ? {high} : {low}}] pulse does not open the latch"
            }
            set qs [fugue::catalogue::eval_bool [dict get [fugue::catalogue::get $cell latch] data_in] $open]
            dict set s $q [expr {!$qs}]
            set tc $first
        }
        icg {
            set data [fugue::catalogue::eval_bool [dict get [fugue::catalogue::get $cell latch] data_in] $s]
            if {!$data} { fugue::fail "cell $cell: pulse-width side {$side} leaves the gate disabled" }
            if {$up} {
                # high pulse passes with the gate open
                dict set s $q 1
                set tc $first
            } else {
                # low pulse stores the enable; GCLK rises on the second edge
                dict set s $q 0
                set tc [expr {$first + max($x, 0.0)}]
                set src [pulse $a $b [expr {$tc - $x}] $tc $trc]
            }
        }
    }
    set end [expr {max($tc + $trc / 2.0, [last_edge $src])}]
    return [list $s $tc $end $src $clock]
}

# Output after a pulse from state S, whether it is a pulse of its own, and
# the value stored after it
proc fugue::search::pulse_outcome {cell s up} {
    lassign [pins $cell] clock q out
    set kind [fugue::catalogue::get $cell kind]
    set a [dict get $s $clock]
    set mid [fugue::catalogue::next_state $cell $s $clock [expr {!$a}]]
    set last [fugue::catalogue::next_state $cell $mid $clock $a]
    set o [dict get [fugue::catalogue::outputs_of $cell $last] $out]
    return [list $o [expr {$kind eq "icg" && $up}] [dict get $last $q]]
}

# ---- clocked history ---------------------------------------------------------

# Clock level that a cell's storing edge ends at: a flop's capturing
# level, a latch's closed one
proc fugue::search::store_level {cell} {
    lassign [pins $cell] clock
    set c [fugue::catalogue::get $cell]
    if {[dict get $c kind] eq "flop"} {
        return [fugue::catalogue::eval_bool [dict get $c ff clocked_on] [dict create $clock 1]]
    }
    return [expr {![fugue::catalogue::eval_bool [dict get $c latch enable] [dict create $clock 1]]}]
}

# History that leaves the state BEFORE
# The clock is held at the level before the storing edge, and the edge
# stores WANT.  Where BEFORE's inputs would store another value, the fewest
# of PINS that change it are held at their other level through the edge.
# Where BEFORE's clock sits at the other level, the clock then moves back,
# and last the held PINS move to BEFORE's levels, in order.  A trial's WANT
# is the opposite of the value that it stores.  Returns {from moves back}:
# the held state the history starts from, the pins moved, and 1 where the
# clock moves back.
proc fugue::search::history {cell pins before want} {
    lassign [pins $cell] clock q
    set k [store_level $cell]
    set back [expr {[dict get $before $clock] != $k}]
    set sets [list {}]
    foreach p $pins {
        foreach m $sets { lappend sets [concat $m [list $p]] }
    }
    foreach moves [lsort -command {apply {{a b} { expr {[llength $a] - [llength $b]}}}} $sets] {
        set from $before
        foreach p $moves { dict set from $p [expr {![dict get $before $p]}] }
        dict set from $clock [expr {!$k}]
        dict set from $q $want
        if {![fugue::catalogue::consistent $cell $from]} { continue }
        set s [fugue::catalogue::next_state $cell $from $clock $k]
        if {[dict get $s $q] != $want} { continue }
        if {$back} { set s [fugue::catalogue::next_state $cell $s $clock [expr {!$k}]] }
        foreach p $moves { set s [fugue::catalogue::next_state $cell $s $p [dict get $before $p]] }
        set same 1
        dict for {key v} $before {
            if {[dict get $s $key] != $v} { set same 0 }
        }
        if {!$same} { continue }
        set canon [dict create]
        foreach key [concat [fugue::catalogue::get $cell inputs] [fugue::catalogue::get $cell state]] {
            dict set canon $key [dict get $from $key]
        }
        return [list $canon $moves $back]
    }
    fugue::fail "cell $cell: no storing clock edge from held inputs stores $want and leads to {$before}"
}

# Pins a history may move: the constrained pin, or for a pulse every input
# but the clock
proc fugue::search::history_pins {cell pin type} {
    if {$type ne "min_pulse_width"} { return [list $pin] }
    lassign [pins $cell] clock
    return [lsearch -all -inline -not -exact [fugue::catalogue::get $cell inputs] $clock]
}

# Internal nets of the netlist that the catalogue gives no level
proc fugue::search::free_nets {cell} {
    set c [fugue::catalogue::get $cell]
    set ni [fugue::netlist::of $cell]
    set out {}
    dict for {net nodes} [dict get $ni nets] {
        if {$net in [dict get $ni ports] || [dict exists $c nets $net]} { continue }
        lappend out $net
    }
    return $out
}

# Start level of a free net read at V
# A level within 1 mV of a rail starts 1 mV inside it.  SDFLx1's net 16
# started at VDD, with M20 off and its source at VDD, leaves the device's
# internal drain node singular at the operating point, and 0.1 mV inside
# VDD converges.
proc fugue::search::off_rail {v vdd} {
    variable rail_margin
    foreach rail [list 0.0 $vdd] inside [list $rail_margin [expr {-$rail_margin}]] {
        if {abs($v - $rail) < $rail_margin} { return [expr {$rail + $inside}] }
    }
    return $v
}

# Sources of a history from FROM: the storing clock edge, the clock back
# where BACK is 1, then each moved pin
# Edges are a spacing apart, end to start, and the nets are read a spacing
# after the last one.  Returns {sources tread}.
proc fugue::search::history_sources {cell from moves back tr} {
    variable t0
    variable history_spacing
    lassign [pins $cell] clock
    set c [dict get $from $clock]
    set gap [expr {$tr + $history_spacing}]
    set t [expr {$t0 + $tr / 2.0}]
    if {$back} {
        set src [dict create $clock [pulse $c [expr {!$c}] $t [expr {$t + $gap}] $tr]]
        set t [expr {$t + $gap}]
    } else {
        set src [dict create $clock [edge $c [expr {!$c}] $t $tr]]
    }
    foreach p $moves {
        set t [expr {$t + $gap}]
        dict set src $p [edge [dict get $from $p] [expr {![dict get $from $p]}] $t $tr]
    }
    foreach p [fugue::catalogue::get $cell inputs] {
        if {![dict exists $src $p]} { dict set src $p [steady [dict get $from $p]] }
    }
    return [list $src [expr {$t + $tr / 2.0 + $history_spacing}]]
}

# Levels of every free net after each history that the tables of CTXS
# start from.  Returns CTXS with each context's histories: {from moves
# back} -> {net volts}.
proc fugue::search::histories {ctxs tables} {
    dict for {cell ctx} $ctxs {
        set hs [dict create]
        dict for {key t} $tables {
            lassign $key kc tkey edge side start
            if {$kc ne $cell || $start ne "clocked"} { continue }
            lassign $tkey pin type
            lassign [slews $ctx $tkey 0 0] sd sc
            set st [stimulus $cell $pin $type $edge $side 0.0 $sd $sc]
            set h [history $cell [history_pins $cell $pin $type] [dict get $st before] [expr {![dict get $st stored]}]]
            dict set hs $h [dict get $st before]
        }
        dict set ctxs $cell histories [history_levels $cell [dict get $ctx head] [dict get $ctx load] \
            [dict get $ctx history_slew] $hs]
    }
    return $ctxs
}

# Levels of CELL's free nets after each history of HS, {from moves back}
# -> the state it leaves, two histories to a run on the held-start
# constraint circuit HEAD with LOAD on the outputs and edges of SLEW
# Each run also reads the catalogued nets and the outputs, and a history
# that leaves one of them more than the glitch limit off its level stops
# the session.  Returns {from moves back} -> {net volts}.
proc fugue::search::history_levels {cell head load slew hs} {
    variable glitch_share
    set vdd [fugue::kitinfo vdd]
    set tr [fugue::noise::ramp $slew]
    set ni [fugue::netlist::of $cell]
    set outs [fugue::catalogue::get $cell outputs]
    set free [free_nets $cell]
    set read [concat $free [dict keys [fugue::catalogue::get $cell nets]]]
    lassign [fugue::deck::template history] - point
    set order [dict keys $hs]
    set points {}
    set pairs {}
    for {set n 0} {$n < [llength $order]} {incr n 2} {
        set pair [list [lindex $order $n] [lindex $order [expr {min($n + 1, [llength $order] - 1)}]]]
        set alt [dict create cl $load]
        set meas {}
        set keys {}
        set saves {}
        set tstop 0.0
        foreach h $pair slot {xa xb} {
            lassign $h from moves back
            lassign [history_sources $cell $from $moves $back $tr] src tread
            set tstop [expr {max($tstop, $tread + 1e-12)}]
            set alt [dict merge $alt [instance_params $cell $slot [dict create sources $src before $from]]]
            foreach net $read {
                set k ${slot}_[fugue::deck::param_name $net]
                set node "v([fugue::deck::inner [lindex [dict get $ni nets $net] 0] $slot])"
                lappend meas "meas tran $k find $node at=[fugue::util::num $tread]"
                lappend keys $k
                lappend saves $node
            }
            foreach o $outs {
                lappend meas "meas tran ${slot}_$o find v(${slot}_$o) at=[fugue::util::num $tread]"
                lappend keys ${slot}_$o
                lappend saves v(${slot}_$o)
            }
        }
        foreach k $keys { lappend meas "echo \"@@ID@ $k = \$&$k\"" }
        set block [fugue::deck::fill $point [dict create alter [fugue::deck::alter_lines $alt] \
            tstop [fugue::util::num $tstop] maxstep [fugue::util::num [fugue::noise::maxstep $tr]] \
            saves [join [lsort -unique $saves] { }] measures [join $meas \n]]]
        set names [lsort -unique [lmap h $pair { fugue::catalogue::state_name $cell [lindex $h 0] }]]
        lappend points [dict create block $block wave 0 keys $keys label "$cell clocked histories from [join $names { and }]"]
        lappend pairs $pair
    }
    puts "  $cell: [llength $points] runs of clocked histories"
    set res [lindex [fugue::ngspice::run [list [dict create head $head points $points]]] 0]
    set levels [dict create]
    foreach pr $res pair $pairs {
        set v [dict get $pr values]
        foreach h $pair slot {xa xb} {
            set before [dict get $hs $h]
            set expect [dict merge [fugue::catalogue::net_levels $cell $before] [fugue::catalogue::outputs_of $cell $before]]
            dict for {net lv} $expect {
                set got [dict get $v ${slot}_[fugue::deck::param_name $net]]
                if {abs($got - $lv * $vdd) > $glitch_share * $vdd} {
                    fugue::fail "$cell: the clocked history from [fugue::catalogue::state_name $cell [lindex $h 0]] leaves net $net at [format %.3f $got] V, not at [expr {$lv * $vdd}] V of [fugue::catalogue::state_name $cell $before]"
                }
            }
            set start [dict create]
            foreach net $free {
                dict set start $net [off_rail [dict get $v ${slot}_[fugue::deck::param_name $net]] $vdd]
            }
            dict set levels $h $start
        }
    }
    return $levels
}

# ---- deck ----------------------------------------------------------------

# Deck head and point block of a cell
# FREE 1 gives every free net of both instances an .ic, for the start that a
# clocked history leaves.
proc fugue::search::head {cell opt {free 0}} {
    set c [fugue::catalogue::get $cell]
    set ni [fugue::netlist::of $cell]
    lassign [pins $cell] clock q out
    set params {cl=1e-15}
    set src {}
    set inst {}
    set loads {}
    set ic {}
    foreach x {xa xb} {
        foreach p [dict get $c inputs] {
            set n ${x}_$p
            foreach k {l0 l1 l2 l3} { lappend params ${n}_$k=0 }
            foreach k {t1 t2 t3 t4} v {1e-12 2e-12 3e-12 4e-12} { lappend params ${n}_$k=$v }
            set pw "0 \{${n}_l0\} \{${n}_t1\} \{${n}_l0\}"
            foreach k {2 3 4} l {1 2 3} { append pw " \{${n}_t$k\} \{${n}_l$l\}" }
            lappend src "v$n $n 0 pwl($pw)"
        }
        set ports {}
        foreach p [dict get $ni ports] {
            lappend ports [expr {$p in [concat [dict get $c inputs] [dict get $c outputs]] ? "${x}_$p" : $p}]
        }
        lappend inst [join $ports " "]
        foreach o [dict get $c outputs] { lappend loads "cl_${x}_$o ${x}_$o 0 \{cl\}" }
        lassign [fugue::deck::state_lines $cell $ni .ic $x] lines pp
        lappend ic $lines
        foreach p $pp { lappend params "[lindex $p 0]=0" }
        if {$free} {
            lassign [fugue::deck::net_lines $ni [free_nets $cell] $x] lines pp
            lappend ic $lines
            foreach p $pp { lappend params $p=0 }
        }
    }
    set fields [dict create cell $cell corner [fugue::kitinfo corner_name] \
        header [dict get $opt header] netlist [dict get $opt netlist] \
        params [fugue::deck::wrap .param $params] sources [join $src \n] \
        ports_a [lindex $inst 0] ports_b [lindex $inst 1] loads [join $loads \n] \
        ic [join $ic \n] options [dict get $opt options] qa xa_$out qb xb_$out]
    lassign [fugue::deck::template constraint] circ point
    set point [fugue::deck::fill $point [dict create qa xa_$out qb xb_$out]]
    return [list [fugue::deck::fill $circ $fields] $point]
}

# Alter values of one instance, with the free nets' LEVELS (volts) where
# it starts from a clocked history
proc fugue::search::instance_params {cell x st {levels {}}} {
    set vdd [fugue::kitinfo vdd]
    set alt [dict create]
    dict for {p lv} [dict get $st sources] {
        foreach k {l0 l1 l2 l3} v [lrange $lv 0 3] { dict set alt ${x}_${p}_$k [expr {$v * $vdd}] }
        foreach k {t1 t2 t3 t4} v [lrange $lv 4 7] { dict set alt ${x}_${p}_$k $v }
    }
    set before [dict get $st before]
    dict for {net lv} [fugue::catalogue::net_levels $cell $before] {
        dict set alt lv_${x}_$net [expr {$lv * $vdd}]
    }
    dict for {o lv} [fugue::catalogue::outputs_of $cell $before] {
        dict set alt lv_${x}_$o [expr {$lv * $vdd}]
    }
    dict for {net v} $levels {
        dict set alt lv_${x}_[fugue::deck::param_name $net] $v
    }
    return $alt
}

# Check the kit's thresholds
# Ramps are placed by their 50 % crossings.
proc fugue::search::thresholds {} {
    set h [fugue::kitinfo header]
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        if {[dict get $h $k] != 50} { fugue::fail "kit header $k is [dict get $h $k], and the constraint deck places edges at 50 %" }
    }
}

# ---- context ---------------------------------------------------------------

# Constraint tables of the kit's cell: {pin related type edges index_1 index_2}
# in the kit's order, one per pin and type, in SI.
proc fugue::search::kit_tables {cell} {
    variable types
    set kc [fugue::kitdb::cell $cell]
    set ts [dict get [fugue::kitinfo header] time_si]
    set out [dict create]
    foreach t [dict get $kc tables] {
        set type [dict get $t timing_type]
        if {[dict get $t group] ne "timing" || $type ni $types
            || [dict get $t kind] ni {rise_constraint fall_constraint} || ![dict exists $t index_1]} { continue }
        set key [list [dict get $t pin] $type]
        set edge [string map {_constraint ""} [dict get $t kind]]
        if {![dict exists $out $key]} {
            set ix {}
            foreach i {index_1 index_2} {
                set v {}
                if {[dict exists $t $i]} {
                    foreach x [dict get $t $i] { lappend v [expr {$x * $ts}] }
                }
                lappend ix $v
            }
            dict set out $key [dict create pin [dict get $t pin] related [dict get $t related] type $type \
                edges {} index_1 [lindex $ix 0] index_2 [lindex $ix 1]]
        }
        set edges [dict get $out $key edges]
        if {$edge ni $edges} { dict set out $key edges [lappend edges $edge] }
    }
    if {![dict size $out]} { fugue::fail "cell $cell: the kit Liberty has no constraint tables" }
    return $out
}

# Side states of a table: levels of the inputs outside the test
# Sides where the constrained pin cannot change what is stored, or where
# a clock gate stays disabled through a pulse, are left out.
proc fugue::search::sides {cell pin type} {
    lassign [pins $cell] clock q out
    set kind [fugue::catalogue::get $cell kind]
    set others [lsearch -all -inline -not -exact [fugue::catalogue::get $cell inputs] $clock]
    if {$type ne "min_pulse_width"} {
        set others [lsearch -all -inline -not -exact $others $pin]
    }
    set all [list {}]
    foreach p $others {
        set next {}
        foreach s $all {
            foreach v {0 1} { lappend next [dict merge $s [dict create $p $v]] }
        }
        set all $next
    }
    set out {}
    foreach s $all {
        if {$type eq "min_pulse_width"} {
            if {$kind eq "icg" && ![fugue::catalogue::eval_bool [dict get [fugue::catalogue::get $cell latch] data_in] $s]} {
                continue
            }
        } else {
            set c0 [clock_before $type]
            set v0 [stored $cell [dict merge $s [dict create $clock $c0 $pin 0]] [expr {!$c0}]]
            set v1 [stored $cell [dict merge $s [dict create $clock $c0 $pin 1]] [expr {!$c0}]]
            if {$v0 == $v1} { continue }
        }
        lappend out $s
    }
    if {![llength $out]} { fugue::fail "cell $cell: no side state lets $pin matter for $type" }
    return $out
}

proc fugue::search::side_name {side} {
    set parts {}
    dict for {p v} $side { lappend parts $p$v }
    return [join $parts _]
}

# Search context of a cell
# RELAXED maps {pin output-edge} to {slew delay ...}: the slowest side
# state's delay of each arc at the smallest load.
proc fugue::search::context {cell opt relaxed load} {
    variable tail_share
    variable tail_floor
    thresholds
    lassign [pins $cell] clock q out
    lassign [head $cell $opt] h point
    set tables [kit_tables $cell]
    set ctx [dict create cell $cell head $h head_clocked [lindex [head $cell $opt 1] 0] point $point \
        relaxed $relaxed load $load tables $tables clock $clock out $out histories {}]
    # histories at the smallest slew of the cell's tables
    set slews {}
    dict for {tkey t} $tables { lappend slews {*}[dict get $t index_1] {*}[dict get $t index_2] }
    dict set ctx history_slew [tcl::mathfunc::min {*}$slews]
    # window after a data edge later than the clock
    dict set ctx data_tail [expr {max($tail_floor, $tail_share * [scale $ctx])}]
    return $ctx
}

# Constrained and clock slews of point I J of table TKEY
proc fugue::search::slews {ctx tkey i j} {
    set t [dict get $ctx tables $tkey]
    set sd [lindex [dict get $t index_1] $i]
    set sc [expr {[dict get $t type] eq "min_pulse_width" ? $sd : [lindex [dict get $t index_2] $j]}]
    return [list $sd $sc]
}

# Relaxed delay of arc REL {pin output-edge} at slew S
proc fugue::search::relaxed_at {ctx rel s} {
    set r [dict get $ctx relaxed]
    if {![dict exists $r $rel]} { fugue::fail "[dict get $ctx cell]: no relaxed delays of $rel" }
    set xs {}
    set d {}
    foreach {a b} [dict get $r $rel] { lappend xs $a; lappend d $b }
    if {[llength $xs] == 1} { return [lindex $d 0] }
    lassign [fugue::interp::locate $xs $s] i f
    return [expr {(1 - $f) * [lindex $d $i] + $f * [lindex $d [expr {$i + 1}]]}]
}

# ---- simulation --------------------------------------------------------------

# Transient end and step of one trial
# A storage node left near its balance by an edge close to the clock's can
# take well over a hundred picoseconds to fall either way, so the window
# runs 200 ps, or four relaxed delays where a delay is timed, past the last
# clock edge.  After a later data edge, which meets a closed stage, it runs
# two of the cell's delays (at least 50 ps).  The step follows the faster of
# the two ramps, and the sources' breakpoints land on every ramp corner.
proc fugue::search::window {ctx st sd sc} {
    variable tail_clock
    set hold $tail_clock
    if {[dict get $st rel] ne ""} {
        set hold [expr {max($hold, 4 * [relaxed_at $ctx [dict get $st rel] [dict get $st rslew]])}]
    }
    set tstop [expr {max([dict get $st clock_end] + $hold, [dict get $st end] + [dict get $ctx data_tail])}]
    set ramp [expr {min([fugue::noise::ramp $sd], [fugue::noise::ramp $sc])}]
    return [list $tstop [fugue::noise::maxstep $ramp]]
}

# Delay scale of a cell: its slowest relaxed delay at the smallest slew
proc fugue::search::scale {ctx} {
    set d 0.0
    dict for {rel pairs} [dict get $ctx relaxed] { set d [expr {max($d, [lindex $pairs 1])}] }
    return $d
}

# Measure trials, two instances to a transient
# CTXS maps a cell to its context.  A trial is {cell tkey edge side i j x
# ?start?} with TKEY {pin type} and START held (the default) or clocked.
# Trials of one cell with the same start and time step share a transient,
# partnered in order of their windows, and an odd one runs on both
# instances.  Returns per trial a dict: the stimulus's crit, expect, rel,
# rslew and tref, with the measured values.
proc fugue::search::measure {ctxs trials} {
    variable runs
    set vdd [fugue::kitinfo vdd]

    # stimulus, window and step of each trial
    set prep {}
    set groups [dict create]
    set k 0
    foreach tr $trials {
        lassign $tr cell tkey edge side i j x start
        if {$start eq ""} { set start held }
        lassign $tkey pin type
        set ctx [dict get $ctxs $cell]
        lassign [slews $ctx $tkey $i $j] sd sc
        set st [stimulus $cell $pin $type $edge $side $x $sd $sc]
        set levels {}
        if {$start eq "clocked"} {
            set h [history $cell [history_pins $cell $pin $type] [dict get $st before] [expr {![dict get $st stored]}]]
            if {![dict exists $ctx histories $h]} { fugue::fail "$cell $pin $type $edge: no clocked history from [fugue::catalogue::state_name $cell [lindex $h 0]]" }
            set levels [dict get $ctx histories $h]
        } elseif {$start ne "held"} {
            fugue::fail "start '$start' is not known (held or clocked)"
        }
        lassign [window $ctx $st $sd $sc] tstop step
        set label [format "%s %s %s %s%s %s %d,%d (slews %.4g/%.4g ps) x=%.4g ps" $cell $pin $type $edge \
            [expr {[dict size $side] ? " [side_name $side]" : ""}] $start $i $j \
            [expr {$sd * 1e12}] [expr {$sc * 1e12}] [expr {$x * 1e12}]]
        lappend prep [dict create st $st tstop $tstop label $label levels $levels]
        dict lappend groups [list $cell $start [fugue::util::num $step]] [list $tstop $k]
        incr k
    }

    # partners by window within each cell and step
    set jobs {}
    set jidx [dict create]
    set place [dict create]
    dict for {g members} $groups {
        lassign $g cell start step
        set ctx [dict get $ctxs $cell]
        if {![dict exists $jidx [list $cell $start]]} {
            dict set jidx [list $cell $start] [llength $jobs]
            lappend jobs [dict create head [dict get $ctx [expr {$start eq "clocked" ? "head_clocked" : "head"}]] points {}]
        }
        set order [lmap m [lsort -real -index 0 $members] { lindex $m 1 }]
        for {set n 0} {$n < [llength $order]} {incr n 2} {
            set ka [lindex $order $n]
            set kb [expr {$n + 1 < [llength $order] ? [lindex $order [expr {$n + 1}]] : $ka}]
            set pa [lindex $prep $ka]
            set pb [lindex $prep $kb]
            set alt [dict create cl [dict get $ctx load]]
            foreach slot {xa xb} p [list $pa $pb] {
                set alt [dict merge $alt [instance_params $cell $slot [dict get $p st] [dict get $p levels]]]
            }
            set tstop [expr {max([dict get $pa tstop], [dict get $pb tstop])}]
            # a run that stalls is run again at half the step
            set fields [dict create alter [fugue::deck::alter_lines $alt] tstep 1p tstop [fugue::util::num $tstop] \
                maxstep $step tend [fugue::util::num [expr {$tstop - 1e-12}]] \
                tc_a [fugue::util::num [dict get $pa st tref]] tc_b [fugue::util::num [dict get $pb st tref]] \
                half [fugue::util::num [expr {0.5 * $vdd}]] \
                band [fugue::util::num [expr {$::fugue::search::settle_share * $vdd}]]]
            set block [fugue::deck::fill [dict get $ctx point] $fields]
            set retry [fugue::deck::fill [dict get $ctx point] [dict replace $fields maxstep [fugue::util::num [expr {$step / 2.0}]]]]
            set label [dict get $pa label]
            if {$kb != $ka} { append label " with [dict get $pb label]" }
            set ji [dict get $jidx [list $cell $start]]
            set job [lindex $jobs $ji]
            dict lappend job points [dict create block $block retry $retry wave 0 label $label \
                keys {a_end a_delay a_glitch a_peak b_end b_delay b_glitch b_peak}]
            lset jobs $ji $job
            set pi [expr {[llength [dict get $job points]] - 1}]
            dict set place $ka [list $ji $pi a]
            if {$kb != $ka} { dict set place $kb [list $ji $pi b] }
            foreach kk [lsort -unique [list $ka $kb]] {
                dict incr runs [list $cell [lindex $trials $kk 1 1]] [expr {$kb == $ka ? 2 : 1}]
            }
        }
    }

    set res [fugue::ngspice::run $jobs]
    set out {}
    for {set k 0} {$k < [llength $prep]} {incr k} {
        lassign [dict get $place $k] ji pi slot
        set v [dict get [lindex $res $ji $pi] values]
        set info [dict remove [dict get [lindex $prep $k] st] sources before end]
        dict set info values [dict create end [dict get $v ${slot}_end] \
            delay [dict get $v ${slot}_delay] glitch [dict get $v ${slot}_glitch] peak [dict get $v ${slot}_peak]]
        lappend out $info
    }
    return $out
}

# Criterion of one instance
# capture: the output ends at the expected level, its delay from the
# causing edge is at most 110 % of the relaxed delay, and it does not
# glitch past 10 % of VDD once settled.  The margin is the log of the
# pushout over its limit, or of the glitch over its limit when that fails,
# and none when the wrong value is stored.
# keep: the output holds its level, no excursion past 10 % of VDD.
# pulse: the output pulses to within 10 % of the far rail and returns.
proc fugue::search::judge {ctx info} {
    variable delay_share
    variable glitch_share
    variable pushout_floor
    set vdd [fugue::kitinfo vdd]
    set v [dict get $info values]
    set expect [dict get $info expect]
    set limit [expr {$glitch_share * $vdd}]
    if {abs([dict get $v end] - $expect * $vdd) > $limit} {
        return {fail none}
    }
    set g [dict get $v glitch]
    switch -- [dict get $info crit] {
        capture {
            set delay [dict get $v delay]
            if {$delay <= 0} { return {fail none} }
            set rel [relaxed_at $ctx [dict get $info rel] [dict get $info rslew]]
            set push [expr {$delay / $rel - 1.0}]
            set m [expr {log(max($push, $pushout_floor) / ($delay_share - 1.0))}]
            if {$g > $limit} {
                return [list fail [expr {max($m, log($g / $limit))}]]
            }
            if {$delay > $delay_share * $rel} { return [list fail $m] }
            return [list pass [expr {min($m, 0.0)}]]
        }
        keep {
            set m [expr {log(max($g, $pushout_floor * $limit) / $limit)}]
            if {$g > $limit} { return [list fail $m] }
            return [list pass [expr {min($m, 0.0)}]]
        }
        pulse {
            set short [expr {$vdd - [dict get $v peak]}]
            set m [expr {log(max($short, $pushout_floor * $limit) / $limit)}]
            if {$short > $limit} { return [list fail $m] }
            return [list pass [expr {min($m, 0.0)}]]
        }
        default { fugue::fail "criterion '[dict get $info crit]' is not known" }
    }
}

# Evaluate search trials
# Trials are {{cell tkey edge side} i j} -> x.
proc fugue::search::evaluate {ctxs trials} {
    set list {}
    set ids {}
    dict for {id x} $trials {
        lassign $id key i j
        lassign $key cell tkey edge side start
        lappend list [list $cell $tkey $edge $side $i $j $x $start]
        lappend ids $id
    }
    set out [dict create]
    foreach id $ids info [measure $ctxs $list] {
        set cell [lindex $id 0 0]
        dict set out $id [judge [dict get $ctxs $cell] $info]
    }
    return $out
}

# ---- fugue::search::constraints ------------------------------------------------

# Constraint tables of several cells, searched together
# SPECS maps a cell to {opt relaxed load}.  SEED is a seed library from
# seed_read, or "" for a cold search.
proc fugue::search::constraints {specs {seed ""}} {
    variable runs
    set runs [dict create]
    return [fugue::stage "timing constraints" {
        if {$seed ne ""} {
            puts "  constraints seeded from [dict get $seed file] (sha256 [dict get $seed digest])"
        }
        set ctxs [dict create]
        set tables [dict create]
        dict for {cell spec} $specs {
            lassign $spec opt relaxed load
            set ctx [context $cell $opt $relaxed $load]
            dict set ctxs $cell $ctx
            set tables [dict merge $tables [cell_tables $ctx $seed]]
        }
        set ctxs [histories $ctxs $tables]
        set sol [run $tables [list fugue::search::evaluate $ctxs] \
            [dict create progress fugue::search::progress]]
        assemble $ctxs $tables $sol
    }]
}

# Search tables of one cell, each side state, edge and start a table of
# its own
# Each point starts from the state that a clocked history leaves and from
# the held state, and the table takes the worse.  The clocked start is
# searched first, because the floating nets that it sets slow the master.
proc fugue::search::cell_tables {ctx seed} {
    variable starts
    set cell [dict get $ctx cell]
    set tables [dict create]
    dict for {tkey t} [dict get $ctx tables] {
        lassign $tkey pin type
        set n1 [llength [dict get $t index_1]]
        set n2 [expr {$type eq "min_pulse_width" ? 1 : [llength [dict get $t index_2]]}]
        set first [dict get $starts [family $type]]
        set seeds [dict create]
        foreach start {clocked held} {
            foreach side [sides $cell $pin $type] {
                foreach edge [dict get $t edges] {
                    set key [list $cell $tkey $edge $side $start]
                    set label "$cell $pin $type $edge[expr {[dict size $side] ? " [side_name $side]" : ""}] $start"
                    set entry [dict create n1 $n1 n2 $n2 \
                        start $first label $label axes [list [dict get $t index_1] [dict get $t index_2]] \
                        group [list $cell $tkey $edge]]
                    # both starts take the same seed rows
                    if {$seed ne ""} {
                        if {![dict exists $seeds [list $side $edge]]} {
                            dict set seeds [list $side $edge] [corner_seeds $ctx $seed $key]
                        }
                        dict set entry corner [dict get $seeds [list $side $edge]]
                    }
                    dict set tables $key $entry
                }
            }
        }
    }
    return $tables
}

proc fugue::search::progress {round n solved total} {
    puts [format "  constraints round %d: %d trials, %d of %d points solved" $round $n $solved $total]
    flush stdout
}

# Tables of each cell, the worst over side states
# Returns per cell: groups (each {pin related type index_1 ?index_2? rise
# ?fall?}), and runs, points and trials by setup, hold and pulse.
proc fugue::search::assemble {ctxs tables sol} {
    variable runs
    set out [dict create]
    dict for {cell ctx} $ctxs {
        set groups {}
        set counts [dict create setup 0 hold 0 pulse 0]
        set points $counts
        set trials $counts
        dict for {tkey t} [dict get $ctx tables] {
            lassign $tkey pin type
            set short [family $type]
            set g [dict create pin $pin related [dict get $t related] type $type index_1 [dict get $t index_1]]
            if {$type ne "min_pulse_width"} { dict set g index_2 [dict get $t index_2] }
            foreach edge [dict get $t edges] {
                set worst {}
                dict for {key tt} $tables {
                    lassign $key kc kt ke
                    if {$kc ne $cell || $kt ne $tkey || $ke ne $edge} { continue }
                    set tab [dict get $sol tables $key]
                    dict incr points $short [expr {[dict get $tt n1] * [dict get $tt n2]}]
                    dict incr trials $short [dict get $tab trials]
                    set rows [dict get $tab values]
                    if {![llength $worst]} {
                        set worst $rows
                    } else {
                        set worst [lmap a $worst b $rows { lmap x $a y $b { expr {max($x, $y)} } }]
                    }
                }
                if {$type eq "min_pulse_width"} { set worst [lmap r $worst { lindex $r 0 }] }
                dict set g $edge $worst
            }
            lappend groups $g
        }
        dict for {rk n} $runs {
            lassign $rk rc rt
            if {$rc ne $cell} { continue }
            set short [family $rt]
            dict set counts $short [expr {[dict get $counts $short] + $n / 2.0}]
        }
        dict set out $cell [dict create groups $groups runs $counts points $points trials $trials]
    }
    return $out
}

# ---- seed corner ---------------------------------------------------------------

namespace eval fugue::search {
    # table variables of a seed library, by table kind
    variable seed_variables {
        constraint {constrained_pin_transition related_pin_transition}
        mpw {constrained_pin_transition}
        delay {input_net_transition total_output_net_capacitance}
    }
}

# Read a seed library
# Returns a dict: file, digest (sha256), header and library (libread's).
proc fugue::search::seed_read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fugue::fail "seed library $path: missing or unreadable"
    }
    # Drop libread's copy of the text, because libread keeps a file's text
    # for the whole session and a seed can be written again within it.
    unset -nocomplain fugue::libread::files($path)
    set digest [fugue::cache::file_digest $path]
    if {[catch {
        set header [fugue::libread::header $path]
        set lib [fugue::libread::parse $path]
    } msg]} {
        fugue::fail "seed library $msg"
    }
    return [dict create file $path digest $digest header $header library $lib]
}

# Named child group of G, or ""
proc fugue::search::seed_group {g type name} {
    foreach c [fugue::libread::subgroups $g $type] {
        if {[lindex [dict get $c args] 0] eq $name} { return $c }
    }
    return ""
}

# One table of a seed library, in SI
# The table is KIND (rise_constraint, cell_fall ...) of the timing group of
# PIN related to RELATED, of TYPE or of any type when TYPE is "".  VARS
# names its variables, as seed_variables does.  Returns {index_1 index_2
# rows}; a 1-D table has index_2 {} and rows of one value.
proc fugue::search::seed_table {seed cell pin related type kind vars} {
    variable seed_variables
    set path [dict get $seed file]
    set h [dict get $seed header]

    # find the group
    set cg [seed_group [dict get $seed library] cell $cell]
    if {$cg eq ""} { fugue::fail "seed library $path: no cell $cell" }
    set pg [seed_group $cg pin $pin]
    if {$pg eq ""} { fugue::fail "seed library $path:[dict get $cg line]: cell $cell has no pin $pin" }
    set found {}
    foreach t [fugue::libread::subgroups $pg timing] {
        if {[fugue::libread::attr $t related_pin ""] ne $related} { continue }
        if {$type ne "" && [fugue::libread::attr $t timing_type combinational] ne $type} { continue }
        lappend found {*}[fugue::libread::subgroups $t $kind]
    }
    set what "cell $cell pin $pin [expr {$type ne "" ? "$type " : ""}]$kind related to $related"
    if {![llength $found]} { fugue::fail "seed library $path:[dict get $pg line]: no $what" }
    if {[llength $found] > 1} {
        fugue::fail "seed library $path:[dict get [lindex $found 1] line]: [llength $found] tables of $what, where one is needed"
    }
    set tb [lindex $found 0]
    set line [dict get $tb line]

    # check the template's variables, for their units
    set names [dict get $seed_variables $vars]
    set tmpl [lindex [dict get $tb args] 0]
    if {![dict exists $h templates $tmpl]} {
        fugue::fail "seed library $path:$line: $what has template '$tmpl', which the library does not define"
    }
    set scales {}
    foreach n $names k {variable_1 variable_2} ix {index_1 index_2} {
        set v [expr {[dict exists $h templates $tmpl $k] ? [dict get $h templates $tmpl $k] : ""}]
        if {$n ne "" && $v ne $n} {
            fugue::fail "seed library $path:$line: $what has $k '$v' in template $tmpl, not $n"
        }
        lappend scales [expr {$n eq "total_output_net_capacitance" ? [dict get $h cap_si] : [dict get $h time_si]}]
    }

    # read the index and the values
    set t [fugue::libread::table_index $path $tb $h {}]
    set ixs {}
    foreach ix {index_1 index_2} n $names s $scales {
        if {$n eq ""} { lappend ixs {}; continue }
        if {![dict exists $t $ix] || ![llength [dict get $t $ix]]} { fugue::fail "seed library $path:$line: $what has no $ix" }
        lappend ixs [lmap x [dict get $t $ix] { expr {$x * $s} }]
    }
    lassign $ixs i1 i2
    set raw [fugue::libread::attr $tb values ""]
    set vline [fugue::libread::attr_line $tb values]
    set ts [dict get $h time_si]
    set rows [lmap r $raw { lmap x [fugue::libread::numbers $r "seed library $path:$vline: $what"] { expr {$x * $ts} } }]
    if {![llength $i2]} {
        if {[llength $rows] != 1} { fugue::fail "seed library $path:$vline: $what has [llength $rows] rows, not one" }
        set rows [lmap x [lindex $rows 0] { list $x }]
    }
    set width [expr {[llength $i2] ? [llength $i2] : 1}]
    if {[llength $rows] != [llength $i1] || [llength [lsearch -all -inline -not [lmap r $rows { llength $r }] $width]]} {
        fugue::fail "seed library $path:$vline: $what has values that are not [llength $i1] x $width"
    }
    return [list $i1 $i2 $rows]
}

# Value of a seed table at X and Y
# A seed indexed unlike the search is interpolated at the searched point,
# and extrapolated linearly past its ends.
proc fugue::search::seed_at {table x {y 0.0}} {
    lassign $table i1 i2 rows
    if {![llength $i2]} { set i2 [list $y] }
    return [lindex [fugue::interp::bilinear $i1 $i2 $rows $x $y] 0]
}

# Clock-to-output arc {clock edge} that scales the seed of table KEY
# This is the arc that the run times, or where it times none from the clock
# (a kept output, a pulse, a latch timed from its data) the slower of the
# clock's arcs at this corner, at the clock slew SC.
proc fugue::search::seed_arc {ctx key sd sc} {
    lassign $key cell tkey edge side
    lassign $tkey pin type
    set clock [dict get $ctx clock]
    set rel [dict get [stimulus $cell $pin $type $edge $side 0.0 $sd $sc] rel]
    if {[lindex $rel 0] eq $clock} { return $rel }
    set arc ""
    foreach oe {rise fall} {
        if {![dict exists $ctx relaxed [list $clock $oe]]} { continue }
        set d [relaxed_at $ctx [list $clock $oe] $sc]
        if {$arc eq "" || $d > $slowest} {
            set arc [list $clock $oe]
            set slowest $d
        }
    }
    if {$arc eq ""} { fugue::fail "$cell: no relaxed delay from $clock to scale a seed with" }
    return $arc
}

# First trials of table KEY from the seed corner
# Each point takes the seed's value at its slews, times this corner's
# relaxed clock-to-output delay over the seed's cell_rise or cell_fall of
# the same arc, both at the point's clock slew and the smallest load.
# Returns rows of seconds.
proc fugue::search::corner_seeds {ctx seed key} {
    lassign $key cell tkey edge side
    lassign $tkey pin type
    set clock [dict get $ctx clock]
    set t [dict get $ctx tables $tkey]
    set mpw [expr {$type eq "min_pulse_width"}]
    set con [seed_table $seed $cell $pin $clock $type ${edge}_constraint [expr {$mpw ? "mpw" : "constraint"}]]
    set n1 [llength [dict get $t index_1]]
    set n2 [expr {$mpw ? 1 : [llength [dict get $t index_2]]}]
    set delays [dict create]
    set rows {}
    for {set i 0} {$i < $n1} {incr i} {
        set row {}
        for {set j 0} {$j < $n2} {incr j} {
            lassign [slews $ctx $tkey $i $j] sd sc
            set arc [seed_arc $ctx $key $sd $sc]
            set oe [lindex $arc 1]
            if {![dict exists $delays $oe]} {
                dict set delays $oe [seed_table $seed $cell [dict get $ctx out] $clock "" cell_$oe delay]
            }
            set d [seed_at [dict get $delays $oe] $sc [dict get $ctx load]]
            if {$d <= 0} {
                fugue::fail "seed library [dict get $seed file]: cell $cell cell_$oe from $clock is [ps $d] at [ps $sc] and [dict get $ctx load] F, not a delay to scale by"
            }
            set v [expr {$mpw ? [seed_at $con $sd] : [seed_at $con $sd $sc]}]
            lappend row [expr {$v * [relaxed_at $ctx $arc $sc] / $d}]
        }
        lappend rows $row
    }
    return $rows
}

# Check that a seed holds every table that the searches of CELLS read
# This runs before the delay runs, so that a seed short of a table stops
# the build at once.  The clock's arcs to the output are read at both
# edges, because which one scales a table is only known with the relaxed
# delays.
proc fugue::search::seed_check {seed cells} {
    foreach cell $cells {
        lassign [pins $cell] clock q out
        dict for {tkey t} [kit_tables $cell] {
            lassign $tkey pin type
            foreach edge [dict get $t edges] {
                seed_table $seed $cell $pin $clock $type ${edge}_constraint \
                    [expr {$type eq "min_pulse_width" ? "mpw" : "constraint"}]
            }
        }
        foreach a [fugue::catalogue::get $cell arcs] {
            lassign $a rel o type sense edges
            if {$rel ne $clock || $o ne $out} { continue }
            if {$edges eq ""} { set edges {rise fall} }
            foreach oe $edges { seed_table $seed $cell $out $clock "" cell_$oe delay }
        }
    }
}
