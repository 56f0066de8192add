# Test suite runner

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set ::auto_path [linsert $::auto_path 0 $root]

# CPU time of this process and its waited-for children (test files, ngspice)
package require fugue
set cpu0 [fugue::util::cpu_seconds]
set wall0 [clock milliseconds]

# fresh tcltest folder outside the working tree
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $base fugue-tests-[pid]]
file delete -force $tmp
file mkdir $tmp
# separate folder for ::t::tmpdir, and one result cache for the run
set ::env(FUGUE_TEST_TMP) [file join $tmp work]
file mkdir $::env(FUGUE_TEST_TMP)
set ::env(FUGUE_TEST_CACHE) [file join $tmp cache]
file mkdir $::env(FUGUE_TEST_CACHE)

# Flush each line, because make check reads this output through a pipe
fconfigure stdout -buffering line

# defaults, then the command line's tcltest options
tcltest::configure -testdir $here -tmpdir $tmp -singleproc 0 -notfile {} -verbose {pass skip body error}
tcltest::configure {*}$argv

# Keep the counts that cleanupTests resets.  A test file that ends with an
# error is missing from those counts, and its error line is caught on stdout
# instead and counted as one failure.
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

# run every file, each in its own tclsh
set failed_any [tcltest::runAllTests]

chan pop stdout
file delete -force $tmp

# report times and counts, exit 1 on any failure
set cpu [expr {[fugue::util::cpu_seconds] - $cpu0}]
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
