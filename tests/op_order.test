# Operating points that do not hang on the worker count

source [file join [file dirname [info script]] common.tcl]

fugue::kit asap7 -corner TT -flavour R -temp 25

# ---- one point per process ----

# Run three points on one worker.  Each point says whether a point before it
# ran in the same ngspice process, through a control variable that stays set
# for the process's life.
proc seen_flags {alone} {
    ::t::fresh_cache
    set ::env(FUGUE_RUNDIR) [file join [::t::tmpdir run] run]
    set head [fugue::util::read_file [file join $::t::cases fault_head.sp]]
    set pts {}
    for {set k 0} {$k < 3} {incr k} {
        set block "let seen_$k = $k\nif \$?seen\n  echo \"@@ID@ seen = 1\"\nelse\n  echo \"@@ID@ seen = 0\"\nend\nset seen"
        lappend pts [dict create block $block keys seen wave 0 label "point $k"]
    }
    set res [lindex [fugue::ngspice::run [list [dict create head $head points $pts alone $alone]]] 0]
    set out {}
    foreach r $res { lappend out [expr {int([dict get $r values seen])}] }
    return $out
}

test op-order-shared-process {without alone, one worker runs the three points in one process} -setup {
    fugue::jobs 1
} -body {
    seen_flags 0
} -result {0 1 1}

test op-order-alone {with alone 1, one worker runs each point in a process of its own} -setup {
    fugue::jobs 1
} -body {
    seen_flags 1
} -result {0 0 0}

# ---- ICGx2's quiescent states at four workers ----

# Four workers put ICGx2's states CLK1_ENA0_SE1_GCLK1 and
# CLK1_ENA1_SE1_GCLK1 into one process when the states shared processes, and
# the second one's operating point came out in the other latch state.
proc icg_parasitics {n} {
    ::t::fresh_cache
    ::t::private_rundir
    fugue::jobs $n
    fugue::cells ICGx2_ASAP7_75t_R
    set cell ICGx2_ASAP7_75t_R
    return [fugue::noise::parasitics $cell [fugue::noise::char_opt $cell]]
}

test op-order-icg-four-workers {ICGx2 at four workers: every one of its 12 states has its operating point} -body {
    set ::p4 [icg_parasitics 4]
    dict size $::p4
} -result 12

test op-order-icg-same-figures {ICGx2's R_VDD, R_VSS, C_D and DC currents are the same at one worker as at four} -body {
    set p1 [icg_parasitics 1]
    set diff {}
    dict for {s v} $p1 {
        foreach k {rvdd rvss cd iddc issc} {
            if {[dict get $v $k] != [dict get $::p4 $s $k]} { lappend diff "$s $k" }
        }
    }
    set diff
} -result {}

cleanupTests
