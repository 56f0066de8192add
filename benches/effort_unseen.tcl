# Effort bench at unseen efforts

package require fugue

namespace eval effort_bench {
    variable unseen_h {3 6 12}
}

proc bench_fail {msg} {
    puts stderr "effort_unseen: $msg"
    exit 1
}

proc main {argv} {
    set table ""
    set pending signoff/pending
    foreach {k v} $argv {
        switch -- $k {
            --table { set table [fugue::noise::corner_path $v] }
            --pending { set pending $v }
            default { bench_fail "unknown argument $k" }
        }
    }
    if {$table eq ""} { bench_fail "no effort table (--table)" }
    set rows [fugue::effort::read_tsv $table]
    set session [fugue::noise::bench_session]
    set dir [dict get $session dir]
    set cells [dict get $session cells]
    set opts [dict get $session opts]

    # Read the left-out arc edges
    set left [dict create]
    if {![file readable $pending]} { bench_fail "pending list $pending: missing" }
    foreach l [split [fugue::util::read_file $pending] \n] {
        if {[regexp {^left_out:effort/([^/\s]+)/([^/\s]+)/(rise|fall)\s} $l -> c a e]} { dict set left [list $c $a $e] 1 }
    }

    # Match the catalogue's arc edges with the table's rows
    set ctx [dict create]
    set judged {}
    foreach cell $cells {
        foreach ev [fugue::catalogue::events $cell] { dict set ctx $cell events [dict get $ev name] $ev }
        set seen {}
        dict for {ak a} [fugue::nldm::arcs $cell] {
            set key [list $cell "[dict get $a pin]_[dict get $a out]" [dict get $a out_edge]]
            lappend seen $key
            if {[dict exists $rows $key]} {
                lappend judged [list $key [dict get $a events]]
            } elseif {![dict exists $left $key]} {
                bench_fail "$cell [dict get $a pin] -> [dict get $a out] [dict get $a out_edge]: neither in $table nor on $pending as left_out:effort/[join $key /]"
            }
        }
        dict for {key row} $rows {
            if {[lindex $key 0] eq $cell && $key ni $seen} { bench_fail "$table: row {$key} is not an arc edge of the catalogue" }
        }
    }
    if {![llength $judged]} { bench_fail "no arc edge to judge" }

    # Run each judged arc edge at the unseen efforts, every side state
    variable ::effort_bench::unseen_h
    set pts {}
    foreach j $judged {
        lassign $j key events
        set row [dict get $rows $key]
        set slew [expr {[dict get $row slew_ps] * 1e-12}]
        foreach h $unseen_h {
            set load [expr {$h * [dict get $row c_in_fF] * 1e-15}]
            foreach en $events { lappend pts [list [lindex $key 0] $en $slew $load] }
        }
    }
    fugue::stage "bench states" {
        foreach cell $cells {
            dict set ctx $cell states [fugue::noise::states $cell [dict get $opts $cell]]
        }
    }
    fugue::stage "bench transistor runs ([llength $pts] points)" {
        set direct [fugue::effort::delays $pts $ctx $opts]
    }

    # Compare the fit with the slowest side state
    set out [list [join {cell arc output_edge h slew_ps load_fF d_fit_ps d_direct_ps error_ratio} \t]]
    set worst {}
    foreach j $judged {
        lassign $j key events
        lassign $key cell arc edge
        set row [dict get $rows $key]
        set slew [expr {[dict get $row slew_ps] * 1e-12}]
        foreach h $unseen_h {
            set load [expr {$h * [dict get $row c_in_fF] * 1e-15}]
            set d [fugue::effort::slowest $events $cell $slew $load $direct]
            set dfit [expr {([dict get $row g] * $h + [dict get $row p]) * [dict get $row tau_ps] * 1e-12}]
            set e [fugue::effort::error_ratio $dfit $d]
            lappend worst [list $e "$cell $arc $edge h = $h"]
            lappend out [format "%s\t%s\t%s\t%s\t%.4f\t%.4f\t%.4f\t%.4f\t%.4f" $cell $arc $edge $h [expr {$slew*1e12}] \
                [expr {$load*1e15}] [expr {$dfit*1e12}] [expr {$d*1e12}] $e]
        }
    }
    fugue::util::write_file [file join $dir effort_unseen.tsv] "[join $out \n]\n"
    lassign [fugue::util::worst $worst] w at
    puts "worst at: $at"
    puts "rows in [file join $dir effort_unseen.tsv]"
    puts "error_ratio_worst = [format %.4f $w]"
    puts "arcs_judged = [llength $judged]"
}

# Run when executed, not when a test sources the file
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $argv} err]} {
        bench_fail $err
    }
}
