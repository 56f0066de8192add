# SDFLx1 quiet events against direct runs from a clocked history

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]
::t::shared_cache

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 2

set lib [expr {[info exists ::env(FUGUE_LIB)] ? $::env(FUGUE_LIB) : [fugue::build_dir lib fugue_tt_r_25.lib]}]
set CELL SDFLx1_ASAP7_75t_R
set LOAD 0.72e-15
fugue::cells [list $CELL]

# History edges lie this long apart, end to start, and the event comes
# this long after the last of them.
set SPACING 200e-12

# Source of PIN from level L0 through EDGES {t_start level ...}, each edge
# a ramp of TR
proc source_line {pin l0 edges tr} {
    set vdd [fugue::kitinfo vdd]
    set pts [list 0 [expr {$l0 * $vdd}]]
    set cur $l0
    foreach {t l} $edges {
        lappend pts $t [expr {$cur * $vdd}] [expr {$t + $tr}] [expr {$l * $vdd}]
        set cur $l
    }
    return "v$pin $pin 0 pwl([join $pts { }])"
}

# Each rail's charge of the event, less the same run without it
# FROM is the held state before the capturing CLK fall; MOVES the inputs
# that move after the capture, in order, to the event's state; the event
# moves PIN.  Every edge has the event's slew.  Returns {qvdd qvss}.
proc direct_charge {from moves pin slew} {
    global CELL LOAD SPACING
    set ni [fugue::netlist::of $CELL]
    set opt [fugue::noise::char_opt $CELL]
    set tr [fugue::noise::ramp $slew]
    lassign [fugue::deck::state_lines $CELL $ni .ic] ic params
    set lv [fugue::noise::level_params $CELL $from $from]
    set pl [lmap p $params { string cat [lindex $p 0] = [dict get $lv [lindex $p 0]] }]

    # capture, moves, event
    set t 30e-12
    set edges [dict create CLK [list $t 0]]
    set state $from
    dict set state CLK 0
    foreach p $moves {
        set t [expr {$t + $tr + $SPACING}]
        dict lappend edges $p $t [expr {![dict get $state $p]}]
        dict set state $p [expr {![dict get $state $p]}]
    }
    set tev [expr {$t + $tr + $SPACING}]
    set tstop [expr {$tev + [fugue::noise::tstop $tr $LOAD] - $fugue::noise::t0}]
    set out {}
    foreach with {1 0} {
        set e $edges
        if {$with} { dict lappend e $pin $tev [expr {![dict get $state $pin]}] }
        set src {}
        foreach p [fugue::catalogue::get $CELL inputs] {
            lappend src [source_line $p [dict get $from $p] [expr {[dict exists $e $p] ? [dict get $e $p] : {}}] $tr]
        }
        set head [join [list "* $CELL event from a clocked history" [dict get $opt header] ".include [dict get $opt netlist]" \
            ".param [join $pl { }]" "vdd VDD 0 {vdd}" "vss VSS 0 0" {*}$src \
            "xdut [join [dict get $ni ports]] $CELL" "cq QN 0 $LOAD" $ic \
            ".option noinit klu [dict get $opt options]" ".control" "{points}" ".endc" ".end"] \n]
        set from_t [fugue::util::num [expr {$tev - 5e-12}]]
        set block [join [list "tran 1p [fugue::util::num $tstop] 0 [fugue::util::num [fugue::noise::maxstep $tr]]" \
            "let ivdd = -i(vdd)" "let ivss = i(vss)" \
            "meas tran qd integ ivdd from=$from_t to=[fugue::util::num $tstop]" \
            "meas tran qs integ ivss from=$from_t to=[fugue::util::num $tstop]" \
            "meas tran qn find v(QN) at=[fugue::util::num $tev]" \
            "echo \"@@ID@ qd = \$&qd\"" "echo \"@@ID@ qs = \$&qs\"" "echo \"@@ID@ qn = \$&qn\""] \n]
        lappend jobs [dict create head $head points [list [dict create block $block keys {qd qs qn} wave 0 \
            label "$CELL $pin event [expr {$with ? "with" : "without"} ] the event"]]]
    }
    lassign [fugue::ngspice::run $jobs] a b
    set va [dict get [lindex $a 0] values]
    set vb [dict get [lindex $b 0] values]
    return [list [expr {[dict get $va qd] - [dict get $vb qd]}] [expr {[dict get $va qs] - [dict get $vb qs]}] [dict get $va qn]]
}

# The written model's charge of the event at SLEW: each rail's grid
# waveforms' charges, interpolated in slew
proc model_charge {state pin edge slew} {
    global CELL lib
    set m [fugue::libwrite::read_noise $lib $CELL]
    set key [list $pin $edge [fugue::catalogue::when_of $CELL $state [list $pin]]]
    if {![dict exists $m events $key]} { error "$lib: no noise event {$key} of $CELL" }
    set ev [dict get $m events $key]
    set s [dict get $ev slews]
    set l [lindex [dict get $ev loads] 0]
    set out {}
    foreach rail {wvdd wvss} {
        set qs [lmap x $s { fugue::interp::charge [dict get $ev grid [list $x $l] $rail] }]
        lappend out [lindex [fugue::interp::bilinear $s [list $l] [lmap q $qs { list $q }] $slew $l] 0]
    }
    return $out
}

# Judge one event: each rail within 5 % or 0.1 fC
proc judge_event {what state from moves pin slew} {
    set edge [expr {[dict get $state $pin] ? "fall" : "rise"}]
    lassign [direct_charge $from $moves $pin $slew] tvdd tvss qn
    lassign [model_charge $state $pin $edge $slew] mvdd mvss
    set out {}
    foreach rail {VDD VSS} t [list $tvdd $tvss] m [list $mvdd $mvss] {
        set b [fugue::noise::bound $t]
        set r [expr {abs($m - $t) / $b}]
        puts [format "  %s, %.2f ps, %s: transistors %.3f fC, model %.3f fC, %.2f of the bound (QN %.3f V before the event)" \
            $what [expr {$slew * 1e12}] $rail [expr {$t * 1e15}] [expr {$m * 1e15}] $r $qn]
        lappend out [expr {$r <= 1.0 ? "pass" : "miss"}]
    }
    return $out
}

test sdfl-history-library {the written library is there} -body {
    file readable $lib
} -result 1

test sdfl-history-events {SDFLx1 SE rise in CLK0 D1 SI0 QN1 at 7.07 ps and D fall in CLK0 SE0 SI1 QN1 at 56.6 ps, each after a capturing CLK fall with D low and D's rise, against the written model within 5 % or 0.1 fC on each rail} -body {
    set se [judge_event "SE rise in CLK0 D1 SI0 QN1" {CLK 0 D 1 SE 0 SI 0 IQN 1} {CLK 1 D 0 SE 0 SI 0 IQN 0} D SE 7.07e-12]
    set d [judge_event "D fall in CLK0 SE0 SI1 QN1" {CLK 0 D 1 SE 0 SI 1 IQN 1} {CLK 1 D 0 SE 0 SI 1 IQN 0} D D 56.6e-12]
    concat $se $d
} -result {pass pass pass pass}

# In CLK0 D0 SE0 SI1 QN1 the scan mux's NMOS stack nodes noxref_15 and
# noxref_17, which have no PM_* subcircuit, float with M2, M4 and M6 off,
# at the level that CLK's fall leaves them.
test sdfl-history-stack {SDFLx1 D rise at 56.6 ps and SE rise at 7.07 ps in CLK0 D0 SE0 SI1 QN1, after a CLK fall with D low, SE low and SI high, against the written model within 5 % or 0.1 fC on each rail} -body {
    set d [judge_event "D rise in CLK0 D0 SE0 SI1 QN1" {CLK 0 D 0 SE 0 SI 1 IQN 1} {CLK 1 D 0 SE 0 SI 1 IQN 1} {} D 56.6e-12]
    set se [judge_event "SE rise in CLK0 D0 SE0 SI1 QN1" {CLK 0 D 0 SE 0 SI 1 IQN 1} {CLK 1 D 0 SE 0 SI 1 IQN 1} {} SE 7.07e-12]
    concat $d $se
} -result {pass pass pass pass}

cleanupTests
