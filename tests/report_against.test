# Noise report against an earlier run

source [file join [file dirname [info script]] common.tcl]

# lines of a noise report, as fugue::report::noise writes them
set NOISE {# Supply-noise macromodel at TT_R_25

Run: `make lib`, 2026-12-23 10:24 UTC, commit 634685b.

Worst charge error of the bench noise_unseen: 0.0962 of the bound, ICGx2_ASAP7_75t_R SE_rise_CLK0_ENA0_GCLK0, vdd rail, slew 25.2 ps, load 1.44 fF:
transistor 1.0476 fC, played-back model 1.0572 fC (3248 rows: every written event, both rails, seven unseen points each).

| figure | worst, of the bound | where | transistor uA | model uA |
|---|---|---|---|---|
| peak_ratio_worst: the sample of largest magnitude | 40.4393 | SDFLx1_ASAP7_75t_R SI_fall_CLK1_D0_SE1_QN1, vss, 6.3 ps, 0.72 fF | 28.903 | -29.538 |
| extremes_ratio_worst: the greatest and the least current | 8.7978 | DFFHQNx3_ASAP7_75t_R CLK_fall_D1_QN0, vss, 6.3 ps, 1.44 fF | 38.627; -25.662 | 39.369; -14.373 |

Median peak error: 0.0757 of the bound.
}

# lines of a timing report: WORSTS are the arc errors of its three rows
proc timing_text {worsts} {
    lassign $worsts a b c
    return "# Timing library at TT/R/25

Run: `make lib`, 2026-12-23 10:24 UTC, commit 634685b.

Signoff verdict of signoff/fugue-full.toml: OPEN. Kit median over the library: 3.40 %.

| cell | table | kit median % | entries | worst signoff arc error (of the bound) | item |
|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | cell_fall | 3.31 | 49 | $a | BUFx2_ASAP7_75t_R/tt_r_25/delay/A-Y/fall/between (pass) |
| DFFHQNx1_ASAP7_75t_R | fall_constraint | 12.75 | 105 | not simulated |  |
| DHLx1_ASAP7_75t_R | cell_fall | 4.10 | 98 | $b | DHLx1_ASAP7_75t_R/tt_r_25/delay/CLK-Q/fall/between (pass) |
| INVx1_ASAP7_75t_R | cell_rise | 2.53 | 99 | $c | INVx1_ASAP7_75t_R/tt_r_25/delay/A-Y/rise/between (pass) |

## Design-rule limits and capacitance ranges

| DFFHQNx1_ASAP7_75t_R | CLK | 320 |  | 0.469039, 0.469111 | 0.468859, 0.468897 |
"
}

proc file_of {name text} {
    set path [file join [::t::tmpdir report] $name]
    fugue::util::write_file $path $text
    return $path
}

test against-noise-figures {the figures of a noise report are read with their places} -body {
    set b [fugue::report::noise_figures [file_of noise.md $NOISE]]
    list [dict get $b run] [dict get $b charge] [dict get $b peak] [dict get $b extremes] [dict get $b median] [dict get $b peak_at]
} -result {{`make lib`, 2026-12-23 10:24 UTC, commit 634685b} 0.0962 40.4393 8.7978 0.0757 {SDFLx1_ASAP7_75t_R SI_fall_CLK1_D0_SE1_QN1, vss, 6.3 ps, 0.72 fF}}

test against-noise-missing-line {a noise report without its median peak error line fails} -body {
    fugue::report::noise_figures [file_of noise.md [string map {"Median peak error" "Median"} $NOISE]]
} -returnCodes error -match glob -result {*noise.md: no median line of a noise report}

test against-noise-garbled {a figure that is not a number fails} -body {
    fugue::report::noise_figures [file_of noise.md [string map {"| 40.4393 |" "| 40.4.393 |"} $NOISE]]
} -returnCodes error -match glob -result {*noise.md: peak: '40.4.393' is not a finite number}

test against-noise-missing-file {a missing report fails} -body {
    fugue::report::noise_figures [file join [::t::tmpdir report] none.md]
} -returnCodes error -match glob -result {no file *none.md}

test against-timing-worst-middle {the worst arc error of the first table, whichever row holds it; a row not simulated and the limits table are passed over} -body {
    lmap ws {{0.23 0.41 0.12} {0.41 0.23 0.12} {0.12 0.23 0.41}} {
        set t [fugue::report::timing_figures [file_of timing.md [timing_text $ws]]]
        list [dict get $t worst] [lindex [dict get $t worst_at] 0] [dict get $t median]
    }
} -result {{0.41 DHLx1_ASAP7_75t_R 3.4} {0.41 BUFx2_ASAP7_75t_R 3.4} {0.41 INVx1_ASAP7_75t_R 3.4}}

test against-timing-equal-first {of equal worsts the first row's is taken} -body {
    dict get [fugue::report::timing_figures [file_of timing.md [timing_text {0.41 0.41 0.12}]]] worst_at
} -result {BUFx2_ASAP7_75t_R cell_fall, BUFx2_ASAP7_75t_R/tt_r_25/delay/A-Y/fall/between (pass)}

test against-timing-garbled {an arc error that is not a number fails} -body {
    fugue::report::timing_figures [file_of timing.md [timing_text {0.23 nan 0.12}]]
} -returnCodes error -match glob -result {*timing.md: arc error of DHLx1_ASAP7_75t_R cell_fall: 'nan' is not a finite number}

test against-timing-no-median {a timing report without its kit median fails} -body {
    fugue::report::timing_figures [file_of timing.md [string map {"Kit median over the library" "Median"} [timing_text {0.23 0.41 0.12}]]]
} -returnCodes error -match glob -result {*timing.md: no kit median of a timing report}

test against-timing-no-rows {a timing report whose rows are all not simulated fails} -body {
    fugue::report::timing_figures [file_of timing.md [timing_text {{not simulated} {not simulated} {not simulated}}]]
} -returnCodes error -match glob -result {*timing.md: no simulated table row of a timing report}

test against-section {the section gives this run's and the earlier run's figures side by side, and the timing figures} -body {
    set b [fugue::report::noise_figures [file_of noise.md $NOISE]]
    set now [dict create run NOW charge 0.05 charge_at A peak 2.5 peak_at B extremes 1.5 extremes_at C median 0.07]
    set t [fugue::report::timing_figures [file_of timing.md [timing_text {0.23 0.41 0.12}]]]
    set L [fugue::report::against_lines $now $b $t]
    join [list [lindex $L 7] [lindex $L 10] [lindex $L 12]] \n
} -result {| worst charge error | 0.05 | A | 0.0962 | ICGx2_ASAP7_75t_R SE_rise_CLK0_ENA0_GCLK0, vdd rail, slew 25.2 ps, load 1.44 fF |
| median peak error | 0.07 | | 0.0757 | |
Timing tables of the timing report (`make lib`, 2026-12-23 10:24 UTC, commit 634685b): kit median 3.40 % over the library, worst signoff arc error 0.41 of the bound at DHLx1_ASAP7_75t_R cell_fall, DHLx1_ASAP7_75t_R/tt_r_25/delay/CLK-Q/fall/between (pass).}

# A noise report written from a made-up summary with no cell, a signoff
# report of one item and two bench rows, against the earlier report above
test against-report-written {the noise report written with --before and --timing holds the section, and reads back as a noise report itself} -body {
    set dir [::t::tmpdir written]
    set sum [file join $dir summary.tcl]
    fugue::util::write_file $sum [dict create kit {corner_name tt_r_25 name asap7 corner TT flavour R temp 25.0 vdd 0.7 model 7nm_TT.pm netlist cells.sp} stages {} cells {}]
    set js [file join $dir report.json]
    fugue::util::write_file $js {{"verdict": "PASS", "checks": {"spec": {"items": [{"name": "event_charge", "status": "pass", "text": "0.05 of the bound"}]}}}}
    set tsv [file join $dir noise_unseen.tsv]
    fugue::util::write_file $tsv "header\nc1\te1\t6.3\t0.72\tvss\t1.0\t1.05\t0.5\t30\t31\t-2\t-2\t0.6\t0.9\nc2\te2\t10\t1.44\tvdd\t2.0\t2.01\t0.1\t20\t21\t-1\t-1\t0.2\t0.3\n"
    set out [file join $dir noise.md]
    fugue::report::noise $sum $js $tsv $out "make lib" noise [file_of before.md $NOISE] [file_of timing.md [timing_text {0.23 0.41 0.12}]]
    set b [fugue::report::noise_figures $out]
    set text [fugue::util::read_file $out]
    list [dict get $b charge] [dict get $b peak] [dict get $b extremes] [dict get $b median] \
        [regexp {\n\| worst charge error \| 0.5 \| c1 e1, vss rail, slew 6.3 ps, load 0.72 fF \| 0.0962 \|} $text] \
        [regexp {\n\| peak_ratio_worst \| 0.6 \| c1 e1, vss, 6.3 ps, 0.72 fF \| 40.4393 \|} $text] \
        [regexp {worst signoff arc error 0.41 of the bound at DHLx1_ASAP7_75t_R cell_fall} $text]
} -result {0.5 0.6 0.9 0.6 1 1 1}

cleanupTests
