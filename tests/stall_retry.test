# Event run that stalls, and its retry at half the step

source [file join [file dirname [info script]] common.tcl]

set CELL BUFx2_ASAP7_75t_R
set EVENT A_fall_Y1
set SLEW 5e-12
set LOAD 2.88e-15

# private cache and run folder, 1 worker
fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 1
::t::fresh_cache
fugue::cells [list $CELL]
::t::private_rundir

proc ctx_of {opt} {
    global CELL
    set ctx [dict create $CELL [dict create states [fugue::noise::states $CELL $opt]]]
    foreach e [fugue::catalogue::events $CELL] { dict set ctx $CELL events [dict get $e name] $e }
    return $ctx
}

# Run the point's first deck alone, without the retry
proc first_deck {} {
    global CELL EVENT SLEW LOAD
    set opt [fugue::noise::char_opt $CELL]
    set ctx [ctx_of $opt]
    lassign [fugue::noise::head noise_tran $CELL $opt] head point
    lassign [fugue::noise::event_block $CELL $point [dict get $ctx $CELL events $EVENT] $SLEW $LOAD] block keys
    ::t::outcome { fugue::ngspice::run [list [dict create head $head points \
        [list [dict create block $block keys $keys wave 1 label "$CELL $EVENT first deck"]]]] }
}

proc point {opt} {
    global CELL EVENT SLEW LOAD
    set p [list $CELL $EVENT $SLEW $LOAD]
    if {[dict exists $fugue::S points $p]} { dict unset fugue::S points $p }
    return [dict get [fugue::noise::simulate [list $p] [dict create $CELL $opt] [ctx_of $opt]] $p]
}

test stall-first-deck-fails {BUFx2 A_fall_Y1 at 5 ps, 2.88 fF under Gear: the first deck stops with a time step too small} -body {
    first_deck
} -match glob -result {1 {*Timestep too small*} FUGUE}

# The retry's figures against a second simulation of the same point at
# reltol 1e-4, which runs at the first step
test stall-retry-judged {the same point through simulate: judged from the retry at half the step, delay within 1 % and Q_VDD within 2 % of a run at reltol 1e-4} -body {
    set opt [fugue::noise::char_opt $CELL]
    set a [point $opt]
    dict set opt options "[dict get $opt options] reltol=1e-4"
    set b [point $opt]
    puts [format "    retry: delay %.3f ps, Q_VDD %.4f fC; reltol 1e-4: delay %.3f ps, Q_VDD %.4f fC" \
        [expr {[dict get $a delay] * 1e12}] [expr {[dict get $a qvdd] * 1e15}] \
        [expr {[dict get $b delay] * 1e12}] [expr {[dict get $b qvdd] * 1e15}]]
    list [::t::near [dict get $a delay] [dict get $b delay] 0.01] [::t::near [dict get $a qvdd] [dict get $b qvdd] 0.02]
} -result {1 1}

# A point whose first run is judged unsettled is run again with its tail
# doubled.  The first judgement is forced here by a wrapper of process.
test settle-rerun-after-unsettled {a point refused as unsettled once is run again with twice the tail and judged} -setup {
    rename fugue::noise::process fugue::noise::process_real
    set ::refusals 0
    proc fugue::noise::process {args} {
        if {!$::refusals} {
            incr ::refusals
            fugue::fail "forced: the rail currents are not back at leakage before the transient's end"
        }
        return [fugue::noise::process_real {*}$args]
    }
} -body {
    set opt [fugue::noise::char_opt $CELL]
    set p [list $CELL A_rise_Y0 10e-12 1.44e-15]
    if {[dict exists $fugue::S points $p]} { dict unset fugue::S points $p }
    set d [dict get [fugue::noise::simulate [list $p] [dict create $CELL $opt] [ctx_of $opt]] $p]
    set first [fugue::noise::tstop [fugue::noise::ramp 10e-12] 1.44e-15 1]
    list $::refusals [expr {[dict get $d tstop] > 1.5 * $first}]
} -cleanup {
    rename fugue::noise::process {}
    rename fugue::noise::process_real fugue::noise::process
} -result {1 1}

cleanupTests
