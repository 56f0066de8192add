# Constraint criteria and search in ngspice

source [file join [file dirname [info script]] common.tcl]

set PS 1e-12

# suite cache and private run folder, 2 workers
fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 2
::t::shared_cache
set CELLS {DFFHQNx1_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFLx1_ASAP7_75t_R}
fugue::cells $CELLS
::t::private_rundir

# Build a cell's context once: the relaxed delay of each arc is its
# slowest side state's at the arc's first and fourth slews (5 and 40 ps) and
# the kit's smallest load, from the same event runs that make the delay
# tables.  A failure is
# kept so that every test of the cell shows the same error.
proc ctx {cell} {
    global ctxs ctx_errors
    if {[info exists ctxs($cell)]} { return $ctxs($cell) }
    if {[info exists ctx_errors($cell)]} { return -code error $ctx_errors($cell) }
    if {[catch {
        set opt [fugue::noise::char_opt $cell]
        set ev [dict create]
        foreach e [fugue::catalogue::events $cell] { dict set ev $cell events [dict get $e name] $e }
        dict set ev $cell states [fugue::noise::states $cell $opt]
        lassign [fugue::noise::kit_slews $cell [fugue::catalogue::get $cell clock]] - load
        set arcs [fugue::nldm::arcs $cell]
        set need {}
        dict for {ak a} $arcs {
            foreach s [lmap k {0 3} { lindex [dict get $a slews] $k }] {
                foreach en [dict get $a events] { lappend need [list $cell $en $s $load] }
            }
        }
        set pts [fugue::noise::simulate $need [dict create $cell $opt] $ev]
        set rel [dict create]
        dict for {ak a} $arcs {
            set pairs {}
            foreach s [lmap k {0 3} { lindex [dict get $a slews] $k }] {
                set d 0.0
                foreach en [dict get $a events] { set d [expr {max($d, [dict get $pts [list $cell $en $s $load] delay])}] }
                lappend pairs $s $d
                puts "    $cell relaxed $ak at [psf $s] ps, [format %.3g [expr {$load * 1e15}]] fF: [psf $d] ps"
            }
            dict set rel [list [dict get $a pin] [dict get $a out_edge]] $pairs
        }
        set ctxs($cell) [fugue::search::context $cell $opt $rel $load]
    } err]} {
        set ctx_errors($cell) $err
        return -code error $err
    }
    return $ctxs($cell)
}

proc psf {x} { return [format %.3f [expr {$x * 1e12}]] }

# Judge the rise and fall tests of table PIN TYPE at point (0,0) at X ps
proc trial {cell pin type side x} {
    set c [ctx $cell]
    set x [expr {$x * 1e-12}]
    set edges [dict get $c tables [list $pin $type] edges]
    set trials [lmap edge $edges { list $cell [list $pin $type] $edge $side 0 0 $x }]
    set res [fugue::search::measure [dict create $cell $c] $trials]
    set out {}
    foreach edge $edges r $res {
        set v [dict get $r values]
        set j [fugue::search::judge $c $r]
        set d [expr {[dict get $v delay] > 0 ? "[psf [dict get $v delay]] ps" : "no crossing"}]
        puts [format "    %s %s %s %s {%s} x=%s ps (%s): end %.3f V, delay %s, glitch %.3f V, peak %.3f V: %s" \
            $cell $pin $type $edge $side [psf $x] [dict get $r crit] [dict get $v end] $d \
            [dict get $v glitch] [dict get $v peak] $j]
        lappend out [lindex $j 0]
    }
    return $out
}

# ---- flop ----

set FF DFFHQNx1_ASAP7_75t_R

test constraint-sim-setup-pass {flop setup 30 ps at 5 ps slews: both D edges pass} -body {
    trial $FF D setup_rising {} 30
} -result {pass pass}

test constraint-sim-setup-fail {flop setup -10 ps: both D edges fail} -body {
    trial $FF D setup_rising {} -10
} -result {fail fail}

test constraint-sim-hold-pass {flop hold 25 ps: both D edges pass} -body {
    trial $FF D hold_rising {} 25
} -result {pass pass}

test constraint-sim-hold-fail {flop hold -20 ps: both D edges fail} -body {
    trial $FF D hold_rising {} -20
} -result {fail fail}

test constraint-sim-pulse-pass {flop CLK pulses of 60 ps with D high: the high and the low pulse pass} -body {
    trial $FF CLK min_pulse_width {D 1} 60
} -result {pass pass}

test constraint-sim-pulse-fail {flop CLK pulses of 10 ps with D high: both fail} -body {
    trial $FF CLK min_pulse_width {D 1} 10
} -result {fail fail}

# ---- latch (DLLx1, open while CLK is low, closed by the rising CLK) ----

set LAT DLLx1_ASAP7_75t_R

test constraint-sim-latch-setup-pass {latch setup 30 ps: D reaches Q through the open latch within 110 % and Q keeps it} -body {
    trial $LAT D setup_rising {} 30
} -result {pass pass}

test constraint-sim-latch-setup-fail {latch setup -10 ps: D arrives after the latch closed, Q keeps the old value} -body {
    trial $LAT D setup_rising {} -10
} -result {fail fail}

test constraint-sim-latch-hold-pass {latch hold 30 ps: the stored value is kept} -body {
    trial $LAT D hold_rising {} 30
} -result {pass pass}

test constraint-sim-latch-hold-fail {latch hold -20 ps: D moves while the latch is open and Q follows it} -body {
    trial $LAT D hold_rising {} -20
} -result {fail fail}

test constraint-sim-latch-pulse-pass {latch open (low) pulse of 60 ps with D high and low: Q takes D} -body {
    concat [trial $LAT CLK min_pulse_width {D 0} 60] [trial $LAT CLK min_pulse_width {D 1} 60]
} -result {pass pass}

test constraint-sim-latch-pulse-fail {latch open pulse of 10 ps: Q keeps the old value} -body {
    concat [trial $LAT CLK min_pulse_width {D 0} 10] [trial $LAT CLK min_pulse_width {D 1} 10]
} -result {fail fail}

# ---- latch (DHLx1, open while CLK is high, closed by the falling CLK) ----

set HL DHLx1_ASAP7_75t_R

test constraint-sim-latch-high-setup-pass {DHLx1 setup 30 ps before the falling CLK: D reaches Q through the open latch within 110 % and Q keeps it} -body {
    trial $HL D setup_falling {} 30
} -result {pass pass}

test constraint-sim-latch-high-setup-fail {DHLx1 setup -10 ps: D arrives after the latch closed, Q keeps the old value} -body {
    trial $HL D setup_falling {} -10
} -result {fail fail}

test constraint-sim-latch-high-hold-pass {DHLx1 hold 30 ps after the falling CLK: the stored value is kept} -body {
    trial $HL D hold_falling {} 30
} -result {pass pass}

test constraint-sim-latch-high-hold-fail {DHLx1 hold -20 ps: D moves while the latch is open and Q follows it} -body {
    trial $HL D hold_falling {} -20
} -result {fail fail}

test constraint-sim-latch-high-pulse-pass {DHLx1 open (high) pulse of 60 ps with D low and high: Q takes D} -body {
    concat [trial $HL CLK min_pulse_width {D 0} 60] [trial $HL CLK min_pulse_width {D 1} 60]
} -result {pass pass}

test constraint-sim-latch-high-pulse-fail {DHLx1 open (high) pulse of 10 ps: Q keeps the old value} -body {
    concat [trial $HL CLK min_pulse_width {D 0} 10] [trial $HL CLK min_pulse_width {D 1} 10]
} -result {fail fail}

# ---- clock gate (ICGx2) ----

set ICG ICGx2_ASAP7_75t_R

test constraint-sim-gate-setup-pass {gate setup 40 ps on ENA: enabling gives a GCLK pulse within 110 %, disabling keeps GCLK low} -body {
    trial $ICG ENA setup_rising {SE 0} 40
} -result {pass pass}

test constraint-sim-gate-setup-fail {gate setup 10 ps on ENA: the enable is missed, the disable lets a pulse through} -body {
    trial $ICG ENA setup_rising {SE 0} 10
} -result {fail fail}

test constraint-sim-gate-hold-pass {gate hold 40 ps on ENA: a late enable leaves GCLK low, a late disable keeps the pulse's full width} -body {
    trial $ICG ENA hold_rising {SE 0} 40
} -result {pass pass}

test constraint-sim-gate-hold-fail {gate hold -60 ps on ENA: the early enable lets a pulse through, the early disable removes it} -body {
    trial $ICG ENA hold_rising {SE 0} -60
} -result {fail fail}

test constraint-sim-gate-scan-setup {gate setup on SE: 40 ps passes both edges, -20 ps fails both} -body {
    concat [trial $ICG SE setup_rising {ENA 0} 40] [trial $ICG SE setup_rising {ENA 0} -20]
} -result {pass pass fail fail}

test constraint-sim-gate-pulse-pass {gate with ENA high: a 60 ps high pulse reaches VDD on GCLK, a 60 ps low pulse stores the enable} -body {
    trial $ICG CLK min_pulse_width {ENA 1 SE 0} 60
} -result {pass pass}

test constraint-sim-gate-pulse-fail {gate with ENA high: a 10 ps high pulse stays short of VDD on GCLK, a 10 ps low pulse stores nothing} -body {
    trial $ICG CLK min_pulse_width {ENA 1 SE 0} 10
} -result {fail fail}

# ---- scan flop (SDFLx1, falling CLK) ----

set SF SDFLx1_ASAP7_75t_R

foreach {pin type side pass fail} {
    D  setup_falling {SE 0 SI 1} 40 -20
    D  hold_falling  {SE 0 SI 1} 40 -30
    SE setup_falling {D 1 SI 0}  40 -20
    SE hold_falling  {D 0 SI 1}  40 -30
    SI setup_falling {D 0 SE 1}  40 -20
    SI hold_falling  {D 1 SE 1}  40 -30
} {
    test constraint-sim-scan-$pin-$type "scan flop $type on $pin {$side}: $pass ps passes both edges, $fail ps fails both" -body {
        concat [trial $SF $pin $type $side $pass] [trial $SF $pin $type $side $fail]
    } -result {pass pass fail fail}
}

test constraint-sim-scan-pulse {scan flop CLK pulses with SE and SI high: 80 ps pass, 10 ps fail} -body {
    concat [trial $SF CLK min_pulse_width {D 0 SE 1 SI 1} 80] [trial $SF CLK min_pulse_width {D 0 SE 1 SI 1} 10]
} -result {pass pass fail fail}

# ---- search of one point ----

# Search setup at (0,0) for both D edges, logging every trial
proc logged {ctxs trials} {
    set res [fugue::search::evaluate $ctxs $trials]
    dict for {id x} $trials {
        lappend ::log [list [lindex $id 0 2] $x [lindex [dict get $res $id] 0]]
    }
    return $res
}

test constraint-sim-search-one-point {flop setup search at (0,0): each value passed and a run at most 0.25 ps below it failed} -body {
    set c [ctx $FF]
    set ::log {}
    set tables [dict create]
    foreach edge {rise fall} {
        dict set tables [list $FF {D setup_rising} $edge {}] \
            [dict create n1 1 n2 1 start [expr {20 * $PS}] label "$FF setup_rising $edge"]
    }
    set r [fugue::search::run $tables [list logged [dict create $FF $c]]]
    set out {}
    foreach edge {rise fall} {
        set v [lindex [dict get $r tables [list $FF {D setup_rising} $edge {}] values] 0 0]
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

# ---- windows ----

# Window of the search before: 200 ps or four relaxed delays after the last
# input edge
proc old_window {ctx st sd sc} {
    set late 0.0
    if {[dict get $st rel] ne ""} {
        set late [expr {4 * [fugue::search::relaxed_at $ctx [dict get $st rel] [dict get $st rslew]]}]
    }
    set tstop [expr {[dict get $st end] + max(200e-12, $late)}]
    set ramp [expr {min([fugue::noise::ramp $sd], [fugue::noise::ramp $sc])}]
    return [list $tstop [fugue::noise::maxstep $ramp]]
}

# Solve point (0,0) of table PIN TYPE at constrained slew SD and related
# slew SC (ps), both edges, with the product's window or the old one
proc solve_at {cell pin type side sd sc {window ""}} {
    set c [ctx $cell]
    set tk [list $pin $type]
    dict set c tables $tk index_1 [list [expr {$sd * 1e-12}]]
    dict set c tables $tk index_2 [list [expr {$sc * 1e-12}]]
    set tables [dict create]
    foreach edge [dict get $c tables $tk edges] {
        dict set tables [list $cell $tk $edge $side] [dict create n1 1 n2 1 start [expr {20 * $::PS}] label "$cell $type $edge"]
    }
    if {$window ne ""} {
        rename fugue::search::window saved_window
        proc fugue::search::window {ctx st sd sc} { old_window $ctx $st $sd $sc }
    }
    set code [catch {fugue::search::run $tables [list fugue::search::evaluate [dict create $cell $c]]} r]
    if {$window ne ""} {
        rename fugue::search::window {}
        rename saved_window fugue::search::window
    }
    if {$code} { return -code error $r }
    return [lmap k [dict keys $tables] { lindex [dict get $r tables $k values] 0 0 }]
}

# Values of both windows and whether every edge agrees within 0.25 ps
proc windows_agree {cell pin type side sd sc} {
    set new [solve_at $cell $pin $type $side $sd $sc]
    set old [solve_at $cell $pin $type $side $sd $sc old]
    set ok 1
    foreach a $new b $old {
        puts "    $cell $pin $type {$side} at $sd/$sc ps: [psf $a] ps, old window [psf $b] ps"
        if {abs($a - $b) > 0.25e-12 * (1 + 1e-9)} { set ok 0 }
    }
    return $ok
}

# A 320 ps data ramp ends well after a 5 ps CLK edge, so the old window ran
# 200 ps past the data ramp and the new one runs 200 ps past the clock.
test constraint-sim-window-flop {flop setup at 320 ps D and 5 ps CLK: the new window gives the old value within 0.25 ps} -body {
    windows_agree $FF D setup_rising {} 320 5
} -result 1

test constraint-sim-window-latch {latch hold at 320 ps D and 5 ps CLK: the new window gives the old value within 0.25 ps} -body {
    windows_agree $LAT D hold_rising {} 320 5
} -result 1

test constraint-sim-window-gate {clock-gate setup on ENA at 320 ps ENA and 5 ps CLK: the new window gives the old value within 0.25 ps} -body {
    windows_agree $ICG ENA setup_rising {SE 0} 320 5
} -result 1

# A disabling setup just short of its boundary leaves the enable latch near
# its balance, and GCLK rises only long after the CLK edge.
test constraint-sim-late-resolution {ICGx2 ENA falling 36.6 ps before a 5 ps CLK edge (20 ps ENA slew): GCLK rises more than 50 ps after the edge, inside the window, and the run fails} -body {
    set c [ctx $ICG]
    set tk {ENA setup_rising}
    dict set c tables $tk index_1 [list 20e-12]
    dict set c tables $tk index_2 [list 5e-12]
    set x 36.6e-12
    set st [fugue::search::stimulus $ICG ENA setup_rising fall {SE 0} $x 20e-12 5e-12]
    lassign [fugue::search::window $c $st 20e-12 5e-12] tstop
    set r [lindex [fugue::search::measure [dict create $ICG $c] [list [list $ICG $tk fall {SE 0} 0 0 $x]]] 0]
    # the delay of a keep run is taken from the start of the stimulus
    set rise [expr {[dict get $r tref] + [dict get $r values delay]}]
    set after [expr {$rise - [dict get $st clock_end]}]
    puts "    GCLK crosses 50 % [psf $after] ps after the CLK edge's end; window ends [psf [expr {$tstop - [dict get $st clock_end]}]] ps after it"
    list [expr {$after > 50e-12}] [expr {$rise < $tstop}] [lindex [fugue::search::judge $c $r] 0]
} -result {1 1 fail}

# ---- clocked histories ----

# ICGx2's histories pair a history that moves the inputs after the pulse
# with one that does not, so a run must last to the later one's reading.
# Net 18 lies between M14 and M15, the enable NOR's series pull-up, and ENA
# and SE falling back pump it over VDD where both ride on it.
test constraint-sim-histories-gate {ICGx2: 11 clocked histories, each leaving its catalogued nets at their levels; net 18 over VDD after ENA and SE fall back, at VDD where nothing moves} -body {
    set c [ctx $ICG]
    set with [fugue::search::histories [dict create $ICG $c] [fugue::search::cell_tables $c ""]]
    set hs [dict get $with $ICG histories]
    set both [dict get $hs {{CLK 0 ENA 0 SE 0 IQ 0} {ENA SE} 1} 18]
    set none [dict get $hs {{CLK 0 ENA 0 SE 0 IQ 0} {} 1} 18]
    puts [format "    %d histories; net 18 %.3f V after ENA and SE fall back, %.3f V with nothing moved" [dict size $hs] $both $none]
    list [dict size $hs] [expr {$both > 0.75}] [expr {abs($none - [fugue::kitinfo vdd]) < 0.01}]
} -result {11 1 1}

cleanupTests
