# Timing report

source [file join [file dirname [info script]] common.tcl]

# Made-up inputs of the report: a summary, signoff's report and its
# reference entries.  Each test's title gives its expected figures and how they follow from these inputs.
set max_transition "max_transition : 80;"
set capacitance [dict create A [dict create rise 6e-16 fall 5.9e-16 rise_range {5e-16 6e-16} fall_range {5.5e-16 5.9e-16} \
    rise_at {{E 1e-11 1e-15} {E 4e-11 2e-15}} fall_at {{F 4e-11 1e-15} {F 1e-11 1e-15}}]]
proc inputs {dir {csv_rows ""} {json ""}} {
    set sum [dict create stages {} cells [dict create C [dict create \
        counts {grid 4 centre 1 refine 0 passive 0} \
        arcs [dict create "A Y rise" {status ok added 0 slews 2 loads 2 kit_points 4 centre_worst 0.1 centre_worst_at here}] \
        capacitance $::capacitance]]]
    fugue::util::write_file [file join $dir sum.tcl] "$sum\n"
    if {$csv_rows eq ""} {
        # cell_rise errors 10 %, 30 %, 20 %: median 20 %
        set csv_rows "C,A-Y,combinational,cell_rise,0 0,11,10\nC,A-Y,combinational,cell_rise,0 1,13,10\nC,A-Y,combinational,cell_rise,1 0,8,10\n"
    }
    fugue::util::write_file [file join $dir ref.csv] "cell,arc,timing_type,table,index,own_ps,kit_ps\n$csv_rows"
    fugue::util::write_file [file join $dir lib.lib] [string map [list @MT@ $::max_transition] {library (t) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  default_max_transition : 80;
  cell (C) {
    pin (A) {
      direction : input;
      @MT@
      rise_capacitance_range (0.5, 0.6);
      fall_capacitance_range (0.55, 0.59);
    }
    pin (Y) {
      direction : output;
      max_capacitance : 4;
    }
  }
}
}]
    if {$json eq ""} {
        set json {{"verdict": "PASS", "figures": {"kit_median_error_tt_r_25_plain_pct": 20.0},
            "checks": {"reference": {"items": []}, "arcs": {"items": [
            {"name": "C/tt_r_25/delay/A-Y/rise", "status": "pass", "text": "t", "table_ps": 100.0, "ngspice_ps": [101.0, 99.0]},
            {"name": "C/tt_r_25/delay/A-Y/rise/between", "status": "pass", "text": "t", "table_ps": 50.0, "ngspice_ps": [52.0]}]}}}}
    }
    fugue::util::write_file [file join $dir report.json] $json
}

proc report {dir} {
    set out [file join $dir out.md]
    fugue::report::timing [file join $dir sum.tcl] [file join $dir report.json] [file join $dir ref.csv] $out test \
        fugue [file join $dir lib.lib]
    return [fugue::util::read_file $out]
}

test report-timing-median-and-worst {median 20.00 % of 10, 30 and 20 %; worst arc 2 ps of max(2.6, 2) ps = 0.77 of the bound} -body {
    set d [::t::tmpdir report]
    inputs $d
    set t [report $d]
    regexp {\| C \| cell_rise \| ([^|]+) \| ([^|]+) \| ([^|]+) \|} $t -> med n worst
    list [string trim $med] [string trim $n] [string trim $worst]
} -result {20.00 3 0.77}

test report-timing-median-even {an even count takes the mean of the middle two, in either order} -body {
    list [fugue::report::median {1 4 2 3}] [fugue::report::median {4 3 2 1}]
} -result {2.5 2.5}

test report-timing-garbled-csv {an unparsed own_ps fails naming the line} -body {
    set d [::t::tmpdir report]
    inputs $d "C,A-Y,combinational,cell_rise,0 0,x,10\n"
    lassign [::t::outcome {report $d}] code msg ec
    list $code [string match "*ref.csv:2:*" $msg]
} -result {1 1}

test report-timing-short-row {a reference row with a field missing fails} -body {
    set d [::t::tmpdir report]
    inputs $d "C,A-Y,cell_rise,0 0,11,10\n"
    lassign [::t::outcome {report $d}] code msg ec
    list $code [string match "*6 fields, not 7*" $msg]
} -result {1 1}

test report-timing-no-arcs-check {signoff's report without the arcs check fails} -body {
    set d [::t::tmpdir report]
    inputs $d "" {{"verdict": "FAIL", "figures": {}, "checks": {"reference": {"items": []}}}}
    lassign [::t::outcome {report $d}] code msg ec
    list $code [string match "*no arcs check*" $msg]
} -result {1 1}

test report-timing-missing-report {a missing report.json fails} -body {
    set d [::t::tmpdir report]
    inputs $d
    file delete [file join $d report.json]
    lassign [::t::outcome {report $d}] code msg ec
    list $code [string match "*no file*" $msg]
} -result {1 1}

test report-timing-limits {the design-rule limits are listed per pin, and each capacitance range end with its point} -body {
    set d [::t::tmpdir report]
    inputs $d
    set t [report $d]
    list [regexp {\| C \| A \| 80 \|  \|} $t] [regexp {\| C \| Y \|  \| 4 \|} $t] \
        [regexp {default_max_transition \(80 in 1ps\)} $t] \
        [regexp {\| C \| A \| rise \| 0.5 \| E, 10 ps, 1 fF \| 0.6 \| E, 40 ps, 2 fF \|} $t] \
        [regexp {\| C \| A \| fall \| 0.55 \| F, 40 ps, 1 fF \| 0.59 \| F, 10 ps, 1 fF \|} $t]
} -result {1 1 1 1 1}

test report-timing-range-disagrees {a summary whose range end is not the written one fails} -body {
    set d [::t::tmpdir report]
    set keep $::capacitance
    dict set ::capacitance A rise_range {5e-16 6.1e-16}
    inputs $d
    set ::capacitance $keep
    lassign [::t::outcome {report $d}] code msg
    list $code [string match "*C/A rise_capacitance_range end 0.6 1ff is not the summary's 0.61 1ff*" $msg]
} -result {1 1}

test report-timing-range-no-points {a summary without the points of a range fails} -body {
    set d [::t::tmpdir report]
    set keep $::capacitance
    dict unset ::capacitance A fall_at
    inputs $d
    set ::capacitance $keep
    lassign [::t::outcome {report $d}] code msg
    list $code [string match "*no fall capacitance points of C/A*" $msg]
} -result {1 1}

test report-timing-limits-missing {an input without max_transition fails the report} -body {
    set d [::t::tmpdir report]
    set ::max_transition ""
    inputs $d
    set ::max_transition "max_transition : 80;"
    lassign [::t::outcome {report $d}] code msg
    list $code [string match "*C/A has no max_transition*" $msg]
} -result {1 1}

cleanupTests
