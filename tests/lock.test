# Run-folder lock and progress tests

source [file join [file dirname [info script]] common.tcl]

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 2

# start a FUGUE process that holds the lock of DIR; returns {chan pid}
proc owner {dir} {
    set chan [open |[list env FUGUE_RUNDIR=$dir sh [file join $::t::root bin fugue]] r+]
    fconfigure $chan -buffering line
    puts $chan {package require fugue}
    puts $chan {fugue::ngspice::lock}
    puts $chan {puts "locked [pid]"; flush stdout}
    if {[gets $chan line] < 0 || ![regexp {^locked (\d+)$} $line -> opid]} {
        catch {close $chan}
        error "owner did not take the lock: '$line'"
    }
    return [list $chan $opid]
}

# end the owner: its stdin closes and close waits for it
proc end_owner {chan} {
    catch {close $chan}
}

# take the lock of DIR in this process
proc lock_in {dir} {
    set saved [expr {[info exists ::env(FUGUE_RUNDIR)] ? $::env(FUGUE_RUNDIR) : ""}]
    set ::env(FUGUE_RUNDIR) $dir
    try {
        return [::t::outcome {fugue::ngspice::lock}]
    } finally {
        set ::env(FUGUE_RUNDIR) $saved
    }
}

proc lock_text {dir} {
    return [string trim [fugue::util::read_file [file join $dir lock]]]
}

test lock-test-file-own-folder {a test file runs ngspice outside the project, never in its build/run} -body {
    set dir [file normalize [fugue::ngspice::rundir]]
    list [expr {$dir ne [file normalize [fugue::build_dir run]]}] [string match [file normalize $::t::root]/* $dir]
} -result {1 0}

test lock-live-owner-fails {a live owner: the call fails at once, naming the folder and the owner's pid; the lock stays the owner's} -setup {
    set dir [file join [::t::tmpdir lock] run]
    lassign [owner $dir] chan opid
} -body {
    set before [lock_text $dir]
    set t0 [clock milliseconds]
    lassign [lock_in $dir] code msg ec
    list $code $ec [string match "run folder $dir is in use by FUGUE process $opid;*" $msg] \
        [expr {[clock milliseconds] - $t0 < 2000}] [expr {[lock_text $dir] eq $before}] [::t::files_under $dir]
} -cleanup {
    end_owner $chan
} -result {1 FUGUE 1 1 1 lock}

test lock-dead-owner-taken-over {an owner that has ended: its lock is taken over} -setup {
    set dir [file join [::t::tmpdir lock] run]
    lassign [owner $dir] chan opid
    end_owner $chan
} -body {
    set before [lock_text $dir]
    lassign [lock_in $dir] code msg ec
    list $code [expr {[lindex $before 0] == $opid}] [lindex [lock_text $dir] 0]
} -result [list 0 1 [pid]]

test lock-reused-pid-taken-over {a live pid with another start time is not the owner: the lock is taken over} -setup {
    set dir [file join [::t::tmpdir lock] run]
    file mkdir $dir
    fugue::util::write_file [file join $dir lock] "1 999999999999\n"
} -body {
    lassign [lock_in $dir] code msg ec
    list $code [lindex [lock_text $dir] 0]
} -result [list 0 [pid]]

test lock-garbled-fails {a lock file that names no owner: an error naming it, and it is left as it is} -setup {
    set dir [file join [::t::tmpdir lock] run]
    file mkdir $dir
    fugue::util::write_file [file join $dir lock] "someone\n"
} -body {
    lassign [lock_in $dir] code msg ec
    list $code $ec [string match "*lock file [file join $dir lock] holds 'someone'*" $msg] [lock_text $dir]
} -result {1 FUGUE 1 someone}

test lock-own-kept {this process's own lock: a second call keeps it} -setup {
    set dir [file join [::t::tmpdir lock] run]
} -body {
    lassign [lock_in $dir] c1
    lassign [lock_in $dir] c2
    list $c1 $c2 [lindex [lock_text $dir] 0]
} -result [list 0 0 [pid]]

test lock-second-process-exits {a second FUGUE process on a held folder exits non-zero with the message and writes nothing} -setup {
    set dir [file join [::t::tmpdir lock] run]
    set cache [::t::tmpdir cache]
    lassign [owner $dir] chan opid
    set script [file join [::t::tmpdir script] second.tcl]
    fugue::util::write_file $script [join [list \
        {package require fugue} \
        {fugue::kit asap7 -corner TT -flavour R -temp 25} \
        [list set head [fugue::util::read_file [file join $::t::cases fault_head.sp]]] \
        {fugue::ngspice::run [list [dict create head $head points [list [dict create block {echo "@@ID@ x = 1"} keys x wave 0 label second]]]]} \
        {puts "ran"}] \n]
} -body {
    set code [catch {exec env FUGUE_RUNDIR=$dir FUGUE_CACHEDIR=$cache sh [file join $::t::root bin fugue] $script} out]
    list $code [string match "*run folder $dir is in use by FUGUE process $opid*" $out] \
        [string match *ran* $out] [::t::files_under $dir] [::t::files_under $cache]
} -cleanup {
    end_owner $chan
} -result {1 1 0 lock {}}

# ---- progress lines ----

# capture what stdout gets while SCRIPT runs
namespace eval ::cap { variable text "" }
proc ::cap::handler {cmd chan args} {
    switch -- $cmd {
        initialize { return {initialize finalize write flush} }
        write { append ::cap::text [lindex $args 0]; return "" }
        default { return "" }
    }
}
proc captured {script} {
    set ::cap::text ""
    flush stdout
    chan push stdout ::cap::handler
    try {
        uplevel 1 $script
    } finally {
        flush stdout
        chan pop stdout
    }
    return $::cap::text
}

# run N distinct trivial points in a fresh cache and run folder
proc run_n {n} {
    ::t::fresh_cache
    set ::env(FUGUE_RUNDIR) [file join [::t::tmpdir run] run]
    set head [fugue::util::read_file [file join $::t::cases fault_head.sp]]
    set pts {}
    for {set k 0} {$k < $n} {incr k} {
        lappend pts [dict create block "echo \"@@ID@ x = $k\"" keys x wave 0 label "point $k"]
    }
    fugue::stage "progress test" {
        fugue::ngspice::run [list [dict create head $head points $pts]]
    }
}

proc progress_lines {text} {
    return [regexp -all -inline -line {^  progress test: .*$} $text]
}

test progress-just-past-limit {51 points: a line at every tenth, the last at 51 of 51 with its runs and CPU} -body {
    set lines [progress_lines [captured {run_n 51}]]
    list [llength $lines] [regexp {^  progress test: 51 of 51 points, 0 cache hits, 51 ngspice runs, cpu [0-9.]+ s$} [lindex $lines end]]
} -result {10 1}

test progress-at-limit {50 points: no progress line} -body {
    llength [progress_lines [captured {run_n 50}]]
} -result 0

test progress-counts-hits {a warm rerun of 60 points: every point a cache hit, no ngspice run} -body {
    run_n 60
    set lines [progress_lines [captured {
        set head [fugue::util::read_file [file join $::t::cases fault_head.sp]]
        set pts {}
        for {set k 0} {$k < 60} {incr k} {
            lappend pts [dict create block "echo \"@@ID@ x = $k\"" keys x wave 0 label "point $k"]
        }
        fugue::stage "progress test" { fugue::ngspice::run [list [dict create head $head points $pts]] }
    }]]
    list [llength $lines] [lindex $lines end]
} -match glob -result {10 {  progress test: 60 of 60 points, 60 cache hits, 0 ngspice runs, cpu * s}}

test progress-tenths {the lines fall at the tenths: 6, 12, ... 60 of 60} -body {
    set out {}
    foreach l [progress_lines [captured {run_n 60}]] {
        regexp {: (\d+) of 60} $l -> d
        lappend out $d
    }
    set out
} -result {6 12 18 24 30 36 42 48 54 60}

cleanupTests
