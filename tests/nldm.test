# NLDM tables and the timing Liberty

source [file join [file dirname [info script]] common.tcl]

set CELL INVx1_ASAP7_75t_R

# Made-up points of two side states E1 and E2 of one arc on a 2 x 2 grid.
# E1 is slower at the first slew, E2 at the second, so the slowest state
# swaps between rows.
proc two_state_points {} {
    set p [dict create]
    foreach {s l d1 t1 d2 t2} {
        1e-11 1e-15 10e-12 20e-12 9e-12 30e-12
        1e-11 2e-15 14e-12 22e-12 13e-12 33e-12
        2e-11 1e-15 11e-12 21e-12 12e-12 31e-12
        2e-11 2e-15 15e-12 23e-12 16e-12 34e-12
    } {
        dict set p [list C E1 $s $l] [dict create delay $d1 transition $t1]
        dict set p [list C E2 $s $l] [dict create delay $d2 transition $t2]
    }
    return $p
}

test nldm-slowest-both-orders {the slowest side state is taken at each point, whichever event is listed first} -body {
    set pts [two_state_points]
    set r {}
    foreach evs {{E1 E2} {E2 E1}} {
        set arc [dict create events $evs slews {1e-11 2e-11} loads {1e-15 2e-15}]
        lassign [fugue::nldm::slowest $arc $pts C] dt tt et
        lappend r $et [lmap row $dt {lmap x $row {format %.0f [expr {$x * 1e12}]}}] \
            [lmap row $tt {lmap x $row {format %.0f [expr {$x * 1e12}]}}]
    }
    set r
} -result {{{E1 E1} {E2 E2}} {{10 14} {12 16}} {{20 22} {31 34}} {{E1 E1} {E2 E2}} {{10 14} {12 16}} {{20 22} {31 34}}}

# Points of one event on an arc grid whose delay is F(slew, load), and its
# centres.  F is evaluated in ps from slew in ps and load in fF.
proc grid_points {f s l} {
    set p [dict create]
    set all {}
    foreach x $s { foreach y $l { lappend all [list $x $y] } }
    foreach c [fugue::noise::centres $s $l] { lappend all [lrange $c 0 1] }
    foreach xy $all {
        lassign $xy x y
        set d [expr "([string map [list S [expr {$x * 1e12}] L [expr {$y * 1e15}]] $f]) * 1e-12"]
        dict set p [list C E $x $y] [dict create delay $d transition [expr {2 * $d}]]
    }
    return $p
}

set S {5e-12 10e-12 20e-12 40e-12}
set L {1e-15 2e-15 4e-15}

test nldm-centre-bilinear-passes {a delay bilinear in slew and load, all corners different: no centre misses} -body {
    set arc [dict create events E slews $S loads $L]
    lassign [fugue::nldm::centre_check $arc [grid_points {3 + 0.5*S + 2*L + 0.01*S*L} $S $L] C] worst where ms ml
    list [expr {$worst < 1e-9}] $ms $ml
} -result {1 {} {}}

test nldm-centre-curved-misses {a delay that bends in slew misses at the centres of its bent intervals only} -body {
    set arc [dict create events E slews $S loads $L]
    # a kink at 30 ps: only the interval 20-40 ps bends
    lassign [fugue::nldm::centre_check $arc [grid_points {50 + 2*L + 3*max(S - 30, 0)} $S $L] C] worst where ms ml
    list [lsort -unique [lmap m $ms {lindex $m 1}]] [expr {$worst > 0.5}] [string match "E delay slew 30 ps*" $where]
} -result {2 1 1}

test nldm-centre-just-inside {a centre error just under half of 2 ps passes, just over it misses} -body {
    set arc [dict create events E slews {10e-12 20e-12} loads {1e-15}]
    set r {}
    foreach err {0.99 1.01} {
        set p [dict create]
        dict set p {C E 10e-12 1e-15} [dict create delay 10e-12 transition 10e-12]
        dict set p {C E 20e-12 1e-15} [dict create delay 12e-12 transition 12e-12]
        dict set p [list C E 1.5e-11 1e-15] [dict create delay [expr {(11 + $err) * 1e-12}] transition 11e-12]
        lappend r [llength [lindex [fugue::nldm::centre_check $arc $p C] 2]]
    }
    set r
} -result {0 1}

# Made-up tables of INVx1 for the writer
proc made_up_tables {} {
    set s {5e-12 20e-12}
    set l {1e-15 4e-15}
    set arc [dict create pin A out Y slews $s loads $l events E delay {{1e-11 2e-11} {1.5e-11 2.5e-11}} \
        transition {{2e-11 4e-11} {3e-11 5e-11}} energy [dict create E {{2e-16 2.1e-16} {2.2e-16 2.3e-16}}] \
        whens [dict create E "A"] status ok]
    return [dict create \
        arcs [dict create "A Y rise" $arc "A Y fall" $arc] \
        pin_power [dict create A [dict create Y {rise 0} !Y {fall 0}]] \
        capacitance [dict create A [fugue::nldm::capacitance_range A {rise 6e-16 {E 1e-11 1e-15} fall 5.9e-16 {E 1e-11 1e-15}}]] \
        leakage [dict create {!A * Y} 3.5e-11 {A * !Y} 3.7e-11]]
}

# Write the made-up INVx1 at a corner and return the file's text
proc write_at {args} {
    global CELL
    fugue::kit asap7 {*}$args
    dict set fugue::S timing [dict create $CELL [dict create arcs [dict create] tables [made_up_tables]]]
    set path [file join [::t::tmpdir lib] corner.lib]
    fugue::write_liberty $path
    return [fugue::util::read_file $path]
}

proc attr_of {text name} {
    if {![regexp "\n\\s*$name : (\[^;\]+);" $text -> v]} { return "none" }
    return $v
}

test nldm-header-session-temperature {FF at 125 C: nom_temperature, operating_conditions and nom_voltage are the session's, not the kit header's 0 C} -body {
    set t [write_at -corner FF -flavour R -temp 125]
    regexp {operating_conditions \((\S+)\) \{[^\}]*temperature : ([^;]+);[^\}]*voltage : ([^;]+);} $t -> oc ot ov
    list [attr_of $t nom_temperature] [attr_of $t nom_voltage] $oc $ot $ov [attr_of $t default_operating_conditions]
} -result {125 0.77 PVT_0P77V_125C 125 0.77 PVT_0P77V_125C}

test nldm-header-session-vdd {TT at 25 C and -vdd 0.65: the session's voltage in nom_voltage and voltage_map} -body {
    set t [write_at -corner TT -flavour R -temp 25 -vdd 0.65]
    list [attr_of $t nom_temperature] [attr_of $t nom_voltage] [regexp {voltage_map \(VDD, 0.65\);} $t]
} -result {25 0.65 1}

test nldm-header-thresholds-from-kit {thresholds, units and derate are the kit header's as read} -body {
    set t [write_at -corner TT -flavour R -temp 25]
    set h [fugue::kitinfo header]
    list [expr {[attr_of $t input_threshold_pct_rise] == [dict get $h input_threshold_pct_rise]}] \
        [expr {[attr_of $t slew_upper_threshold_pct_fall] == [dict get $h slew_upper_threshold_pct_fall]}] \
        [attr_of $t time_unit] [attr_of $t slew_derate_from_library]
} -result {1 1 {"1ps"} 1}

test nldm-writer-area-from-lef {area is the LEF's width x height} -body {
    set t [write_at -corner TT -flavour R -temp 25]
    lassign [fugue::kitdb::lef_size $CELL] w h
    expr {abs([attr_of $t area] - $w * $h) < 1e-6}
} -result 1

test nldm-writer-first-line {line 1 says the file is generated, and by what} -body {
    set t [write_at -corner TT -flavour R -temp 25]
    string match "/\\* Generated by FUGUE (fugue::write_liberty*" [lindex [split $t \n] 0]
} -result 1

test nldm-writer-no-driver-waveform {the library has no normalized_driver_waveform, so readers assume a straight ramp} -body {
    set t [write_at -corner TT -flavour R -temp 25]
    string first normalized_driver_waveform $t
} -result -1

test nldm-writer-unknown-cell {-cells with a cell the session did not characterise: an error, no file} -body {
    fugue::kit asap7 -corner TT -flavour R -temp 25
    dict set fugue::S timing [dict create $CELL [dict create arcs [dict create] tables [made_up_tables]]]
    set path [file join [::t::tmpdir lib] x.lib]
    lassign [::t::outcome {fugue::write_liberty $path -cells {nokit_cell}}] code msg ec
    list $code [string match "*nokit_cell*" $msg] [file exists $path]
} -result {1 1 0}

# Run a session in a separate process whose delay measure cannot succeed, and
# report its exit code and whether a Liberty was written.
test nldm-failed-point-writes-nothing {a failed delay point is a hard error: the session stops and writes no Liberty} -body {
    set dir [::t::tmpdir failed]
    set lib [file join $dir out.lib]
    set script [file join $dir session.tcl]
    fugue::util::write_file $script [string map [list @LIB@ $lib] {
        package require fugue
        fugue::kit asap7 -corner TT -flavour R -temp 25
        fugue::cells {INVx1_ASAP7_75t_R}
        fugue::jobs 2
        # put the output threshold above VDD, so no output crossing exists
        proc fugue::nldm::thresholds {in_edge out_edge} { return {0.35 0.9 0.07 0.63} }
        fugue::char_timing
        fugue::write_liberty @LIB@
    }]
    set vars [list FUGUE_CACHEDIR=[file join $dir cache] FUGUE_RUNDIR=[file join $dir run]]
    file mkdir [file join $dir run]
    set code [catch {exec env {*}$vars [file join $::t::root bin fugue] $script 2>@1} out]
    list $code [string match "*ngspice points failed; nothing of this model is written*" $out] [file exists $lib]
} -result {1 1 0}

# Runs of the stages whose names start with PREFIX, after stage K
proc runs_after {k prefix} {
    set n 0
    foreach st [lrange [fugue::stages] $k end] {
        if {[string match $prefix* [dict get $st name]]} { incr n [dict get $st runs] }
    }
    return $n
}

test nldm-noise-shares-transients {char_noise after char_timing runs no transient of INVx1 again (both its events switch Y)} -body {
    fugue::kit asap7 -corner TT -flavour R -temp 25
    fugue::jobs 2
    ::t::fresh_cache
    ::t::private_rundir
    fugue::cells [list $CELL]
    fugue::char_timing -constraints 0
    set timing_runs [runs_after 0 "timing arcs"]
    set k [llength [fugue::stages]]
    fugue::char_noise -grid kit
    list [expr {$timing_runs > 0}] [runs_after $k "noise events round 1"]
} -result {1 0}

test nldm-skip-constraints-unknown-cell {-skip_constraints naming a cell outside the session fails before any run} -body {
    fugue::kit asap7 -corner TT -flavour R -temp 25
    fugue::cells {INVx1_ASAP7_75t_R}
    set k [llength [fugue::stages]]
    lassign [::t::outcome {fugue::char_timing -skip_constraints {NOPE_ASAP7_75t_R}}] code msg
    list $code [string match "*-skip_constraints names NOPE_ASAP7_75t_R, which is not a cell of the session*" $msg] \
        [expr {[llength [fugue::stages]] - $k}]
} -result {1 1 0}

cleanupTests
