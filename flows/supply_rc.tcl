# Supply R and C: AC sweep against the supply steps
# flows/supply_rc.tcl ?CELL ...?   the cells of flows/six_cells.tcl by default
package require fugue

set cells {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFLx1_ASAP7_75t_R INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R}
if {[llength $argv]} { set cells $argv }
fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::cells $cells

# Run both methods and keep the worst step / AC ratio of each figure
set worst [dict create]
set states 0
set misses {}
foreach cell $cells {
    set opt [fugue::noise::char_opt $cell]
    set par [fugue::noise::parasitics $cell $opt]
    set step [fugue::noise::cd_check $cell $opt]
    lappend misses {*}[lmap m [fugue::noise::rc_mismatches $par $step] { linsert $m 0 $cell }]
    dict for {sn p} $par {
        incr states
        set line "$cell $sn"
        foreach k {rvdd rvss cd css} {
            set a [dict get $p $k]
            set b [dict get $step $sn $k]
            set r [expr {$b / $a}]
            append line [format "  %s %.5g %.5g (%.4f)" $k $a $b $r]
            if {![dict exists $worst $k] || abs(log($r)) > abs(log([lindex [dict get $worst $k] 0]))} {
                dict set worst $k [list $r $cell $sn $a $b]
            }
        }
        puts $line
    }
}

# Report the worst of each figure and the listed misses
puts "supply_rc: $states states of [llength $cells] cells"
dict for {k w} $worst {
    lassign $w r cell sn a b
    puts [format "supply_rc: worst %s step / AC %.4f at %s %s (AC %.5g, step %.5g)" $k $r $cell $sn $a $b]
}
puts "supply_rc: figures off by more than [expr {round(100 * $fugue::noise::rc_limit)}] %: [expr {[llength $misses] ? [join $misses {; }] : {none}}]"
