# Constraint search on synthetic criteria

source [file join [file dirname [info script]] common.tcl]

set PS 1e-12

# Result of a trial at X for a boundary B (seconds)
# log: a setup-like log pushout margin with no margin well inside the
# failing side; jump: no margin at all; linear: margin (B - X) / 1 ps.
proc synthetic {shape b x} {
    set u [expr {($b - $x) / 1e-12}]
    switch -- $shape {
        log {
            if {$u > 6} { return {fail none} }
            set m [expr {max(-4.6, 0.3 * $u + 0.02 * $u * $u)}]
        }
        linear { set m $u }
        jump { return [expr {$u > 0 ? "fail" : "pass"}] }
    }
    return [list [expr {$m > 0 ? "fail" : "pass"}] $m]
}

# Boundary of a smooth 7x7 table, seconds
proc smooth {i j} {
    return [expr {(12.0 + 9.0 * log(1 + 1.3 * $i) - 4.0 * sqrt($j) + 0.6 * $i * $j) * 1e-12}]
}

# Evaluator of one-point tables: BOUNDS maps a key to its boundary.  Every
# trial is logged as {key x status}.
proc one_point {shape bounds trials} {
    set out [dict create]
    dict for {id x} $trials {
        lassign $id key i j
        set r [synthetic $shape [dict get $bounds $key] $x]
        lappend ::log [list $key $x [lindex $r 0]]
        dict set out $id $r
    }
    return $out
}

proc table_eval {shape trials} {
    set out [dict create]
    dict for {id x} $trials {
        lassign $id key i j
        dict set out $id [synthetic $shape [smooth $i $j] $x]
    }
    return $out
}

# Search one point, return {value trials log}
proc solve {shape b seed {opts {}}} {
    set ::log {}
    set r [fugue::search::run [dict create p [dict create n1 1 n2 1 start $seed label "synthetic $shape"]] \
        [list one_point $shape [dict create p $b]] $opts]
    return [list [lindex [dict get $r tables p values] 0 0] [dict get $r trials] $::log]
}

# Passing trial at V and a failing one at most 0.25 ps below it
proc confirmed {v log} {
    set pass 0
    set fail 0
    foreach t $log {
        lassign $t key x st
        if {$st eq "pass" && $x == $v} { set pass 1 }
        if {$st eq "fail" && $x < $v && $v - $x <= 0.25e-12 * (1 + 1e-9)} { set fail 1 }
    }
    return [expr {$pass && $fail}]
}

proc psf {x} { return [format %.3f [expr {$x * 1e12}]] }

test search-monotone-boundary {log margin: value within 0.25 ps above the boundary, confirmed by a pass at it and a fail 0.25 ps below} -body {
    set b [expr {13.37 * $PS}]
    lassign [solve log $b [expr {20 * $PS}]] v n log
    puts "    boundary [psf $b] ps: value [psf $v] ps after $n trials"
    list [expr {$v >= $b && $v - $b <= 0.25e-12}] [confirmed $v $log]
} -result {1 1}

test search-jump-bisects {no margin on either side: bisection still converges within 0.25 ps} -body {
    set b [expr {-7.81 * $PS}]
    lassign [solve jump $b [expr {3 * $PS}]] v n log
    puts "    boundary [psf $b] ps: value [psf $v] ps after $n trials"
    list [expr {$v >= $b && $v - $b <= 0.25e-12}] [confirmed $v $log]
} -result {1 1}

test search-seed-passes {a seed on the passing side steps down to a fail} -body {
    set b [expr {4.2 * $PS}]
    lassign [solve linear $b [expr {30 * $PS}]] v n log
    puts "    seed 30 ps, boundary [psf $b] ps: value [psf $v] ps after $n trials"
    list [lindex $log 0 2] [expr {$v >= $b && $v - $b <= 0.25e-12}] [confirmed $v $log]
} -result {pass 1 1}

test search-seed-fails {a seed on the failing side steps up to a pass} -body {
    set b [expr {24.9 * $PS}]
    lassign [solve linear $b [expr {-5 * $PS}]] v n log
    puts "    seed -5 ps, boundary [psf $b] ps: value [psf $v] ps after $n trials"
    list [lindex $log 0 2] [expr {$v >= $b && $v - $b <= 0.25e-12}] [confirmed $v $log]
} -result {fail 1 1}

test search-table-mean-trials {smooth 7x7 table seeded by neighbours in diagonal waves: every point within 0.25 ps, at most 4 trials a point on average} -body {
    set r [fugue::search::run [dict create t [dict create n1 7 n2 7 start [expr {20 * $PS}] label smooth]] \
        [list table_eval log]]
    set bad 0
    set i 0
    foreach row [dict get $r tables t values] {
        set j 0
        foreach v $row {
            set b [smooth $i $j]
            if {$v < $b || $v - $b > 0.25e-12} { incr bad }
            incr j
        }
        incr i
    }
    set mean [expr {[dict get $r trials] / 49.0}]
    puts [format "    %d trials in %d rounds, %.2f a point" [dict get $r trials] [dict get $r rounds] $mean]
    list $bad [expr {$mean <= 4.0}]
} -result {0 1}

# Count the trials a case takes, then run it with one trial less.
test search-trial-limit {one trial under what the case needs is an error naming the point, and no value} -body {
    set b [expr {-7.81 * $PS}]
    lassign [solve jump $b [expr {3 * $PS}] {trials 40}] v need
    puts "    the case takes $need trials"
    set ok [lindex [solve jump $b [expr {3 * $PS}] [dict create trials $need]] 0]
    set ::value ""
    set r [::t::outcome {set ::value [lindex [solve jump $b [expr {3 * $PS}] [dict create trials [expr {$need - 1}]]] 0]}]
    puts "    [lindex $r 1]"
    list [expr {$ok == $v}] [lindex $r 0] [string match "synthetic jump point (0,0): no confirmed boundary within *" [lindex $r 1]] $::value
} -result {1 1 1 {}}

test search-widen-limit {a boundary one widening past the limit is an error naming the point} -body {
    # 2 ps doubling from 0 ps reaches 2, 6, 14, 30, 62 ps after 5 widenings
    set b [expr {40 * $PS}]
    set opts [dict create widen 5 trials 40]
    lassign [solve jump $b 0.0 $opts] v n
    puts "    with 5 widenings: value [psf $v] ps after $n trials"
    set r [::t::outcome {solve jump $b 0.0 [dict create widen 4 trials 40]}]
    puts "    with 4: [lindex $r 1]"
    list [expr {$v >= $b && $v - $b <= 0.25e-12}] [lindex $r 0] \
        [string match "synthetic jump point (0,0): no bracket after 4 widenings*" [lindex $r 1]]
} -result {1 1 1}

proc garbled {what trials} {
    set out [dict create]
    dict for {id x} $trials { dict set out $id $what }
    return $out
}

test search-garbled-result {a result that is not pass or fail, or a margin of the wrong sign, is an error} -body {
    set out {}
    foreach what {ok {fail abc} {pass 0.3} {fail -1} {} {fail 1 2}} {
        set r [::t::outcome {fugue::search::run [dict create p [dict create n1 1 n2 1 start 0.0 label g]] [list garbled $what]}]
        lappend out [lindex $r 0]
        if {![string match "*garbled trial result*" [lindex $r 1]]} { lappend out [lindex $r 1] }
    }
    set out
} -result {1 1 1 1 1 1}

proc nothing {trials} { return {} }

test search-missing-result {an evaluator that leaves a trial out is an error} -body {
    set r [::t::outcome {fugue::search::run [dict create p [dict create n1 1 n2 1 start 0.0 label g]] nothing}]
    list [lindex $r 0] [lindex $r 1]
} -result {1 {g point (0,0): no result for its trial}}

# ---- flop criterion, no simulation ----

fugue::kit asap7 -corner TT -flavour R -temp 25

# Judge made-up measures of a run capturing a 1 (QN rises, VDD 0.7 V),
# relaxed delay 40 ps at a 10 ps clock slew
proc judged {end delay glitch} {
    set ctx [dict create cell C relaxed {rise {1e-11 4e-11} fall {1e-11 5e-11}}]
    set info [dict create expect 1 sc 1e-11 values [dict create end $end delay $delay glitch $glitch]]
    lindex [fugue::search::judge $ctx $info] 0
}

test search-criterion-delay-limit {CLK to QN at 109.9 % of relaxed passes, at 110.1 % fails} -body {
    list [judged 0.7 43.96e-12 0.0] [judged 0.7 44.04e-12 0.0]
} -result {pass fail}

test search-criterion-glitch-limit {a glitch of 69 mV (under 10 % of VDD) passes, 71 mV fails} -body {
    list [judged 0.7 41e-12 0.069] [judged 0.7 41e-12 0.071]
} -result {pass fail}

test search-criterion-late-flip-back {QN crossed in time but ends at the old level: fails, whatever its first crossing} -body {
    list [judged 0.0 41e-12 0.0] [judged 0.62 41e-12 0.0] [judged 0.64 41e-12 0.0]
} -result {fail fail pass}

test search-criterion-no-crossing {no output crossing (a delay of 0 or less): fails} -body {
    judged 0.7 0.0 0.0
} -result fail

cleanupTests
