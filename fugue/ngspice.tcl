# ngspice worker pool

namespace eval fugue::ngspice {
    variable running 0
    variable queue {}
    variable slots {}
    variable outcome
    array set outcome {}
    # pid of each running ngspice, by slot
    variable children [dict create]
    # progress of the current run
    variable progress [dict create]
    # lines that fail the point they occur in
    variable errpat {(?i)(^|[^a-z])error\M|\mfailed!|\mmeas\M.*\mfailed|timestep too small|singular matrix|source stepping failed|simulation\(s\) aborted|no such vector|segmentation fault|core dumped}
}

# Run folder base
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

# Start time of a live process, or "" when it is gone
proc fugue::ngspice::start_time {pid} {
    if {![string is integer -strict $pid]} { return "" }
    return [lindex [fugue::util::stat_fields $pid] 19]
}

# Take the run folder for this process
# The lock holds the owner's pid and start time, so a pid reused by another
# process after the owner died is not taken for the owner.  The lock is kept
# until the process ends, and a later process takes over a lock whose owner
# is gone.
proc fugue::ngspice::lock {} {
    set dir [rundir]
    file mkdir $dir
    set lf [file join $dir lock]
    set me "[pid] [start_time [pid]]"
    for {set tries 0} {$tries < 3} {incr tries} {
        set tmp $lf.[pid]
        fugue::util::write_file $tmp "$me\n"
        set taken [expr {![catch {file link -hard $lf $tmp}]}]
        file delete -force $tmp
        if {$taken} { return $lf }
        if {[catch {fugue::util::read_file $lf} text]} { continue }
        set owner [string trim $text]
        if {$owner eq $me} { return $lf }
        if {![regexp {^(\d+) (\d+)$} $owner -> opid ostart]} {
            fugue::fail "run folder $dir: lock file $lf holds '$owner', not a FUGUE owner (pid and start time)"
        }
        if {[start_time $opid] eq $ostart} {
            fugue::fail "run folder $dir is in use by FUGUE process $opid; this process stops and writes nothing"
        }
        # take over a dead owner's lock, unless it changed meanwhile
        if {![catch {fugue::util::read_file $lf} again] && [string trim $again] eq $owner} {
            file delete -force $lf
        }
    }
    fugue::fail "run folder $dir: could not take its lock $lf"
}

# Run jobs on the pool
# A job is a dict: head (deck text with a {points} field inside .control)
# and points (dicts: block with @ID@ where its id goes, keys it must print,
# wave 1 when it writes @ID@.w, label for messages, and optionally retry: a
# block run once more in place of a failed one, whose result is kept under
# the point's own key).  Returns, per job, the list of point results (dicts:
# values wave).  A job with alone 1 runs each point in a process of its
# own, for decks whose results would otherwise hang on the points run
# before them in the same process.
proc fugue::ngspice::run {jobs} {
    lock
    return [run_locked $jobs]
}

proc fugue::ngspice::run_locked {jobs} {
    set ::env(OMP_NUM_THREADS) 1
    set n [fugue::util::jobs]
    set base [prepare_slot 0]
    set si [spiceinit]
    set total 0
    foreach job $jobs { incr total [llength [dict get $job points]] }
    progress_start $total

    # look up the cache in the fixed order of jobs and points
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
                progress_step 1 0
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

    variable outcome
    array unset outcome
    pool $jobs $todo $n

    # run a failed point that has a retry block once more with it
    set again {}
    set rjobs $jobs
    foreach t $todo {
        lassign $t j p key
        set pt [lindex [dict get [lindex $jobs $j] points] $p]
        if {[dict get $outcome($j,$p) ok] || ![dict exists $pt retry]} { continue }
        lappend again $t
        set job [lindex $rjobs $j]
        set pts [dict get $job points]
        lset pts $p [dict replace $pt block [dict get $pt retry]]
        dict set job points $pts
        lset rjobs $j $job
        set first($j,$p) [dict get $outcome($j,$p) why]
    }
    if {[llength $again]} {
        puts "  ngspice: [llength $again] failed points run again with their retry decks"
        pool $rjobs $again $n
        foreach t $again {
            lassign $t j p
            if {![dict get $outcome($j,$p) ok]} {
                dict set outcome($j,$p) why "[dict get $outcome($j,$p) why] (and before the retry: $first($j,$p))"
            }
        }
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
    fugue::util::count_runs [expr {[llength $todo] + [llength $again]}]
    if {[llength $fails]} {
        set msg "[llength $fails] of [llength $todo] ngspice points failed; nothing of this model is written:\n"
        append msg [join [lrange $fails 0 9] \n]
        if {[llength $fails] > 10} { append msg "\n... and [expr {[llength $fails] - 10}] more" }
        fugue::fail $msg
    }
    return $results
}

# Run the TODO points of JOBS on N workers; each outcome lands in outcome(j,p)
proc fugue::ngspice::pool {jobs todo n} {
    # split each job's points round-robin over the workers
    set chunks {}
    set byjob [dict create]
    foreach t $todo { dict lappend byjob [lindex $t 0] $t }
    dict for {j ts} $byjob {
        set job [lindex $jobs $j]
        set alone [expr {[dict exists $job alone] && [dict get $job alone]}]
        set m [expr {$alone ? [llength $ts] : min($n, [llength $ts])}]
        for {set w 0} {$w < $m} {incr w} {
            set c {}
            for {set i $w} {$i < [llength $ts]} {incr i $m} { lappend c [lindex $ts $i] }
            lappend chunks [list $j $c]
        }
    }

    # run the chunks
    variable queue $chunks
    variable running 0
    variable outcome
    foreach t $todo { unset -nocomplain outcome([lindex $t 0],[lindex $t 1]) }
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
}

# Cached result with every key and its waveform
proc fugue::ngspice::complete {pt hit} {
    foreach k [dict get $pt keys] {
        if {![dict exists $hit values $k]} { return 0 }
    }
    if {[dict get $pt wave] && ![llength [dict get $hit wave]]} { return 0 }
    return 1
}

# ---- progress ----

# Reset the progress count of a run
proc fugue::ngspice::progress_start {total} {
    variable progress
    set progress [dict create total $total done 0 hits 0 runs 0 next 1]
}

# Count points done and print each tenth
# Only runs of more than 50 points print.  CPU seconds include the ngspice
# processes still running, whose time is not yet in this process's
# children's time.
proc fugue::ngspice::progress_step {hits runs} {
    variable progress
    variable children
    dict incr progress done [expr {$hits + $runs}]
    dict incr progress hits $hits
    dict incr progress runs $runs
    set total [dict get $progress total]
    if {$total <= 50} { return }
    set done [dict get $progress done]
    set k [dict get $progress next]
    if {$done * 10 < $k * $total} { return }
    while {$k <= 10 && $done * 10 >= $k * $total} { incr k }
    dict set progress next $k
    set extra 0.0
    dict for {slot child} $children { set extra [expr {$extra + [child_cpu $child]}] }
    fugue::util::progress_line $done $total [dict get $progress hits] [dict get $progress runs] $extra
}

# CPU seconds of a running child
proc fugue::ngspice::child_cpu {pid} {
    set fl [fugue::util::stat_fields $pid]
    if {![llength $fl]} { return 0.0 }
    return [expr {([lindex $fl 11] + [lindex $fl 12]) / 100.0}]
}

# CPU seconds of the waited-for children
proc fugue::ngspice::children_cpu {} {
    lassign [lrange [fugue::util::stat_fields self] 13 14] cu cs
    return [expr {($cu + $cs) / 100.0}]
}

# ---- one ngspice process ----

proc fugue::ngspice::start {slot chunk} {
    variable jobsv
    variable running
    variable children
    lassign $chunk j pts
    set job [lindex $jobsv $j]
    set dir [prepare_slot $slot]
    # Destroy each point's plots before the next point starts, because
    # ngspice keeps every plot of a deck and each run then costs more CPU
    # as the deck goes on.  No point reads another point's vectors.
    set blocks {}
    set ids {}
    foreach t $pts {
        lassign $t jj p key
        set id "p${j}_$p"
        lappend ids $id
        set pt [lindex [dict get $job points] $p]
        lappend blocks "echo @@point $id\n[string map [list @ID@ $id] [dict get $pt block]]\ndestroy all"
        file delete -force [file join $dir $id.w]
    }
    set deck [string map [list "{points}" [join $blocks \n]] [dict get $job head]]
    fugue::util::write_file [file join $dir deck.sp] $deck

    # Read the output as it comes and copy it to deck.log, so that each
    # point's end is counted while the process runs.  The output is line
    # buffered, so echo lines and error lines keep their order.
    set logchan [open [file join $dir deck.log] w]
    set cmd [list sh -c "cd '$dir' && exec stdbuf -oL ngspice -b deck.sp 2>&1"]
    set chan [open |$cmd r]
    fconfigure $chan -blocking 0
    dict set children $slot [pid $chan]
    incr running
    fileevent $chan readable [list ::fugue::ngspice::finish $chan $logchan $slot $chunk $ids $dir [dict create started 0]]
}

proc fugue::ngspice::finish {chan logchan slot chunk ids dir state} {
    variable running
    variable slots
    variable outcome
    variable jobsv
    variable errpat
    variable children
    while {[gets $chan line] >= 0} {
        puts $logchan $line
        if {[string match "@@point *" $line]} {
            if {[dict get $state started]} { progress_step 0 1 }
            dict incr state started
        }
    }
    if {![eof $chan]} {
        fileevent $chan readable [list ::fugue::ngspice::finish $chan $logchan $slot $chunk $ids $dir $state]
        return
    }
    close $logchan
    fconfigure $chan -blocking 1
    set status 0
    # Take the process's CPU time from the children's total across its
    # close, which waits for this child only
    set c0 [children_cpu]
    set closed [catch {close $chan} err opts]
    set cpu [expr {[children_cpu] - $c0}]
    if {$closed} {
        set status 1
        set exitmsg [string trim $err]
        if {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} {
            set exitmsg "ngspice exit status [lindex [dict get $opts -errorcode] 2]"
        }
    }
    dict unset children $slot
    lassign $chunk j pts
    if {[dict get $state started]} { progress_step 0 1 }
    set job [lindex $jobsv $j]

    # read values and the first failing line of each point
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
            # A point that asks for it keeps its process's CPU time, which
            # is its own when it is the only point of its process
            if {[dict exists $pt cpu] && [dict get $pt cpu]} {
                dict set v process_cpu_s [format %.2f $cpu]
                dict set v process_points [llength $ids]
            }
            set outcome($j,$p) [dict create ok 1 values $v wave $wave]
        } else {
            set outcome($j,$p) [dict create ok 0 why $w]
        }
    }
    lappend slots $slot
    incr running -1
}

# Rows of a wrdata file
# Every row must be numbers of one width with time strictly rising.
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
