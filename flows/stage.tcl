# Timed make stage
package require fugue

if {[llength $argv] < 3} {
    puts stderr "flows/stage.tcl: usage: LOG NAME COMMAND ..."
    exit 2
}
set cmd [lassign $argv log name]

# run it with the terminal's streams
set cpu0 [fugue::util::cpu_seconds]
set wall0 [clock milliseconds]
set status 0
if {[catch {exec {*}$cmd >@stdout 2>@stderr} msg opts]} {
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} {
        set status [lindex $ec 2]
    } else {
        puts stderr "flows/stage.tcl: $name: $msg"
        set status 127
    }
}
set wall [expr {([clock milliseconds] - $wall0) / 1000.0}]
set cpu [expr {[fugue::util::cpu_seconds] - $cpu0}]

# one row per stage: name, wall s, CPU s, exit; the exit is the command's
file mkdir [file dirname $log]
set f [open $log a]
puts $f [join [list $name [format %.1f $wall] [format %.1f $cpu] $status] \t]
close $f
puts [format "stage %s: wall %.1f s, cpu %.1f s, exit %d" $name $wall $cpu $status]
exit $status
