# Liberty writer for latches, the clock gate and the scan flop

source [file join [file dirname [info script]] common.tcl]

set DLL DLLx1_ASAP7_75t_R
set ICG ICGx2_ASAP7_75t_R
set SDFL SDFLx1_ASAP7_75t_R

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::cells [list $DLL $ICG $SDFL]

set SLEWS {5e-12 20e-12}
set LOADS {1e-15 4e-15}

# Build a 2 x 2 table whose four corners differ
proc grid {base} {
    set rows {}
    foreach i {0 1} {
        set row {}
        foreach j {0 1} { lappend row [expr {$base * (1 + 0.1 * $i + 0.01 * $j)}] }
        lappend rows $row
    }
    return $rows
}

# Make up the tables of every arc edge, input and state of CELL
proc made_up_tables {cell} {
    global SLEWS LOADS
    set cat [fugue::catalogue::get $cell]
    set t [dict create arcs {} pin_power {} capacitance {} leakage {}]
    set k 0
    foreach a [dict get $cat arcs] {
        lassign $a rel o type sense edges
        if {$edges eq ""} { set edges {rise fall} }
        foreach edge $edges {
            incr k
            dict set t arcs "$rel $o $edge" [dict create pin $rel out $o slews $SLEWS loads $LOADS events E status ok \
                delay [grid [expr {1e-11 * $k}]] transition [grid [expr {2e-11 * $k}]] \
                energy [dict create E [grid [expr {2e-16 * $k}]]] whens [dict create E $rel]]
        }
    }
    set k 0
    foreach p [dict get $cat inputs] {
        incr k
        dict set t pin_power $p [dict create "!$p" [list rise 0 fall [list $SLEWS [list [expr {1e-17 * $k}] 2e-17]]]]
        dict set t capacitance $p [fugue::nldm::capacitance_range $p [list rise [expr {6e-16 + 1e-17 * $k}] {E 1e-11 1e-15} fall [expr {5.9e-16 + 1e-17 * $k}] {E 1e-11 1e-15}]]
    }
    set states [fugue::catalogue::states $cell]
    foreach s [lrange $states 0 1] v {3.5e-11 3.7e-11} {
        dict set t leakage [fugue::catalogue::when_of $cell $s] $v
    }
    return $t
}

# Make up a 2-D constraint group, or a pulse-width group with EDGES
proc group2 {pin related type base} {
    global SLEWS
    return [dict create pin $pin related $related type $type index_1 $SLEWS index_2 $SLEWS \
        rise [grid $base] fall [grid [expr {2 * $base}]]]
}
proc group1 {pin edges} {
    global SLEWS
    set g [dict create pin $pin related $pin type min_pulse_width index_1 $SLEWS]
    foreach edge $edges { dict set g $edge {3e-11 4e-11} }
    return $g
}

# Build the session's timing model of the three cells
proc made_up_session {} {
    global DLL ICG SDFL
    set groups [dict create \
        $DLL [list [group2 D CLK setup_rising 1e-11] [group2 D CLK hold_rising 5e-12] [group1 CLK fall]] \
        $ICG [list [group2 ENA CLK setup_rising 1.2e-11] [group2 ENA CLK hold_rising 6e-12] \
                  [group2 SE CLK setup_rising 1.3e-11] [group2 SE CLK hold_rising 7e-12] [group1 CLK {rise fall}]] \
        $SDFL [list [group2 D CLK setup_falling 1.4e-11] [group2 SE CLK setup_falling 1.5e-11] \
                  [group2 SI CLK setup_falling 1.6e-11] [group2 D CLK hold_falling 8e-12] \
                  [group2 SE CLK hold_falling 9e-12] [group2 SI CLK hold_falling 1e-11] [group1 CLK {rise fall}]]]
    set timing [dict create]
    dict for {cell gs} $groups {
        set t [made_up_tables $cell]
        dict set t constraints [dict create groups $gs runs {setup 1 hold 1 pulse 1} \
            points {setup 4 hold 4 pulse 2} trials {setup 6 hold 6 pulse 3}]
        dict set timing $cell [dict create arcs {} tables $t]
    }
    dict set fugue::S timing $timing
}

set DIR [::t::tmpdir lib]
set LIB [file join $DIR fugue_kinds_test.lib]

# Write the made-up session once
proc lib {} {
    global LIB
    if {![file exists $LIB]} {
        made_up_session
        fugue::libwrite::write $LIB
        puts "wrote $LIB"
    }
    return $LIB
}

# Read CELL back without its values
proc back {cell} {
    set path [lib]
    return [fugue::libread::cell $path $cell [fugue::libread::header $path]]
}

# List {timing_type kind} of the timing tables on PIN
proc timing_kinds {cell pin} {
    set out {}
    foreach tb [dict get [back $cell] tables] {
        if {[dict get $tb pin] eq $pin && [dict get $tb group] eq "timing"} {
            lappend out [list [dict get $tb timing_type] [dict get $tb kind]]
        }
    }
    return $out
}

# Find CELL's group of the parsed file, with its values
proc parsed_cell {cell} {
    foreach g [fugue::libread::subgroups [fugue::libread::parse [lib] 1] cell] {
        if {[lindex [dict get $g args] 0] eq $cell} { return $g }
    }
    error "no cell $cell"
}

# Find pin PIN of CELL's parsed group
proc pin_group {cell pin} {
    foreach g [fugue::libread::subgroups [parsed_cell $cell] pin] {
        if {[lindex [dict get $g args] 0] eq $pin} { return $g }
    }
    error "cell $cell: no pin $pin"
}

test libwrite-kinds-latch-group {DLLx1 has its latch (IQ,IQN) group with the catalogue's enable and data_in, no ff or statetable} -body {
    set c [back $DLL]
    list [dict get $c latch vars] [dict get $c latch enable] [dict get $c latch data_in] \
        [dict exists $c ff] [dict exists $c statetable]
} -result {{IQ IQN} !CLK D 0 0}

test libwrite-kinds-statetable {ICGx2's statetable has the catalogue's inputs, variables and rows, and no latch group is written} -body {
    set c [back $ICG]
    set st [fugue::catalogue::get $ICG statetable]
    set want [list [join [dict get $st inputs] " "] [join [dict get $st vars] " "]]
    list [expr {[dict get $c statetable vars] eq $want}] \
        [expr {[lmap r [fugue::catalogue::statetable_rows [dict get $c statetable table]] { join $r " " }]
               eq [lmap r [dict get $st rows] { join $r " " }]}] \
        [llength [dict get $st rows]] [dict exists $c latch] [dict exists $c ff]
} -result {1 1 5 0 0}

test libwrite-kinds-icg-pins {GCLK carries state_function and clock_gate_out_pin, CLK, ENA and SE their clock_gate attributes, IQ is internal} -body {
    set p [dict get [back $ICG] pins]
    list [dict get $p GCLK] [dict get $p CLK clock_gate_clock_pin] [dict get $p ENA clock_gate_enable_pin] \
        [dict get $p SE clock_gate_test_pin] [dict get $p IQ direction] \
        [fugue::libread::attr [pin_group $ICG IQ] internal_node ""]
} -result {{direction output state_function {CLK & IQ} clock_gate_out_pin true} true true true internal IQ}

test libwrite-kinds-icg-cell-attribute {ICGx2 is marked as a latch_posedge_precontrol clock gate, the latch is not} -body {
    list [fugue::libread::attr [parsed_cell $ICG] clock_gating_integrated_cell ""] \
        [fugue::libread::attr [parsed_cell $DLL] clock_gating_integrated_cell none]
} -result {latch_posedge_precontrol none}

test libwrite-kinds-icg-one-edge-arcs {CLK to GCLK: one combinational_rise with only rise tables, one combinational_fall with only fall tables} -body {
    set power {}
    foreach ip [fugue::libread::subgroups [pin_group $ICG GCLK] internal_power] {
        lappend power [lmap tb [dict get $ip groups] { dict get $tb type }]
    }
    list [timing_kinds $ICG GCLK] $power
} -result {{{combinational_rise cell_rise} {combinational_rise rise_transition} {combinational_fall cell_fall} {combinational_fall fall_transition}} {rise_power fall_power}}

test libwrite-kinds-pulse-fall-only {the latch's pulse-width group with only fall writes only fall_constraint, the clock gate's both} -body {
    list [lsearch -all -inline -index 0 [timing_kinds $DLL CLK] min_pulse_width] \
        [lsearch -all -inline -index 0 [timing_kinds $ICG CLK] min_pulse_width]
} -result {{{min_pulse_width fall_constraint}} {{min_pulse_width rise_constraint} {min_pulse_width fall_constraint}}}

test libwrite-kinds-sdfl-setup-falling {SDFLx1 has setup_falling and hold_falling on D, SE and SI, related to CLK, and ff clocked on !CLK} -body {
    set r {}
    foreach pin {D SE SI} {
        set rel {}
        foreach tb [dict get [back $SDFL] tables] {
            if {[dict get $tb pin] eq $pin && [dict get $tb group] eq "timing"} {
                lappend rel "[dict get $tb timing_type]/[dict get $tb related]/[dict get $tb kind]"
            }
        }
        lappend r $pin [lsort -unique $rel]
    }
    lappend r [dict get [back $SDFL] ff clocked_on]
} -result {D {hold_falling/CLK/fall_constraint hold_falling/CLK/rise_constraint setup_falling/CLK/fall_constraint setup_falling/CLK/rise_constraint} SE {hold_falling/CLK/fall_constraint hold_falling/CLK/rise_constraint setup_falling/CLK/fall_constraint setup_falling/CLK/rise_constraint} SI {hold_falling/CLK/fall_constraint hold_falling/CLK/rise_constraint setup_falling/CLK/fall_constraint setup_falling/CLK/rise_constraint} !CLK}

test libwrite-kinds-sdfl-value {SI setup_falling rise_constraint, second row and column: the value put in, in ps} -body {
    set got ""
    foreach tg [fugue::libread::subgroups [pin_group $SDFL SI] timing] {
        if {[fugue::libread::attr $tg timing_type] ne "setup_falling"} { continue }
        set rc [lindex [fugue::libread::subgroups $tg rise_constraint] 0]
        set rows [fugue::libread::attr $rc values]
        set got [lindex [fugue::libread::numbers [lindex $rows 1] test] 1]
    }
    # 1.6e-11 s x 1.11 in ps
    set want [expr {1.6e-11 * (1 + 0.1 + 0.01) / 1e-12}]
    list [::t::near $got $want 1e-6] [expr {$got != [expr {1.6e-11 / 1e-12}]}]
} -result {1 1}

test libwrite-kinds-bad-type {a constraint group of type setup_rsing makes write fail, naming the type, and writes no file} -body {
    made_up_session
    set groups [dict get $fugue::S timing $SDFL tables constraints groups]
    lappend groups [group2 D CLK setup_rsing 1e-11]
    dict set fugue::S timing $SDFL tables constraints groups $groups
    set path [file join $DIR bad.lib]
    lassign [::t::outcome {fugue::libwrite::write $path}] code msg
    list $code [string match "*setup_rsing*" $msg] [file exists $path]
} -cleanup {
    made_up_session
} -result {1 1 0}

# OpenSTA and Yosys readers

# A missing sta or yosys fails these tests instead of skipping them.
test libwrite-kinds-opensta-reads {OpenSTA's read_liberty takes the written file: three cells, no warning or error} -body {
    set script [file join $DIR read.tcl]
    fugue::util::write_file $script "read_liberty [lib]\nputs \"cells: \[llength \[get_lib_cells */*\]\]\"\nexit\n"
    set out [exec sta -no_init -no_splash $script 2>@1]
    puts $out
    list [regexp -line {^cells: 3$} $out] [regexp -nocase {warning|error} $out]
} -result {1 0}

test libwrite-kinds-yosys-reads {Yosys's read_liberty -lib takes the written file: three cell types, no warning or error} -body {
    set out [exec yosys -p "read_liberty -lib [lib]" 2>@1]
    list [regexp {Imported 3 cell types} $out] [regexp -nocase {warning|error} $out]
} -result {1 0}

cleanupTests
