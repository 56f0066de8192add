# Constraint criterion and search in ngspice

source [file join [file dirname [info script]] common.tcl]

set CELL DFFHQNx1_ASAP7_75t_R
set PS 1e-12

# fresh cache and private run folder, 2 workers
fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 2
::t::fresh_cache
fugue::cells [list $CELL]
::t::private_rundir

# Build the context once: relaxed delays at the first clock slew (5 ps)
# from a run at 200 ps setup, and the kit's smallest load.  A failure is
# kept so that every test shows the same error.
proc ctx {} {
    global CELL ctx ctx_error
    if {[info exists ctx]} { return $ctx }
    if {[info exists ctx_error]} { return -code error $ctx_error }
    if {[catch {
        set opt [fugue::noise::char_opt $CELL]
        lassign [fugue::noise::kit_slews $CELL CLK] slews load
        set rel [fugue::search::relaxed $CELL $opt $load 1]
        puts "    relaxed CLK->QN at 5 ps, [format %.3g [expr {$load * 1e15}]] fF: rise [psf [lindex [dict get $rel rise] 1]] ps, fall [psf [lindex [dict get $rel fall] 1]] ps"
        set ctx [fugue::search::context $CELL $opt $rel $load]
    } err]} {
        set ctx_error $err
        return -code error $err
    }
    return $ctx
}

proc psf {x} { return [format %.3f [expr {$x * 1e12}]] }

# Judge the rise and fall tests of TYPE at point (0,0) at X
proc trial {type side x} {
    global CELL
    set c [ctx]
    set r [lindex [fugue::search::measure [dict create $CELL $c] [list [list $CELL $type $side 0 0 $x $x]]] 0]
    set out {}
    foreach e {r f} edge {rise fall} {
        set v [dict get $r $e values]
        set j [fugue::search::judge $c [dict get $r $e]]
        set d [expr {[dict get $v delay] > 0 ? "[psf [dict get $v delay]] ps" : "no crossing"}]
        puts [format "    %s %s x=%s ps: QN end %.3f V, CLK->QN %s, glitch %.3f V: %s" \
            $type $edge [psf $x] [dict get $v end] $d [dict get $v glitch] $j]
        lappend out [lindex $j 0]
    }
    return $out
}

test constraint-sim-setup-pass {setup 30 ps at 5 ps slews: both D edges pass} -body {
    trial setup_rising {} [expr {30 * $PS}]
} -result {pass pass}

test constraint-sim-setup-fail {setup -10 ps: both D edges fail} -body {
    trial setup_rising {} [expr {-10 * $PS}]
} -result {fail fail}

test constraint-sim-hold-pass {hold 25 ps: both D edges pass} -body {
    trial hold_rising {} [expr {25 * $PS}]
} -result {pass pass}

test constraint-sim-hold-fail {hold -20 ps: both D edges fail} -body {
    trial hold_rising {} [expr {-20 * $PS}]
} -result {fail fail}

test constraint-sim-pulse-pass {CLK pulses of 60 ps with D high: the high and the low pulse pass} -body {
    trial min_pulse_width {D 1} [expr {60 * $PS}]
} -result {pass pass}

test constraint-sim-pulse-fail {CLK pulses of 10 ps with D high: both fail} -body {
    trial min_pulse_width {D 1} [expr {10 * $PS}]
} -result {fail fail}

# Search setup at (0,0) for both D edges, logging every trial
proc logged {ctxs trials} {
    set res [fugue::search::evaluate $ctxs $trials]
    dict for {id x} $trials {
        lappend ::log [list [lindex $id 0 2] $x [lindex [dict get $res $id] 0]]
    }
    return $res
}

test constraint-sim-search-one-point {setup search at (0,0): each value passed and a run at most 0.25 ps below it failed} -body {
    set c [ctx]
    set ::log {}
    set tables [dict create]
    foreach edge {rise fall} {
        dict set tables [list $CELL setup_rising $edge {}] \
            [dict create n1 1 n2 1 start [expr {20 * $PS}] label "$CELL setup_rising $edge"]
    }
    set r [fugue::search::run $tables [list logged [dict create $CELL $c]]]
    set out {}
    foreach edge {rise fall} {
        set v [lindex [dict get $r tables [list $CELL setup_rising $edge {}] values] 0 0]
        set pass 0
        set fail 0
        foreach t $::log {
            lassign $t e x st
            if {$e ne $edge} { continue }
            if {$st eq "pass" && $x == $v} { set pass 1 }
            if {$st eq "fail" && $x < $v && $v - $x <= 0.25e-12 * (1 + 1e-9)} { set fail 1 }
        }
        set n [llength [lsearch -all -index 0 $::log $edge]]
        puts "    setup $edge: [psf $v] ps after $n trials"
        lappend out $pass $fail
    }
    puts "    [dict get $r rounds] transients"
    set out
} -result {1 1 1 1}

cleanupTests
