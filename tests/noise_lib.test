# Noise groups round trip

source [file join [file dirname [info script]] common.tcl]

set CELL DFFHQNx1_ASAP7_75t_R
fugue::kit asap7 -corner TT -flavour R -temp 25

# find catalogue event EN of CELL
proc event_named {cell en} {
    foreach e [fugue::catalogue::events $cell] {
        if {[dict get $e name] eq $en} { return $e }
    }
    error "no event $en"
}

# Make up the rail currents of one point (SI).  Time runs from the input's
# 50 % crossing and starts at the ramp start, -0.625 slew.  I_VSS flows out
# of the VSS pin and has a small reverse dip.
proc made_up_point {s l k} {
    set sp [expr {round($s * 1e12)}]
    set lf [expr {$l * 1e15}]
    set t0 [expr {-0.625 * $s}]
    set ivdd [expr {(30.0 + 4.0 * $lf + $k) * 1e-6}]
    set ivss [expr {(25.0 + 0.5 * $sp) * 1e-6}]
    set wvdd [list $t0 0.0 [expr {(2.0 + 0.25 * $sp) * 1e-12}] $ivdd [expr {(18.0 + 3.0 * $lf) * 1e-12}] \
        [expr {0.25 * $ivdd}] [expr {(40.0 + 5.0 * $lf) * 1e-12}] 0.0]
    set wvss [list $t0 0.0 [expr {1.5e-12}] -2.5e-6 [expr {(6.0 + 0.5 * $sp) * 1e-12}] $ivss \
        [expr {(30.0 + $sp) * 1e-12}] 0.0]
    return [dict create wvdd $wvdd wvss $wvss qvdd [fugue::interp::charge $wvdd] qvss [fugue::interp::charge $wvss]]
}

# Make up a characterisation with no simulation: two quiescent states, one
# switching event on a 2 x 2 grid, one non-switching event on 2 x 1 and one
# event left out.
proc made_up_ctx {} {
    global CELL
    set states [dict create]
    set par [dict create]
    set k 0
    foreach s [list {CLK 0 D 0 IQN 0} {CLK 1 D 1 IQN 1}] {
        set sn [fugue::catalogue::state_name $CELL $s]
        dict set states $sn [dict create state $s ivdd [expr {(250.5 + 10 * $k) * 1e-12}] ivss [expr {(271.5 - 5 * $k) * 1e-12}]]
        # set iddc, issc equal to ivdd, ivss for one leakage per state
        dict set par $sn [dict create rvdd [expr {1234.5 + 100 * $k}] rvss [expr {2345.5 + 10 * $k}] \
            cd [expr {(0.125 + 0.25 * $k) * 1e-15}] css 0.0 \
            iddc [dict get $states $sn ivdd] issc [dict get $states $sn ivss]]
        incr k
    }
    set events [dict create]
    foreach {en slews loads} [list \
        CLK_rise_D0_QN0 {10e-12 40e-12} {1.44e-15 5.76e-15} \
        D_rise_CLK0_QN0 {10e-12 40e-12} {0.72e-15} \
        CLK_rise_D1_QN1 {10e-12 40e-12} {1.44e-15 5.76e-15}] {
        set e [event_named $CELL $en]
        dict set e slews $slews
        dict set e loads $loads
        dict set e status [expr {$en eq "CLK_rise_D1_QN1" ? "left_out" : "ok"}]
        set grid {}
        set k 0
        foreach s $slews {
            foreach l $loads { dict set grid [list $s $l] [made_up_point $s $l [incr k]] }
        }
        dict set e grid $grid
        dict set events $en $e
    }
    return [dict create $CELL [dict create states $states parasitics $par events $events]]
}

# made-up model and the file it is written to
set CTX [made_up_ctx]
set DIR [::t::tmpdir lib]
set LIB [file join $DIR fugue_noise_test.lib]

# Write CTX and read it back once.  A failure is kept too, so that every
# test shows it.
proc back {} {
    global CTX LIB CELL BACK BACK_ERROR
    if {[info exists BACK]} { return $BACK }
    if {[info exists BACK_ERROR]} { return -code error $BACK_ERROR }
    if {[catch {
        dict set fugue::S noise $CTX
        fugue::libwrite::write $LIB
        set b [fugue::libwrite::read_noise $LIB $CELL]
    } err]} {
        set BACK_ERROR $err
        return -code error $err
    }
    set BACK $b
    return $BACK
}

# Compare waveforms A and B point by point within REL.  Times near t = 0 are
# judged against a floor of 1e-12 s and currents against 1e-3 of the peak.
proc same_wave {a b rel} {
    if {[llength $a] != [llength $b]} { return "[llength $a] against [llength $b] values" }
    set peak 0.0
    foreach {t i} $a { set peak [expr {max($peak, abs($i))}] }
    foreach {ta ia} $a {tb ib} $b {
        if {![::t::near $ta $tb $rel 1e-12]} { return "time $ta against $tb" }
        if {![::t::near $ia $ib $rel [expr {1e-3 * $peak}]]} { return "current $ia against $ib at $ta" }
    }
    return ok
}

# Find the read-back point of event EV at (S, L).  The axes are matched
# within 1e-5 because they come back through %.6g.
proc back_point {ev s l} {
    foreach key [dict keys [dict get $ev grid]] {
        lassign $key bs bl
        if {[::t::near $bs $s 1e-5] && ([dict get $ev switching] == 0 || [::t::near $bl $l 1e-5])} {
            return [dict get $ev grid $key]
        }
    }
    error "no read-back point at slew $s load $l"
}

# return the read-back key {pin edge when} of event EN
proc event_key {en} {
    set e [dict get $::CTX $::CELL events $en]
    return [list [dict get $e pin] [dict get $e edge] [dict get $e when]]
}

test noise-lib-events-written {the two ok events come back (switching and not), the left-out one is not written} -body {
    set keys [dict keys [dict get [back] events]]
    list [llength $keys] \
        [dict get [back] events [event_key CLK_rise_D0_QN0] switching] \
        [dict get [back] events [event_key D_rise_CLK0_QN0] switching] \
        [dict exists [back] events [event_key CLK_rise_D1_QN1]]
} -result {2 1 0 0}

test noise-lib-grids {the axes come back: 2 x 2 slews and loads, 2 slews for the non-switching event} -body {
    set e1 [dict get [back] events [event_key CLK_rise_D0_QN0]]
    set e2 [dict get [back] events [event_key D_rise_CLK0_QN0]]
    list [lmap x [dict get $e1 slews] {format %.4g [expr {$x * 1e12}]}] \
        [lmap x [dict get $e1 loads] {format %.4g [expr {$x * 1e15}]}] \
        [lmap x [dict get $e2 slews] {format %.4g [expr {$x * 1e12}]}] \
        [dict size [dict get $e1 grid]] [dict size [dict get $e2 grid]]
} -result {{10 40} {1.44 5.76} {10 40} 4 2}

test noise-lib-waveforms {every waveform of both events comes back point by point within 1e-5} -body {
    set bad {}
    foreach en {CLK_rise_D0_QN0 D_rise_CLK0_QN0} {
        set e [dict get $CTX $CELL events $en]
        set b [dict get [back] events [event_key $en]]
        dict for {sl p} [dict get $e grid] {
            set bp [back_point $b {*}$sl]
            foreach rail {wvdd wvss} {
                set r [same_wave [dict get $p $rail] [dict get $bp $rail] 1e-5]
                if {$r ne "ok"} { lappend bad "$en $sl $rail: $r" }
            }
        }
    }
    set bad
} -result {}

test noise-lib-charges-and-vss-sign {charges come back within 1e-5 with their sign: I_VSS out of the pin stays positive} -body {
    set bad {}
    set n 0
    foreach en {CLK_rise_D0_QN0 D_rise_CLK0_QN0} {
        set e [dict get $CTX $CELL events $en]
        set b [dict get [back] events [event_key $en]]
        dict for {sl p} [dict get $e grid] {
            set bp [back_point $b {*}$sl]
            foreach rail {vdd vss} {
                set q0 [dict get $p q$rail]
                set q1 [fugue::interp::charge [dict get $bp w$rail]]
                if {$q0 <= 0 || ![::t::near $q0 $q1 1e-5]} { lappend bad "$en $sl $rail: $q0 against $q1" }
                incr n
            }
        }
    }
    list $n $bad
} -result {12 {}}

# VSS currents are written negative because the file counts current into a
# pin as positive.
test noise-lib-written-vss-negative {in the file, VSS currents are negative (into the pin positive), VDD positive} -body {
    back
    set lib [fugue::libread::parse $LIB 1]
    set cg [lindex [fugue::libread::subgroups $lib cell] 0]
    set signs {}
    foreach dc [fugue::libread::subgroups $cg dynamic_current] {
        foreach sg [fugue::libread::subgroups $dc switching_group] {
            foreach pg [fugue::libread::subgroups $sg pg_current] {
                set rail [lindex [dict get $pg args] 0]
                set vals {}
                foreach v [fugue::libread::subgroups $pg vector] {
                    lappend vals {*}[fugue::libread::numbers [join [fugue::libread::attr $v values] ,] test]
                }
                # sign of each rail's peak
                set mx [tcl::mathfunc::max {*}$vals]
                set mn [tcl::mathfunc::min {*}$vals]
                dict set signs $rail [expr {abs($mx) > abs($mn) ? "+" : "-"}]
            }
        }
    }
    set leak {}
    foreach lc [fugue::libread::subgroups $cg leakage_current] {
        foreach pg [fugue::libread::subgroups $lc pg_current] {
            lappend leak "[lindex [dict get $pg args] 0][expr {[fugue::libread::attr $pg value] < 0 ? "-" : "+"}]"
        }
    }
    list [dict get $signs VDD] [dict get $signs VSS] [lsort -unique $leak]
} -result {+ - {VDD+ VSS-}}

test noise-lib-leakage-r-c {leakage currents, R_VDD, R_VSS and C_D of each state come back within 1e-5, keyed by its when} -body {
    set bad {}
    set n 0
    dict for {sn st} [dict get $CTX $CELL states] {
        set when [fugue::catalogue::when_of $CELL [dict get $st state]]
        if {![dict exists [back] states $when]} { lappend bad "no state '$when'"; continue }
        set b [dict get [back] states $when]
        set p [dict get $CTX $CELL parasitics $sn]
        foreach {k want} [list ivdd [dict get $st ivdd] ivss [dict get $st ivss] \
                rvdd [dict get $p rvdd] rvss [dict get $p rvss] cd [dict get $p cd]] {
            if {![::t::near [dict get $b $k] $want 1e-5]} { lappend bad "$sn $k [dict get $b $k] against $want" }
            incr n
        }
    }
    list $n $bad
} -result {10 {}}

# OpenSTA and Yosys readers

# A missing sta or yosys fails these tests instead of skipping them.
test noise-lib-opensta-reads {OpenSTA's read_liberty takes the written file: one cell, no warning or error} -body {
    back
    set script [file join $DIR read.tcl]
    set f [open $script w]
    puts $f "read_liberty $LIB"
    puts $f "puts \"cells: \[llength \[get_lib_cells */*\]\]\""
    puts $f "exit"
    close $f
    set out [exec sta -no_init -no_splash $script 2>@1]
    list [regexp -line {^cells: 1$} $out] [regexp -nocase {warning|error} $out]
} -result {1 0}

test noise-lib-yosys-reads {Yosys's read_liberty -lib takes the written file: one cell type, no warning or error} -body {
    back
    set out [exec yosys -q -p "read_liberty -lib $LIB; stat" 2>@1]
    set out2 [exec yosys -p "read_liberty -lib $LIB" 2>@1]
    list [regexp {Imported 1 cell types} $out2] [regexp -nocase {warning|error} $out]
} -result {1 0}

cleanupTests
