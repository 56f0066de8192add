# noise_sim.test: hand calculations against ngspice runs of the kit netlist
# (DFFHQNx1_ASAP7_75t_R, asap7 TT, RVT, 25 C, VDD from the kit header), and
# finding B5 (a tighter reltol converges and agrees).
#
# The extra charge that a larger load draws is the load's own: when QN rises
# the load is charged from VDD, Q = C V, so Q_VDD grows by (C2 - C1) VDD and
# Q_VSS does not; when QN falls the load discharges into VSS, so Q_VSS grows
# by (C2 - C1) VDD and Q_VDD does not.  Within 10 %: the cell's own short-
# circuit and internal charge move a little with the load.
#
# The context is built as fugue::noise::characterise builds it: per cell a
# states dict (fugue::noise::states) and an events dict (catalogue events by
# name).  Every point is a real run: the cache folder is fresh; ngspice runs
# in a private run folder (2 workers).

source [file join [file dirname [info script]] common.tcl]

set CELL DFFHQNx1_ASAP7_75t_R
set SLEW 20e-12
set LOAD1 1.44e-15
set LOAD2 11.52e-15

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 2
::t::fresh_cache
fugue::cells [list $CELL]
::t::private_rundir

# The minimal context of CELL: states (leakage, simulated) and events.
proc ctx_of {cell opt} {
    set ctx [dict create]
    dict set ctx $cell states [fugue::noise::states $cell $opt]
    foreach ev [fugue::catalogue::events $cell] {
        dict set ctx $cell events [dict get $ev name] $ev
    }
    return $ctx
}

# The default runs: the two switching events at both loads.  Memoised, a
# failure too, so that each test that needs them shows the same error and no
# test reads back what a failed attempt left in the cache.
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

# Finding B5: the deck option field reaches '.option' and a tighter reltol
# converges to the same charge.
test noise-sim-b5-reltol-option-in-deck {char_opt's options field is written on the deck's .option line} -body {
    set opt [fugue::noise::char_opt $CELL]
    dict set opt options reltol=1e-4
    lassign [fugue::noise::head noise_tran $CELL $opt] head point
    regexp -line {^\.option .*\mreltol=1e-4\M.*$} $head
} -result 1

test noise-sim-b5-reltol-converges-same-qvss {CLK_rise_D1_QN1 at 20 ps / 1.44 fF with reltol=1e-4 converges, Q_VSS within 1 % of the default run's} -body {
    set b [base_runs]
    set opt [dict get $b opt]
    dict set opt options reltol=1e-4
    set p [list $CELL CLK_rise_D1_QN1 $SLEW $LOAD1]
    set hits0 $::fugue::cache::hits
    set r [fugue::noise::simulate [list $p] [dict create $CELL $opt] [dict get $b ctx]]
    set q1 [dict get $r $p qvss]
    set q0 [dict get $b res $p qvss]
    puts "    reltol=1e-4: Q_VSS [fC $q1] fC, default [fC $q0] fC"
    list [expr {abs($q1 - $q0) <= 0.01 * abs($q0)}] [expr {$::fugue::cache::hits - $hits0}]
} -result {1 0}

cleanupTests
