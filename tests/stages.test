# Stage timer and stage table

source [file join [file dirname [info script]] common.tcl]

set FUGUE [file join $::t::root bin fugue]

# run flows/stage.tcl on COMMAND into LOG: {exit row-fields}
proc staged {log name args} {
    set code [catch {exec $::FUGUE [file join $::t::root flows stage.tcl] $log $name {*}$args 2>@1} out opts]
    set status [expr {$code ? [lindex [dict get $opts -errorcode] 2] : 0}]
    set rows [split [string trim [fugue::util::read_file $log]] \n]
    return [list $status [split [lindex $rows end] \t]]
}

# Busy loop in a child tclsh until its own CPU count (user and system time
# from /proc/self/stat) reaches SECONDS
proc burner {seconds} {
    set f [file join [::t::tmpdir burn] burn.tcl]
    fugue::util::write_file $f [string map [list @S@ [expr {int($seconds * 100)}]] {
        proc ticks {} {
            set fh [open /proc/self/stat r]
            set s [read $fh]
            close $fh
            set f [split [string range $s [expr {[string last ")" $s] + 2}] end] " "]
            return [expr {[lindex $f 11] + [lindex $f 12]}]
        }
        while {[ticks] < @S@} {}
    }]
    return $f
}

test stage-wall-of-a-sleep {a 1 s sleep: wall 1.0 s within 0.3 s, CPU under 0.2 s, exit 0} -body {
    set log [file join [::t::tmpdir st] stages.tsv]
    lassign [staged $log nap sleep 1] status row
    lassign $row name wall cpu st
    list $status $name [expr {abs($wall - 1.0) < 0.3}] [expr {$cpu < 0.2}] $st
} -result {0 nap 1 1 0}

test stage-cpu-of-a-child {a child busy for 1.5 s: the row's CPU is 1.5 s within 0.3 s, counted through the child} -body {
    set log [file join [::t::tmpdir st] stages.tsv]
    lassign [staged $log burn sh -c "tclsh [burner 1.5]"] status row
    lassign $row name wall cpu
    puts "    wall $wall s, cpu $cpu s"
    list $status [expr {abs($cpu - 1.5) < 0.3}] [expr {$wall >= $cpu - 0.1}]
} -result {0 1 1}

test stage-exit-status-kept {a command that exits 3: the stage exits 3 and the row says 3} -body {
    set log [file join [::t::tmpdir st] stages.tsv]
    lassign [staged $log bad sh -c "exit 3"] status row
    list $status [lindex $row 3]
} -result {3 3}

test stage-missing-command {a command that is not there: exit 127, and a row that says so} -body {
    set log [file join [::t::tmpdir st] stages.tsv]
    lassign [staged $log none /nonexistent/command] status row
    list $status [lindex $row 0] [lindex $row 3]
} -result {127 none 127}

test stage-start-and-end {a 1 s sleep: the row ends with its start and end, 1.0 s apart within 0.3 s and equal to the wall within 0.01 s} -body {
    set log [file join [::t::tmpdir st] stages.tsv]
    lassign [staged $log nap sleep 1] status row
    lassign $row name wall cpu st start end
    list $status [llength $row] [expr {abs($end - $start - 1.0) < 0.3}] [expr {abs($end - $start - $wall) < 0.01}]
} -result {0 6 1 1}

test stage-lines-tagged {every line of the command, stdout and stderr alike, is tagged with the stage name} -body {
    set log [file join [::t::tmpdir st] stages.tsv]
    set code [catch {exec $::FUGUE [file join $::t::root flows stage.tcl] $log talk sh -c "echo one; echo two >&2; printf three" 2>@1} out]
    set lines [split $out \n]
    list $code [lrange $lines 0 2] [string match "stage talk: *exit 0" [lindex $lines 3]]
} -result {0 {{[talk] one} {[talk] two} {[talk] three}} 1}

# print a stage log through flows/stages.tcl: {code output}
proc table {args} {
    set code [catch {exec $::FUGUE [file join $::t::root flows stages.tcl] {*}$args 2>@1} out]
    return [list $code $out]
}

test stages-total-and-substages {two stages of 10.5 and 20.25 s wall, 1.5 and 30.0 s CPU: total 30.8 and 31.5; the sub-stage sits under its stage} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d log.tsv] "tests\t10.5\t1.5\t0\nchar\t20.25\t30.0\t0\n"
    fugue::util::write_file [file join $d sub.tsv] "timing arcs\t19.0\t29.0\t120\n"
    lassign [table [file join $d log.tsv] char=[file join $d sub.tsv]] code out
    set lines [split $out \n]
    list $code [regexp {^total +30\.8 +31\.5$} [lindex $lines end]] [regexp {^  timing arcs +19\.0 +29\.0  120 runs$} [lindex $lines 3]] [llength $lines]
} -result {0 1 1 5}

test stages-garbled-line {a row of three fields fails, naming the line} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d log.tsv] "tests\t10.5\t1.5\t0\nchar\t20.25\t30.0\n"
    lassign [table [file join $d log.tsv]] code out
    list $code [string match "*line 'char*' is not four tab-separated fields*" $out]
} -result {1 1}

test stages-not-a-number {a CPU field that is not a number fails} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d log.tsv] "tests\t10.5\tlots\t0\n"
    lassign [table [file join $d log.tsv]] code out
    list $code [string match "*not a finite number*" $out]
} -result {1 1}

test stages-missing-log {a stage log that is not there fails} -body {
    lassign [table [file join [::t::tmpdir tab] none.tsv]] code out
    list $code [string match "*no file*none.tsv*" $out]
} -result {1 1}

# Rows with start and end (Unix s) as flows/stage.tcl writes them
set OVERLAP [join [list \
    "tests\t100.0\t90.0\t0\t1000.000\t1100.000" \
    "characterisation\t190.0\t300.0\t0\t1010.000\t1200.000" \
    "signoff/noise.toml\t60.5\t70.25\t0\t1200.000\t1260.500"] \n]

test stages-overlapping {three stages of 100, 190 and 60.5 s wall over 1000 to 1260.5 s: total wall 260.5, CPU 460.2 the sum; each row gives its span} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d log.tsv] "$OVERLAP\n"
    lassign [table [file join $d log.tsv]] code out
    set lines [split $out \n]
    list $code [regexp {^total +260\.5 +460\.2$} [lindex $lines end]] \
        [regexp {^characterisation +190\.0 +300\.0  0, 10\.0 to 200\.0 s$} [lindex $lines 2]]
} -result {0 1 1}

test stages-either-order {the same three rows in reverse order give the same table, in order of start} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d a.tsv] "$OVERLAP\n"
    fugue::util::write_file [file join $d b.tsv] "[join [lreverse [split $OVERLAP \n]] \n]\n"
    lassign [table [file join $d a.tsv]] c1 o1
    lassign [table [file join $d b.tsv]] c2 o2
    list $c1 $c2 [expr {$o1 eq $o2}] [lindex [split $o2 \n] 1 0] [lindex [split $o2 \n] end]
} -result {0 0 1 tests {total                                             260.5      460.2}}

test stages-garbled-start {a start field that is not a number fails, naming the line} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d log.tsv] "tests\t100.0\t90.0\t0\t1000.0x0\t1100.000\n"
    lassign [table [file join $d log.tsv]] code out
    list $code [string match "*line 'tests*' *not a finite number*" $out]
} -result {1 1}

test stages-garbled-end {an end field that is empty fails} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d log.tsv] "tests\t100.0\t90.0\t0\t1000.000\t\n"
    lassign [table [file join $d log.tsv]] code out
    list $code [string match "*not a finite number*" $out]
} -result {1 1}

test stages-end-before-start {a row that ends 0.001 s before it starts fails} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d log.tsv] "tests\t0.0\t0.0\t0\t1000.001\t1000.000\n"
    lassign [table [file join $d log.tsv]] code out
    list $code [string match "*ends before it starts*" $out]
} -result {1 1}

test stages-mixed-rows {a log in which one row has a start and an end and another has not fails} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d log.tsv] "tests\t100.0\t90.0\t0\t1000.000\t1100.000\nchar\t20.25\t30.0\t0\n"
    lassign [table [file join $d log.tsv]] code out
    list $code [string match "*some stages have a start and an end and some have not*" $out]
} -result {1 1}

test stages-report-overlapping-total {the report of overlapping stages gives the real wall to the bench report: 260.5 s, CPU 460.2 s} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d log.tsv] "$OVERLAP\n"
    lassign [table --report [file join $d ci.md] ".ci/run under taskset" [file join $d log.tsv]] code out
    lassign [fugue::report::ci_run_total [file join $d ci.md]] run wall cpu
    list $code $wall $cpu
} -result {0 260.5 460.2}

test stages-report-total-read-back {the report's total row is what the bench report reads: 30.8 s wall, 31.5 s CPU, with the run line} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d log.tsv] "tests\t10.5\t1.5\t0\nchar\t20.25\t30.0\t0\n"
    lassign [table --report [file join $d ci.md] ".ci/run under taskset" [file join $d log.tsv]] code out
    lassign [fugue::report::ci_run_total [file join $d ci.md]] run wall cpu
    list $code [string match "`.ci/run under taskset`, *" $run] $wall $cpu
} -result {0 1 30.8 31.5}

test stages-report-without-total {a stage report with no total row fails when read} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d ci.md] "# Stage times\n\nRun: `x`, today.\n\n| stage | wall s | CPU s | exit or runs |\n"
    fugue::report::ci_run_total [file join $d ci.md]
} -returnCodes error -match glob -result {*no Run line or no total row*}

test stages-signoff-checks {a signoff report's checks sit under their stage with their seconds: faults 117.8 s} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d log.tsv] "signoff/noise.toml\t435.0\t729.8\t0\n"
    fugue::util::write_file [file join $d report.json] {{"verdict": "pass", "checks": {"spec": {"status": "pass", "seconds": 316.7}, "faults": {"status": "pass", "seconds": 117.8}}}}
    lassign [table [file join $d log.tsv] signoff/noise.toml=[file join $d report.json]] code out
    set lines [split $out \n]
    list $code [regexp {^  check spec +316\.7 +pass$} [lindex $lines 2]] [regexp {^  check faults +117\.8 +pass$} [lindex $lines 3]]
} -result {0 1 1}

test stages-signoff-report-garbled {a report.json without checks fails} -body {
    set d [::t::tmpdir tab]
    fugue::util::write_file [file join $d log.tsv] "signoff/noise.toml\t435.0\t729.8\t0\n"
    fugue::util::write_file [file join $d report.json] {{"verdict": "pass"}}
    lassign [table [file join $d log.tsv] signoff/noise.toml=[file join $d report.json]] code out
    list $code [string match "*no checks (not a signoff report)*" $out]
} -result {1 1}

# Timing summary of a toy session: constraints 300 CPU s over 250 points
# (two cells of 100 and 150), 90 runs and 180 trials on one cell
proc toy_summary {path cpu} {
    set counts [dict create grid 1 centre 1 refine 0 passive 0]
    set cells [dict create \
        A [dict create counts $counts constraint_runs {setup 40 hold 5.5 pulse 0} \
            constraint_points {setup 60 hold 40 pulse 0} constraint_trials {setup 80 hold 11 pulse 0}] \
        B [dict create counts $counts constraint_runs {setup 44.5 hold 0 pulse 0} \
            constraint_points {setup 150 hold 0 pulse 0} constraint_trials {setup 89 hold 0 pulse 0}]]
    set stages [list [dict create name "timing arcs round 1 (2 points)" cpu 10.0 wall 5.0 runs 2 ok 1] \
        [dict create name "timing constraints" cpu $cpu wall 150.0 runs 90 ok 1]]
    fugue::util::write_file $path "[dict create kit {} stages $stages cells $cells]\n"
}

test bench-cpu-per-constraint-point {300 CPU s over 250 points is 1.20 s a point, met; 400 s is 1.60 s, missed; runs with halves add up (90 runs)} -body {
    set d [::t::tmpdir bench]
    set out {}
    foreach cpu {300.0 400.0} {
        toy_summary [file join $d cold.tcl] $cpu
        toy_summary [file join $d warm.tcl] 1.0
        fugue::report::bench_timing [file join $d cold.tcl] [file join $d warm.tcl] [file join $d r.md] "toy"
        set t [fugue::util::read_file [file join $d r.md]]
        regexp {CPU per constraint point: ([0-9.]+) s \(([0-9]+) CPU s over ([0-9]+) points\)\. Target: [^:]*: (met|missed)} $t -> per c n verdict
        lappend out $per $n $verdict
    }
    lappend out [regexp {\| A \| 1 \| 1 \| 0 \| 0 \| 100 \| 45.5 \| 0.46 \| 0.91 \|} $t]
} -result {1.20 250 met 1.60 250 missed 1}

test bench-ci-run-figure {a 2-core stage report of 2280 s wall is 38.0 minutes, met; 2286 s is 38.1, missed} -body {
    set d [::t::tmpdir bench]
    toy_summary [file join $d cold.tcl] 300.0
    toy_summary [file join $d warm.tcl] 1.0
    set out {}
    foreach wall {2280.0 2286.0} {
        fugue::util::write_file [file join $d log.tsv] "tests\t$wall\t10.0\t0\n"
        exec $::FUGUE [file join $::t::root flows stages.tcl] --report [file join $d ci.md] "ci" [file join $d log.tsv]
        fugue::report::bench_timing [file join $d cold.tcl] [file join $d warm.tcl] [file join $d r.md] "toy" "" [list [file join $d ci.md]]
        regexp {\| ci.md \| [^|]+ \| [0-9]+ \| ([0-9.]+) \| [0-9]+ \| (met|missed) \|} [fugue::util::read_file [file join $d r.md]] -> m v
        lappend out $m $v
    }
    set out
} -result {38.0 met 38.1 missed}

test bench-side-by-side {the newer code at 0.5 of the older's CPU per point is met, at 0.5 + 1e-6 missed; equal points are needed} -body {
    set d [::t::tmpdir bench]
    toy_summary [file join $d cold.tcl] 300.0
    toy_summary [file join $d warm.tcl] 1.0
    toy_summary [file join $d old.tcl] 600.0
    set out {}
    foreach cpu [list 300.0 [expr {300.0 * (1 + 2e-6)}]] {
        toy_summary [file join $d new.tcl] $cpu
        fugue::report::bench_timing [file join $d cold.tcl] [file join $d warm.tcl] [file join $d r.md] "toy" "" "" \
            [list [file join $d old.tcl] [file join $d new.tcl] old "toy side by side"]
        regexp {over 250 points: ([0-9.]+) of old's\. Target: at most 0\.50: (met|missed)} [fugue::util::read_file [file join $d r.md]] -> r v
        lappend out $r $v
    }
    set out
} -result {0.500 met 0.500 missed}

test bench-side-by-side-points-differ {two summaries of other point counts are not compared} -body {
    set d [::t::tmpdir bench]
    toy_summary [file join $d old.tcl] 600.0
    set t [fugue::util::read_file [file join $d old.tcl]]
    dict set t cells B constraint_points setup 151
    fugue::util::write_file [file join $d new.tcl] "$t\n"
    fugue::report::side_by_side [list [file join $d old.tcl] [file join $d new.tcl] old "toy"]
} -returnCodes error -match glob -result {*250 constraint points in * against 251 in *}

test bench-side-by-side-no-stage {a summary without a constraints stage fails} -body {
    set d [::t::tmpdir bench]
    toy_summary [file join $d old.tcl] 600.0
    set t [fugue::util::read_file [file join $d old.tcl]]
    dict set t stages [lrange [dict get $t stages] 0 0]
    fugue::util::write_file [file join $d new.tcl] "$t\n"
    fugue::report::side_by_side [list [file join $d old.tcl] [file join $d new.tcl] old "toy"]
} -returnCodes error -match glob -result {*no timing constraints stage*}

cleanupTests
