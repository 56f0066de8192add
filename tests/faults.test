# Failure handling tests

source [file join [file dirname [info script]] common.tcl]

# kit, workers and a private run folder
fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 2
set ::env(FUGUE_RUNDIR) [file join [::t::tmpdir run] run]
set KIT [fugue::kitinfo]

# deck head for hand-written points
set f [open [file join $::t::cases fault_head.sp] r]
set HEAD [read $f]
close $f

# kit and cells

test faults-kit-unknown {fugue::kit nokit: an error naming the kit; the session's kit is unchanged} -body {
    lassign [::t::outcome {fugue::kit nokit}] code msg ec
    list $code $ec [string match "*no kit 'nokit'*" $msg] [expr {[fugue::kitinfo] eq $KIT}]
} -result {1 FUGUE 1 1}

test faults-kit-missing-model-card {PDK_ROOT without the kit files: an error naming the missing model card; nothing written} -setup {
    set saved $::env(PDK_ROOT)
    set empty [::t::tmpdir pdk]
} -body {
    set ::env(PDK_ROOT) $empty
    lassign [::t::outcome {fugue::kit asap7 -corner TT -flavour R -temp 25}] code msg ec
    list $code $ec \
        [string match "*missing model file [file join $empty asap7 models ngspice 7nm_TT.pm]*" $msg] \
        [expr {[fugue::kitinfo] eq $KIT}] [::t::files_under $empty]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 FUGUE 1 1 {}}

test faults-cells-not-in-kit {fugue::cells NOPE_ASAP7_75t_R: an error naming the cell; no netlist written, no cell list set} -body {
    set before [dict exists $fugue::S cells]
    lassign [::t::outcome {fugue::cells NOPE_ASAP7_75t_R}] code msg ec
    list $code $ec [string match "*cell NOPE_ASAP7_75t_R*not in the kit*" $msg] \
        [file exists [fugue::build_dir netlists R NOPE_ASAP7_75t_R.sp]] \
        [expr {[dict exists $fugue::S cells] == $before}]
} -result {1 FUGUE 1 0 1}

# ngspice runs

# run one point with a fresh cache, return {code errorcode message cachefiles}
proc run_point {label block keys} {
    set cache [::t::fresh_cache]
    set job [dict create head $::HEAD points [list [dict create block $block keys $keys wave 0 label $label]]]
    lassign [::t::outcome {fugue::ngspice::run [list $job]}] code msg ec
    return [list $code $ec $msg [::t::files_under $cache]]
}

# return the text of the log line that MSG names, or ""
proc named_line {msg} {
    if {![regexp {line (\d+) of (\S+deck\.log)} $msg -> n log]} { return "" }
    return [::t::line_of_file $log $n]
}

test faults-run-good-point-cached {control: a good point returns its value and is cached (so an empty cache below means something)} -body {
    lassign [run_point "fault good" {echo "@@ID@ x = $&v(a)"} {x}] code ec res cached
    set hits0 $::fugue::cache::hits
    set job [dict create head $HEAD points [list [dict create block {echo "@@ID@ x = $&v(a)"} keys {x} wave 0 label "fault good"]]]
    set again [fugue::ngspice::run [list $job]]
    list $code $res [llength $cached] [expr {$::fugue::cache::hits - $hits0}] $again
} -result {0 {{{values {x 1} wave {}}}} 1 1 {{{values {x 1} wave {}}}}}

test faults-run-error-line {an ngspice "Error" line fails the point: label and the log line named; nothing cached} -body {
    lassign [run_point "fault error-line" "let z = ln(-1)\necho \"@@ID@ x = 1\"" {x}] code ec msg cached
    list $code $ec [string match "*fault error-line: *" $msg] [string match "Error:*" [named_line $msg]] \
        [string match "*[named_line $msg]*" $msg] $cached
} -result {1 FUGUE 1 1 1 {}}

test faults-run-nan-value {a printed nan value fails the point: label, the value and the log line named; nothing cached} -body {
    lassign [run_point "fault nan" "let w = 1e308*10\nlet q = w - w\necho \"@@ID@ x = \$&q\"" {x}] code ec msg cached
    list $code $ec [string match "*fault nan: *" $msg] [string match -nocase "*x = *nan*not a number*" $msg] \
        [string match -nocase "@p*x = *nan*" [named_line $msg]] $cached
} -result {1 FUGUE 1 1 1 {}}

test faults-run-failed-measure {a failed measure fails the point: label and the measure's log line named; nothing cached} -body {
    lassign [run_point "fault measure" "tran 1n 10n\nmeas tran zz when v(a)=5\necho \"@@ID@ x = 1\"" {x}] code ec msg cached
    set l [named_line $msg]
    list $code $ec [string match "*fault measure: *" $msg] \
        [expr {[string match "*meas*zz*failed!*" $l] || [string match "*Error: measure*zz*" $l]}] $cached
} -result {1 FUGUE 1 1 {}}

test faults-run-missing-key {a point that prints fewer keys than it must fails: label, the missing key and the log named; nothing cached} -body {
    lassign [run_point "fault missing-key" {echo "@@ID@ x = 1"} {x y}] code ec msg cached
    list $code $ec [string match "*fault missing-key: missing key y (log *deck.log)*" $msg] $cached
} -result {1 FUGUE 1 {}}

test faults-run-unparsed-line {a result line with an empty value fails the point: label and the log line named; nothing cached} -body {
    lassign [run_point "fault unparsed" {echo "@@ID@ x = "} {x}] code ec msg cached
    list $code $ec [string match "*fault unparsed: unparsed result line *" $msg] \
        [regexp {^@p\S+ x = $} [named_line $msg]] $cached
} -result {1 FUGUE 1 1 {}}

test faults-run-undefined-vector {an undefined vector (ngspice prints "@ID x = " and an error) fails the point; nothing cached} -body {
    lassign [run_point "fault undefined" {echo "@@ID@ x = $&nosuch"} {x}] code ec msg cached
    set l [named_line $msg]
    list $code $ec [string match "*fault undefined: *" $msg] \
        [expr {[regexp {^@p\S+ x = $} $l] || [string match "Error:*nosuch*" $l]}] $cached
} -result {1 FUGUE 1 1 {}}

test faults-run-nonzero-exit {a non-zero exit of ngspice fails the point: label, exit status and the log named; nothing cached} -body {
    lassign [run_point "fault exit" "echo \"@@ID@ x = 1\"\nquit 3" {x}] code ec msg cached
    list $code $ec [string match "*fault exit: ngspice exit status 3 (log *deck.log)*" $msg] $cached
} -result {1 FUGUE 1 {}}

# run one point with a retry block and a fresh cache: {code message values cachefiles}
proc run_retry {label block retry keys} {
    set cache [::t::fresh_cache]
    set job [dict create head $::HEAD points [list [dict create block $block retry $retry keys $keys wave 0 label $label]]]
    lassign [::t::outcome {fugue::ngspice::run [list $job]}] code msg ec
    return [list $code $msg [::t::files_under $cache]]
}

test faults-retry-takes-second-run {a failing point with a good retry block: the retry's value, cached under the point's key} -body {
    set bad "let z = ln(-1)\necho \"@@ID@ x = 1\""
    lassign [run_retry "fault retry good" $bad {echo "@@ID@ x = 2"} {x}] code res cached
    # the same point again is a cache hit with the retry's value
    set hits0 $::fugue::cache::hits
    set job [dict create head $HEAD points [list [dict create block $bad retry {echo "@@ID@ x = 2"} keys {x} wave 0 label "fault retry good"]]]
    set again [fugue::ngspice::run [list $job]]
    list $code $res [llength $cached] [expr {$::fugue::cache::hits - $hits0}] $again
} -result {0 {{{values {x 2} wave {}}}} 1 1 {{{values {x 2} wave {}}}}}

test faults-retry-fails-too {a retry block that fails as well: an error naming both failures; nothing cached} -body {
    lassign [run_retry "fault retry bad" "quit 3" "quit 4" {x}] code msg cached
    list $code [string match "*fault retry bad: ngspice exit status 4 * (and before the retry: ngspice exit status 3 *)*" $msg] $cached
} -result {1 1 {}}

test faults-retry-only-failed {a good point with a retry block is not run again: its own value} -body {
    lassign [run_retry "fault retry unused" {echo "@@ID@ x = 1"} {echo "@@ID@ x = 2"} {x}] code res cached
    list $code $res
} -result {0 {{{values {x 1} wave {}}}}}

# Four points run in one job over 2 workers, points 0 and 2 in one deck, and
# only point 2 is bad.  ngspice writes its Error lines to stderr unbuffered
# and its echo lines to a buffered stdout, yet the error must name point 2
# alone.
test faults-run-names-only-the-failing-point {one bad point among four: the error names it alone} -body {
    ::t::fresh_cache
    set pts {}
    foreach k {0 1 2 3} {
        set b "echo \"@@ID@ x = $k\""
        if {$k == 2} { set b "let z = ln(-1)\n$b" }
        lappend pts [dict create block $b keys {x} wave 0 label "fault point $k"]
    }
    lassign [::t::outcome {fugue::ngspice::run [list [dict create head $HEAD points $pts]]}] code msg ec
    list $code [string match "1 of 4 ngspice points failed*" $msg] [string match "*fault point 2: *" $msg] \
        [string match "*fault point 0:*" $msg]
} -result {1 1 1 0}

# Two points in one deck: the second must not see the first one's vector,
# because each point's plots are destroyed when it ends.
test faults-run-points-isolated {a point cannot read a vector that the point before it made in the same deck} -body {
    ::t::fresh_cache
    fugue::jobs 1
    set pts [list [dict create block "let keep = 7\necho \"@@ID@ x = 1\"" keys {x} wave 0 label "fault first"] \
        [dict create block {echo "@@ID@ x = $&keep"} keys {x} wave 0 label "fault second"]]
    lassign [::t::outcome {fugue::ngspice::run [list [dict create head $HEAD points $pts]]}] code msg ec
    fugue::jobs 2
    list $code [string match "1 of 2 ngspice points failed*" $msg] [string match "*fault second: *" $msg]
} -result {1 1 1}

# writing

test faults-write-liberty-without-model {fugue::write_liberty before any characterisation: an error, and no file} -body {
    set dir [::t::tmpdir lib]
    set path [file join $dir fugue_tt_r_25.lib]
    lassign [::t::outcome {fugue::write_liberty $path}] code msg ec
    list $code $ec [string match "*no timing model*" $msg] [file exists $path] [::t::files_under $dir]
} -result {1 FUGUE 1 0 {}}

cleanupTests
