# Timed paths and SDF: path ends, launching edges, pairing, errors,
# OpenSTA's report, the SDF's read-back and its IOPATH values

source [file join [file dirname [info script]] common.tcl]

fugue::kit asap7 -corner TT -flavour R -temp 25

set shreg8 [file join $::t::cases shreg8.sp]
set stimulus [file join $::t::cases shreg8_stimulus.tcl]
set sample [file join $::t::root lib fugue_tt_r_25.sample.lib]
set chain2_sp [file join $::t::cases chain2.sp]
set chain2_v [file join $::t::cases chain2.v]
set chain2_stim [file join $::t::cases chain2_stimulus.tcl]

# A pair row of NET and EDGE with errors EMAX and EMIN (%)
proc row {net edge emax emin} {
    dict create net $net edge $edge cycles 1 sta_max 0 spice_max 0 err_max $emax sta_min 0 spice_min 0 err_min $emin
}

# Eighteen rows of small errors, one of them ROW
proc eighteen {{extra ""}} {
    set rows {}
    foreach net {GCLK qn0 qn1 qn2 qn3 qn4 qn5 qn6 DOUT} {
        foreach edge {rise fall} { lappend rows [row $net $edge 1.0 1.0] }
    }
    if {$extra ne ""} { lset rows 0 $extra }
    return $rows
}

# ---- path ends and launching edges ---------------------------------------------

test paths-ends {shreg8's path ends: the clock gate's GCLK and each flop's QN, nine nets, so 18 ends with both edges} -body {
    set ends [fugue::paths::ends [fugue::collapse::read_case $shreg8]]
    list [llength $ends] [lmap e $ends { dict get $e net }] [lsort -unique [lmap e $ends { dict get $e kind }]]
} -result {9 {GCLK qn0 qn1 qn2 qn3 qn4 qn5 qn6 DOUT} {flop icg}}

test paths-launch-edge {GCLK's fall is launched by CLK's fall, its rise and every QN edge by CLK's rise; another kind fails} -body {
    list [fugue::paths::launch_edge icg fall] [fugue::paths::launch_edge icg rise] [fugue::paths::launch_edge flop fall] \
        [catch {fugue::paths::launch_edge comb rise}]
} -result {fall rise rise 1}

test paths-launch-time {the launching edge is the latest CLK edge of its direction at or before the crossing; none before fails} -body {
    set clock [dict create rise {125e-12 625e-12 1125e-12} fall {375e-12 875e-12}]
    list [fugue::util::num [fugue::paths::launch_time $clock rise 700e-12]] [fugue::util::num [fugue::paths::launch_time $clock fall 700e-12]] \
        [fugue::util::num [fugue::paths::launch_time $clock rise 625e-12]] [catch {fugue::paths::launch_time $clock fall 300e-12}]
} -result {6.25e-10 3.75e-10 6.25e-10 1}

test paths-clock-edges {the stimulus's CLK edges: 17 rises at a quarter of each period, 17 falls at three quarters} -body {
    set c [fugue::paths::clock_edges [fugue::collapse::stimulus $stimulus]]
    list [llength [dict get $c rise]] [llength [dict get $c fall]] [fugue::util::num [lindex [dict get $c rise] 0]] \
        [fugue::util::num [lindex [dict get $c fall] 1]]
} -result {17 17 1.25e-10 8.75e-10}

# ---- the error step -----------------------------------------------------------------

test paths-judge-bound {a path at 10.1 % is past a bound of 10 %, one at 9.9 % is not} -body {
    set a [fugue::paths::judge [eighteen [row GCLK rise 10.1 1.0]] 10 18]
    set b [fugue::paths::judge [eighteen [row GCLK rise 9.9 1.0]] 10 18]
    list [dict get $a misses] [format %.1f [dict get $a worst]] [dict get $b misses] [format %.1f [dict get $b worst]]
} -result {{{GCLK rise max 10.1}} 10.1 {} 9.9}

test paths-judge-order {two ends with unequal errors give the same worst and name in both orders} -body {
    set one [list [row qn3 fall 2.0 7.5] [row GCLK rise 4.0 1.0]]
    set two [lreverse $one]
    set a [fugue::paths::judge $one 10 2]
    set b [fugue::paths::judge $two 10 2]
    list [dict get $a worst] [dict get $a at] [dict get $b worst] [dict get $b at]
} -result {7.5 {qn3 fall min} 7.5 {qn3 fall min}}

test paths-judge-missing {17 path ends of 18 fail} -body {
    fugue::paths::judge [lrange [eighteen] 1 end] 10 18
} -returnCodes error -match glob -result {*17 path ends judged, where the case has 18*}

test paths-error-pct {the error is |STA - SPICE| / SPICE; an arrival that is not a number, or at or before its launch, fails} -body {
    list [format %.2f [fugue::paths::error_pct 22e-12 20e-12]] [format %.2f [fugue::paths::error_pct 18e-12 20e-12]] \
        [catch {fugue::paths::error_pct x 20e-12}] [catch {fugue::paths::error_pct 1e-12 0}]
} -result {10.00 10.00 1 1}

# ---- the pairing ---------------------------------------------------------------------------

test paths-pair-cycles {an end on three cycles with unequal arrivals, in both orders: OpenSTA's max pairs with the latest, its min with the earliest} -body {
    set sta [dict create qn3 [dict create rise {max 80e-12 min 70e-12} fall {max 75e-12 min 74e-12}]]
    set out {}
    foreach order {{74 76 72} {72 76 74}} {
        set arr [lmap a $order { list [expr {$a * 1e-12}] 0 }]
        set ref [dict create qn3 [dict create rise $arr fall [list {74e-12 0}]]]
        set r [lindex [fugue::paths::pair $ref $sta] 0]
        lappend out [fugue::util::num [dict get $r spice_max]] [fugue::util::num [dict get $r spice_min]] \
            [format %.3f [dict get $r err_max]] [format %.3f [dict get $r err_min]] [dict get $r cycles]
    }
    set out
} -result {7.6e-11 7.2e-11 5.263 2.778 3 7.6e-11 7.2e-11 5.263 2.778 3}

test paths-gclk-fall-launch {a GCLK fall 20 % off fails from CLK's fall, though from CLK's rise it would be within 10 %} -body {
    set clock [dict create rise {125e-12 625e-12} fall {375e-12 875e-12}]
    # the transistor run's GCLK falls 25 ps after CLK's fall in cycle 1
    set run [dict create values [dict create [fugue::paths::measure_name GCLK fall 1] 900e-12 [fugue::paths::measure_name GCLK rise 1] 650e-12]]
    set ends [list [dict create inst xicg pin GCLK net GCLK kind icg]]
    set ref [fugue::paths::measured $run $ends {GCLK {rise 1 fall 1}} $clock]
    set sta [dict create GCLK [dict create rise {max 25e-12 min 25e-12} fall {max 30e-12 min 30e-12}]]
    set rows [fugue::paths::pair $ref $sta]
    set v [fugue::paths::judge $rows 10 2]
    # timed from the rise at 625 ps, the same error is 5 ps of 275 ps
    list [fugue::util::num [lindex [dict get $ref GCLK fall] 0 0]] [format %.1f [dict get $v worst]] [dict get $v at] \
        [format %.2f [fugue::paths::error_pct 280e-12 275e-12]]
} -result {2.5e-11 20.0 {GCLK fall max} 1.82}

test paths-crossings {50 % crossings of a sampled waveform, both edges, inside the window only} -body {
    set rows {{0 0} {1e-11 0.7} {2e-11 0.7} {3e-11 0} {4e-11 0.7}}
    lmap c [fugue::paths::crossings $rows 1 0.35 0 3.6e-11] { list [fugue::util::num [lindex $c 0]] [lindex $c 1] }
} -result {{5e-12 rise} {2.5e-11 fall} {3.5e-11 rise}}

test paths-expected {the schedule's edges of each end in the window are counted by edge; one after the window is not} -body {
    set ends [list [dict create inst xff0 pin QN net qn0 kind flop]]
    set ev [list [dict create inst xff0 switching 1 out QN out_edge rise out_time 5e-9] \
        [dict create inst xff0 switching 1 out QN out_edge fall out_time 6e-9] \
        [dict create inst xff0 switching 0 out "" out_edge "" out_time ""] \
        [dict create inst xff0 switching 1 out QN out_edge rise out_time 9e-9]]
    fugue::paths::expected $ends $ev 4.5e-9 8.5e-9
} -result {qn0 {rise 1 fall 1}}

test paths-stimulus-transition {a stimulus without an input's transition fails, naming the input} -body {
    set case [fugue::collapse::read_case $shreg8]
    set s [fugue::collapse::stimulus $stimulus]
    set good [fugue::schedule::input_transitions $case $s 1e-12]
    dict unset s slew
    list $good [catch {fugue::schedule::input_transitions $case $s 1e-12} m] $m
} -match glob -result {{CLK 20 DIN 20 ENA 20 SE 20} 1 {*no transition for input CLK}}

test paths-bound {the bound is path_error's max in the locked limits; a file without it fails} -body {
    set bad [file join [::t::tmpdir bound] bad.toml]
    fugue::util::write_file $bad "\[\[spec\]\]\nname = \"paths_judged\"\nmin = 18\n"
    list [fugue::util::num [fugue::paths::bound [file join $::t::root signoff paths.limits.toml]]] [catch {fugue::paths::bound $bad} m] $m
} -match glob -result {10 1 {*no max of path_error}}

# ---- the deck's measures -------------------------------------------------------------------

test paths-measure-ramp {the deck's .measure puts the 50 % crossing of a 0.7 V ramp over 40 ps from 100 ps at 120 ps by hand, within 0.01 ps} -body {
    ::t::fresh_cache
    lassign [fugue::paths::measures {GCLK {rise 1 fall 1}} 50e-12] lines keys
    set head "* ramp\nvg GCLK 0 pwl(0 0 100p 0 140p 0.7 200p 0.7 260p 0)\nrg GCLK 0 1k\n.control\n{points}\n.endc\n.end\n"
    set block "tran 0.1p 300p\n$lines"
    set r [lindex [fugue::ngspice::run [list [dict create head $head points \
        [list [dict create block $block keys $keys wave 0 label "ramp"]]]]] 0 0]
    set rise [dict get $r values [fugue::paths::measure_name GCLK rise 1]]
    set fall [dict get $r values [fugue::paths::measure_name GCLK fall 1]]
    puts "  rise crossing [format %.4f [expr {$rise * 1e12}]] ps (120 by hand), fall [format %.4f [expr {$fall * 1e12}]] ps (230 by hand)"
    list [expr {abs($rise - 120e-12) < 0.01e-12}] [expr {abs($fall - 230e-12) < 0.01e-12}] $keys
} -result {1 1 {x_gclk_rise_1 x_gclk_fall_1}}

# ---- OpenSTA's report ----------------------------------------------------------------------

set good_out " time 1ps\n capacitance 1fF\nwns max 0.000000\nend xff0/QN arrival_max_rise 201.9 arrival_min_rise 197.4 arrival_max_fall 200.7 arrival_min_fall 196.1\ndone\n"

test paths-read-sta {read_sta takes each end's max and min arrivals of both edges in s} -body {
    set r [fugue::paths::read_sta $good_out 1e-12 1e-15 {xff0/QN}]
    list [format %.4g [dict get $r ends xff0/QN rise max]] [format %.4g [dict get $r ends xff0/QN fall min]] [dict get $r warnings]
} -result {2.019e-10 1.961e-10 0}

test paths-read-sta-garbled {a line that FUGUE does not read fails; so does a warning, which the read-back session counts instead} -body {
    set bad [string map {"done\n" "end xff0/QN arrival_max_rise 201.9\ndone\n"} $good_out]
    set warn [string map {"done\n" "Warning: shreg8.sdf line 3, instance xff9 not found.\ndone\n"} $good_out]
    set e1 [catch {fugue::paths::read_sta $bad 1e-12 1e-15 {xff0/QN}} m1]
    set e2 [catch {fugue::paths::read_sta $warn 1e-12 1e-15 {xff0/QN}} m2]
    set r [fugue::paths::read_sta $warn 1e-12 1e-15 {xff0/QN} 1]
    list $e1 [string match {*a line that FUGUE does not read*} $m1] $e2 [string match {*Warning: shreg8.sdf*} $m2] [dict get $r warnings]
} -result {1 1 1 1 1}

test paths-read-sta-missing-end {a report without an end's line fails} -body {
    fugue::paths::read_sta $good_out 1e-12 1e-15 {xff0/QN xff1/QN}
} -returnCodes error -match glob -result {*no arrival line of path end xff1/QN*}

# ---- SDF ---------------------------------------------------------------------------------------

set sdf_text "(DELAYFILE\n (TIMESCALE 1ps)\n (CELL\n  (CELLTYPE \"DFFHQNx1_ASAP7_75t_R\")\n  (INSTANCE xff0)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH CLK QN (50.189::52.451) (48.897::51.169))\n   )\n  )\n )\n)\n"

test paths-sdf-iopath {the IOPATH of an instance: rise and fall, min and max, in s} -body {
    set p [file join [::t::tmpdir sdf] a.sdf]
    fugue::util::write_file $p $sdf_text
    set io [fugue::paths::sdf_iopath $p xff0]
    lmap {e m} {rise min rise max fall min fall max} { format %.3f [expr {[dict get $io $e $m] * 1e12}] }
} -result {50.189 52.451 48.897 51.169}

test paths-sdf-missing-cell {an SDF with no CELL section of the instance fails the read-back} -body {
    set p [file join [::t::tmpdir sdf] b.sdf]
    fugue::util::write_file $p [string map {"(INSTANCE xff0)" "(INSTANCE xff7)"} $sdf_text]
    fugue::paths::sdf_iopath $p xff0
} -returnCodes error -match glob -result {*no IOPATH CLK QN of instance xff0*}

test paths-sdf-garbled-iopath {an SDF whose IOPATH line is garbled fails the read-back} -body {
    set p [file join [::t::tmpdir sdf] c.sdf]
    fugue::util::write_file $p [string map {"(48.897::51.169)" "(48.897:51.169"} $sdf_text]
    fugue::paths::sdf_iopath $p xff0
} -returnCodes error -match glob -result {*IOPATH line that FUGUE does not read*}

# Tables whose four corners all differ: slews 10 and 20 ps, loads 1 and 2 fF
set tables [dict create \
    rise [dict create slews {10e-12 20e-12} loads {1e-15 2e-15} values {{40e-12 48e-12} {44e-12 56e-12}}] \
    fall [dict create slews {10e-12 20e-12} loads {1e-15 2e-15} values {{30e-12 35e-12} {33e-12 41e-12}}]]
set dcalc [dict create \
    max [dict create rise {slew 18e-12 load 1.8e-15 delay 0} fall {slew 18e-12 load 1.7e-15 delay 0}] \
    min [dict create rise {slew 12e-12 load 1.2e-15 delay 0} fall {slew 12e-12 load 1.1e-15 delay 0}]]

# The IOPATH that the tables give at dcalc's points, by hand (slew weight
# fx, load weight fy): rise max at (18 ps, 1.8 fF), fx = fy = 0.8, is
# 0.04*40 + 0.16*48 + 0.16*44 + 0.64*56 = 52.16 ps; rise min at (12, 1.2)
# 0.64*40 + 0.16*48 + 0.16*44 + 0.04*56 = 42.56; fall max at (18, 1.7)
# 0.06*30 + 0.14*35 + 0.24*33 + 0.56*41 = 37.58; fall min at (12, 1.1)
# 0.72*30 + 0.08*35 + 0.18*33 + 0.02*41 = 31.16
set by_hand [dict create rise {min 42.56e-12 max 52.16e-12} fall {min 31.16e-12 max 37.58e-12}]

test paths-iopath-hand {the four IOPATH values against the tables by hand at OpenSTA's slews and loads pass within 0.1 ps} -body {
    set rows [fugue::paths::iopath_check $by_hand $dcalc $tables 0.1e-12]
    lmap r $rows { list [dict get $r edge] [dict get $r m] [format %.2f [expr {[dict get $r hand] * 1e12}]] [dict get $r ok] }
} -result {{rise min 42.56 1} {rise max 52.16 1} {fall min 31.16 1} {fall max 37.58 1}}

test paths-iopath-swapped {a swapped min and max, or a swapped rise and fall, fails the IOPATH check} -body {
    set mm [dict create rise {min 52.16e-12 max 42.56e-12} fall [dict get $by_hand fall]]
    set rf [dict create rise [dict get $by_hand fall] fall [dict get $by_hand rise]]
    set a [lmap r [fugue::paths::iopath_check $mm $dcalc $tables 0.1e-12] { dict get $r ok }]
    set b [lmap r [fugue::paths::iopath_check $rf $dcalc $tables 0.1e-12] { dict get $r ok }]
    list $a $b
} -result {{0 0 1 1} {0 0 0 0}}

test paths-iopath-last-interval {off the grid in both axes in the last interval of a 3 x 3 table whose corners all differ: (25 ps, 2.5 fF) is 64.5 ps by hand} -body {
    set t [dict create slews {10e-12 20e-12 30e-12} loads {1e-15 2e-15 3e-15} \
        values {{40e-12 48e-12 57e-12} {44e-12 56e-12 66e-12} {50e-12 61e-12 75e-12}}]
    set at {slew 25e-12 load 2.5e-15 delay 0}
    set d [dict create max [dict create rise $at fall $at] min [dict create rise $at fall $at]]
    # 0.25 * (56 + 66 + 61 + 75) = 64.5 ps
    set io [dict create rise {min 64.5e-12 max 64.5e-12} fall {min 64.5e-12 max 64.5e-12}]
    set rows [fugue::paths::iopath_check $io $d [dict create rise $t fall $t] 0.1e-12]
    list [format %.3f [expr {[dict get [lindex $rows 0] hand] * 1e12}]] [lmap r $rows { dict get $r ok }]
} -result {64.500 {1 1 1 1}}

test paths-iopath-no-dcalc {an IOPATH check without OpenSTA's min delay calculation of an edge fails} -body {
    fugue::paths::iopath_check $by_hand [dict create max [dict get $dcalc max] min [dict create rise [dict get $dcalc min rise]]] $tables 0.1e-12
} -returnCodes error -match glob -result {*no min delay calculation of the fall arc*}

# ---- OpenSTA on chain2 ------------------------------------------------------------------------

test paths-sta-chain2 {chain2 on the sample Liberty: OpenSTA writes the SDF, a fresh session reads it with no warning within 0.5 ps, and one flop's IOPATH is the sample's tables at report_dcalc's points within 0.1 ps} -body {
    set case [fugue::collapse::read_case $chain2_sp]
    set s [fugue::collapse::stimulus $chain2_stim]
    set dir [::t::tmpdir sta]
    set sdf [file join $dir chain2.sdf]
    set first [fugue::paths::sta_run $sample $chain2_v chain2 $s $case $dir one [list sdf_in "" sdf_out $sdf iopath xff0]]
    set again [fugue::paths::sta_run $sample $chain2_v chain2 $s $case $dir two [list sdf_in $sdf sdf_out "" iopath ""] 1]
    set ends [fugue::paths::ends $case]
    set a [fugue::paths::sta_arrivals $first $ends $s]
    set b [fugue::paths::sta_arrivals $again $ends $s]
    set worst 0.0
    dict for {net edges} $a {
        foreach edge {rise fall} {
            foreach m {max min} { set worst [expr {max($worst, abs([dict get $b $net $edge $m] - [dict get $edges $edge $m]))}] }
        }
    }
    set tables [dict create rise [fugue::paths::lib_table $sample DFFHQNx1_ASAP7_75t_R QN CLK cell_rise] \
        fall [fugue::paths::lib_table $sample DFFHQNx1_ASAP7_75t_R QN CLK cell_fall]]
    set io [fugue::paths::iopath_check [fugue::paths::sdf_iopath $sdf xff0] [dict get $first dcalc] $tables 0.1e-12]
    foreach r $io {
        puts [format "  xff0 IOPATH %s %s: SDF %.3f ps, tables %.4f ps at %.3f ps and %.4f fF" [dict get $r edge] [dict get $r m] \
            [expr {[dict get $r sdf] * 1e12}] [expr {[dict get $r hand] * 1e12}] [expr {[dict get $r slew] * 1e12}] [expr {[dict get $r load] * 1e15}]]
    }
    puts "  read-back: [dict get $again warnings] warnings, worst arrival [format %.4f [expr {$worst * 1e12}]] ps from the first session"
    list [dict get $first sdf_written] [dict get $again warnings] [expr {$worst <= 0.5e-12}] [lmap r $io { dict get $r ok }] \
        [expr {[dict get $first dcalc max rise load] > [dict get $first dcalc min rise load]}]
} -result {1 0 1 {1 1 1 1} 1}

cleanupTests
