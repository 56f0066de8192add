# Pending list against the build
# flows/check_pending.tcl LEFT-OUT ?PENDING?   the build's left-out set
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
lassign $argv left pending
if {$pending eq ""} { set pending signoff/pending }
if {[catch {fugue::pending::problems $pending $left} bad]} {
    puts stderr "pending check: $bad"
    exit 1
}
if {[llength $bad]} {
    foreach b $bad { puts stderr "pending check: $b" }
    exit 1
}
puts "pending check: left-out set equals the left_out rows of $pending; no accuracy gate stands on it"
