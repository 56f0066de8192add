# Charge bound tests

source [file join [file dirname [info script]] common.tcl]

# read the locked event_charge max
proc locked_max {} {
    set f [open [file join $::t::root signoff noise.limits.toml] r]
    set text [read $f]
    close $f
    set on 0
    foreach l [split $text \n] {
        if {[regexp {^\s*name\s*=\s*"event_charge"} $l]} { set on 1 }
        if {$on && [regexp {^\s*max\s*=\s*([0-9.eE+-]+)} $l -> v]} { return $v }
        if {$on && [regexp {^\s*\[\[} $l]} { break }
    }
    error "no max in the event_charge row of signoff/noise.limits.toml"
}

# The bench (benches/noise_unseen.tcl) passes a point when
# |Qm - Qt| / max(0.05 |Qt|, 0.1 fC) is at most the locked max.
proc ratio {qm qt} {
    return [expr {abs($qm - $qt) / [fugue::noise::bound $qt]}]
}
proc passes {qm qt} {
    return [expr {[ratio $qm $qt] <= [locked_max]}]
}

test bound-worst-greatest-either-order {worst of unequal values is the greatest, in both orders} -body {
    list [fugue::util::worst {{0.25 a} {0.75 b}}] \
        [fugue::util::worst {{0.75 b} {0.25 a}}] \
        [fugue::util::worst {{-3.0 c} {0.5 d} {0.125 e}}] \
        [fugue::util::worst {{-3.0 c} {-1.0 f}}]
} -result {{0.75 b} {0.75 b} {0.5 d} {-1.0 f}}

test bound-worst-empty-is-error {worst of nothing is an error, not zero} -body {
    fugue::util::worst {}
} -returnCodes error -result {no value to take a worst of}

test bound-locked-max {the locked event_charge max is 1.0 (of the bound)} -body {
    expr {double([locked_max])}
} -result 1.0

test bound-values {bound is 5 % of |Q| above 2 fC, 0.1 fC below; the sign of Q does not matter} -body {
    list [::t::near [fugue::noise::bound 10e-15] 0.5e-15 1e-12] \
        [::t::near [fugue::noise::bound -10e-15] 0.5e-15 1e-12] \
        [::t::near [fugue::noise::bound 1e-15] 0.1e-15 1e-12] \
        [::t::near [fugue::noise::bound 0.0] 0.1e-15 1e-12] \
        [::t::near [fugue::noise::bound 2e-15] 0.1e-15 1e-12]
} -result {1 1 1 1 1}

test bound-10fC-just-past-fails {Qt = 10 fC: |Qm - Qt| = 0.5 fC x (1 + 1e-6) fails the locked max} -body {
    set qt 10e-15
    list [passes [expr {$qt + 0.5e-15 * (1 + 1e-6)}] $qt] [passes [expr {$qt - 0.5e-15 * (1 + 1e-6)}] $qt] \
        [format %.6f [ratio [expr {$qt + 0.5e-15 * (1 + 1e-6)}] $qt]]
} -result {0 0 1.000001}

test bound-10fC-just-inside-passes {Qt = 10 fC: |Qm - Qt| = 0.5 fC x (1 - 1e-6) passes} -body {
    set qt 10e-15
    list [passes [expr {$qt + 0.5e-15 * (1 - 1e-6)}] $qt] [passes [expr {$qt - 0.5e-15 * (1 - 1e-6)}] $qt] \
        [format %.6f [ratio [expr {$qt + 0.5e-15 * (1 - 1e-6)}] $qt]]
} -result {1 1 0.999999}

test bound-1fC-floor-just-past-fails {Qt = 1 fC: the 0.1 fC floor rules; 0.1 fC x (1 + 1e-6) off fails} -body {
    set qt 1e-15
    list [passes [expr {$qt + 0.1e-15 * (1 + 1e-6)}] $qt] [passes [expr {$qt - 0.1e-15 * (1 + 1e-6)}] $qt] \
        [format %.6f [ratio [expr {$qt + 0.1e-15 * (1 + 1e-6)}] $qt]]
} -result {0 0 1.000001}

test bound-1fC-floor-just-inside-passes {Qt = 1 fC: 0.1 fC x (1 - 1e-6) off passes (5 % would have failed it)} -body {
    set qt 1e-15
    list [passes [expr {$qt + 0.1e-15 * (1 - 1e-6)}] $qt] [passes [expr {$qt - 0.1e-15 * (1 - 1e-6)}] $qt] \
        [format %.6f [ratio [expr {$qt + 0.1e-15 * (1 - 1e-6)}] $qt]]
} -result {1 1 0.999999}

test bound-negative-charge {a negative Qt (reverse pulse) is bounded by its size: -10 fC allows 0.5 fC} -body {
    set qt -10e-15
    list [passes [expr {$qt + 0.5e-15 * (1 - 1e-6)}] $qt] [passes [expr {$qt - 0.5e-15 * (1 + 1e-6)}] $qt]
} -result {1 0}

cleanupTests
