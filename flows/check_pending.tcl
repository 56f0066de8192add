# Pending list against the build
# flows/check_pending.tcl LEFT-OUT ... ?PENDING?   the builds' left-out sets (.txt)
# flows/check_pending.tcl --release ?PENDING?  no release while a row stands
package require fugue
if {[lindex $argv 0] eq "--release"} {
    set pending [expr {[llength $argv] > 1 ? [lindex $argv 1] : "signoff/pending"}]
    if {[catch {fugue::pending::rows $pending} rows]} {
        puts stderr "release check: $rows"
        exit 1
    }
    if {[llength $rows]} {
        puts stderr "release check: $pending holds [llength $rows] rows, so there is no release:"
        foreach r $rows { puts stderr "  [lindex $r 0]" }
        exit 1
    }
    puts "release check: $pending holds no row"
    exit 0
}
set left [lsearch -all -inline -glob $argv *.txt]
set pending [lsearch -all -inline -not -glob $argv *.txt]
if {[llength $pending] > 1 || ![llength $left]} {
    puts stderr "usage: flows/check_pending.tcl LEFT-OUT.txt ... ?PENDING?"
    exit 2
}
if {$pending eq ""} { set pending signoff/pending }
if {[catch {fugue::pending::problems $pending $left} bad]} {
    puts stderr "pending check: $bad"
    exit 1
}
if {[llength $bad]} {
    foreach b $bad { puts stderr "pending check: $b" }
    exit 1
}
puts "pending check: the left-out sets of [join $left {, }] equal the left_out rows of $pending; no accuracy gate stands on it"
