# util.tcl: errors, stage accounting (CPU, wall, ngspice runs), small helpers.

namespace eval fugue::util {
    variable stage_runs 0
    variable stages {}
}

# A FUGUE error: a Tcl error with errorcode FUGUE and a message that names
# what failed.  Nothing is written for what raised it.
proc fugue::fail {msg} {
    return -code error -errorcode {FUGUE} $msg
}

# CPU seconds of this process and of its waited-for children (ngspice runs),
# from /proc/self/stat (utime stime cutime cstime, in clock ticks).
proc fugue::util::cpu_seconds {} {
    set f [open /proc/self/stat r]
    set s [read $f]
    close $f
    # The command name in field 2 may hold spaces; fields start after ')'.
    set rest [string range $s [expr {[string last ")" $s] + 2}] end]
    set fl [split $rest " "]
    # fields 14..17 of stat are indices 11..14 after the ')' (field 3 is index 0)
    set ticks [expr {[lindex $fl 11] + [lindex $fl 12] + [lindex $fl 13] + [lindex $fl 14]}]
    return [expr {$ticks / 100.0}]
}

# Count one ngspice process's points towards the current stage.
proc fugue::util::count_runs {n} {
    variable stage_runs
    incr stage_runs $n
}

# Run BODY in the caller as the stage NAME; print and record its CPU s, wall s
# and ngspice runs (points simulated, cache hits not counted).
proc fugue::stage {name body} {
    set c0 [fugue::util::cpu_seconds]
    set w0 [clock milliseconds]
    set r0 $fugue::util::stage_runs
    set code [catch {uplevel 1 $body} res opts]
    set cpu [expr {[fugue::util::cpu_seconds] - $c0}]
    set wall [expr {([clock milliseconds] - $w0) / 1000.0}]
    set runs [expr {$fugue::util::stage_runs - $r0}]
    lappend fugue::util::stages [dict create name $name cpu $cpu wall $wall runs $runs ok [expr {$code == 0}]]
    puts [format "stage %-28s runs %6d  cpu %8.1f s  wall %8.1f s%s" $name $runs $cpu $wall \
        [expr {$code == 0 ? "" : "  FAILED"}]]
    flush stdout
    return -options $opts $res
}

proc fugue::stages {} { return $fugue::util::stages }

# Build folder of the project (everything written goes under it or -out).
proc fugue::build_dir {args} {
    return [file join $fugue::root build {*}$args]
}

# Write TEXT to PATH through a temporary file, so a failure leaves no half file.
proc fugue::util::write_file {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

proc fugue::util::read_file {path} {
    if {![file readable $path]} { fugue::fail "no file $path" }
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# A number for SPICE (SI, no unit letters).
proc fugue::util::num {x} {
    return [format %.6g $x]
}

# Is X a finite number (not nan, not inf)?
proc fugue::util::finite {x} {
    return [expr {[string is double -strict $x] && ![string match -nocase *nan* $x] && ![string match -nocase *inf* $x]}]
}

# Strict number check: a finite double, else an error naming WHAT.
proc fugue::util::number {x what} {
    if {![finite $x]} {
        fugue::fail "$what: '$x' is not a finite number"
    }
    return [expr {double($x)}]
}

# Geometric point at fraction F of the log interval [a, b].
proc fugue::util::logpoint {a b f} {
    return [expr {$a * pow(double($b) / $a, $f)}]
}

# Worker count: -jobs N, else FUGUE_JOBS, else nproc.
proc fugue::util::jobs {} {
    if {[dict exists $fugue::S jobs]} { return [dict get $fugue::S jobs] }
    if {[info exists ::env(FUGUE_JOBS)] && [string is integer -strict $::env(FUGUE_JOBS)]} {
        return $::env(FUGUE_JOBS)
    }
    if {[catch {exec env -u OMP_NUM_THREADS nproc} n] || ![string is integer -strict $n]} { return 1 }
    return $n
}

proc fugue::jobs {n} {
    if {![string is integer -strict $n] || $n < 1} { fugue::fail "fugue::jobs: '$n' is not a count of workers" }
    dict set fugue::S jobs $n
}

# Worst of a list of {value label} pairs: the pair with the greatest value.
# An empty list is an error (a worst of nothing is not zero).
proc fugue::util::worst {pairs} {
    if {[llength $pairs] == 0} { fugue::fail "no value to take a worst of" }
    set best [lindex $pairs 0]
    foreach p [lrange $pairs 1 end] {
        if {[lindex $p 0] > [lindex $best 0]} { set best $p }
    }
    return $best
}

# Path of TARGET relative to folder FROM (both made absolute).
proc fugue::util::relpath {target from} {
    set t [file split [file normalize $target]]
    set f [file split [file normalize $from]]
    set i 0
    while {$i < [llength $t] && $i < [llength $f] && [lindex $t $i] eq [lindex $f $i]} { incr i }
    set up [lrepeat [expr {[llength $f] - $i}] ..]
    return [file join {*}$up {*}[lrange $t $i end]]
}
