# Flop constraints against direct runs from a clocked history

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]
::t::shared_cache

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 2

set lib [expr {[info exists ::env(FUGUE_LIB)] ? $::env(FUGUE_LIB) : [fugue::build_dir lib fugue_tt_r_25.lib]}]
set CELL DFFHQNx1_ASAP7_75t_R
set LOAD 0.72e-15
fugue::cells [list $CELL]

# Each history edge lies this long after the end of the one before, and
# the clock pulse that stores the opposite value is this wide.
set SPACING 300e-12

# Index values and rows of the table KIND under TIMING
proc table_at {timing kind header} {
    set tbs [fugue::libread::subgroups $timing $kind]
    if {[llength $tbs] != 1} { error "[llength $tbs] $kind tables" }
    set tb [lindex $tbs 0]
    set ix [fugue::libread::table_index $::lib $tb $header {}]
    set ts [dict get $header time_si]
    set rows [lmap r [fugue::libread::attr $tb values] { lmap v [fugue::libread::numbers $r $kind] { expr {$v * $ts} } }]
    return [list [dict get $ix index_1] [dict get $ix index_2] $rows]
}

# Timing group of PIN related to CLK of TYPE
proc timing_of {pin type} {
    global CELL lib
    set cg [fugue::libread::cell_group $lib $CELL]
    foreach pg [fugue::libread::subgroups $cg pin] {
        if {[lindex [dict get $pg args] 0] ne $pin} { continue }
        foreach t [fugue::libread::subgroups $pg timing] {
            if {[fugue::libread::attr $t related_pin ""] eq "CLK" && [fugue::libread::attr $t timing_type ""] eq $type} {
                return $t
            }
        }
    }
    error "$lib: no $type timing of $CELL pin $pin"
}

# Constraint of TYPE and KIND at constrained slew SD and clock slew SC
proc constraint_at {type kind sd sc} {
    global lib
    set h [fugue::libread::header $lib]
    lassign [table_at [timing_of D $type] $kind $h] i1 i2 rows
    set ts [dict get $h time_si]
    set x [expr {$sd / $ts}]
    set y [expr {$sc / $ts}]
    return [lindex [fugue::interp::bilinear $i1 $i2 $rows $x $y] 0]
}

# Relaxed CLK to QN delay of EDGE at clock slew SC and the smallest load
proc relaxed_at {edge sc} {
    global lib LOAD
    set h [fugue::libread::header $lib]
    set t [fugue::libread::table_si $lib [lindex [fugue::libread::subgroups [timing_of QN rising_edge] cell_$edge] 0] $h "QN cell_$edge"]
    return [lindex [fugue::interp::bilinear [dict get $t slews] [dict get $t loads] [dict get $t values] $sc $LOAD] 0]
}

# Source of PIN from level L0 through EDGES {t50 level slew ...}, each
# edge an ideal ramp with the 10-90 % time given
proc source_line {pin l0 edges} {
    set vdd [fugue::kitinfo vdd]
    set pts [list 0 [expr {$l0 * $vdd}]]
    set cur $l0
    foreach {t l slew} $edges {
        set tr [fugue::noise::ramp $slew]
        lappend pts [expr {$t - $tr / 2.0}] [expr {$cur * $vdd}] [expr {$t + $tr / 2.0}] [expr {$l * $vdd}]
        set cur $l
    }
    return "v$pin $pin 0 pwl([join $pts { }])"
}

# Deck of one run from the held state S with the CLK and D edges given:
# QN's last 50 % crossing (0 when it has none), its end level and its
# largest excursion once settled, as the search's own deck measures them
proc history_deck {s cedges dedges sd sc tc tstop} {
    global CELL LOAD
    set ni [fugue::netlist::of $CELL]
    set opt [fugue::noise::char_opt $CELL]
    set vdd [fugue::kitinfo vdd]
    lassign [fugue::deck::state_lines $CELL $ni .ic] ic params
    set lv [fugue::noise::level_params $CELL $s $s]
    set pl [lmap p $params { string cat [lindex $p 0] = [dict get $lv [lindex $p 0]] }]
    set step [fugue::noise::maxstep [expr {min([fugue::noise::ramp $sd], [fugue::noise::ramp $sc])}]]
    set head [join [list "* $CELL from a clocked history" [dict get $opt header] ".include [dict get $opt netlist]" \
        ".param [join $pl { }]" "vdd VDD 0 {vdd}" "vss VSS 0 0" [source_line CLK 0 $cedges] \
        [source_line D [dict get $s D] $dedges] "xdut [join [dict get $ni ports]] $CELL" "cq QN 0 $LOAD" $ic \
        ".option noinit klu rshunt=1e15 [dict get $opt options]" ".control" "{points}" ".endc" ".end"] \n]
    set half [expr {0.5 * $vdd}]
    set band [expr {0.05 * $vdd}]
    set block [join [list "tran 1p [fugue::util::num $tstop] 0 [fugue::util::num $step]" \
        "let n = length(time)" "let t0 = time\[0,n-2\]" "let t1 = time\[1,n-1\]" "let q = v(QN)" \
        "let up = q gt [fugue::util::num $half]" "let ch = up\[0,n-2\] ne up\[1,n-1\]" \
        "let q0 = q\[0,n-2\]" "let q1 = q\[1,n-1\]" \
        "let tx = (t0 + ([fugue::util::num $half] - q0) * (t1 - t0) / (q1 - q0 + 1 - ch)) * ch" "let tq = vecmax(tx)" \
        "meas tran qend find v(QN) at=[fugue::util::num [expr {$tstop - 1e-12}]]" \
        "let dev = abs(v(QN) - qend)" \
        "let inside = (dev le [fugue::util::num $band]) and (time ge [fugue::util::num $tc])" \
        "let tin = vecmin(time * inside + (1 - inside) * 1)" \
        "let glitch = vecmax(dev * (time gt tin))" \
        "echo \"@@ID@ tq = \$&tq\"" "echo \"@@ID@ qend = \$&qend\"" "echo \"@@ID@ glitch = \$&glitch\""] \n]
    return [list $head $block]
}

# Stimulus of TYPE (hold_rising or setup_rising, D falling) at X from a
# clocked history: a clock pulse stores the opposite of the value the
# measured edge captures, D moves where the pulse needed it at the other
# level, then the measured clock edge.  Every edge has the point's slew.
# Returns {s cedges dedges tc expect}.
proc history_stimulus {type x sd sc} {
    global SPACING
    set trc [fugue::noise::ramp $sc]
    set trd [fugue::noise::ramp $sd]
    set t1 [expr {30e-12 + $trc / 2.0}]
    set t2 [expr {$t1 + $SPACING}]
    if {$type eq "hold_rising"} {
        # D low stores QN high; D rises, CLK captures it, D falls X after
        set td [expr {$t2 + $trc / 2.0 + $SPACING + $trd / 2.0}]
        set tc [expr {$td + $trd / 2.0 + $SPACING + $trc / 2.0}]
        return [list {CLK 0 D 0 IQN 1} [list $t1 1 $sc $t2 0 $sc $tc 1 $sc] [list $td 1 $sd [expr {$tc + $x}] 0 $sd] $tc 0]
    }
    # D high stores QN low; D falls X before the measured edge
    set tc [expr {$t2 + $trc / 2.0 + $SPACING + max($trc / 2.0, $x + $trd / 2.0)}]
    return [list {CLK 0 D 1 IQN 0} [list $t1 1 $sc $t2 0 $sc $tc 1 $sc] [list [expr {$tc - $x}] 0 $sd] $tc 1]
}

# Run stimuli {s cedges dedges tc} with slews SD and SC; per run the
# values of history_deck with QN's delay from TC
proc run_stimuli {stims sd sc label} {
    set jobs {}
    foreach st $stims {
        lassign $st s ce de tc
        lassign [history_deck $s $ce $de $sd $sc $tc [expr {$tc + 500e-12}]] head block
        lappend jobs [dict create head $head points [list [dict create block $block keys {tq qend glitch} wave 0 label $label]]]
    }
    set out {}
    foreach r [fugue::ngspice::run $jobs] st $stims {
        set v [dict get [lindex $r 0] values]
        dict set v delay [expr {[dict get $v tq] - [lindex $st 3]}]
        lappend out $v
    }
    return $out
}

# Judge runs at the values XS: 1 where the flop captures within 110 % of
# the relaxed delay REL and QN settles without a glitch past 10 % of VDD
proc judge_runs {type xs sd sc rel} {
    set vdd [fugue::kitinfo vdd]
    set stims [lmap x $xs { history_stimulus $type $x $sd $sc }]
    set out {}
    foreach v [run_stimuli $stims $sd $sc "$type [join [lmap x $xs { format %.3f [expr {$x * 1e12}] }] {, }] ps"] st $stims {
        set expect [lindex $st 4]
        set delay [dict get $v delay]
        lappend out [expr {abs([dict get $v qend] - $expect * $vdd) <= 0.1 * $vdd && $delay > 0
            && $delay <= 1.10 * $rel && [dict get $v glitch] <= 0.1 * $vdd}]
    }
    return $out
}

# Least passing value of TYPE within 0.05 ps, two runs a round
proc direct_boundary {type sd sc rel guess} {
    set lo [expr {$guess - 8e-12}]
    set hi [expr {$guess + 8e-12}]
    lassign [judge_runs $type [list $lo $hi] $sd $sc $rel] plo phi
    for {set n 0} {($plo || !$phi) && $n < 6} {incr n} {
        if {$plo} { set hi $lo; set lo [expr {$lo - 16e-12}] }
        if {!$phi} { set lo $hi; set hi [expr {$hi + 16e-12}] }
        lassign [judge_runs $type [list $lo $hi] $sd $sc $rel] plo phi
    }
    if {$plo || !$phi} { error "$type: no bracket near [format %.3f [expr {$guess * 1e12}]] ps" }
    while {$hi - $lo > 0.05e-12} {
        set a [expr {$lo + ($hi - $lo) / 3.0}]
        set b [expr {$lo + 2.0 * ($hi - $lo) / 3.0}]
        lassign [judge_runs $type [list $a $b] $sd $sc $rel] pa pb
        if {$pa} {
            set hi $a
        } elseif {$pb} {
            set lo $a
            set hi $b
        } else {
            set lo $b
        }
    }
    return $hi
}

# Table against the direct run: pass within 5 % or 2 ps
proc compare {type sd sc} {
    set edge [expr {$type eq "hold_rising" ? "fall" : "rise"}]
    set table [constraint_at $type fall_constraint $sd $sc]
    set rel [relaxed_at $edge $sc]
    set direct [direct_boundary $type $sd $sc $rel $table]
    set bound [expr {max(0.05 * abs($direct), 2e-12)}]
    set ok [expr {abs($table - $direct) <= $bound}]
    puts [format "  DFFHQNx1 %s fall_constraint at %.1f/%.1f ps: table %.3f ps, direct run %.3f ps, relaxed cell_%s %.3f ps, %.2f of the bound: %s" \
        $type [expr {$sd * 1e12}] [expr {$sc * 1e12}] [expr {$table * 1e12}] [expr {$direct * 1e12}] \
        $edge [expr {$rel * 1e12}] [expr {abs($table - $direct) / $bound}] [expr {$ok ? "pass" : "miss"}]]
    return [expr {$ok ? "pass" : "miss"}]
}

test flop-history-library {the written library is there} -body {
    file readable $lib
} -result 1

# Search context of the flop, with the library's CLK to QN delays at the
# smallest load as the relaxed ones
proc search_ctx {} {
    global CELL LOAD
    set relaxed [dict create]
    foreach edge {rise fall} {
        set pairs {}
        foreach s {5e-12 1e-11 2e-11 4e-11 8e-11 1.6e-10 3.2e-10} { lappend pairs $s [relaxed_at $edge $s] }
        dict set relaxed [list CLK $edge] $pairs
    }
    return [fugue::search::context $CELL [fugue::noise::char_opt $CELL] $relaxed $LOAD]
}

# The search's clocked start against one transient that runs the same
# history (5 ps edges 200 ps apart, the nets read 200 ps after D's rise)
# and then the trial's edges: the hold of D's fall at 320/320 ps, 43 ps
test flop-history-start-second-simulation {DFFHQNx1 hold fall at 320/320 ps and 43 ps: the clocked start's CLK to QN delay is the direct history run's within 0.1 ps, and the held start's is over 1 ps shorter} -body {
    set ctx [search_ctx]
    set key [list $CELL {D hold_rising} fall {} clocked]
    set ctxs [fugue::search::histories [dict create $CELL $ctx] [dict create $key {}]]
    set x 43e-12
    set trials [lmap start {clocked held} { list $CELL {D hold_rising} fall {} 6 6 $x $start }]
    lassign [fugue::search::measure $ctxs $trials] clocked held

    # the same history written out here, then the trial's edges
    set tr [fugue::noise::ramp 5e-12]
    set ta [expr {30e-12 + $tr / 2.0}]
    set tb [expr {$ta + $tr + 200e-12}]
    set td [expr {$tb + $tr + 200e-12}]
    set tread [expr {$td + $tr / 2.0 + 200e-12}]
    set tc [expr {$tread + [dict get $clocked tref]}]
    set stim [list {CLK 0 D 0 IQN 1} [list $ta 1 5e-12 $tb 0 5e-12 $tc 1 320e-12] [list $td 1 5e-12 [expr {$tc + $x}] 0 320e-12] $tc]
    set direct [dict get [lindex [run_stimuli [list $stim] 320e-12 320e-12 "hold fall, direct history"] 0] delay]

    set dc [dict get $clocked values delay]
    set dh [dict get $held values delay]
    puts [format "  CLK to QN: clocked start %.3f ps, direct history run %.3f ps, held start %.3f ps" \
        [expr {$dc * 1e12}] [expr {$direct * 1e12}] [expr {$dh * 1e12}]]
    list [expr {abs($dc - $direct) <= 0.1e-12}] [expr {$dc - $dh > 1e-12}]
} -result {1 1}

test flop-history-constraints {DFFHQNx1 D fall constraints against direct runs from a clocked history, within 5 % or 2 ps: hold at 320/320 ps and setup at 226.3/226.3 ps} -body {
    list [compare hold_rising 320e-12 320e-12] [compare setup_rising 226.3e-12 226.3e-12]
} -result {pass pass}

cleanupTests
