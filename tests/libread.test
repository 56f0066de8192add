# Liberty header reader tests

source [file join [file dirname [info script]] common.tcl]

# kit excerpt and the kit file it was cut from
set GOOD [file join $::t::fixtures seq_header.lib]
set KITLIB [file join [expr {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne "" ? $::env(FLOW_HOME) : "/opt/orfs/flow"}] \
    platforms asap7 lib NLDM asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib]

# read the header of PATH, return {code file line message}
proc header_error {path} {
    lassign [::t::outcome {fugue::libread::header $path}] code msg ec
    if {![regexp {^([^:]+):(\d+): } $msg -> file line]} { return [list $code "" 0 $msg] }
    return [list $code $file $line $msg]
}

# count the lines of PATH
proc nlines {path} {
    set f [open $path r]
    set n [llength [split [read $f] \n]]
    close $f
    return $n
}

test libread-header-good-units {the excerpt's units in SI: time 1 ps, capacitance 1 fF, current 1 mA, resistance 1 kohm} -body {
    set h [fugue::libread::header $GOOD]
    list [::t::near [dict get $h time_si] 1e-12 1e-12] [::t::near [dict get $h cap_si] 1e-15 1e-12] \
        [::t::near [dict get $h current_si] 1e-3 1e-12] [::t::near [dict get $h res_si] 1e3 1e-12] \
        [::t::near [dict get $h voltage_si] 1.0 1e-12] [::t::near [dict get $h power_si] 1e-12 1e-12]
} -result {1 1 1 1 1 1}

test libread-header-good-thresholds {thresholds 50 % (input, output), slews 10-90 %, derate 1, nominal 0.7 V 25 C} -body {
    set h [fugue::libread::header $GOOD]
    set r {}
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
               slew_derate_from_library nom_voltage nom_temperature nom_process} {
        lappend r [format %g [dict get $h $k]]
    }
    set r
} -result {50 50 50 50 10 10 90 90 1 0.7 25 1}

test libread-header-good-template {the first lu_table_template of the excerpt is read with its grids} -body {
    set h [fugue::libread::header $GOOD]
    dict get $h templates constraint_template_7x7 index_1
} -result {{5, 10, 20, 40, 80, 160, 320}}

test libread-header-fixture-matches-kit {the excerpt reads as the kit file it was cut from (units, thresholds, nominal)} -body {
    set a [fugue::libread::header $GOOD]
    set b [fugue::libread::header $KITLIB]
    set diff {}
    foreach k {time_si cap_si current_si res_si voltage_si power_si capacitive_load_unit
               input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
               slew_upper_threshold_pct_fall slew_derate_from_library nom_voltage nom_temperature nom_process
               voltage_map operating_conditions} {
        if {[dict get $a $k] ne [dict get $b $k]} { lappend diff $k }
    }
    set diff
} -result {}

test libread-header-no-time-unit {time_unit removed: an error naming the file, a line and time_unit} -body {
    set p [file join $::t::cases seq_header_no_time_unit.lib]
    lassign [header_error $p] code file line msg
    list $code [expr {$file eq $p}] [expr {$line >= 1 && $line <= [nlines $p]}] [string match "*time_unit*" $msg]
} -result {1 1 1 1}

test libread-header-threshold-not-a-number {input_threshold_pct_rise : 50%; -- an error naming the file and that very line} -body {
    set p [file join $::t::cases seq_header_bad_threshold.lib]
    lassign [header_error $p] code file line msg
    list $code [expr {$file eq $p}] [expr {$line == [::t::find_line $p {  input_threshold_pct_rise : 50%;}]}] \
        [string match "*input_threshold_pct_rise*not a number*" $msg]
} -result {1 1 1 1}

test libread-header-truncated {the last braces cut: an error naming the file, a line and the unclosed group} -body {
    set p [file join $::t::cases seq_header_truncated.lib]
    lassign [header_error $p] code file line msg
    list $code [expr {$file eq $p}] [expr {$line >= 1 && $line <= [nlines $p]}] [string match "*truncated*" $msg]
} -result {1 1 1 1}

test libread-header-missing-file {a Liberty file that is not there: an error naming it} -body {
    set p [file join [::t::tmpdir lib] none.lib]
    lassign [::t::outcome {fugue::libread::header $p}] code msg ec
    list $code $ec [string match "*$p*" $msg]
} -result {1 FUGUE 1}

test libread-cell-line-end-closes {an attribute closed by a line end, not ';', is read, and the next group too} -body {
    set f [file join $::t::cases seq_cell_area_no_semicolon.lib]
    set c [fugue::libread::cell $f DHLx1_ASAP7_75t_R [fugue::libread::header $f]]
    list [dict get $c area] [lsort [dict keys [dict get $c pins]]]
} -result {0.2187 {CLK D Q}}

test libread-cell-two-values {two values on one line: an error naming the file, the line and the attribute} -body {
    set f [file join $::t::cases seq_cell_area_two_values.lib]
    lassign [::t::outcome {fugue::libread::cell $f DHLx1_ASAP7_75t_R [fugue::libread::header $f]}] code msg ec
    list $code [string match "*seq_cell_area_two_values.lib:85: attribute 'area' has no single value*" $msg]
} -result {1 1}

cleanupTests
