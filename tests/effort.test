# Logical effort tests

source [file join [file dirname [info script]] common.tcl]

set HS {1 2 4 8 16}
set TAU 4e-12

# delays of d = (g h + p) tau at the fit's efforts
proc line_delays {g p} {
    set ds {}
    foreach h $::HS { lappend ds [expr {($g * $h + $p) * $::TAU}] }
    return $ds
}

# ---- fit ----

test effort-fit-exact {fit on exact points of g 1.5, p 2.75 gives them back with no residual} -body {
    lassign [fugue::effort::fit $HS [line_delays 1.5 2.75] $TAU fit] g p res
    list [::t::near $g 1.5 1e-12] [::t::near $p 2.75 1e-12] [expr {abs($res) <= 1e-18}]
} -result {1 1 1}

test effort-fit-swapped {fit on exact points of g 2.75, p 1.5 gives them back swapped} -body {
    lassign [fugue::effort::fit $HS [line_delays 2.75 1.5] $TAU fit] g p res
    list [::t::near $g 2.75 1e-12] [::t::near $p 1.5 1e-12] [expr {abs($res) <= 1e-18}]
} -result {1 1 1}

test effort-line-slope {line through exact points gives g tau as slope and p tau as intercept} -body {
    lassign [fugue::effort::line $HS [line_delays 1.5 2.75] line] a b res
    list [::t::near $a 6e-12 1e-12] [::t::near $b 11e-12 1e-12] [expr {abs($res) <= 1e-18}]
} -result {1 1 1}

test effort-line-one-point {line on one point fails} -body {
    fugue::effort::line {4} {20e-12} line
} -returnCodes error -match glob -result {*two efforts or more*}

test effort-line-same-effort {line on two points at the same effort fails} -body {
    fugue::effort::line {2 2} {10e-12 11e-12} line
} -returnCodes error -match glob -result {*two efforts or more*}

test effort-line-bad-delay {line with a non-numeric delay fails} -body {
    fugue::effort::line {1 2 4} {5e-12 abc 9e-12} line
} -returnCodes error -match glob -result {*'abc' is not a finite number*}

test effort-line-lengths {line on three efforts against two delays fails} -body {
    fugue::effort::line {1 2 4} {5e-12 7e-12} line
} -returnCodes error -match glob -result {*3 efforts against 2 delays*}

test effort-fit-zero-tau {fit with tau 0 fails} -body {
    fugue::effort::fit $HS [line_delays 1.5 2.75] 0 fit
} -returnCodes error -match glob -result {*not a positive time*}

test effort-fit-negative-tau {fit with tau -4 ps fails} -body {
    fugue::effort::fit $HS [line_delays 1.5 2.75] -4e-12 fit
} -returnCodes error -match glob -result {*not a positive time*}

# ---- fit error and its worst ----

test effort-error-bound {nldm bound is 5 ps at 100 ps and 2 ps at 10 ps} -body {
    list [::t::near [fugue::nldm::bound 100e-12] 5e-12 1e-12] [::t::near [fugue::nldm::bound 10e-12] 2e-12 1e-12]
} -result {1 1}

test effort-error-percent {error_ratio at 100 ps, 5 ps off by 1 -/+ 1e-6 passes then fails} -body {
    set d 100e-12
    list [expr {[fugue::effort::error_ratio [expr {$d + 5e-12 * (1.0 - 1e-6)}] $d] <= 1.0}] \
        [expr {[fugue::effort::error_ratio [expr {$d + 5e-12 * (1.0 + 1e-6)}] $d] <= 1.0}] \
        [expr {[fugue::effort::error_ratio [expr {$d - 5e-12 * (1.0 + 1e-6)}] $d] <= 1.0}]
} -result {1 0 0}

test effort-error-floor {error_ratio at 10 ps, 2 ps off by 1 -/+ 1e-6 passes then fails} -body {
    set d 10e-12
    list [expr {[fugue::effort::error_ratio [expr {$d + 2e-12 * (1.0 - 1e-6)}] $d] <= 1.0}] \
        [expr {[fugue::effort::error_ratio [expr {$d + 2e-12 * (1.0 + 1e-6)}] $d] <= 1.0}] \
        [expr {[fugue::effort::error_ratio [expr {$d - 2e-12 * (1.0 + 1e-6)}] $d] <= 1.0}]
} -result {1 0 0}

test effort-worst-order {util::worst of errors at h 4 and 16 gives 0.8 at h 16 in both orders} -body {
    list [fugue::util::worst {{0.3 4} {0.8 16}}] [fugue::util::worst {{0.8 16} {0.3 4}}]
} -result {{0.8 16} {0.8 16}}

# ---- FO4 slew ----

# Halve the distance to 20 ps at each step.  From 100 ps the input is
# 0.078 ps off after 10 steps, so the 11th step's output is within 0.05 ps.
set STEP {apply {{s} {expr {0.5 * $s + 10e-12}}}}

# A settled slew's own step is within the tolerance of it, so with a
# contraction of 1/2 it lies within twice the tolerance of the fixed point.
test effort-fo4-settles {fo4_slew from 100 ps on s/2 + 10 ps returns 20 ps within 0.1 ps after 11 steps} -body {
    lassign [fugue::effort::fo4_slew $STEP 100e-12 20] s trail
    list [expr {abs($s - 20e-12) <= 0.1e-12}] [llength $trail]
} -result {1 11}

test effort-fo4-residual {fo4_slew from 100 ps on s/2 + 10 ps returns a slew whose step is within 0.05 ps of it} -body {
    lassign [fugue::effort::fo4_slew $STEP 100e-12 20] s trail
    expr {abs([{*}$STEP $s] - $s) <= 0.05e-12}
} -result 1

test effort-fo4-limit-short {fo4_slew from 100 ps with a limit of 10 steps fails} -body {
    fugue::effort::fo4_slew $STEP 100e-12 10
} -returnCodes error -match glob -result {*not settled within 10 steps*}

test effort-fo4-limit-exact {fo4_slew from 100 ps with a limit of 11 steps settles} -body {
    lassign [fugue::effort::fo4_slew $STEP 100e-12 11] s trail
    llength $trail
} -result 11

test effort-fo4-bad-step {fo4_slew on a step that returns abc fails} -body {
    fugue::effort::fo4_slew {apply {{s} {return abc}}} 100e-12 11
} -returnCodes error -match glob -result {*'abc' is not a finite number*}

# ---- tau against the direct runs ----

# slope of 10 ps to 22 ps from h 2 to 8 is 2 ps
test effort-tau-equal {tau_check of 2 ps against a 2 ps slope gives ratio 1} -body {
    ::t::near [fugue::effort::tau_check 2e-12 2 10e-12 8 22e-12] 1.0 1e-12
} -result 1

test effort-tau-high {tau_check of 2 ps times 1.05 -/+ 1e-6 passes then fails} -body {
    list [lindex [::t::outcome {fugue::effort::tau_check [expr {2e-12 * (1.05 - 1e-6)}] 2 10e-12 8 22e-12}] 0] \
        [lindex [::t::outcome {fugue::effort::tau_check [expr {2e-12 * (1.05 + 1e-6)}] 2 10e-12 8 22e-12}] 0]
} -result {0 1}

test effort-tau-low {tau_check of 2 ps times 0.95 +/- 1e-6 passes then fails} -body {
    list [lindex [::t::outcome {fugue::effort::tau_check [expr {2e-12 * (0.95 + 1e-6)}] 2 10e-12 8 22e-12}] 0] \
        [lindex [::t::outcome {fugue::effort::tau_check [expr {2e-12 * (0.95 - 1e-6)}] 2 10e-12 8 22e-12}] 0]
} -result {0 1}

test effort-tau-fo1 {tau_check of the INVx1 FO1 delay 10.9 ps against 13.86 ps at h 2 and 27.87 ps at h 8 fails} -body {
    fugue::effort::tau_check 10.9e-12 2 13.86e-12 8 27.87e-12
} -returnCodes error -match glob -result {*tau 10.900 ps against 2.335 ps*}

test effort-tau-efforts-fall {tau_check with h 8 then h 2 fails} -body {
    fugue::effort::tau_check 2e-12 8 22e-12 2 10e-12
} -returnCodes error -match glob -result {*do not rise*}

test effort-tau-flat {tau_check with equal delays at h 2 and 8 fails} -body {
    fugue::effort::tau_check 2e-12 2 10e-12 8 10e-12
} -returnCodes error -match glob -result {*slope of 0 ps*}

# ---- reference figures against their second simulation ----

test effort-ref-limit {ref_check at 1.05 -/+ 1e-6 and 0.95 +/- 1e-6 of the second simulation} -body {
    set out {}
    foreach k {0.999999 1.000001} {
        lappend out [lindex [::t::outcome {fugue::effort::ref_check fo4 [expr {15e-12 * 1.05 * $k}] 15e-12}] 0]
        lappend out [lindex [::t::outcome {fugue::effort::ref_check fo4 [expr {15e-12 * 0.95 / $k}] 15e-12}] 0]
    }
    set out
} -result {0 0 1 1}

test effort-ref-bad {ref_check of abc fails} -body {
    fugue::effort::ref_check fo4 abc 15e-12
} -returnCodes error -match glob -result {*'abc' is not a finite number*}

# ---- slope against the delay table ----

test effort-slope-limit {slope_check at ratios 1.1 -/+ 1e-6 and 0.9 +/- 1e-6} -body {
    set out {}
    foreach r {1.099999 1.100001 0.900001 0.899999} {
        lappend out [lindex [fugue::effort::slope_check [expr {3e3 * $r}] 3e3 slope] 1]
    }
    set out
} -result {1 0 1 0}

test effort-slope-double {slope_check of a fitted slope twice the table's gives ratio 2, ok 0} -body {
    lassign [fugue::effort::slope_check 6e3 3e3 slope] r ok
    list [::t::near $r 2.0 1e-12] $ok
} -result {1 0}

test effort-slope-zero {slope_check against a table slope of 0 fails} -body {
    fugue::effort::slope_check 3e3 0.0 slope
} -returnCodes error -match glob -result {*not positive*}

test effort-slope-bad {slope_check of abc fails} -body {
    fugue::effort::slope_check abc 3e3 slope
} -returnCodes error -match glob -result {*'abc' is not a finite number*}

# ---- delay table slope ----

# rows by slew 10 20 40 ps, columns by load 1 2 4 fF
set SLEWS {10e-12 20e-12 40e-12}
set LOADS {1e-15 2e-15 4e-15}
set TABLE {
    {5.0e-12  7.0e-12 12.0e-12}
    {6.5e-12  9.5e-12 14.0e-12}
    {9.0e-12 12.5e-12 21.0e-12}
}

# Return {slope_ps_per_fF load_lo_fF load_hi_fF} of table_slope
proc slope_at {slew load} {
    lassign [fugue::effort::table_slope $::SLEWS $::LOADS $::TABLE $slew $load slope] k l0 l1
    return [list [format %.6f [expr {$k * 1e-3}]] [format %g [expr {$l0 * 1e15}]] [format %g [expr {$l1 * 1e15}]]]
}

test effort-table-first {table_slope at 13 ps and 1.5 fF, against the hand value} -body {
    # 0.3 of the way from 10 ps to 20 ps at 1 fF and 2 fF
    set d0 [expr {5.0 + 0.3 * (6.5 - 5.0)}]
    set d1 [expr {7.0 + 0.3 * (9.5 - 7.0)}]
    list [slope_at 13e-12 1.5e-15] [format %.6f [expr {($d1 - $d0) / (2.0 - 1.0)}]]
} -result {{2.300000 1 2} 2.300000}

test effort-table-last {table_slope at 34 ps and 3 fF, against the hand value} -body {
    # 0.7 of the way from 20 ps to 40 ps at 2 fF and 4 fF
    set d0 [expr {9.5 + 0.7 * (12.5 - 9.5)}]
    set d1 [expr {14.0 + 0.7 * (21.0 - 14.0)}]
    list [slope_at 34e-12 3e-15] [format %.6f [expr {($d1 - $d0) / (4.0 - 2.0)}]]
} -result {{3.650000 2 4} 3.650000}

test effort-table-cross {table_slope at 13 ps and 3 fF, and at 34 ps and 1.5 fF, against the hand values} -body {
    set a0 [expr {7.0 + 0.3 * (9.5 - 7.0)}]
    set a1 [expr {12.0 + 0.3 * (14.0 - 12.0)}]
    set b0 [expr {6.5 + 0.7 * (9.0 - 6.5)}]
    set b1 [expr {9.5 + 0.7 * (12.5 - 9.5)}]
    list [slope_at 13e-12 3e-15] [format %.6f [expr {($a1 - $a0) / 2.0}]] \
        [slope_at 34e-12 1.5e-15] [format %.6f [expr {($b1 - $b0) / 1.0}]]
} -result {{2.425000 2 4} 2.425000 {3.350000 1 2} 3.350000}

test effort-table-outside {table_slope at a load or slew outside the table fails} -body {
    set out {}
    foreach point {{20e-12 0.5e-15} {20e-12 5e-15} {5e-12 2e-15} {50e-12 2e-15}} {
        lappend out [lindex [::t::outcome {slope_at {*}$point}] 0]
    }
    set out
} -result {1 1 1 1}

# ---- effort table ----

# Return a result dict of two written fits and one left-out fit
proc sample_result {} {
    set fits [list \
        [dict create cell INVx1_ASAP7_75t_R pin A out Y edge rise g 1.0 p 1.3125 c_in 0.625e-15 \
            residual 0.05e-12 status ok] \
        [dict create cell NAND2xp5_ASAP7_75t_R pin B out Y edge fall g 1.375 p 2.25 c_in 0.5e-15 \
            residual 0.1e-12 status ok] \
        [dict create cell NAND2xp5_ASAP7_75t_R pin A out Y edge rise g 1.25 p 2.5 c_in 0.5e-15 \
            residual 0.4e-12 status left_out error 1.4 error_h 16]]
    return [dict create tau 4e-12 slew 15e-12 fit_h {1 2 4 8 16} fits $fits slopes {}]
}

# Write TEXT to a new file and return its path
proc effort_file {text} {
    set path [file join [::t::tmpdir effort] effort.tsv]
    fugue::util::write_file $path $text
    return $path
}

# Return the written table's lines with FIND replaced by REPLACE
proc edited {find replace} {
    return [string map [list $find $replace] [fugue::effort::tsv [sample_result]]]
}

test effort-tsv-read-back {tsv of two written fits and a left-out one reads back with its g, p and c_in} -body {
    set table [fugue::effort::read_tsv [effort_file [fugue::effort::tsv [sample_result]]]]
    set out {}
    foreach key [lsort [dict keys $table]] {
        set row [dict get $table $key]
        lappend out $key [expr {double([dict get $row g])}] [expr {double([dict get $row p])}] \
            [format %g [expr {[dict get $row c_in_fF] * 1e-15}]]
    }
    set out
} -result {{INVx1_ASAP7_75t_R A_Y rise} 1.0 1.3125 6.25e-16 {NAND2xp5_ASAP7_75t_R B_Y fall} 1.375 2.25 5e-16}

test effort-tsv-missing {read_tsv of a missing file fails} -body {
    fugue::effort::read_tsv [file join [::t::tmpdir effort] none.tsv]
} -returnCodes error -match glob -result {*missing*}

test effort-tsv-no-header {read_tsv of rows without the header fails} -body {
    set lines [split [fugue::effort::tsv [sample_result]] \n]
    fugue::effort::read_tsv [effort_file [join [lreplace $lines 1 1] \n]]
} -returnCodes error -match glob -result {*not the effort table's header}

test effort-tsv-empty {read_tsv of a file with only the generated line fails} -body {
    fugue::effort::read_tsv [effort_file "# generated by fugue::char_effort; do not edit\n"]
} -returnCodes error -match glob -result {*no header}

test effort-tsv-wrong-header {read_tsv with fit_residual_ps renamed fit_residual fails} -body {
    fugue::effort::read_tsv [effort_file [edited "\tfit_residual_ps" "\tfit_residual"]]
} -returnCodes error -match glob -result {*not the effort table's header}

test effort-tsv-short-row {read_tsv of a row with its last field cut off fails} -body {
    fugue::effort::read_tsv [effort_file [edited "\t0.100000\n" "\n"]]
} -returnCodes error -match glob -result {*11 fields, not 12}

test effort-tsv-bad-g {read_tsv of a row with g abc fails} -body {
    fugue::effort::read_tsv [effort_file [edited "\tfall\t1.375000\t" "\tfall\tabc\t"]]
} -returnCodes error -match glob -result {*: g: 'abc' is not a finite number}

test effort-tsv-bad-edge {read_tsv of a row with output edge high fails} -body {
    fugue::effort::read_tsv [effort_file [edited "\tB\tfall\t" "\tB\thigh\t"]]
} -returnCodes error -match glob -result {*output edge 'high'}

test effort-tsv-duplicate {read_tsv of a table with one row twice fails} -body {
    set text [fugue::effort::tsv [sample_result]]
    fugue::effort::read_tsv [effort_file "$text[lindex [split $text \n] end-1]\n"]
} -returnCodes error -match glob -result {*a second row of*}

# ---- left-out keys ----

test effort-left-out-rows {left_out_rows of a left-out fit, a missed slope and ok ones} -body {
    set res [sample_result]
    dict set res slopes [list \
        [dict create cell INVx1_ASAP7_75t_R pin A out Y edge rise fit 2.0e3 table 2.05e3 \
            load_lo 2e-15 load_hi 4e-15 ratio 0.976 ok 1] \
        [dict create cell NAND2xp5_ASAP7_75t_R pin B out Y edge fall fit 4.0e3 table 2.0e3 \
            load_lo 1e-15 load_hi 2e-15 ratio 2.0 ok 0]]
    set out {}
    foreach row [fugue::effort::left_out_rows $res] { lappend out [lindex $row 0] }
    list $out [string match {*1.400 of the bound at h = 16} [lindex [fugue::effort::left_out_rows $res] 0 1]]
} -result {{left_out:effort/NAND2xp5_ASAP7_75t_R/A_Y/rise miss:effort/slope/NAND2xp5_ASAP7_75t_R/B_Y/fall} 1}

cleanupTests
