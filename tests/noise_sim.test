# Noise simulation hand checks

source [file join [file dirname [info script]] common.tcl]

set CELL DFFHQNx1_ASAP7_75t_R
set SLEW 20e-12
set LOAD1 1.44e-15
set LOAD2 11.52e-15

# fresh cache and private run folder, 2 workers
fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 2
::t::fresh_cache
fugue::cells [list $CELL]
::t::private_rundir

# Build the context of CELL as fugue::noise::characterise does, from its
# simulated states and its catalogue events by name.
proc ctx_of {cell opt} {
    set ctx [dict create]
    dict set ctx $cell states [fugue::noise::states $cell $opt]
    foreach ev [fugue::catalogue::events $cell] {
        dict set ctx $cell events [dict get $ev name] $ev
    }
    return $ctx
}

# Run both switching events at both loads once.  A failure is kept too, so
# that every test shows the same error and none reads back what a failed
# attempt left in the cache.
proc base_runs {} {
    global CELL SLEW LOAD1 LOAD2 base base_error
    if {[info exists base]} { return $base }
    if {[info exists base_error]} { return -code error $base_error }
    if {[catch {
        set opt [fugue::noise::char_opt $CELL]
        set ctx [ctx_of $CELL $opt]
        set pts {}
        foreach en {CLK_rise_D0_QN0 CLK_rise_D1_QN1} {
            foreach l [list $LOAD1 $LOAD2] { lappend pts [list $CELL $en $SLEW $l] }
        }
        set r [fugue::noise::simulate $pts [dict create $CELL $opt] $ctx]
    } err]} {
        set base_error $err
        return -code error $err
    }
    set base [dict create ctx $ctx opt $opt res $r hits $::fugue::cache::hits]
    return $base
}

# charge on RAIL of a default run
proc q {en load rail} {
    global CELL SLEW
    return [dict get [base_runs] res [list $CELL $en $SLEW $load] q$rail]
}

proc fC {q} { return [format %.4f [expr {$q * 1e15}]] }

test noise-sim-events-as-catalogued {CLK_rise_D0_QN0 switches QN up, CLK_rise_D1_QN1 switches it down} -body {
    set r {}
    foreach ev [fugue::catalogue::events $CELL] {
        if {[dict get $ev name] in {CLK_rise_D0_QN0 CLK_rise_D1_QN1}} {
            lappend r [dict get $ev name] [dict get $ev switching] [dict get $ev out] [dict get $ev out_edge]
        }
    }
    set r
} -result {CLK_rise_D0_QN0 1 QN rise CLK_rise_D1_QN1 1 QN fall}

# A larger load draws its own extra charge, C V.  When QN rises the load is
# charged from VDD and Q_VDD grows by (C2 - C1) VDD while Q_VSS stays.  When
# QN falls the load discharges into VSS and Q_VSS grows by (C2 - C1) VDD
# while Q_VDD stays.  The tolerance is 10 % because the cell's own
# short-circuit and internal charge move a little with the load.
test noise-sim-qn-rise-load-charge-from-vdd {QN rises: Q_VDD(11.52 fF) - Q_VDD(1.44 fF) = (C2-C1) VDD within 10 %, Q_VSS moves < 10 % of it} -body {
    set want [expr {($LOAD2 - $LOAD1) * [fugue::kitinfo vdd]}]
    set dvdd [expr {[q CLK_rise_D0_QN0 $LOAD2 vdd] - [q CLK_rise_D0_QN0 $LOAD1 vdd]}]
    set dvss [expr {[q CLK_rise_D0_QN0 $LOAD2 vss] - [q CLK_rise_D0_QN0 $LOAD1 vss]}]
    puts "    QN rise: dQ_VDD [fC $dvdd] fC, dQ_VSS [fC $dvss] fC, (C2-C1) VDD [fC $want] fC"
    list [expr {abs($dvdd - $want) <= 0.1 * $want}] [expr {abs($dvss) < 0.1 * $want}] \
        [expr {[q CLK_rise_D0_QN0 $LOAD1 vdd] > 0}]
} -result {1 1 1}

test noise-sim-qn-fall-load-charge-into-vss {QN falls: Q_VSS(11.52 fF) - Q_VSS(1.44 fF) = (C2-C1) VDD within 10 %, Q_VDD moves < 10 % of it} -body {
    set want [expr {($LOAD2 - $LOAD1) * [fugue::kitinfo vdd]}]
    set dvdd [expr {[q CLK_rise_D1_QN1 $LOAD2 vdd] - [q CLK_rise_D1_QN1 $LOAD1 vdd]}]
    set dvss [expr {[q CLK_rise_D1_QN1 $LOAD2 vss] - [q CLK_rise_D1_QN1 $LOAD1 vss]}]
    puts "    QN fall: dQ_VSS [fC $dvss] fC, dQ_VDD [fC $dvdd] fC, (C2-C1) VDD [fC $want] fC"
    list [expr {abs($dvss - $want) <= 0.1 * $want}] [expr {abs($dvdd) < 0.1 * $want}] \
        [expr {[q CLK_rise_D1_QN1 $LOAD1 vss] > 0}]
} -result {1 1 1}

test noise-sim-real-runs {the points above were simulated (fresh cache folder: no hit)} -body {
    dict get [base_runs] hits
} -result 0

# tighter reltol
test noise-sim-b5-reltol-option-in-deck {char_opt's options field is written on the deck's .option line} -body {
    set opt [fugue::noise::char_opt $CELL]
    dict set opt options reltol=1e-4
    lassign [fugue::noise::head noise_tran $CELL $opt] head point
    regexp -line {^\.option .*\mreltol=1e-4\M.*$} $head
} -result 1

test noise-sim-b5-reltol-converges-same-qvss {CLK_rise_D1_QN1 at 20 ps / 1.44 fF with reltol=1e-4 converges, Q_VSS within 1 % of the default run's} -body {
    set b [base_runs]
    set opt [dict get $b opt]
    dict set opt options "[dict get $opt options] reltol=1e-4"
    set p [list $CELL CLK_rise_D1_QN1 $SLEW $LOAD1]
    # drop the default run from the session's store, which keys a point
    # without its options
    dict unset fugue::S points $p
    set hits0 $::fugue::cache::hits
    set r [fugue::noise::simulate [list $p] [dict create $CELL $opt] [dict get $b ctx]]
    set q1 [dict get $r $p qvss]
    set q0 [dict get $b res $p qvss]
    puts "    reltol=1e-4: Q_VSS [fC $q1] fC, default [fC $q0] fC"
    list [expr {abs($q1 - $q0) <= 0.01 * abs($q0)}] [expr {$::fugue::cache::hits - $hits0}]
} -result {1 0}

cleanupTests
