# Random draw of unseen noise points

# The bench's own main runs with three points per event drawn log-uniformly
# over the kit grid in place of its fixed seven.  A draw is a score, not a
# gate.
lassign $argv lib seed dir
if {$lib eq "" || $seed eq "" || $dir eq ""} {
    puts stderr "usage: bin/fugue flows/noise_draw.tcl LIB SEED DIR"
    exit 2
}
source [file join $::env(FUGUE_ROOT) benches noise_unseen.tcl]
expr {srand($seed)}
proc bench_fail {msg} { return -code error "noise_unseen: $msg" }

# Draw a value on AXIS, clear of the model's own
proc draw_on {axis model} {
    set lo [lindex $axis 0]
    set hi [lindex $axis end]
    while {1} {
        set x [expr {$lo * exp(rand() * log($hi / $lo))}]
        if {[catch {check_unseen draw $x $model}]} { continue }
        return $x
    }
}

# Replace the bench's fixed points by three drawn ones
proc unseen_points {s l} {
    upvar 1 mev mev ev ev
    set out {}
    for {set k 0} {$k < 3} {incr k} {
        set sp [draw_on $s [dict get $mev slews]]
        set lp [expr {[dict get $ev switching] ? [draw_on $l [dict get $mev loads]] : [lindex $l 0]}]
        lappend out [list $sp $lp]
    }
    return $out
}

# Set up the session as signoff would
package require fugue
fugue::kit asap7 -corner TT -flavour R -temp 25
set cells {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R
    SDFLx1_ASAP7_75t_R INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R}
fugue::cells $cells
file mkdir $dir
set net {}
foreach c $cells { append net [fugue::util::read_file [dict get [fugue::netlist::of $c] path]] }
fugue::util::write_file [file join $dir cells.sp] $net
fugue::util::write_file [file join $dir header.sp] "[fugue::deck::header]\n"
array set ::env [list SIGNOFF_HEADER [file join $dir header.sp] SIGNOFF_NETLIST [file join $dir cells.sp] \
    SIGNOFF_DIR $dir SIGNOFF_VDD [fugue::kitinfo vdd] SIGNOFF_TEMP 25 SIGNOFF_PROCESS tt]

# Report points with an added tail or a rerun
rename fugue::noise::simulate fugue::noise::simulate_drawn
proc fugue::noise::simulate {args} {
    set r [fugue::noise::simulate_drawn {*}$args]
    dict for {p d} $r {
        if {[dict get $d qtail_vdd] != 0 || [dict get $d qtail_vss] != 0} {
            puts "tail added: $p [dict get $d qtail_vdd] [dict get $d qtail_vss]"
        }
        set first [fugue::noise::tstop [fugue::noise::ramp [lindex $p 2]] [lindex $p 3] 1]
        if {[dict get $d tstop] > $first * 1.0001} { puts "rerun: $p tstop [dict get $d tstop]" }
    }
    return $r
}

if {[catch {main [list --lib $lib --pending [file join $::env(FUGUE_ROOT) signoff pending]]} err]} {
    puts "draw stopped: $err"
    exit 1
}
