# Errors, stages and helpers

namespace eval fugue::util {
    variable stage_runs 0
    variable stages {}
    # stage in progress: name, CPU s and runs at its start
    variable current {}
}

# Raise a FUGUE error
proc fugue::fail {msg} {
    return -code error -errorcode {FUGUE} $msg
}

# Fields of /proc/PID/stat from field 3 on, or {} when the process is gone
# The command name in field 2 may hold spaces, so the fields start after ')'.
proc fugue::util::stat_fields {pid} {
    if {[catch {open /proc/$pid/stat r} f]} { return {} }
    set s [read $f]
    close $f
    return [split [string range $s [expr {[string last ")" $s] + 2}] end] " "]
}

# CPU seconds with waited-for children
proc fugue::util::cpu_seconds {} {
    # utime stime cutime cstime
    lassign [lrange [stat_fields self] 11 14] u s cu cs
    return [expr {($u + $s + $cu + $cs) / 100.0}]
}

# Count simulated points for the stage
proc fugue::util::count_runs {n} {
    variable stage_runs
    incr stage_runs $n
}

# Run a timed stage
proc fugue::stage {name body} {
    variable util::current
    set outer $current
    set c0 [fugue::util::cpu_seconds]
    set w0 [clock milliseconds]
    set r0 $fugue::util::stage_runs
    set current [dict create name $name cpu $c0 runs $r0]
    set code [catch {uplevel 1 $body} res opts]
    set current $outer
    set cpu [expr {[fugue::util::cpu_seconds] - $c0}]
    set wall [expr {([clock milliseconds] - $w0) / 1000.0}]
    set runs [expr {$fugue::util::stage_runs - $r0}]
    lappend fugue::util::stages [dict create name $name cpu $cpu wall $wall runs $runs ok [expr {$code == 0}]]
    puts [format "stage %-28s runs %6d  cpu %8.1f s  wall %8.1f s%s" $name $runs $cpu $wall \
        [expr {$code == 0 ? "" : "  FAILED"}]]
    flush stdout
    return -options $opts $res
}

# Print a progress line of the current stage
# RUNS and EXTRA (CPU s of running children) belong to the run in progress,
# which is not yet in the stage's counts.
proc fugue::util::progress_line {done total hits runs extra} {
    variable current
    variable stage_runs
    if {[dict size $current]} {
        set name [dict get $current name]
        set runs [expr {$stage_runs - [dict get $current runs] + $runs}]
        set cpu [expr {[cpu_seconds] - [dict get $current cpu] + $extra}]
    } else {
        set name "ngspice"
        set cpu [expr {[cpu_seconds] + $extra}]
    }
    puts [format "  %s: %d of %d points, %d cache hits, %d ngspice runs, cpu %.1f s" $name $done $total $hits $runs $cpu]
    flush stdout
}

proc fugue::stages {} { return $fugue::util::stages }

# Build folder path
proc fugue::build_dir {args} {
    return [file join $fugue::root build {*}$args]
}

# Fail unless TOOL is on PATH
# PATH is searched afresh each time, because auto_execok keeps its answers.
proc fugue::util::need_tool {tool} {
    set path [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}]
    foreach dir [split $path :] {
        if {$dir ne "" && [file executable [file join $dir $tool]]} { return }
    }
    fugue::fail "$tool: not on PATH"
}

# Write a file through a temporary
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

# Number for SPICE
proc fugue::util::num {x} {
    return [format %.6g $x]
}

# Finite number test
proc fugue::util::finite {x} {
    return [expr {[string is double -strict $x] && ![string match -nocase *nan* $x] && ![string match -nocase *inf* $x]}]
}

# Finite number or an error
proc fugue::util::number {x what} {
    if {![finite $x]} {
        fugue::fail "$what: '$x' is not a finite number"
    }
    return [expr {double($x)}]
}

# Point on a log interval
proc fugue::util::logpoint {a b f} {
    return [expr {$a * pow(double($b) / $a, $f)}]
}

# Worker count: -jobs, FUGUE_JOBS, nproc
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

# Greatest of {value label} pairs
# An empty list is an error, because a worst of nothing is not zero.
proc fugue::util::worst {pairs} {
    if {[llength $pairs] == 0} { fugue::fail "no value to take a worst of" }
    set best [lindex $pairs 0]
    foreach p [lrange $pairs 1 end] {
        if {[lindex $p 0] > [lindex $best 0]} { set best $p }
    }
    return $best
}

# Relative path
proc fugue::util::relpath {target from} {
    set t [file split [file normalize $target]]
    set f [file split [file normalize $from]]
    set i 0
    while {$i < [llength $t] && $i < [llength $f] && [lindex $t $i] eq [lindex $f $i]} { incr i }
    set up [lrepeat [expr {[llength $f] - $i}] ..]
    return [file join {*}$up {*}[lrange $t $i end]]
}
