# Timed make stage
package require fugue

if {[llength $argv] < 3} {
    puts stderr "flows/stage.tcl: usage: LOG NAME COMMAND ..."
    exit 2
}
set cmd [lassign $argv log name]

# Run it, each output line tagged with the stage
# Stages run side by side under make -j and share the log, so every line
# of the command and of its children carries the stage's name.  Python
# (signoff) is unbuffered here to keep its progress live.
set cpu0 [fugue::util::cpu_seconds]
set start [clock milliseconds]
set status 0
set ::env(PYTHONUNBUFFERED) 1
fconfigure stdout -buffering line -translation binary
if {[catch {open |[list {*}$cmd 2>@1] r} chan]} {
    puts "\[$name\] flows/stage.tcl: $chan"
    set status 127
} else {
    fconfigure $chan -translation binary
    while {[gets $chan line] >= 0} {
        puts "\[$name\] $line"
    }
    if {[catch {close $chan} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set status [lindex $ec 2]
        } else {
            puts "\[$name\] flows/stage.tcl: $msg"
            set status 1
        }
    }
}
set end [clock milliseconds]
set cpu [expr {[fugue::util::cpu_seconds] - $cpu0}]
set wall [expr {($end - $start) / 1000.0}]

# Add one row: name, wall s, CPU s, exit, start and end (Unix s)
file mkdir [file dirname $log]
set f [open $log a]
puts $f [join [list $name [format %.1f $wall] [format %.1f $cpu] $status \
    [format %.3f [expr {$start / 1000.0}]] [format %.3f [expr {$end / 1000.0}]]] \t]
close $f
puts [format "stage %s: wall %.1f s, cpu %.1f s, exit %d" $name $wall $cpu $status]
exit $status
