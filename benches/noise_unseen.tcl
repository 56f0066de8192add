# Noise bench at unseen points

package require fugue

proc bench_fail {msg} {
    puts stderr "noise_unseen: $msg"
    exit 1
}

# Unseen points of a grid
proc unseen_points {s l} {
    set out {}
    set n [expr {[llength $s] - 1}]
    for {set i 0} {$i < $n} {incr i} {
        set sp [fugue::util::logpoint [lindex $s $i] [lindex $s [expr {$i + 1}]] [expr {1.0/3}]]
        if {[llength $l] == 1} {
            set lp [lindex $l 0]
        } else {
            set j [expr {min($i, [llength $l] - 2)}]
            set lp [fugue::util::logpoint [lindex $l $j] [lindex $l [expr {$j + 1}]] [expr {1.0/3}]]
        }
        lappend out [list $sp $lp]
    }
    set sp [fugue::util::logpoint [lindex $s end-1] [lindex $s end] [expr {2.0/3}]]
    set lp [expr {[llength $l] == 1 ? [lindex $l 0] : [fugue::util::logpoint [lindex $l end-1] [lindex $l end] [expr {2.0/3}]]}]
    lappend out [list $sp $lp]
    return $out
}

# Values the characterisation simulated on an axis
# The centre checks lie at midpoints of adjacent grid values, so an unseen
# coordinate must differ by more than 0.1 % from both kinds.
proc simulated_values {axis} {
    set out $axis
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] { lappend out [expr {($a + $b) / 2.0}] }
    return $out
}

proc check_unseen {what x axis} {
    foreach v [simulated_values $axis] {
        if {abs($x - $v) <= 1e-3 * abs($v)} {
            bench_fail "$what: unseen value $x coincides with a characterised value $v"
        }
    }
}

proc main {argv} {
    set lib ""
    set pending signoff/pending
    foreach {k v} $argv {
        switch -- $k {
            --lib { set lib [fugue::noise::corner_path $v] }
            --pending { set pending $v }
            default { bench_fail "unknown argument $k" }
        }
    }
    if {$lib eq "" || ![file readable $lib]} { bench_fail "no Liberty '$lib' (--lib)" }
    set session [fugue::noise::bench_session]
    set header [dict get $session header]
    set dir [dict get $session dir]
    set cells [dict get $session cells]
    set opts [dict get $session opts]
    # left-out events on the pending list
    set left [dict create]
    if {[file exists $pending]} {
        foreach l [split [fugue::util::read_file $pending] \n] {
            if {[regexp {^left_out:noise/([^/\s]+)/(\S+)} $l -> c e]} { dict set left "$c $e" 1 }
        }
    }
    set ctx [dict create]
    set models [dict create]
    set judged {}
    set pts {}
    foreach cell $cells {
        set m [fugue::libwrite::read_noise $lib $cell]
        dict set models $cell $m
        set seen {}
        foreach ev [fugue::catalogue::events $cell] {
            set en [dict get $ev name]
            dict set ctx $cell events $en $ev
            set key [list [dict get $ev pin] [dict get $ev edge] [dict get $ev when]]
            if {[dict exists $m events $key]} {
                lappend seen $key
                if {[dict get $m events $key switching] != [dict get $ev switching]} {
                    bench_fail "$cell $en: the Liberty's switching group disagrees with the catalogue"
                }
                lassign [fugue::noise::kit_axes $cell $ev] s l
                set mev [dict get $m events $key]
                foreach u [unseen_points $s $l] {
                    check_unseen "$cell $en slew" [lindex $u 0] [dict get $mev slews]
                    if {[dict get $ev switching]} {
                        check_unseen "$cell $en load" [lindex $u 1] [dict get $mev loads]
                    }
                    lappend pts [list $cell $en {*}$u]
                }
                lappend judged "$cell $en"
            } elseif {[dict exists $left "$cell $en"]} {
                continue
            } else {
                bench_fail "$cell $en: neither in $lib nor on $pending as left_out:noise/$cell/$en"
            }
        }
        dict for {key ev} [dict get $m events] {
            if {$key ni $seen} { bench_fail "$cell: the Liberty has an event {$key} that the catalogue does not" }
        }
    }
    if {![llength $judged]} { bench_fail "no event to judge" }
    # transistor runs at the unseen points
    fugue::stage "bench states" {
        foreach cell $cells {
            dict set ctx $cell states [fugue::noise::states $cell [dict get $opts $cell]]
        }
    }
    fugue::stage "bench transistor runs" {
        set direct [fugue::noise::simulate $pts $opts $ctx]
    }
    # played-back model runs: instances split into small decks
    set inst {}
    set mpeak [dict create]
    set k 0
    foreach p $pts {
        lassign $p cell en s l
        set ev [dict get $ctx $cell events $en]
        set key [list [dict get $ev pin] [dict get $ev edge] [dict get $ev when]]
        lassign [fugue::noise::model_at [dict get $models $cell events $key] $s $l] wvdd wvss outside
        if {$outside} { bench_fail "$cell $en: unseen point outside the written grid" }
        dict set mpeak $p [list [concat [fugue::interp::extremes $wvdd] [lindex [fugue::interp::peak $wvdd] 1]] \
            [concat [fugue::interp::extremes $wvss] [lindex [fugue::interp::peak $wvss] 1]]]
        set when [fugue::catalogue::when_of $cell [dict get $ev before]]
        if {![dict exists $models $cell states $when]} { bench_fail "$cell: no intrinsic_parasitic for '$when'" }
        set par [dict get $models $cell states $when]
        set tmin 0.0
        foreach {t i} $wvdd { set tmin [expr {min($tmin, $t)}] }
        foreach {t i} $wvss { set tmin [expr {min($tmin, $t)}] }
        set tref [expr {20e-12 - $tmin}]
        set tend 0.0
        foreach {t i} [concat $wvdd $wvss] { set tend [expr {max($tend, $t + $tref)}] }
        lappend inst [dict create k $k p $p sub [fugue::noise::subckt m$k $par $wvdd $wvss $tref] tend $tend]
        incr k
    }
    # Keep each deck to a few instances: every instance's breakpoints hold
    # the time step of the whole deck, so one large deck runs far longer.
    set size 16
    set jobs {}
    set groups {}
    for {set g 0} {$g < [llength $inst]} {incr g $size} {
        set mine [lrange $inst $g [expr {$g + $size - 1}]]
        set subs {}
        set insts {}
        set meas {}
        set keys {}
        set tend 0.0
        foreach it $mine {
            set i [dict get $it k]
            lappend subs [dict get $it sub]
            lappend insts "vdd_$i vdd_$i 0 \{vdd\}" "vss_$i vss_$i 0 0" "x$i vdd_$i vss_$i m$i"
            set tend [expr {max($tend, [dict get $it tend])}]
        }
        set tstop [expr {$tend + 100e-12}]
        foreach it $mine {
            set i [dict get $it k]
            lappend meas "meas tran xd_$i integ i(vdd_$i) from=0 to=[fugue::util::num $tstop]" \
                "meas tran xs_$i integ i(vss_$i) from=0 to=[fugue::util::num $tstop]" \
                "echo \"@@ID@ qd_$i = \$&xd_$i\"" "echo \"@@ID@ qs_$i = \$&xs_$i\""
            lappend keys qd_$i qs_$i
        }
        lassign [fugue::deck::template noise_model] circ point
        set head [fugue::deck::fill $circ [dict create header ".include $header" \
            subckts [join $subs \n] instances [join $insts \n]]]
        set block [fugue::deck::fill $point [dict create tstop [fugue::util::num $tstop] measures [join $meas \n]]]
        lappend jobs [dict create head $head points [list [dict create block $block keys $keys wave 0 \
            label "played-back model, [llength $mine] instances"]]]
        lappend groups $mine
    }
    fugue::stage "bench played-back model" {
        set res [fugue::ngspice::run $jobs]
    }
    set mq [dict create]
    foreach r $res mine $groups {
        set v [dict get [lindex $r 0] values]
        foreach it $mine {
            set i [dict get $it k]
            dict set mq [dict get $it p] [list [expr {-[dict get $v qd_$i]}] [dict get $v qs_$i]]
        }
    }
    # compare charges and peaks
    set rows [list [join {cell event slew_ps load_fF rail q_transistor_fC q_model_fC ratio max_transistor_uA max_model_uA min_transistor_uA min_model_uA peak_ratio extremes_ratio} \t]]
    set worst {}
    set pworst {}
    set eworst {}
    foreach p $pts {
        lassign $p cell en s l
        set d [dict get $direct $p]
        lassign [dict get $mq $p] qmv qms
        foreach rail {vdd vss} qm [list $qmv $qms] ext [dict get $mpeak $p] {
            set where "$cell $en $rail slew [format %.4g [expr {$s*1e12}]] ps load [format %.4g [expr {$l*1e15}]] fF"
            set qt [dict get $d qwhole_$rail]
            set r [expr {abs($qm - $qt) / [fugue::noise::bound $qt]}]
            lappend worst [list $r $where]
            set mx [dict get $d max_$rail]
            set mn [dict get $d min_$rail]
            lassign $ext tmx mmx tmn mmn pm
            set pt [dict get $d peak_$rail]
            set pr [expr {abs($pm - $pt) / [fugue::noise::peak_bound $pt]}]
            set er [expr {max(abs($mmx - $mx) / [fugue::noise::peak_bound $mx], abs($mmn - $mn) / [fugue::noise::peak_bound $mn])}]
            lappend pworst [list $pr $where]
            lappend eworst [list $er $where]
            lappend rows [format "%s\t%s\t%.4g\t%.4g\t%s\t%.5g\t%.5g\t%.4f\t%.5g\t%.5g\t%.5g\t%.5g\t%.4f\t%.4f" $cell $en [expr {$s*1e12}] [expr {$l*1e15}] \
                $rail [expr {$qt*1e15}] [expr {$qm*1e15}] $r [expr {$mx*1e6}] [expr {$mmx*1e6}] [expr {$mn*1e6}] [expr {$mmn*1e6}] $pr $er]
        }
    }
    fugue::util::write_file [file join $dir noise_unseen.tsv] "[join $rows \n]\n"
    lassign [fugue::util::worst $worst] w at
    lassign [fugue::util::worst $pworst] pw pat
    lassign [fugue::util::worst $eworst] ew eat
    puts "charge worst at: $at"
    puts "peak worst at: $pat (the model's current source against the transistor run)"
    puts "extremes worst at: $eat"
    puts "points judged: [llength $pts] (two rails each), rows in [file join $dir noise_unseen.tsv]"
    puts "charge_ratio_worst = [format %.4f $w]"
    puts "peak_ratio_worst = [format %.4f $pw]"
    puts "extremes_ratio_worst = [format %.4f $ew]"
    puts "events_judged = [llength $judged]"
}

# Run when executed, not when a test sources the file
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $argv} err]} {
        bench_fail $err
    }
}
