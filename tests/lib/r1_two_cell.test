# Two-cell case of the on-die return: INVx1 into INVx1 behind the package

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]
::t::shared_cache

fugue::kit asap7 -corner TT -flavour R -temp 25

set lib [expr {[info exists ::env(FUGUE_LIB)] ? $::env(FUGUE_LIB) : [fugue::build_dir lib fugue_tt_r_25.lib]}]
set inv INVx1_ASAP7_75t_R
set case [fugue::collapse::read_case [file join $::t::cases inv2.sp]]
set slew 20e-12
set tstop 1.6e-9

# Run the transistor deck once: A rises at 100 ps and falls at 600 ps, and
# mid's 50 % crossings and 10-90 % times are measured for the second cell
proc transistor_run {} {
    global case slew tstop
    set vdd [fugue::kitinfo vdd]
    set edges [dict create A [dict create initial 0 edges {{100e-12 1} {600e-12 0}}]]
    set meas {}
    set keys {}
    foreach k {1 2} dir {fall rise} {
        foreach name "tm$k lo$k hi$k" frac {0.5 0.1 0.9} {
            lappend meas "meas tran $name when v(mid)=[expr {$frac * $vdd}] $dir=1" "echo \"@@ID@ $name = \$&$name\""
            lappend keys $name
        }
    }
    set states [fugue::collapse::settle $case [dict create A 0] {}]
    lassign [fugue::collapse::transistor_deck $case $edges $slew $states $tstop \
        [fugue::collapse::kit_opt [list $::inv]] [join $meas \n]] head block
    puts "  transistor run: inv2.sp behind the package, A from an ideal ramp of 20 ps"
    return [list $states [fugue::collapse::run_deck $head $block "inv2 transistor run" $keys]]
}

# Run both instances' macromodels at the transistor run's times and slews
proc model_run {states values} {
    global case slew tstop lib inv
    set cin [dict create fall [fugue::collapse::pin_capacitance $lib $inv A fall] rise [fugue::collapse::pin_capacitance $lib $inv A rise]]
    set events [list \
        [dict create inst xinv0 cell $inv pin A edge rise time 100e-12 slew $slew load [dict get $cin fall]] \
        [dict create inst xinv0 cell $inv pin A edge fall time 600e-12 slew $slew load [dict get $cin rise]] \
        [dict create inst xinv1 cell $inv pin A edge fall time [dict get $values tm1] \
            slew [expr {[dict get $values lo1] - [dict get $values hi1]}] load 1e-15] \
        [dict create inst xinv1 cell $inv pin A edge rise time [dict get $values tm2] \
            slew [expr {[dict get $values hi2] - [dict get $values lo2]}] load 1e-15]]
    set parts [fugue::collapse::instance_models $case $states $events [fugue::collapse::models $case $lib] 0.0 $tstop]
    lassign [fugue::collapse::model_deck $case $parts $tstop [dict create header [fugue::deck::header] includes ""]] head block
    puts "  model run: both instances' macromodels from $lib, each with its own wiring"
    return [fugue::collapse::run_deck $head $block "inv2 model run"]
}

test r1-two-cell-library {the written library is there} -body {
    file readable $lib
} -result 1

lassign [transistor_run] states tr
set mr [model_run $states [dict get $tr values]]

# Judge a figure pair: pass within REL or FLOOR
proc judge {what a b rel floor} {
    set ok [expr {abs($b - $a) <= max($rel * abs($a), $floor)}]
    puts [format "  %-14s transistor %.5g  model %.5g  ratio %.4f  %s" $what $a $b [expr {$b / $a}] [expr {$ok ? "pass" : "miss"}]]
    return [expr {$ok ? "pass" : "miss"}]
}

test r1-two-cell-charge {each bondwire's charge over the window: model and transistor run within 5 % or 0.1 fC} -body {
    set out {}
    foreach col {3 4} rail {vdd vss} {
        lappend out $rail [judge "Q_$rail (C)" [fugue::collapse::charge [dict get $tr wave] $col 0 $tstop] \
            [fugue::collapse::charge [dict get $mr wave] $col 0 $tstop] 0.05 0.1e-15]
    }
    set out
} -result {vdd pass vss pass}

# Listed miss: each rail's bounce against its ideal supply is mostly the
# common mode of the two rails, L di/dt of the current that returns
# through node 0.  The die has no capacitance to node 0 in the model, so
# that voltage follows the slope of every piecewise-linear segment of the
# played-back currents.  The bounce between the die's rails agrees (the
# third figure).
test r1-two-cell-rms-listed-miss {each rail's RMS bounce within 10 %: the bounce between the die's rails passes, each rail's RMS is a listed miss} -body {
    set out {}
    foreach col {1 2} rail {vdd vss} {
        lappend out $rail [judge "RMS $rail (V)" [fugue::collapse::rms [dict get $tr wave] $col 0 $tstop] \
            [fugue::collapse::rms [dict get $mr wave] $col 0 $tstop] 0.10 0.0]
    }
    set diff {}
    foreach r {tr mr} {
        lappend diff [fugue::collapse::rms [lmap row [dict get [set $r] wave] { list [lindex $row 0] [expr {[lindex $row 1] - [lindex $row 2]}] }] 1 0 $tstop]
    }
    lappend out die [judge "RMS die (V)" {*}$diff 0.10 0.0]
} -result {vdd miss vss miss die pass}

cleanupTests
