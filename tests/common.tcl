# Shared test helpers

package require tcltest 2.5
namespace import -force ::tcltest::test ::tcltest::cleanupTests

# folders and counters
namespace eval ::t {
    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable fixtures [file join $tests fixtures]
    variable dirs {}
    variable n 0
}

# load this tree's fugue ahead of TCLLIBPATH
set ::auto_path [linsert $::auto_path 0 $::t::root]
package require fugue

# Make an empty folder that is removed when the file's tests end.  It goes
# under FUGUE_TEST_TMP when all.tcl has set it, because all.tcl removes that
# folder even when a test file dies, and under TMPDIR or /tmp otherwise.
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

# remove the file's temporary folders
proc ::tcltest::cleanupTestsHook {} {
    foreach d $::t::dirs { catch {file delete -force $d} }
    set ::t::dirs {}
}

# Point the result cache at an empty folder so that every point is simulated,
# not read back, and count hits from zero.
proc ::t::fresh_cache {} {
    set ::env(FUGUE_CACHEDIR) [tmpdir cache]
    set ::fugue::cache::hits 0
    return $::env(FUGUE_CACHEDIR)
}

# Point the result cache at the suite's shared folder, which all.tcl makes
# empty once per run, so that files simulating the same points run them
# once.  A file run on its own gets an empty folder of its own.
proc ::t::shared_cache {} {
    if {![info exists ::env(FUGUE_TEST_CACHE)] || ![file isdirectory $::env(FUGUE_TEST_CACHE)]} {
        return [fresh_cache]
    }
    set ::env(FUGUE_CACHEDIR) $::env(FUGUE_TEST_CACHE)
    return $::env(FUGUE_CACHEDIR)
}

# Give ngspice a private FUGUE_RUNDIR so that no flow or other test run
# writes the same run folders meanwhile.  A link beside it keeps the
# project's build/netlists at ../../netlists, the relative netlist path of
# fugue::noise::char_opt.
proc ::t::private_rundir {} {
    set d [tmpdir run]
    file mkdir [file join $d build run] [fugue::build_dir netlists]
    file link -symbolic [file join $d build netlists] [fugue::build_dir netlists]
    set ::env(FUGUE_RUNDIR) [file join $d build run]
    return $::env(FUGUE_RUNDIR)
}

# Keep every test file off the project's build/run
# make check runs the tests beside the characterisation, which owns that
# folder, so a file that names no run folder of its own still gets a
# private one here.
::t::private_rundir

# |a - b| <= rel * max(|a|, |b|, floor)
proc ::t::near {a b rel {floor 0.0}} {
    return [expr {abs($a - $b) <= $rel * max(abs($a), abs($b), $floor)}]
}

# run SCRIPT in the caller, return {code message errorcode}
proc ::t::outcome {script} {
    set code [catch {uplevel 1 $script} msg opts]
    set ec [expr {[dict exists $opts -errorcode] ? [dict get $opts -errorcode] : ""}]
    return [list $code $msg $ec]
}

# list the files under DIR, relative to DIR and sorted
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

# return line N (from 1) of PATH
proc ::t::line_of_file {path n} {
    set f [open $path r]
    set lines [split [read $f] \n]
    ::close $f
    return [lindex $lines [expr {$n - 1}]]
}

# return the number of the first line of PATH equal to TEXT, or 0
proc ::t::find_line {path text} {
    set f [open $path r]
    set lines [split [read $f] \n]
    ::close $f
    set i [lsearch -exact $lines $text]
    return [expr {$i + 1}]
}
