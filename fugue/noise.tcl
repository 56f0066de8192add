# Supply-noise macromodel

namespace eval fugue::noise {
    variable wave_points 24
    # more points only where a fitted point would pass the peak
    variable wave_limit 64
    variable axis_limit 13
    # charge bound: 5 % or 0.1 fC
    variable bound_pct 0.05
    variable bound_abs 0.1e-15
    variable peak_abs 1e-6
    # centre miss: over half the bound
    variable centre_share 0.5
    variable t0 30e-12
    # a free net is preset where its history level is this far from its held one
    variable preset_margin 10e-3
    variable ac_freq 1e9
    # AC sweep, points per decade
    variable ac_sweep {flo 1e3 fhi 1e11 decade 2}
    # largest share by which the step's R and C may differ from the AC ones
    variable rc_limit 0.10
    # supply steps: rail step, ramp, window, tail and lead averages, steps
    variable step {dv 0.01 ton 12e-12 edge 2e-12 tstop 320e-12 tail 20e-12 lead 6e-12 maxstep 1e-12
        split 10e-12 fine_hi 0.2e-12 fine_lo 0.02e-12 tau_lo 1e-12 options "method=gear"}
    # settling reruns, a count
    variable settle_retries 2
    # slow tail: each of the run's last three tenths carries at most this
    # share of the tenth before, and the charge added past the end is at
    # most this share of the point's charge bound
    variable tail_ratio 0.8
    variable tail_share 0.25
    variable bulk_sentence "Bulk injection is folded into I_VDD and I_VSS: ASAP7 ties each transistor body to its rail (the netlist's fourth terminal is VDD or VSS), so body current is part of the rail currents."
}

# ---- fugue::cells --------------------------------------------------------

proc fugue::cells {list} {
    fugue::kitinfo
    set out {}
    foreach cell $list {
        set kc [fugue::kitdb::cell $cell]
        if {![fugue::catalogue::known $cell]} {
            fugue::fail "cell $cell: in the kit, but not in FUGUE's catalogue (fugue/catalogue.tcl)"
        }
        set bad [fugue::catalogue::compare_kit $cell $kc]
        if {[llength $bad]} { fugue::fail "cell $cell: catalogue disagrees with the kit Liberty: [join $bad {; }]" }
        fugue::netlist::of $cell
        set n [llength [fugue::catalogue::events $cell]]
        set sw 0
        foreach e [fugue::catalogue::events $cell] { incr sw [dict get $e switching] }
        puts "cell $cell: [llength [fugue::catalogue::states $cell]] quiescent states, $n switching events ($sw switch an output)"
        lappend out $cell
    }
    dict set fugue::S cells $out
    return $out
}

proc fugue::noise::cells {} {
    if {![dict exists $fugue::S cells]} { fugue::fail "no cells: call fugue::cells first" }
    return [dict get $fugue::S cells]
}

# ---- times and grids -----------------------------------------------------

# Full ramp time of a 10-90 % slew
proc fugue::noise::ramp {slew} {
    set h [fugue::kitinfo header]
    set lo [dict get $h slew_lower_threshold_pct_rise]
    set hi [dict get $h slew_upper_threshold_pct_rise]
    return [expr {$slew / (($hi - $lo) / 100.0)}]
}

# Transient end, tail stretched on a rerun
proc fugue::noise::tstop {tr cl {stretch 1}} {
    variable t0
    return [expr {$t0 + 1.5 * $tr + $stretch * (200e-12 + 30e-12 * ($cl / 1e-15))}]
}

# Window after the input ramp that an output edge needs: the kit's
# delay plus transition of the arc at SLEW and LOAD, the slowest of its
# timing groups.  The fixed window of tstop is sized for TT, and at a slow
# corner an output at a large load is still moving when it ends.  The kit's
# tables only size the window; no value of them reaches a result.
proc fugue::noise::kit_window {cell pin out edge slew load} {
    variable kit_windows
    set key [list [fugue::kitinfo corner_name] $cell $pin $out $edge]
    if {![info exists kit_windows]} { set kit_windows [dict create] }
    if {![dict exists $kit_windows $key]} {
        set f [fugue::kitdb::lib_of $cell]
        set h [fugue::libread::header $f]
        set g [fugue::libread::cell_group $f $cell]
        set tables {}
        foreach p [fugue::libread::subgroups $g pin] {
            if {[lindex [dict get $p args] 0] ne $out} { continue }
            foreach t [fugue::libread::subgroups $p timing] {
                if {[fugue::libread::attr $t related_pin ""] ne $pin} { continue }
                set pair {}
                foreach kind [list cell_$edge ${edge}_transition] {
                    foreach tb [fugue::libread::subgroups $t $kind] {
                        lappend pair [fugue::libread::table_si $f $tb $h "$f: $cell $kind"]
                    }
                }
                if {[llength $pair] == 2} { lappend tables $pair }
            }
        }
        dict set kit_windows $key $tables
    }
    set w 0.0
    foreach pair [dict get $kit_windows $key] {
        set sum 0.0
        foreach tb $pair {
            set sum [expr {$sum + [lindex [fugue::interp::bilinear [dict get $tb slews] [dict get $tb loads] \
                [dict get $tb values] $slew $load] 0]}]
        }
        set w [expr {max($w, $sum)}]
    }
    return $w
}

proc fugue::noise::maxstep {tr} {
    return [expr {max(0.2e-12, min(2e-12, $tr / 10.0))}]
}

# Kit delay grid of an arc, in SI
proc fugue::noise::kit_grid {cell pin out edge} {
    set kc [fugue::kitdb::cell $cell]
    set h [fugue::kitinfo header]
    set ts [dict get $h time_si]
    set cs [dict get $h cap_si]
    set kind [expr {$edge eq "rise" ? "cell_rise" : "cell_fall"}]
    foreach t [dict get $kc tables] {
        if {[dict get $t group] eq "timing" && [dict get $t pin] eq $out && [dict get $t related] eq $pin
            && [dict get $t kind] eq $kind && [dict exists $t index_1] && [dict exists $t index_2]} {
            set s {}
            foreach x [dict get $t index_1] { lappend s [expr {$x * $ts}] }
            set l {}
            foreach x [dict get $t index_2] { lappend l [expr {$x * $cs}] }
            return [list $s $l]
        }
    }
    fugue::fail "cell $cell: the kit Liberty has no $kind table for $pin -> $out"
}

# Kit slews and smallest load, non-switching event
proc fugue::noise::kit_slews {cell pin} {
    set kc [fugue::kitdb::cell $cell]
    set h [fugue::kitinfo header]
    set ts [dict get $h time_si]
    set cs [dict get $h cap_si]
    set slews {}
    set loads {}
    foreach t [dict get $kc tables] {
        if {![llength $slews] && [dict get $t group] eq "internal_power" && [dict get $t pin] eq $pin
            && [dict exists $t index_1] && ![dict exists $t index_2]} {
            set slews [dict get $t index_1]
        }
        if {![llength $loads] && [dict get $t group] eq "timing" && [dict exists $t index_2]
            && [dict get $t kind] in {cell_rise cell_fall}} {
            set loads [dict get $t index_2]
            set dslews [dict get $t index_1]
        }
    }
    if {![llength $loads]} { fugue::fail "cell $cell: the kit Liberty has no delay table to take the smallest load from" }
    if {![llength $slews]} { set slews $dslews }
    set s {}
    foreach x $slews { lappend s [expr {$x * $ts}] }
    return [list $s [expr {[lindex [lsort -real $loads] 0] * $cs}]]
}

# Kit grid of an event
proc fugue::noise::kit_axes {cell ev} {
    if {[dict get $ev switching]} {
        return [kit_grid $cell [dict get $ev pin] [dict get $ev out] [dict get $ev out_edge]]
    }
    lassign [kit_slews $cell [dict get $ev pin]] s cmin
    return [list $s [list $cmin]]
}

# ---- decks ---------------------------------------------------------------

# Deck head of a template
# PINNED names free nets that take an .ic, for events that start from a
# clocked history.
proc fugue::noise::head {tmpl cell opt {pinned {}}} {
    set c [fugue::catalogue::get $cell]
    set ni [fugue::netlist::of $cell]
    set params {}
    set src {}
    foreach p [dict get $c inputs] {
        lappend params v0_$p v1_$p
        if {$tmpl eq "noise_tran"} {
            lappend src "v$p $p 0 pwl(0 \{v0_$p\} \{t0\} \{v0_$p\} \{t0+tr\} \{v1_$p\})"
        } else {
            lappend src "v$p $p 0 \{v0_$p\}"
        }
    }
    set loads {}
    foreach o [dict get $c outputs] { lappend loads "cl_$o $o 0 \{cl\}" }
    lassign [fugue::deck::state_lines $cell $ni .ic] iclines icparams
    foreach pp $icparams { lappend params [lindex $pp 0] }
    if {$tmpl eq "noise_tran" && [llength $pinned]} {
        lassign [dynamic_lines $cell $ni $pinned] dlines dparams
        if {$dlines ne ""} { append iclines \n $dlines }
        lappend params {*}$dparams
    }
    set nslines ""
    if {$tmpl eq "noise_ac"} {
        lassign [fugue::deck::nodeset_lines $ni] nslines nsparams
        lappend params {*}$nsparams
    }
    if {$tmpl ne "noise_tran"} { lappend params cl }
    variable t0
    set ports [dict get $ni ports]
    set fields [dict create cell $cell corner [fugue::kitinfo corner_name] \
        header [dict get $opt header] netlist [dict get $opt netlist] \
        params [fugue::deck::param_line $params] sources [join $src \n] \
        ports [join $ports " "] loads [join $loads \n] ic $iclines nodeset $nslines \
        options [dict get $opt options] t0 [fugue::util::num $t0]]
    lassign [fugue::deck::template $tmpl] circ point
    return [list [fugue::deck::fill $circ $fields] $point]
}

# Characterisation deck options
# The netlist is included relative to the run folder, so a copy of the
# project (signoff's fault copies) hits the same cache keys.
proc fugue::noise::char_opt {cell} {
    set np [dict get [fugue::netlist::of $cell] path]
    set rel [fugue::util::relpath $np [file join [fugue::ngspice::rundir] w0]]
    return [dict create header [fugue::deck::header] netlist $rel options [cell_options $cell]]
}

# Simulator options that a cell's netlist needs, from the catalogue
proc fugue::noise::cell_options {cell} {
    set c [fugue::catalogue::get $cell]
    return [expr {[dict exists $c spice_options] ? [dict get $c spice_options] : ""}]
}

# Input and net levels of a state
proc fugue::noise::level_params {cell before after} {
    set vdd [fugue::kitinfo vdd]
    set c [fugue::catalogue::get $cell]
    set v [dict create]
    foreach p [dict get $c inputs] {
        dict set v v0_$p [expr {[dict get $before $p] * $vdd}]
        dict set v v1_$p [expr {[dict get $after $p] * $vdd}]
    }
    dict for {net lv} [fugue::catalogue::net_levels $cell $before] {
        dict set v lv_$net [expr {$lv * $vdd}]
    }
    dict for {o lv} [fugue::catalogue::outputs_of $cell $before] {
        dict set v lv_$o [expr {$lv * $vdd}]
    }
    return $v
}

# Level measures of nets and outputs
proc fugue::noise::level_measures {cell at mode} {
    set c [fugue::catalogue::get $cell]
    set ni [fugue::netlist::of $cell]
    set lines {}
    set keys {}
    set probes {}
    dict for {net e} [dict get $c nets] {
        lappend probes n_$net "v([fugue::deck::inner [lindex [dict get $ni nets $net] 0]])"
    }
    foreach o [dict get $c outputs] { lappend probes o_$o "v($o)" }
    foreach {k pr} $probes {
        if {$mode eq "tran"} {
            lappend lines "meas tran x_$k find $pr at=[fugue::util::num $at]"
        } else {
            lappend lines "let x_$k = $pr"
        }
        lappend lines "echo \"@@ID@ $k = \$&x_$k\""
        lappend keys $k
    }
    return [list [join $lines \n] $keys]
}

# Compare levels with a state
proc fugue::noise::check_levels {cell s vals} {
    set vdd [fugue::kitinfo vdd]
    set bad {}
    dict for {net lv} [fugue::catalogue::net_levels $cell $s] {
        set v [dict get $vals n_$net]
        if {abs($v - $lv * $vdd) > 0.1 * $vdd} { lappend bad "net $net at [format %.3f $v] V, not [expr {$lv ? {VDD} : {VSS}}]" }
    }
    dict for {o lv} [fugue::catalogue::outputs_of $cell $s] {
        set v [dict get $vals o_$o]
        if {abs($v - $lv * $vdd) > 0.1 * $vdd} { lappend bad "$o at [format %.3f $v] V, not [expr {$lv ? {VDD} : {VSS}}]" }
    }
    return [join $bad ", "]
}

# ---- benches run by signoff -----------------------------------------------

# The flavour of CELLS from their names' suffix (_ASAP7_75t_R, _L or _SL),
# one for all of them
proc fugue::noise::cells_flavour {cells} {
    set out ""
    foreach c $cells {
        if {![regexp {_ASAP7_75t_(R|L|SL)$} $c -> f]} { fugue::fail "cell $c: no flavour in its name" }
        if {$out ne "" && $f ne $out} { fugue::fail "cells of two flavours, $out and $f ($c)" }
        set out $f
    }
    if {$out eq ""} { fugue::fail "no cell to take a flavour from" }
    return $out
}

# PATH with {corner} replaced by signoff's corner ($SIGNOFF_CORNER), so that
# one bench command of a release configuration reads each corner's files
proc fugue::noise::corner_path {path} {
    if {[string first "\{corner\}" $path] < 0} { return $path }
    if {![info exists ::env(SIGNOFF_CORNER)] || $::env(SIGNOFF_CORNER) eq ""} {
        fugue::fail "$path names \{corner\}, but \$SIGNOFF_CORNER is not set (run by signoff)"
    }
    return [string map [list "\{corner\}" $::env(SIGNOFF_CORNER)] $path]
}

# Session of a bench that signoff runs: the kit at signoff's corner, the
# cells of $SIGNOFF_NETLIST, and each cell's deck options on that netlist
# and $SIGNOFF_HEADER.  Returns {header dir cells opts}.  Run folders go under
# signoff's folder and results into the project's cache, so that a fault's
# copy of the project finds them there.
proc fugue::noise::bench_session {} {
    set v [dict create]
    foreach name {HEADER NETLIST DIR VDD TEMP PROCESS} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            fugue::fail "\$SIGNOFF_$name is not set (run by signoff)"
        }
        dict set v $name $::env(SIGNOFF_$name)
    }
    set netlist [dict get $v NETLIST]
    set ::env(FUGUE_RUNDIR) [file join [dict get $v DIR] run]
    set cells {}
    foreach l [split [fugue::util::read_file $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> c] && ![string match -nocase PM_* $c]} { lappend cells $c }
    }
    if {![llength $cells]} { fugue::fail "no cell in $netlist" }
    fugue::kit asap7 -corner [string toupper [dict get $v PROCESS]] -flavour [cells_flavour $cells] \
        -temp [dict get $v TEMP] -vdd [dict get $v VDD]
    fugue::cells $cells
    set opts [dict create]
    foreach cell $cells {
        dict set opts $cell [dict create header ".include [dict get $v HEADER]" netlist $netlist options [cell_options $cell]]
    }
    return [dict create header [dict get $v HEADER] dir [dict get $v DIR] cells $cells opts $opts]
}

# ---- quiescent states: leakage, parasitics, the supply step ----------------

# Run one point per quiescent state
proc fugue::noise::per_state {cell head point fields keys what {alone 0}} {
    lassign [kit_slews $cell [lindex [fugue::catalogue::get $cell inputs] 0]] slews cmin
    set pts {}
    foreach s [fugue::catalogue::states $cell] {
        set alt [level_params $cell $s $s]
        dict set alt cl $cmin
        set block [fugue::deck::fill $point [dict merge $fields [dict create alter [fugue::deck::alter_lines $alt]]]]
        lappend pts [dict create block $block keys $keys wave 0 \
            label "$cell $what [fugue::catalogue::state_name $cell $s]" state $s]
    }
    set res [lindex [fugue::ngspice::run [list [dict create head $head points $pts alone $alone]]] 0]
    set out {}
    foreach pt $pts r $res {
        lappend out [list [dict get $pt state] [dict get $r values] [dict get $pt label]]
    }
    return $out
}

# Leakage and state check, held start
# The free nets of a cell whose events start from a clocked history are
# read too (held), and each state gets the levels that its events start
# them at (preset).
proc fugue::noise::states {cell opt} {
    lassign [head state $cell $opt] h point
    lassign [level_measures $cell 190e-12 tran] mlines mkeys
    set free [expr {[dynamic $cell] ? [fugue::search::free_nets $cell] : {}}]
    set ni [fugue::netlist::of $cell]
    set fkeys {}
    foreach net $free {
        set k free_[fugue::deck::param_name $net]
        append mlines "\nmeas tran x_$k find v([fugue::deck::inner [lindex [dict get $ni nets $net] 0]]) at=190p"
        append mlines "\necho \"@@ID@ $k = \$&x_$k\""
        lappend fkeys $k
    }
    set out [dict create]
    foreach r [per_state $cell $h $point [dict create tstop 200p tfrom 100p measures $mlines] \
            [concat ivdd ivss $mkeys $fkeys] state] {
        lassign $r s v label
        set bad [check_levels $cell $s $v]
        if {$bad ne ""} {
            fugue::fail "$label: the state does not hold: $bad"
        }
        set held [dict create]
        foreach net $free k $fkeys { dict set held $net [dict get $v $k] }
        dict set out [fugue::catalogue::state_name $cell $s] [dict create state $s \
            ivdd [dict get $v ivdd] ivss [dict get $v ivss] held $held]
    }
    return [presets $cell $opt $out]
}

# ---- clocked starts ----------------------------------------------------------

# Whether the cell's events start from a clocked history
proc fugue::noise::dynamic {cell} {
    set c [fugue::catalogue::get $cell]
    if {![dict exists $c event_start]} { return 0 }
    switch -- [dict get $c event_start] {
        history { return 1 }
        held { return 0 }
        default { fugue::fail "cell $cell: event_start '[dict get $c event_start]' is not known (history or held)" }
    }
}

# .ic lines of the free nets NETS, one level parameter per net
proc fugue::noise::dynamic_lines {cell netinfo nets} {
    set free [fugue::search::free_nets $cell]
    foreach net $nets {
        if {$net ni $free} { fugue::fail "cell $cell: '$net' is not a free net of the kit netlist" }
    }
    return [fugue::deck::net_lines $netinfo $nets]
}

# Start levels of the free nets in each state
# A cell whose events start from a clocked history gets, in every state,
# the levels that the history reaching it leaves: the storing clock edge
# from a held clock, with the fewest inputs that make it store the state's
# value held at their other level, the clock back where the state has it
# at the other level, then those inputs to the state's levels
# (fugue::search::history, at the kit's first clock slew and smallest
# load).  A node that no device drives keeps the level that those edges
# left it for microseconds, where the held start would put it at its
# leakage balance.  Only the nets that the history leaves more than 10 mV
# from the held start are preset: an .ic on a net that the state drives
# can make the operating point's matrix singular (SDFLx1 at ss_r_125 in
# CLK1_D1_SE1_SI0_QN0, nets 14 and 16 both started 1 mV under VDD across
# the off M18).  Other cells start every event held (preset {}).
proc fugue::noise::presets {cell opt states} {
    if {![dynamic $cell]} {
        dict for {name st} $states {
            dict set states $name preset {}
            dict set states $name preset_from {}
        }
        return $states
    }
    set clock [fugue::catalogue::get $cell clock]
    set q [lindex [fugue::catalogue::get $cell state] 0]
    set pins [lsearch -all -inline -not -exact [fugue::catalogue::get $cell inputs] $clock]
    set hs [dict create]
    set of [dict create]
    dict for {name st} $states {
        set s [dict get $st state]
        set h [fugue::search::history $cell $pins $s [dict get $s $q]]
        dict set hs $h $s
        dict set of $name $h
    }
    lassign [kit_slews $cell $clock] slews cmin
    set levels [fugue::search::history_levels $cell [lindex [fugue::search::head $cell $opt] 0] $cmin [lindex $slews 0] $hs]
    variable preset_margin
    dict for {name h} $of {
        lassign $h from moves back
        set preset [dict create]
        dict for {net v} [dict get $levels $h] {
            if {abs($v - [dict get $states $name held $net]) > $preset_margin} { dict set preset $net $v }
        }
        dict set states $name preset $preset
        dict set states $name preset_from [concat [list [fugue::catalogue::state_name $cell $from]] $moves]
    }
    return $states
}

# Series R and C of an admittance
proc fugue::noise::series_rc {re im w what} {
    set d [expr {$re * $re + $im * $im}]
    if {$d <= 0} { fugue::fail "$what: zero admittance" }
    set zr [expr {$re / $d}]
    set zi [expr {-$im / $d}]
    if {$zi >= 0} { fugue::fail "$what: admittance is not capacitive (Im Z = $zi)" }
    return [list $zr [expr {-1.0 / ($w * $zi)}]]
}

# Sweep index of the AC frequency
proc fugue::noise::ac_index {} {
    variable ac_freq
    variable ac_sweep
    set k [expr {log10($ac_freq / [dict get $ac_sweep flo]) * [dict get $ac_sweep decade]}]
    set n [expr {round(log10([dict get $ac_sweep fhi] / [dict get $ac_sweep flo]) * [dict get $ac_sweep decade])}]
    if {abs($k - round($k)) > 1e-9 || round($k) < 1 || round($k) >= $n} {
        fugue::fail "AC frequency $ac_freq Hz is not an inner point of the sweep $ac_sweep"
    }
    return [expr {round($k)}]
}

# Series R and C of one rail from a state's sweep
# The figure at the next sweep point up, with the conductance of the pair
# (f, 10^(1/decade) f), shows whether Re Z is flat.
proc fugue::noise::rail_rc {v rail what} {
    variable ac_freq
    variable ac_sweep
    set f [dict get $v f$rail]
    if {abs($f / $ac_freq - 1) > 1e-6} { fugue::fail "$what: sweep point at [format %.6g $f] Hz, not at [format %.6g $ac_freq] Hz" }
    set step [expr {pow(10, 1.0 / [dict get $ac_sweep decade])}]
    set out [dict create g [dict get $v g$rail] gband [dict get $v gb$rail]]
    foreach side {"" _hi} fs [list $f [expr {$f * $step}]] {
        set w [expr {2 * acos(-1) * $fs}]
        lassign [series_rc [dict get $v y${rail}_re$side] [dict get $v y${rail}_im$side] $w "$what at [format %.3g $fs] Hz"] r c
        dict set out r$side $r
        dict set out c$side $c
    }
    return $out
}

# AC parasitics and DC leakage per state
# A supply pin's admittance is a conductance (the leakage's own, nS: an off
# device's subthreshold current rises with its rail while its gate is held,
# and floating stack nodes add more above their MHz poles) in parallel with
# C_D behind its series R.  Left in, the conductance reads as a series R of
# G / (2 pi f C_D)^2, tens of kilohms at 1 GHz where C_D is tens of aF.  The
# deck takes off the conductance that is flat over the sweep points f/k and
# f (k = 10^(1/decade)), which leaves the part of Re Y that grows as f^2,
# and forms the series R and C from the rest.  G_0, the real part at the
# sweep's first point, is kept for the report.
proc fugue::noise::parasitics {cell opt} {
    variable ac_sweep
    lassign [head noise_ac $cell $opt] h point
    lassign [level_measures $cell 0 op] mlines mkeys
    foreach p [fugue::catalogue::get $cell inputs] {
        append mlines "\nlet x_iin_$p = i(v$p)\necho \"@@ID@ iin_$p = \$&x_iin_$p\""
        lappend mkeys iin_$p
    }
    set inv [inverter $cell]
    if {$inv ne ""} {
        lassign [device_measures $inv] dlines dkeys
        append mlines \n$dlines
        lappend mkeys {*}$dkeys
        lassign [kit_slews $cell [dict get $inv in]] slews cl
    }
    set k [ac_index]
    set fields [dict create measures $mlines k $k klo [expr {$k - 1}] khi [expr {$k + 1}] \
        flo [fugue::util::num [dict get $ac_sweep flo]] fhi [fugue::util::num [dict get $ac_sweep fhi]] \
        decade [dict get $ac_sweep decade] copy [fugue::deck::nodeset_copy [fugue::netlist::of $cell]]]
    set keys {iddc issc}
    foreach rail {dd ss} {
        lappend keys f$rail g$rail gb$rail y${rail}_re y${rail}_im y${rail}_re_hi y${rail}_im_hi
    }
    set out [dict create]
    # Each state's operating point runs in a process of its own: after
    # another state's run in the same process, the first Newton solve of
    # ICGx2's CLK1_ENA1_SE1_GCLK1 failed and gmin stepping found the other
    # latch state, so the outcome hung on the worker count.
    foreach r [per_state $cell $h $point $fields [concat $keys $mkeys] AC 1] {
        lassign $r s v label
        set bad [check_levels $cell $s $v]
        if {$bad ne ""} { fugue::fail "$label: the operating point is not the state: $bad" }
        set dd [rail_rc $v dd "$label VDD"]
        set ss [rail_rc $v ss "$label VSS"]
        # Take the DC current on its way back, through VSS and out of the
        # inputs: the operating point's VDD current also holds tens of pA
        # that leave through no source, which a settled transient lacks.
        set back [dict get $v issc]
        foreach p [fugue::catalogue::get $cell inputs] { set back [expr {$back + [dict get $v iin_$p]}] }
        dict set out [fugue::catalogue::state_name $cell $s] [dict create state $s \
            rvdd [dict get $dd r] rvss [dict get $ss r] cd [dict get $dd c] css [dict get $ss c] \
            gdd [dict get $dd g] gss [dict get $ss g] gbdd [dict get $dd gband] gbss [dict get $ss gband] \
            rvdd_hi [dict get $dd r_hi] rvss_hi [dict get $ss r_hi] \
            iddc [dict get $v iddc] issc [dict get $v issc] idc $back]
        if {$inv ne ""} {
            set level [dict get $s [dict get $inv in]]
            set sn [fugue::catalogue::state_name $cell $s]
            foreach rail {VDD VSS} key {hand_dd hand_ss} {
                dict set out $sn $key [hand_rail $inv $v $rail $level $cl]
            }
        }
    }
    return $out
}

# ---- hand calculation on an inverter -------------------------------------

# Value of a SPICE number with its scale suffix
proc fugue::noise::spice_value {text what} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> x s]} {
        fugue::fail "$what: '$text' is not a SPICE number"
    }
    if {$s eq ""} { return [expr {double($x)}] }
    return [expr {$x * [dict get $scale [string tolower $s]]}]
}

# Devices, nets and extracted capacitors of a one-stage inverter
# Returns "" unless the cell holds exactly one nmos with its source on VSS
# and one pmos with its source on VDD, on one gate net and one drain net.
# Capacitors are {net net farads}; those of a PM_* subcircuit go from its
# net to its first port, which the cell ties to VSS.
proc fugue::noise::inverter {cell} {
    set ni [fugue::netlist::of $cell]
    set lines [fugue::netlist::lines_of [dict get $ni path]]
    set top [fugue::netlist::subckt $lines $cell]
    set netof [dict create]
    foreach port [dict get $ni ports] { dict set netof [string tolower $port] $port }
    dict for {net nodes} [dict get $ni nets] {
        foreach node $nodes { dict set netof [string tolower $node] $net }
    }
    # Find the two devices
    set devices [dict create]
    foreach l $top {
        if {![regexp -nocase {^n} $l]} { continue }
        lassign [regexp -all -inline {\S+} $l] name d g src b model
        set kind [expr {[string match -nocase *pmos* $model] ? "p" : [string match -nocase *nmos* $model] ? "n" : ""}]
        if {$kind eq "" || [dict exists $devices $kind]} { return "" }
        set nets {}
        foreach node [list $d $g $src $b] {
            if {![dict exists $netof [string tolower $node]]} { return "" }
            lappend nets [dict get $netof [string tolower $node]]
        }
        lassign $nets dn gn sn bn
        dict set devices $kind [dict create name $name d $dn g $gn s $sn b $bn]
    }
    if {[dict size $devices] != 2} { return "" }
    set n [dict get $devices n]
    set p [dict get $devices p]
    if {[dict get $n s] ne "VSS" || [dict get $p s] ne "VDD" || [dict get $n d] ne [dict get $p d]
        || [dict get $n g] ne [dict get $p g]} { return "" }

    # Collect the extracted capacitors by net
    set caps {}
    foreach l $top {
        set w [regexp -all -inline {\S+} $l]
        if {[regexp -nocase {^c} $l]} {
            lassign $w name a b value
            foreach node [list $a $b] {
                if {![dict exists $netof [string tolower $node]]} { fugue::fail "cell $cell: capacitor $name on node $node of no net" }
            }
            lappend caps [list [dict get $netof [string tolower $a]] [dict get $netof [string tolower $b]] \
                [spice_value $value "cell $cell capacitor $name"]]
        } elseif {[regexp -nocase {^x} $l] && [regexp {%(.+)$} [lindex $w end] -> net]} {
            set sub [fugue::netlist::subckt $lines [lindex $w end]]
            set ground [string tolower [lindex [regexp -all -inline {\S+} [lindex $sub 0]] 2]]
            foreach sl [lrange $sub 1 end-1] {
                if {![regexp -nocase {^c} $sl]} { continue }
                lassign [regexp -all -inline {\S+} $sl] name a b value
                if {([string tolower $a] eq $ground) == ([string tolower $b] eq $ground)} { continue }
                lappend caps [list $net VSS [spice_value $value "cell $cell [lindex $w end] capacitor $name"]]
            }
        }
    }
    return [dict create out [dict get $n d] in [dict get $n g] n $n p $p caps $caps]
}

# Operating-point figures of the inverter's devices, as measure lines
proc fugue::noise::device_measures {inv} {
    set lines {}
    set keys {}
    foreach kind {n p} {
        set name [string tolower [dict get $inv $kind name]]
        foreach var {gds gm cgs cgd cjdt} {
            set k dev_${kind}_$var
            lappend lines "let x_$k = @n.xdut.$name\[$var\]" "echo \"@@ID@ $k = \$&x_$k\""
            lappend keys $k
        }
    }
    return [list [join $lines \n] $keys]
}

# Hand R, C and G of one rail in one state
# The device whose source is on the rail is D, the other O.  With D on,
# the output's capacitance charges through D's linear-region resistance
# 1/g_ds and the rest (D's source overlap, capacitors from the rail to held
# nets) directly, while capacitors from the rail to the output bridge
# 1/g_ds and draw no charge.  With D off, only capacitors from the rail to
# the output charge, through O.  The series R is the resistance times the
# square of the share of C behind it (Elmore), and G_0 of an off D is its
# g_m + g_ds, since its source moves with its gate held.
proc fugue::noise::hand_rail {inv v rail level cl} {
    set dk [expr {$rail eq "VDD" ? "p" : "n"}]
    set ok [expr {$rail eq "VDD" ? "n" : "p"}]
    set out [dict get $inv out]
    set on [expr {$dk eq "p" ? !$level : $level}]
    set behind 0.0
    set direct [dict get $v dev_${dk}_cgs]
    foreach cap [dict get $inv caps] {
        lassign $cap a b c
        set ends [list $a $b]
        if {$rail in $ends && $out in $ends} {
            if {!$on} { set behind [expr {$behind + $c}] }
        } elseif {$rail in $ends} {
            set direct [expr {$direct + $c}]
        } elseif {$out in $ends && $on} {
            set behind [expr {$behind + $c}]
        }
    }
    if {$on} {
        set behind [expr {$behind + $cl + [dict get $v dev_${dk}_cgd] + [dict get $v dev_${ok}_cgd] + [dict get $v dev_${ok}_cjdt]}]
        set ron [expr {1.0 / [dict get $v dev_${dk}_gds]}]
        set g ""
    } else {
        set behind [expr {$behind + [dict get $v dev_${dk}_cjdt]}]
        set ron [expr {1.0 / [dict get $v dev_${ok}_gds]}]
        set g [expr {[dict get $v dev_${dk}_gm] + [dict get $v dev_${dk}_gds]}]
    }
    set c [expr {$direct + $behind}]
    return [dict create on $on ron $ron behind $behind direct $direct c $c \
        r [expr {$ron * ($behind / $c) ** 2}] g $g]
}

# Supply steps: second R_VDD, R_VSS and C_D
# Each rail in turn is stepped by dv over a raised-cosine ramp with the
# inputs held.  The leakage after the step (its tail average) is taken off
# in proportion to the rail's own ramp, so that the leakage conductance
# counts as no charge, as in the AC sweep.  C is the charge over dv, and R
# the first moment of the current about the ramp's middle over that charge,
# over C (Elmore), which for a linear network holds whatever the ramp.
# Where an off device's overlap capacitance is all the rail sees, R C is a
# few femtoseconds, and a straight ramp's corners or trapezoidal steps put
# errors of that size into the moment.  A smooth ramp under Gear
# integration does not, provided the steps are small: so a coarse run to
# the window's end gives the tail and the charge after the split, and a
# second run to the split takes steps of fine_hi, or fine_lo where the
# coarse run's R C is under tau_lo.
proc fugue::noise::cd_check {cell opt} {
    variable step
    foreach k {dv ton edge tstop tail lead maxstep split fine_hi fine_lo tau_lo options} { set $k [dict get $step $k] }
    lassign [head supply_step $cell $opt] h point
    set h [fugue::deck::fill $h [dict create dv [fugue::util::num $dv] \
        ton [fugue::util::num $ton] toff [fugue::util::num [expr {$ton + $edge}]] \
        edge [fugue::util::num $edge] step_options $options]]
    set fields [dict create tstop [fugue::util::num $tstop] maxstep [fugue::util::num $maxstep] \
        dv [fugue::util::num $dv] ton [fugue::util::num $ton] lfrom [fugue::util::num [expr {$ton - $lead}]] \
        tmid [fugue::util::num [expr {$ton + $edge / 2.0}]] fine_hi [fugue::util::num $fine_hi] \
        fine_lo [fugue::util::num $fine_lo] tau_lo [fugue::util::num $tau_lo] \
        tsplit [fugue::util::num [expr {$ton + $edge + $split}]] \
        tail [fugue::util::num [expr {$tstop - $tail}]] tail2 [fugue::util::num [expr {$tstop - 2 * $tail}]]]
    set keys {}
    foreach rail {dd ss} {
        foreach k {ilk tail drift q1 m1 q2 m2 fine} { lappend keys ${k}_$rail }
    }
    set out [dict create]
    foreach r [per_state $cell $h $point $fields $keys "supply step"] {
        lassign $r s v label
        set fig [dict create]
        foreach rail {dd ss} name {VDD VSS} {
            lassign [step_rc $v $rail $dv [expr {$tstop - $ton}] "$label $name"] c rr g settle
            dict set fig c$rail $c
            dict set fig r$rail $rr
            dict set fig g$rail $g
            dict set fig settle$rail $settle
        }
        dict set out [fugue::catalogue::state_name $cell $s] [dict create \
            cd [dict get $fig cdd] rvdd [dict get $fig rdd] css [dict get $fig css] rvss [dict get $fig rss] \
            gdd [dict get $fig gdd] gss [dict get $fig gss] settle_dd [dict get $fig settledd] settle_ss [dict get $fig settless] \
            fine_dd [dict get $v fine_dd] fine_ss [dict get $v fine_ss]]
    }
    return $out
}

# C, R, leakage conductance and tail drift of one rail's step
# The drift is the change of the tail current over its last two windows,
# times the window, as a share of the charge.
proc fugue::noise::step_rc {v rail dv window what} {
    set q [expr {[dict get $v q1_$rail] + [dict get $v q2_$rail]}]
    if {!($q > 0)} { fugue::fail "$what: the step drew no charge ($q C)" }
    set c [expr {$q / $dv}]
    set tau [expr {([dict get $v m1_$rail] + [dict get $v m2_$rail]) / $q}]
    set g [expr {([dict get $v tail_$rail] - [dict get $v ilk_$rail]) / $dv}]
    set settle [expr {abs([dict get $v tail_$rail] - [dict get $v drift_$rail]) * $window / $q}]
    return [list $c [expr {$tau / $c}] $g $settle]
}

# Figures on which the AC sweep and the step differ by over LIMIT
# Returns {state figure ac step} for each R_VDD, R_VSS and C_D whose step
# figure is off the AC one by more than LIMIT of the AC figure, either way.
proc fugue::noise::rc_mismatches {par step {limit ""}} {
    variable rc_limit
    if {$limit eq ""} { set limit $rc_limit }
    set out {}
    dict for {sn p} $par {
        if {![dict exists $step $sn]} { fugue::fail "state $sn: no supply-step figures" }
        foreach k {rvdd rvss cd} {
            foreach src [list $p [dict get $step $sn]] side {AC step} {
                if {![dict exists $src $k] || ![string is double -strict [dict get $src $k]]} {
                    fugue::fail "state $sn: $side figure $k is missing or not a number"
                }
            }
            if {!([dict get $p $k] > 0)} { fugue::fail "state $sn: AC figure $k is not positive" }
            set a [dict get $p $k]
            set b [dict get $step $sn $k]
            if {abs($b - $a) > $limit * $a} { lappend out [list $sn $k $a $b] }
        }
    }
    return $out
}

# ---- event transients ------------------------------------------------------

# Control block of one event point
# FINE divides the time step, for a second simulation of the same point.
# PRESET gives the start levels of the free nets (states' preset).
proc fugue::noise::event_block {cell point ev slew load {stretch 1} {fine 1} {preset {}}} {
    set c [fugue::catalogue::get $cell]
    variable t0
    set tr [ramp $slew]
    set ts [tstop $tr $load $stretch]
    if {[dict get $ev switching]} {
        set ts [expr {max($ts, $t0 + 1.5 * $tr + $stretch * [kit_window $cell [dict get $ev pin] \
            [dict get $ev out] [dict get $ev out_edge] $slew $load])}]
    }
    set alt [level_params $cell [dict get $ev before] [dict get $ev after]]
    set free [expr {[dict size $preset] ? [fugue::search::free_nets $cell] : {}}]
    dict for {net v} $preset {
        if {$net ni $free} {
            fugue::fail "$cell [dict get $ev name]: start level for '$net', which is not a free net"
        }
        dict set alt lv_[fugue::deck::param_name $net] $v
    }
    dict set alt slew $slew
    dict set alt tr $tr
    dict set alt cl $load
    set m {}
    set keys {}
    foreach o [dict get $c outputs] {
        lappend m "meas tran x_${o}_0 find v($o) at=[fugue::util::num $t0]"
        lappend m "meas tran x_${o}_1 find v($o) at=[fugue::util::num [expr {$ts - 1e-12}]]"
        lappend keys ${o}_0 ${o}_1
    }

    # Delay and transition of a switching event, charge into the input
    set pin [dict get $ev pin]
    if {[dict get $ev switching]} {
        lassign [fugue::nldm::thresholds [dict get $ev edge] [dict get $ev out_edge]] vin vout vlo vhi
        set ie [expr {[dict get $ev edge] eq "rise" ? "rise=1" : "fall=1"}]
        set oe [expr {[dict get $ev out_edge] eq "rise" ? "rise=1" : "fall=1"}]
        set out [dict get $ev out]
        lappend m "meas tran x_delay trig v($pin) val=[fugue::util::num $vin] $ie targ v($out) val=[fugue::util::num $vout] $oe"
        if {[dict get $ev out_edge] eq "rise"} {
            lappend m "meas tran x_transition trig v($out) val=[fugue::util::num $vlo] $oe targ v($out) val=[fugue::util::num $vhi] $oe"
        } else {
            lappend m "meas tran x_transition trig v($out) val=[fugue::util::num $vhi] $oe targ v($out) val=[fugue::util::num $vlo] $oe"
        }
        lappend keys delay transition
    }
    # Take the input charge over the ramp alone, because the driver sees
    # only that.  Over the whole run the charge is the gate's change of
    # state and leaves out how far the output (Miller charge) has moved.
    lappend m "let iin = -i(v$pin)"
    lappend m "meas tran x_qin integ iin from=[fugue::util::num $t0] to=[fugue::util::num [expr {$t0 + $tr}]]"
    lappend keys qin
    foreach k $keys { lappend m "echo \"@@ID@ $k = \$&x_$k\"" }
    set block [fugue::deck::fill $point [dict create alter [fugue::deck::alter_lines $alt] \
        tstep 1p tstop [fugue::util::num $ts] maxstep [fugue::util::num [expr {[maxstep $tr] / $fine}]] \
        measures [join $m \n] probes ""]]
    return [list $block $keys $tr $ts]
}

# Rail currents of one run, less leakage
# Some events leave a floating stack node that relaxes for nanoseconds at
# tens of nA, so the window runs to the transient's end.  A rail has
# settled when the mean current of every time step in the run's last tenth
# is within max(1 % of peak, 200 nA) of leakage.  Step means are judged,
# not samples, because trapezoidal ringing alternates in sign from one
# sample to the next and carries no charge.  A rail that has not settled
# is kept only where its tail decays steadily, and then the charge of the
# rest of the tail is added past the transient's end.
proc fugue::noise::process {rows t0 tr tstop lb la what} {
    variable wave_points
    variable wave_limit
    set t50 [expr {$t0 + $tr / 2.0}]
    set out [dict create t50 $t50 tstop $tstop]
    set from [expr {$tstop - 0.1 * ($tstop - $t0)}]
    set ends {}
    set open {}
    set waves [rails $rows $t50 $lb $la]
    foreach rail {vdd vss} w $waves {
        check_ringing $w $rail $what
    }
    foreach rail {vdd vss} w $waves {
        set pk 0.0
        set tpk $t0
        foreach {t i} $w {
            if {$t >= $t0 && abs($i) > abs($pk)} { set pk $i; set tpk $t }
        }
        set thr [expr {max(1e-2 * abs($pk), 2e-7)}]
        set last [last_above $w $t0 $thr]
        lappend ends $last
        if {$last > $from} { lappend open $rail }
        dict set out peak_$rail $pk
        dict set out tpeak_$rail [expr {$tpk - $t50}]
    }
    set te [tcl::mathfunc::max {*}$ends]
    dict set out settled [expr {$te - $t50}]
    foreach rail {vdd vss} w $waves {
        set win [window $w $t0]
        set q [fugue::interp::charge $win]
        set qtail 0.0
        if {$rail in $open} {
            if {[catch {tail $win $t0 [bound $q]} got]} {
                fugue::fail "$what: the rail currents are not back at leakage before the transient's end ([format %.1f [expr {$te*1e12}]] ps of [format %.1f [expr {$tstop*1e12}]] ps); [string toupper $rail] tail: $got"
            }
            lassign $got qtail close
            lappend win {*}$close
        }
        lassign [fugue::interp::extremes $win] tmax imax tmin imin
        dict set out max_$rail $imax
        dict set out min_$rail $imin
        set red [fugue::interp::reduce $win $wave_points $wave_limit]
        set rel {}
        foreach {t i} $red { lappend rel [expr {$t - $t50}] $i }
        dict set out q$rail [expr {$q + $qtail}]
        dict set out qwhole_$rail [expr {[fugue::interp::charge $w] + $qtail}]
        dict set out qtail_$rail $qtail
        dict set out w$rail $rel
    }
    return $out
}

# End of the last time step from T0 on whose mean current passes THR
proc fugue::noise::last_above {w t0 thr} {
    set last $t0
    foreach {t1 i1} [lrange $w 0 end-2] {t2 i2} [lrange $w 2 end] {
        if {$t1 >= $t0 && abs($i1 + $i2) > 2.0 * $thr} { set last $t2 }
    }
    return $last
}

# Charge of a slow tail past the transient's end
# The run's last three tenths are windows of equal length.  Their charges
# must have one sign and fall by TAIL_RATIO or more from each window to the
# next, and the tail goes on as the geometric series of the slower ratio,
# which is an exponential decay seen at the window's length.  A ratio of
# 0.8 admits an exponential of up to 4.5 tenths of the run, and refuses a
# power-law decay that begins with the event (1/t gives about 0.9), whose
# charge no exponential bounds.  Returns the
# charge and one closing point at zero current, placed so that the segment
# from the last sample carries that charge.  Fails with the figures where
# the charge passes TAIL_SHARE of BOUND or the closing segment would be
# longer than the run.
proc fugue::noise::tail {w t0 bound} {
    variable tail_ratio
    variable tail_share
    set tend [lindex $w end-1]
    set run [expr {$tend - $t0}]
    set span [expr {0.1 * $run}]
    set qs {}
    set means {}
    foreach k {3 2 1} {
        set a [expr {$tend - $k * $span}]
        set piece [list $a [fugue::interp::value_at $w $a]]
        foreach {t i} $w {
            if {$t > $a && $t < $a + $span} { lappend piece $t $i }
        }
        lappend piece [expr {$a + $span}] [fugue::interp::value_at $w [expr {$a + $span}]]
        set q [fugue::interp::charge $piece]
        lappend qs $q
        lappend means [format %.4g [expr {$q / $span * 1e9}]]
    }
    lassign $qs q1 q2 q3
    set seen "mean currents [join $means {, }] nA over the run's last three tenths"
    if {!(($q1 > 0 && $q2 > 0 && $q3 > 0) || ($q1 < 0 && $q2 < 0 && $q3 < 0))} {
        return -code error "$seen, not of one sign"
    }
    set r [expr {max($q2 / $q1, $q3 / $q2)}]
    if {$r > $tail_ratio} {
        return -code error "$seen, [format %.4g $r] of the tenth before (at most $tail_ratio)"
    }
    set qr [expr {$q3 * $r / (1.0 - $r)}]
    set lim [expr {$tail_share * $bound}]
    set left "$seen, [format %.4g $r] of the tenth before, [format %.4g [expr {$qr * 1e15}]] fC left past the end"
    if {abs($qr) > $lim} {
        return -code error "$left (at most [format %.4g [expr {$lim * 1e15}]] fC, $tail_share of the bound)"
    }
    set il [lindex $w end]
    if {$il * $q3 <= 0 || 2.0 * $qr / $il > $run} {
        return -code error "$left, but the last sample ([format %.4g [expr {$il * 1e9}]] nA) cannot carry it within the run's length"
    }
    return [list $qr [list [expr {$tend + 2.0 * $qr / $il}] 0.0]]
}

# Leakage {ivdd ivss} of the states before and after event EV
proc fugue::noise::leakage {states cell ev} {
    set out {}
    foreach side {before after} {
        set st [dict get $states [fugue::catalogue::state_name $cell [dict get $ev $side]]]
        lappend out [list [dict get $st ivdd] [dict get $st ivss]]
    }
    return $out
}

# Start levels of the free nets for event EV (its state's preset)
proc fugue::noise::preset_of {states cell ev} {
    return [dict get $states [fugue::catalogue::state_name $cell [dict get $ev before]] preset]
}

# Rail currents less leakage, before and after the 50 % crossing
proc fugue::noise::rails {rows t50 lb la} {
    set out {}
    foreach col {1 2} lbv $lb lav $la {
        set w {}
        foreach r $rows {
            set t [lindex $r 0]
            lappend w $t [expr {[lindex $r $col] - ($t < $t50 ? $lbv : $lav)}]
        }
        lappend out $w
    }
    return $out
}

# Waveform from time T0 on
# A sample within rounding of T0 is the same instant and is dropped.
proc fugue::noise::window {w t0} {
    set win [list $t0 [fugue::interp::value_at $w $t0]]
    foreach {t i} $w {
        if {$t - $t0 > 1e-9 * abs($t0)} { lappend win $t $i }
    }
    return $win
}

# Simulate event points in one pool run
# A point not back at leakage is run again with its tail doubled.
# Points that this session has run already are taken from its store, so
# timing and noise share one transient per point.
proc fugue::noise::simulate {pts opts ctx} {
    variable settle_retries
    set out [dict create]
    set asked [dict create]
    foreach p $pts {
        if {[dict exists $fugue::S points $p]} {
            dict set out $p [dict get $fugue::S points $p]
        } else {
            dict set asked $p 1
        }
    }
    set need [dict keys $asked]
    set stretch 1
    for {set k 0} {[llength $need]} {incr k} {
        lassign [simulate_once $need $opts $ctx $stretch [expr {$k < $settle_retries}]] got again
        dict for {p d} $got {
            dict set out $p $d
            dict set fugue::S points $p $d
        }
        set need $again
        set stretch [expr {$stretch * 2}]
    }
    return $out
}

# A run that stalls (BUFx2 A_fall_Y1 at 5 ps and 2.88 fF under Gear: time
# step too small at 140 ps) is run once more at half the maximum step.
proc fugue::noise::simulate_once {pts opts ctx stretch retry {fine 1}} {
    set jobs {}
    set jidx [dict create]
    set order {}
    foreach p $pts {
        lassign $p cell en slew load
        set ev [dict get $ctx $cell events $en]
        set preset [preset_of [dict get $ctx $cell states] $cell $ev]
        set key [list $cell [dict keys $preset]]
        if {![dict exists $jidx $key]} {
            lassign [head noise_tran $cell [dict get $opts $cell] [lindex $key 1]] h point
            dict set jidx $key [llength $jobs]
            lappend jobs [dict create head $h points {} point $point]
        }
        set j [dict get $jidx $key]
        lassign [event_block $cell [dict get [lindex $jobs $j] point] $ev $slew $load $stretch $fine $preset] block keys tr ts
        set half [lindex [event_block $cell [dict get [lindex $jobs $j] point] $ev $slew $load $stretch [expr {2 * $fine}] $preset] 0]
        set job [lindex $jobs $j]
        dict lappend job points [dict create block $block retry $half keys $keys wave 1 \
            label "$cell $en slew=[format %.4g [expr {$slew*1e12}]]ps load=[format %.4g [expr {$load*1e15}]]fF"]
        lset jobs $j $job
        lappend order [list $j [expr {[llength [dict get $job points]] - 1}] $p $tr $ts]
    }
    set res [fugue::ngspice::run $jobs]
    set out [dict create]
    set again {}
    variable t0
    foreach o $order {
        lassign $o j k p tr ts
        lassign $p cell en slew load
        set r [lindex $res $j $k]
        set ev [dict get $ctx $cell events $en]
        set label [dict get [lindex [dict get [lindex $jobs $j] points] $k] label]
        # check outputs before and after
        set vdd [fugue::kitinfo vdd]
        dict for {pin lv} [fugue::catalogue::outputs_of $cell [dict get $ev before]] {
            set v0 [dict get $r values ${pin}_0]
            if {abs($v0 - $lv * $vdd) > 0.1 * $vdd} { fugue::fail "$label: $pin starts at [format %.3f $v0] V, not at its state's level" }
        }
        dict for {pin lv} [fugue::catalogue::outputs_of $cell [dict get $ev after]] {
            set v1 [dict get $r values ${pin}_1]
            if {abs($v1 - $lv * $vdd) > 0.1 * $vdd} { fugue::fail "$label: $pin ends at [format %.3f $v1] V, not at the level the catalogue gives" }
        }
        lassign [leakage [dict get $ctx $cell states] $cell $ev] lb la
        if {[catch {process [dict get $r wave] $t0 $tr $ts $lb $la $label} d opt]} {
            if {$retry && [string match "*not back at leakage*" $d]} {
                lappend again $p
                continue
            }
            return -options $opt $d
        }
        foreach k {delay transition qin} {
            if {[dict exists $r values $k]} { dict set d $k [dict get $r values $k] }
        }
        dict set out $p $d
    }
    return [list $out $again]
}

# Charge bound
proc fugue::noise::bound {q} {
    variable bound_pct
    variable bound_abs
    return [expr {max($bound_pct * abs($q), $bound_abs)}]
}

# Peak bound: 5 % or 1 uA
proc fugue::noise::peak_bound {i} {
    variable bound_pct
    variable peak_abs
    return [expr {max($bound_pct * abs($i), $peak_abs)}]
}

# Grid-cell centres
proc fugue::noise::centres {s l} {
    set out {}
    foreach a [lrange $s 0 end-1] b [lrange $s 1 end] {
        set sc [expr {($a + $b) / 2.0}]
        if {[llength $l] == 1} {
            lappend out [list $sc [lindex $l 0] [lsearch -exact $s $a] 0]
        } else {
            set j 0
            foreach c [lrange $l 0 end-1] d [lrange $l 1 end] {
                lappend out [list $sc [expr {($c + $d) / 2.0}] [lsearch -exact $s $a] $j]
                incr j
            }
        }
    }
    return $out
}

# Table of one figure over an event grid
proc fugue::noise::table {cell en e points key} {
    set tab {}
    foreach s [dict get $e slews] {
        set row {}
        foreach l [dict get $e loads] {
            lappend row [dict get $points [list $cell $en $s $l] $key]
        }
        lappend tab $row
    }
    return $tab
}

# ---- fugue::char_noise -----------------------------------------------------

proc fugue::char_noise {args} {
    set o [dict create -grid kit -jobs ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} { fugue::fail "fugue::char_noise: unknown option '$k'" }
        dict set o $k $v
    }
    if {[dict get $o -grid] ne "kit"} { fugue::fail "fugue::char_noise: -grid [dict get $o -grid]: only the kit's grid is known" }
    if {[dict get $o -jobs] ne ""} { fugue::jobs [dict get $o -jobs] }
    set cells [fugue::noise::cells]
    set opts [dict create]
    foreach cell $cells { dict set opts $cell [fugue::noise::char_opt $cell] }
    set ctx [fugue::noise::characterise $cells $opts]
    dict set fugue::S noise $ctx
    set left [fugue::noise::left_out_rows $ctx]
    puts "noise: left out of the written model: [expr {[llength $left] ? "" : "none"}]"
    foreach l $left { puts "  $l" }
    return $ctx
}

# Characterise the cells' events
proc fugue::noise::characterise {cells opts} {
    variable axis_limit
    variable centre_share
    set ctx [dict create]
    fugue::stage "noise states and leakage" {
        foreach cell $cells {
            dict set ctx $cell states [states $cell [dict get $opts $cell]]
        }
    }
    fugue::stage "noise parasitics (AC)" {
        foreach cell $cells {
            dict set ctx $cell parasitics [parasitics $cell [dict get $opts $cell]]
        }
    }
    fugue::stage "noise C_D second simulation" {
        foreach cell $cells {
            dict set ctx $cell cd_step [cd_check $cell [dict get $opts $cell]]
        }
    }
    # set up event grids
    foreach cell $cells {
        foreach ev [fugue::catalogue::events $cell] {
            set en [dict get $ev name]
            lassign [kit_axes $cell $ev] s l
            dict set ev slews $s
            dict set ev loads $l
            dict set ev kit_slews $s
            dict set ev kit_loads $l
            dict set ev status open
            dict set ev added 0
            dict set ctx $cell events $en $ev
        }
    }
    set points [dict create]
    set round 0
    while {1} {
        incr round
        # collect grid and centre points
        set need {}
        foreach cell $cells {
            dict for {en e} [dict get $ctx $cell events] {
                if {[dict get $e status] ne "open"} { continue }
                foreach s [dict get $e slews] {
                    foreach l [dict get $e loads] {
                        set p [list $cell $en $s $l]
                        if {![dict exists $points $p]} { lappend need $p }
                    }
                }
                foreach c [centres [dict get $e slews] [dict get $e loads]] {
                    set p [list $cell $en [lindex $c 0] [lindex $c 1]]
                    if {![dict exists $points $p]} { lappend need $p }
                }
            }
        }
        if {![llength $need]} { break }
        set nneed [llength $need]
        fugue::stage "noise events round $round ($nneed points)" {
            set points [dict merge $points [simulate $need $opts $ctx]]
        }
        # check open events at their centres
        foreach cell $cells {
            dict for {en e} [dict get $ctx $cell events] {
                if {[dict get $e status] ne "open"} { continue }
                set s [dict get $e slews]
                set l [dict get $e loads]
                set tabs [dict create]
                foreach rail {vdd vss} { dict set tabs $rail [table $cell $en $e $points q$rail] }
                set miss_s {}
                set miss_l {}
                set worst 0.0
                set worst_at ""
                foreach c [centres $s $l] {
                    lassign $c sc lc i j
                    set pc [dict get $points [list $cell $en $sc $lc]]
                    foreach rail {vdd vss} {
                        set qi [lindex [fugue::interp::bilinear $s $l [dict get $tabs $rail] $sc $lc] 0]
                        set qc [dict get $pc q$rail]
                        set r [expr {abs($qi - $qc) / [bound $qc]}]
                        if {$r > $worst} {
                            set worst $r
                            set worst_at [format "%s slew %.4g ps load %.4g fF" $rail [expr {$sc*1e12}] [expr {$lc*1e15}]]
                        }
                        if {$r > $centre_share} {
                            lappend miss_s [list $r $i]
                            if {[llength $l] > 1} { lappend miss_l [list $r $j] }
                        }
                    }
                }
                dict set e centre_worst $worst
                dict set e centre_worst_at $worst_at
                if {![llength $miss_s]} {
                    dict set e status ok
                } else {
                    set ns [grow $s $miss_s]
                    set nl [expr {[llength $l] > 1 ? [grow $l $miss_l] : $l}]
                    if {$ns eq $s && $nl eq $l} {
                        dict set e status left_out
                    } else {
                        dict set e added [expr {[dict get $e added] + [llength $ns] - [llength $s] + [llength $nl] - [llength $l]}]
                        dict set e slews $ns
                        dict set e loads $nl
                    }
                }
                dict set ctx $cell events $en $e
            }
        }
    }
    # keep each simulated grid
    foreach cell $cells {
        dict for {en e} [dict get $ctx $cell events] {
            set grid {}
            foreach s [dict get $e slews] {
                foreach l [dict get $e loads] {
                    dict set grid [list $s $l] [dict get $points [list $cell $en $s $l]]
                }
            }
            dict set e grid $grid
            dict set ctx $cell events $en $e
        }
    }
    return $ctx
}

# Add midpoints of missing intervals, worst first
proc fugue::noise::grow {ax miss} {
    variable axis_limit
    set best [dict create]
    foreach m $miss {
        lassign $m r i
        if {![dict exists $best $i] || [dict get $best $i] < $r} { dict set best $i $r }
    }
    set order [lsort -real -decreasing -index 1 [lmap {k v} $best {list $k $v}]]
    set new $ax
    foreach kv $order {
        if {[llength $new] >= $axis_limit} { break }
        set i [lindex $kv 0]
        lappend new [expr {([lindex $ax $i] + [lindex $ax [expr {$i + 1}]]) / 2.0}]
    }
    return [lsort -real -unique $new]
}

# Left-out rows with their errors
proc fugue::noise::left_out_rows {ctx} {
    set out {}
    dict for {cell c} $ctx {
        dict for {en e} [dict get $c events] {
            if {[dict get $e status] eq "left_out"} {
                lappend out [format "left_out:noise/%s/%s  centre charge error %.2f of the bound at %s, with %d x %d grid points" \
                    $cell $en [dict get $e centre_worst] [dict get $e centre_worst_at] \
                    [llength [dict get $e slews]] [llength [dict get $e loads]]]
            }
        }
    }
    return $out
}


# ---- playback: the model read back from Liberty, as a SPICE subcircuit ------

# Interpolated waveforms of an event
# Times and charge are interpolated bilinearly in slew and load, the
# currents' amplitudes bilinearly in 1/slew and load, because a current that
# follows the input ramp falls as 1/slew.  Each grid waveform starts at its
# input ramp's start, and its times are from the ramp's 50 % crossing, so
# the ramp ends at minus its first time.  Both ramp ends are marks of the blend.
proc fugue::noise::model_at {ev slew load} {
    set s [dict get $ev slews]
    set l [dict get $ev loads]
    if {![dict get $ev switching]} { set load [lindex $l 0] }
    if {$slew <= 0} { fugue::fail "model at a slew of $slew s" }
    lassign [fugue::interp::weights $s $l $slew $load] ws outside
    set inv [lmap x $s { expr {-1.0 / $x} }]
    lassign [fugue::interp::weights $inv $l [expr {-1.0 / $slew}] $load] as
    set out {}
    foreach rail {wvdd wvss} {
        set waves {}
        set ks {}
        set amps {}
        set marks {}
        foreach w $ws a $as {
            lassign $w i j k
            if {$k == 0.0 && [lindex $a 2] == 0.0} { continue }
            set wave [dict get $ev grid [list [lindex $s $i] [lindex $l $j]] $rail]
            set t0 [lindex $wave 0]
            if {$t0 >= 0} { fugue::fail "grid waveform at [lindex $s $i] s starts at $t0 s, not before its input's 50 % crossing" }
            lappend waves $wave
            lappend ks $k
            lappend amps [lindex $a 2]
            lappend marks [list $t0 [expr {-$t0}]]
        }
        lappend out [fugue::interp::blend $waves $ks $amps $marks]
    }
    lappend out $outside
    return $out
}

# Playback subcircuit of one event instance
proc fugue::noise::subckt {name par wvdd wvss tref} {
    set L [list ".subckt $name VDD VSS"]
    lappend L "rvdd VDD p [fugue::util::num [dict get $par rvdd]]"
    lappend L "rvss VSS n [fugue::util::num [dict get $par rvss]]"
    lappend L "cd p n [fugue::util::num [dict get $par cd]]"
    foreach src {ivdd ivss} nodes {"p 0" "0 n"} w [list $wvdd $wvss] {
        set pts {}
        foreach {t i} $w {
            set ta [expr {$t + $tref}]
            if {$ta < 0} { fugue::fail "subcircuit $name: waveform starts before time 0 ($ta s)" }
            lappend pts [format %.9g $ta] [format %.9g $i]
        }
        set line "$src $nodes pwl("
        set k 0
        foreach {a b} $pts {
            if {$k && $k % 6 == 0} { lappend L $line; set line "+" }
            append line " $a $b"
            incr k
        }
        lappend L "$line )"
    }
    lappend L ".ends $name"
    return [join $L \n]
}
