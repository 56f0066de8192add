# Pending list against the build
package require fugue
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
