# Peak figures of named noise events
package require fugue
source [file join [file dirname [file dirname [file normalize [info script]]]] benches noise_unseen.tcl]

proc peaks_fail {msg} {
    puts stderr "noise_event_peaks: $msg"
    exit 1
}

# Run the kit grid and the bench's unseen points of each event, then judge
# the model of the grid waveforms against the transistor run at every
# unseen point as the bench does, without the Liberty and the playback.
proc peaks_main {argv} {
    if {![llength $argv] || [llength $argv] % 2} { peaks_fail "usage: bin/fugue flows/noise_event_peaks.tcl CELL EVENT ?CELL EVENT ...?" }
    fugue::kit asap7 -corner TT -flavour R -temp 25
    set cells [lsort -unique [lmap {c e} $argv { set c }]]
    fugue::cells $cells

    # find the events and their states
    set ctx [dict create]
    set opts [dict create]
    set evs {}
    foreach cell $cells {
        dict set opts $cell [fugue::noise::char_opt $cell]
    }
    foreach {cell en} $argv {
        set ev ""
        foreach e [fugue::catalogue::events $cell] {
            if {[dict get $e name] eq $en} { set ev $e }
        }
        if {$ev eq ""} { peaks_fail "$cell has no event $en" }
        dict set ctx $cell events $en $ev
        lappend evs [list $cell $en $ev]
    }
    foreach cell $cells {
        dict set ctx $cell states [fugue::noise::states $cell [dict get $opts $cell]]
    }

    # grid and unseen points
    set pts {}
    set grids [dict create]
    foreach item $evs {
        lassign $item cell en ev
        lassign [fugue::noise::kit_axes $cell $ev] s l
        dict set grids "$cell $en" [list $s $l]
        foreach x $s {
            foreach y $l { lappend pts [list $cell $en $x $y] }
        }
        foreach u [unseen_points $s $l] { lappend pts [list $cell $en {*}$u] }
    }
    puts "simulating [llength $pts] points"
    set runs [fugue::noise::simulate $pts $opts $ctx]

    # judge each unseen point
    puts "source_charge_ratio: the charge of the model's current source against the transistor run's, without the playback"
    puts [join {cell event slew_ps load_fF rail max_transistor_uA max_model_uA min_transistor_uA min_model_uA peak_ratio extremes_ratio source_charge_ratio} \t]
    set pworst {}
    set eworst {}
    foreach item $evs {
        lassign $item cell en ev
        lassign [dict get $grids "$cell $en"] s l
        set grid [dict create]
        foreach x $s {
            foreach y $l {
                set d [dict get $runs [list $cell $en $x $y]]
                dict set grid [list $x $y] [dict create wvdd [dict get $d wvdd] wvss [dict get $d wvss]]
            }
        }
        set mev [dict create slews $s loads $l switching [dict get $ev switching] grid $grid]
        foreach u [unseen_points $s $l] {
            lassign $u x y
            set d [dict get $runs [list $cell $en $x $y]]
            lassign [fugue::noise::model_at $mev $x $y] wvdd wvss outside
            if {$outside} { peaks_fail "$cell $en: unseen point outside the grid" }
            foreach rail {vdd vss} w [list $wvdd $wvss] {
                lassign [fugue::interp::extremes $w] tmx mmx tmn mmn
                set pm [lindex [fugue::interp::peak $w] 1]
                set mx [dict get $d max_$rail]
                set mn [dict get $d min_$rail]
                set pt [dict get $d peak_$rail]
                set pr [expr {abs($pm - $pt) / [fugue::noise::peak_bound $pt]}]
                set er [expr {max(abs($mmx - $mx) / [fugue::noise::peak_bound $mx], abs($mmn - $mn) / [fugue::noise::peak_bound $mn])}]
                set qt [dict get $d q$rail]
                set qr [expr {abs([fugue::interp::charge $w] - $qt) / [fugue::noise::bound $qt]}]
                set where "$cell $en $rail slew [format %.4g [expr {$x*1e12}]] ps load [format %.4g [expr {$y*1e15}]] fF"
                lappend pworst [list $pr $where]
                lappend eworst [list $er $where]
                puts [format "%s\t%s\t%.4g\t%.4g\t%s\t%.5g\t%.5g\t%.5g\t%.5g\t%.4f\t%.4f\t%.4f" $cell $en [expr {$x*1e12}] [expr {$y*1e15}] \
                    $rail [expr {$mx*1e6}] [expr {$mmx*1e6}] [expr {$mn*1e6}] [expr {$mmn*1e6}] $pr $er $qr]
            }
        }
    }
    lassign [fugue::util::worst $pworst] pw pat
    lassign [fugue::util::worst $eworst] ew eat
    puts "peak_ratio_worst = [format %.4f $pw] at $pat"
    puts "extremes_ratio_worst = [format %.4f $ew] at $eat"
}

if {[catch {peaks_main $argv} err]} {
    peaks_fail $err
}
