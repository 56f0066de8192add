# tests/common.tcl: sourced by every tests/*.test file.  Loads tcltest and
# this tree's fugue package, and gives the helpers the tests share: fresh
# temporary folders (removed when the file's tests end), a fresh cache
# folder for tests that simulate, and number comparisons.

package require tcltest 2.5
namespace import -force ::tcltest::test ::tcltest::cleanupTests

namespace eval ::t {
    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable fixtures [file join $tests fixtures]
    variable dirs {}
    variable n 0
}

# Test this tree's fugue, whatever TCLLIBPATH says.
set ::auto_path [linsert $::auto_path 0 $::t::root]
package require fugue

# A new empty folder, removed at the end of the file: under all.tcl's
# temporary folder (FUGUE_TEST_TMP, removed by all.tcl even when a test file
# dies), else under $TMPDIR or /tmp.
proc ::t::tmpdir {tag} {
    variable dirs
    variable n
    if {[info exists ::env(FUGUE_TEST_TMP)] && [file isdirectory $::env(FUGUE_TEST_TMP)]} {
        set base $::env(FUGUE_TEST_TMP)
    } else {
        set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    }
    set d [file join $base "fugue-test-[pid]-[incr n]-$tag"]
    file delete -force $d
    file mkdir $d
    lappend dirs $d
    return $d
}

proc ::tcltest::cleanupTestsHook {} {
    foreach d $::t::dirs { catch {file delete -force $d} }
    set ::t::dirs {}
}

# Point the result cache at a fresh empty folder, so that every point a test
# asks for is simulated by ngspice, not read back; count hits from zero.
proc ::t::fresh_cache {} {
    set ::env(FUGUE_CACHEDIR) [tmpdir cache]
    set ::fugue::cache::hits 0
    return $::env(FUGUE_CACHEDIR)
}

# A private run folder for ngspice: FUGUE_RUNDIR under a fresh temporary
# folder whose ../../netlists is the project's build/netlists (the relative
# netlist path of fugue::noise::char_opt), so that no other FUGUE process
# (a flow, another test run) writes the same run folders meanwhile.
proc ::t::private_rundir {} {
    set d [tmpdir run]
    file mkdir [file join $d build run] [fugue::build_dir netlists]
    file link -symbolic [file join $d build netlists] [fugue::build_dir netlists]
    set ::env(FUGUE_RUNDIR) [file join $d build run]
    return $::env(FUGUE_RUNDIR)
}

# |a - b| <= rel * max(|a|, |b|, floor)
proc ::t::near {a b rel {floor 0.0}} {
    return [expr {abs($a - $b) <= $rel * max(abs($a), abs($b), $floor)}]
}

# Run SCRIPT in the caller; return {code message errorcode}.
proc ::t::outcome {script} {
    set code [catch {uplevel 1 $script} msg opts]
    set ec [expr {[dict exists $opts -errorcode] ? [dict get $opts -errorcode] : ""}]
    return [list $code $msg $ec]
}

# Files under DIR (recursive), as paths relative to DIR, sorted.
proc ::t::files_under {dir} {
    set out {}
    foreach f [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $f]} {
            foreach g [files_under $f] { lappend out [file join [file tail $f] $g] }
        } else {
            lappend out [file tail $f]
        }
    }
    foreach f [glob -nocomplain -directory $dir -types hidden *] {
        if {[file tail $f] ni {. ..} && ![file isdirectory $f]} { lappend out [file tail $f] }
    }
    return [lsort $out]
}

# Line N (1-based) of file PATH.
proc ::t::line_of_file {path n} {
    set f [open $path r]
    set lines [split [read $f] \n]
    ::close $f
    return [lindex $lines [expr {$n - 1}]]
}

# Line number of the first line of PATH equal to TEXT, or 0.
proc ::t::find_line {path text} {
    set f [open $path r]
    set lines [split [read $f] \n]
    ::close $f
    set i [lsearch -exact $lines $text]
    return [expr {$i + 1}]
}
