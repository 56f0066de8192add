# ngspice.tcl: the worker pool (architecture, section 4).  N workers (default
# nproc, `-jobs N`), each with its own run folder RUN/wK and .spiceinit
# (osdi, num_threads=1), OMP_NUM_THREADS=1.  Points are split across workers
# in a fixed order and results joined by point, never by arrival.  Only
# "@ID name = value" lines are read as results.  A non-zero exit, an error
# line, a failed measure, nan, a missing key or an unparsed result line fails
# that point with the log's line; the caller gets an error and writes nothing.
#
# A job is a dict: head (deck text with a {points} field inside .control),
# points (list of dicts: block = control lines of one point, with @ID@ where
# its id goes; keys = names it must print; wave = 1 if it writes @ID@.w;
# label = words naming the point in messages).

namespace eval fugue::ngspice {
    variable running 0
    variable queue {}
    variable slots {}
    variable outcome
    array set outcome {}
    # Lines that fail the point they occur in.
    variable errpat {(?i)(^|[^a-z])error\M|\mfailed!|\mmeas\M.*\mfailed|timestep too small|singular matrix|source stepping failed|simulation\(s\) aborted|no such vector|segmentation fault|core dumped}
}

# Run folder base: build/run, or FUGUE_RUNDIR (a bench sets it to its
# $SIGNOFF_DIR/run).
proc fugue::ngspice::rundir {} {
    if {[info exists ::env(FUGUE_RUNDIR)] && $::env(FUGUE_RUNDIR) ne ""} { return $::env(FUGUE_RUNDIR) }
    return [fugue::build_dir run]
}

proc fugue::ngspice::spiceinit {} {
    return "set num_threads=1\nosdi [fugue::kitinfo osdi]\n"
}

proc fugue::ngspice::prepare_slot {k} {
    set dir [file join [rundir] w$k]
    file mkdir $dir
    set si [file join $dir .spiceinit]
    set want [spiceinit]
    if {![file exists $si] || [fugue::util::read_file $si] ne $want} {
        fugue::util::write_file $si $want
    }
    return $dir
}

# The run folders belong to one FUGUE process at a time: RUN/lock holds the
# owner's pid.  Another process waits until it is free; a lock whose owner
# is gone is taken over.
proc fugue::ngspice::lock {} {
    set dir [rundir]
    file mkdir $dir
    set lf [file join $dir lock]
    while {1} {
        if {![catch {open $lf {WRONLY CREAT EXCL}} ch]} {
            puts $ch [pid]
            close $ch
            return $lf
        }
        set owner ""
        catch {set owner [string trim [fugue::util::read_file $lf]]}
        if {$owner eq [pid]} { return $lf }
        if {$owner ne "" && ![file exists /proc/$owner]} {
            file delete -force $lf
            continue
        }
        after 500
    }
}

proc fugue::ngspice::unlock {lf} {
    catch {
        if {[string trim [fugue::util::read_file $lf]] eq [pid]} { file delete -force $lf }
    }
}

# Run JOBS; returns, per job, the list of point results (dict values wave).
proc fugue::ngspice::run {jobs} {
    set lf [lock]
    try {
        return [run_locked $jobs]
    } finally {
        unlock $lf
    }
}

proc fugue::ngspice::run_locked {jobs} {
    set ::env(OMP_NUM_THREADS) 1
    set n [fugue::util::jobs]
    set base [prepare_slot 0]
    set si [spiceinit]
    # cache lookup, in the fixed order of jobs and points
    set results {}
    set todo {}
    set ji 0
    foreach job $jobs {
        set head [dict get $job head]
        if {[string first "{points}" $head] < 0} { fugue::fail "deck head has no {points} field" }
        set r {}
        set pi 0
        foreach pt [dict get $job points] {
            set key [fugue::cache::key $head [dict get $pt block] $si $base]
            set hit [fugue::cache::get $key]
            if {[llength $hit] && [complete $pt $hit]} {
                lappend r $hit
            } else {
                lappend r {}
                lappend todo [list $ji $pi $key]
            }
            incr pi
        }
        lappend results $r
        incr ji
    }
    if {![llength $todo]} { return $results }
    # split the points to simulate: per job, round-robin over the workers
    set chunks {}
    set byjob [dict create]
    foreach t $todo { dict lappend byjob [lindex $t 0] $t }
    dict for {j ts} $byjob {
        set m [expr {min($n, [llength $ts])}]
        for {set w 0} {$w < $m} {incr w} {
            set c {}
            for {set i $w} {$i < [llength $ts]} {incr i $m} { lappend c [lindex $ts $i] }
            lappend chunks [list $j $c]
        }
    }
    variable queue $chunks
    variable running 0
    variable outcome
    array unset outcome
    variable slots {}
    for {set k 0} {$k < $n} {incr k} { lappend slots $k }
    variable jobsv $jobs
    while {[llength $queue] || $running} {
        while {[llength $queue] && [llength $slots]} {
            set slot [lindex $slots 0]
            set slots [lrange $slots 1 end]
            set ch [lindex $queue 0]
            set queue [lrange $queue 1 end]
            start $slot $ch
        }
        vwait ::fugue::ngspice::running
    }
    # join by point
    set fails {}
    foreach t $todo {
        lassign $t j p key
        set o $outcome($j,$p)
        set pt [lindex [dict get [lindex $jobs $j] points] $p]
        if {[dict get $o ok]} {
            fugue::cache::put $key $o
            lset results $j $p [dict create values [dict get $o values] wave [dict get $o wave]]
        } else {
            lappend fails "[dict get $pt label]: [dict get $o why]"
        }
    }
    fugue::util::count_runs [llength $todo]
    if {[llength $fails]} {
        set msg "[llength $fails] of [llength $todo] ngspice points failed; nothing of this model is written:\n"
        append msg [join [lrange $fails 0 9] \n]
        if {[llength $fails] > 10} { append msg "\n... and [expr {[llength $fails] - 10}] more" }
        fugue::fail $msg
    }
    return $results
}

# A cached result has every key the point expects, and its waveform.
proc fugue::ngspice::complete {pt hit} {
    foreach k [dict get $pt keys] {
        if {![dict exists $hit values $k]} { return 0 }
    }
    if {[dict get $pt wave] && ![llength [dict get $hit wave]]} { return 0 }
    return 1
}

proc fugue::ngspice::start {slot chunk} {
    variable jobsv
    variable running
    lassign $chunk j pts
    set job [lindex $jobsv $j]
    set dir [prepare_slot $slot]
    set blocks {}
    set ids {}
    foreach t $pts {
        lassign $t jj p key
        set id "p${j}_$p"
        lappend ids $id
        set pt [lindex [dict get $job points] $p]
        lappend blocks "echo @@point $id\n[string map [list @ID@ $id] [dict get $pt block]]"
        file delete -force [file join $dir $id.w]
    }
    set deck [string map [list "{points}" [join $blocks \n]] [dict get $job head]]
    fugue::util::write_file [file join $dir deck.sp] $deck
    file delete -force [file join $dir deck.log]
    # line-buffered, so that echo lines and error lines keep their order
    set cmd [list sh -c "cd '$dir' && exec stdbuf -oL ngspice -b deck.sp > deck.log 2>&1"]
    set chan [open |$cmd r]
    fconfigure $chan -blocking 0
    incr running
    fileevent $chan readable [list ::fugue::ngspice::finish $chan $slot $chunk $ids $dir]
}

proc fugue::ngspice::finish {chan slot chunk ids dir} {
    variable running
    variable slots
    variable outcome
    variable jobsv
    variable errpat
    read $chan
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} err opts]} {
        set status 1
        set exitmsg [string trim $err]
        if {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} {
            set exitmsg "ngspice exit status [lindex [dict get $opts -errorcode] 2]"
        }
    }
    lassign $chunk j pts
    set job [lindex $jobsv $j]
    # per point: values, and the first failing line
    set vals [dict create]
    set why [dict create]
    foreach id $ids { dict set vals $id [dict create]; dict set why $id "" }
    set cur ""
    set pre ""
    set log [file join $dir deck.log]
    set lines [expr {[file exists $log] ? [split [fugue::util::read_file $log] \n] : {}}]
    set ln 0
    foreach l $lines {
        incr ln
        if {[regexp {^@@point (\S+)\s*$} $l -> id]} {
            if {![dict exists $vals $id]} { set pre "log line $ln: unknown point $id"; continue }
            set cur $id
            continue
        }
        if {[string match "@*" $l]} {
            if {![regexp {^@(\S+) (\S+) = (\S+)\s*$} $l -> id name v] || ![dict exists $vals $id] || $id ne $cur} {
                set msg "unparsed result line $ln of $log: $l"
                if {$cur eq ""} { set pre $msg } elseif {[dict get $why $cur] eq ""} { dict set why $cur $msg }
                continue
            }
            if {![fugue::util::finite $v]} {
                if {[dict get $why $id] eq ""} { dict set why $id "$name = $v is not a number (log line $ln of $log)" }
                continue
            }
            dict set vals $id $name $v
            continue
        }
        if {[regexp $errpat $l]} {
            set msg "log line $ln of $log: [string trim $l]"
            if {$cur eq ""} {
                if {$pre eq ""} { set pre $msg }
            } elseif {[dict get $why $cur] eq ""} {
                dict set why $cur $msg
            }
        }
    }
    foreach t $pts id $ids {
        lassign $t jj p key
        set pt [lindex [dict get $job points] $p]
        set w [dict get $why $id]
        if {$w eq "" && $pre ne ""} { set w $pre }
        if {$w eq "" && $status} { set w "$exitmsg (log $log)" }
        set v [dict get $vals $id]
        if {$w eq ""} {
            foreach k [dict get $pt keys] {
                if {![dict exists $v $k]} { set w "missing key $k (log $log)"; break }
            }
        }
        set wave {}
        if {$w eq "" && [dict get $pt wave]} {
            if {[catch {read_wave [file join $dir $id.w]} wave]} {
                set w $wave
                set wave {}
            }
            file delete -force [file join $dir $id.w]
        }
        if {$w eq ""} {
            set outcome($j,$p) [dict create ok 1 values $v wave $wave]
        } else {
            set outcome($j,$p) [dict create ok 0 why $w]
        }
    }
    lappend slots $slot
    incr running -1
}

# Rows of a wrdata file (wr_singlescale): each row is numbers, all rows of
# one width, time strictly rising.  Anything else is an error.
proc fugue::ngspice::read_wave {path} {
    if {![file exists $path]} { fugue::fail "no waveform file $path" }
    set rows {}
    set width -1
    set ln 0
    set tprev -1e99
    foreach l [split [fugue::util::read_file $path] \n] {
        incr ln
        set l [string trim $l]
        if {$l eq ""} { continue }
        set f [regexp -all -inline {\S+} $l]
        if {$width < 0} { set width [llength $f] }
        if {[llength $f] != $width} { fugue::fail "$path:$ln: row of [llength $f] columns, not $width" }
        foreach x $f {
            if {![fugue::util::finite $x]} {
                fugue::fail "$path:$ln: '$x' is not a number"
            }
        }
        set t [lindex $f 0]
        if {$t <= $tprev} { fugue::fail "$path:$ln: time $t does not rise" }
        set tprev $t
        lappend rows $f
    }
    if {[llength $rows] < 4} { fugue::fail "$path: only [llength $rows] rows" }
    return $rows
}
