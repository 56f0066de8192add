# tests/all.tcl: runs every tests/*.test file (each in its own tclsh), prints
# a summary and its CPU and wall time, and exits 1 when any test failed or a
# test file did not run to its end.
#
#   bin/fugue tests/all.tcl                 every file
#   bin/fugue tests/all.tcl -file interp.test -match interp-*   (tcltest options)
#
# The simulating tests run the kit's netlist in ngspice with 2 workers, each
# with a fresh cache folder; they write the cell netlist and the run folders
# under build/ as the flows do.

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set ::auto_path [linsert $::auto_path 0 $root]

proc cpu_seconds {} {
    # this process and its waited-for children (the test files and ngspice)
    set f [open /proc/self/stat r]
    set s [read $f]
    close $f
    set fl [split [string range $s [expr {[string last ")" $s] + 2}] end] " "]
    return [expr {([lindex $fl 11] + [lindex $fl 12] + [lindex $fl 13] + [lindex $fl 14]) / 100.0}]
}

set cpu0 [cpu_seconds]
set wall0 [clock milliseconds]

# tcltest's temporary folder: a fresh one, not the working tree.
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $base fugue-tests-[pid]]
file delete -force $tmp
file mkdir $tmp
# the tests' own temporary folders (tests/common.tcl), apart from tcltest's
set ::env(FUGUE_TEST_TMP) [file join $tmp work]
file mkdir $::env(FUGUE_TEST_TMP)

tcltest::configure -testdir $here -tmpdir $tmp -singleproc 0 -notfile {} -verbose {pass skip body error}
tcltest::configure {*}$argv

# Keep the counts that cleanupTests resets, and count the test files that
# ended with an error (their tests are not in the counts).
array set counts {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    array set ::counts [array get numTests]
}
namespace eval tap {
    variable file_errors {}
    variable buf ""
}
proc tap::watch {cmd ch args} {
    variable buf
    variable file_errors
    switch -- $cmd {
        initialize { return {initialize finalize write flush} }
        finalize { return }
        flush { return "" }
        write {
            set data [lindex $args 0]
            append buf $data
            while {[set i [string first \n $buf]] >= 0} {
                set line [string range $buf 0 [expr {$i - 1}]]
                set buf [string range $buf [expr {$i + 1}] end]
                if {[string match "Test file error:*" $line]} { lappend file_errors $line }
            }
            return $data
        }
    }
}
chan push stdout tap::watch

set failed_any [tcltest::runAllTests]

chan pop stdout
file delete -force $tmp

set cpu [expr {[cpu_seconds] - $cpu0}]
set wall [expr {([clock milliseconds] - $wall0) / 1000.0}]
set nerr [llength $tap::file_errors]
set failed [expr {$counts(Failed) + $nerr}]
puts ""
puts [format "suite time: cpu %.1f s, wall %.1f s" $cpu $wall]
if {$nerr} {
    puts "$nerr test file(s) ended with an error, each counted as one failed test"
}
puts "tcltest: $counts(Passed) passed, $failed failed, $counts(Skipped) skipped"
exit [expr {($failed_any || $failed > 0) ? 1 : 0}]
