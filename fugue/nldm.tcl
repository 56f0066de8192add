# NLDM timing

namespace eval fugue::nldm {
    # table bound: 5 % or 2 ps
    variable bound_pct 0.05
    variable bound_time 2e-12
    # centre miss: over half the bound
    variable centre_share 0.5
}

# Threshold voltages {input output slew_low slew_high} of an arc's edges
proc fugue::nldm::thresholds {in_edge out_edge} {
    set h [fugue::kitinfo header]
    set vdd [fugue::kitinfo vdd]
    set out {}
    foreach key [list input_threshold_pct_$in_edge output_threshold_pct_$out_edge \
                     slew_lower_threshold_pct_$out_edge slew_upper_threshold_pct_$out_edge] {
        lappend out [expr {[dict get $h $key] / 100.0 * $vdd}]
    }
    return $out
}

# Delay and slew bound
proc fugue::nldm::bound {x} {
    variable bound_pct
    variable bound_time
    return [expr {max($bound_pct * abs($x), $bound_time)}]
}

# Arcs of a cell with their switching events
# An arc is one output edge of a catalogue arc; its events are the side
# states in which the related pin's edge switches the output that way.
proc fugue::nldm::arcs {cell} {
    set out [dict create]
    set events [fugue::catalogue::events $cell]
    set byname [dict create]
    foreach ev $events { dict set byname [dict get $ev name] $ev }
    foreach a [fugue::catalogue::get $cell arcs] {
        lassign $a pin o type sense edges
        if {$edges eq ""} { set edges {rise fall} }
        foreach oe $edges {
            set evs {}
            foreach ev $events {
                if {[dict get $ev pin] eq $pin && [dict get $ev switching]
                        && [dict get $ev out] eq $o && [dict get $ev out_edge] eq $oe} {
                    lappend evs [dict get $ev name]
                }
            }
            if {![llength $evs]} { fugue::fail "cell $cell: arc $pin -> $o ($type) has no event that makes $o $oe" }
            set edge [dict get $byname [lindex $evs 0] edge]
            lassign [fugue::noise::kit_grid $cell $pin $o $oe] s l
            dict set out "$pin $o $oe" [dict create pin $pin out $o type $type sense $sense \
                edge $edge out_edge $oe events $evs slews $s loads $l kit_slews $s kit_loads $l \
                status open added 0]
        }
    }

    # Give the edges of one timing group one index
    dict for {gk keys} [timing_groups $out] {
        set s {}
        set l {}
        foreach ak $keys {
            lappend s {*}[dict get $out $ak slews]
            lappend l {*}[dict get $out $ak loads]
        }
        set s [lsort -real -unique $s]
        set l [lsort -real -unique $l]
        foreach ak $keys {
            dict set out $ak slews $s
            dict set out $ak loads $l
        }
    }
    return $out
}

# Arc keys by timing group {pin out type}, whose rise and fall tables share
# one index
proc fugue::nldm::timing_groups {arcs} {
    set out [dict create]
    dict for {ak a} $arcs {
        dict lappend out [list [dict get $a pin] [dict get $a out] [dict get $a type]] $ak
    }
    return $out
}

# One refinement step of a timing group's arcs on their shared index
# The open arcs are checked at the centres; the misses of every edge grow
# the one index, and a grown index reopens every edge of the group so that
# its new points are simulated.  An edge that still misses when the index
# can grow no more is left out.
proc fugue::nldm::refine_group {group points cell} {
    set open 0
    set ms {}
    set ml {}
    set missing {}
    dict for {ak a} $group {
        if {[dict get $a status] ne "open"} { continue }
        incr open
        lassign [centre_check $a $points $cell] worst where m1 m2
        dict set group $ak centre_worst $worst
        dict set group $ak centre_worst_at $where
        if {[llength $m1]} { lappend missing $ak }
        lappend ms {*}$m1
        lappend ml {*}$m2
    }
    if {!$open} { return $group }

    set a [lindex [dict values $group] 0]
    set s [dict get $a slews]
    set l [dict get $a loads]
    dict for {ak a} $group {
        if {[dict get $a slews] ne $s || [dict get $a loads] ne $l} {
            fugue::fail "cell $cell: arcs [join [dict keys $group] {, }] of one timing group have different indexes"
        }
    }
    if {![llength $missing]} {
        dict for {ak a} $group {
            if {[dict get $a status] eq "open"} { dict set group $ak status ok }
        }
        return $group
    }
    set ns [fugue::noise::grow $s $ms]
    set nl [fugue::noise::grow $l $ml]
    if {$ns eq $s && $nl eq $l} {
        dict for {ak a} $group {
            if {[dict get $a status] ne "open"} { continue }
            dict set group $ak status [expr {$ak in $missing ? "left_out" : "ok"}]
        }
        return $group
    }
    set added [expr {[llength $ns] - [llength $s] + [llength $nl] - [llength $l]}]
    dict for {ak a} $group {
        if {[dict get $a status] eq "left_out"} { continue }
        dict set group $ak status open
        dict set group $ak slews $ns
        dict set group $ak loads $nl
        dict set group $ak added [expr {[dict get $a added] + $added}]
    }
    return $group
}

# Slowest side state at each grid point
# Returns {delay transition event} tables; the transition is the one of the
# side state whose delay is largest.
proc fugue::nldm::slowest {arc points cell} {
    set dt {}
    set tt {}
    set et {}
    foreach s [dict get $arc slews] {
        set dr {}
        set tr {}
        set er {}
        foreach l [dict get $arc loads] {
            set best ""
            foreach en [dict get $arc events] {
                set p [dict get $points [list $cell $en $s $l]]
                if {$best eq "" || [dict get $p delay] > [lindex $best 0]} {
                    set best [list [dict get $p delay] [dict get $p transition] $en]
                }
            }
            lappend dr [lindex $best 0]
            lappend tr [lindex $best 1]
            lappend er [lindex $best 2]
        }
        lappend dt $dr
        lappend tt $tr
        lappend et $er
    }
    return [list $dt $tt $et]
}

# Worst centre miss of an arc, in shares of the bound
# Returns {worst where miss_slews miss_loads}, the misses as {ratio interval}.
proc fugue::nldm::centre_check {arc points cell} {
    variable centre_share
    set s [dict get $arc slews]
    set l [dict get $arc loads]
    set worst 0.0
    set where ""
    set ms {}
    set ml {}
    foreach en [dict get $arc events] {
        foreach key {delay transition} {
            set tab [fugue::noise::table $cell $en $arc $points $key]
            foreach c [fugue::noise::centres $s $l] {
                lassign $c sc lc i j
                set got [dict get $points [list $cell $en $sc $lc] $key]
                set est [lindex [fugue::interp::bilinear $s $l $tab $sc $lc] 0]
                set r [expr {abs($est - $got) / [bound $got]}]
                if {$r > $worst} {
                    set worst $r
                    set where [format "%s %s slew %.4g ps load %.4g fF (table %.4g ps, run %.4g ps)" $en $key \
                        [expr {$sc * 1e12}] [expr {$lc * 1e15}] [expr {$est * 1e12}] [expr {$got * 1e12}]]
                }
                if {$r > $centre_share} {
                    lappend ms [list $r $i]
                    lappend ml [list $r $j]
                }
            }
        }
    }
    return [list $worst $where $ms $ml]
}

# ---- fugue::char_timing ----------------------------------------------------

proc fugue::char_timing {args} {
    set o [dict create -jobs "" -constraints 1 -skip_constraints {} -seed ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} { fugue::fail "fugue::char_timing: unknown option '$k'" }
        dict set o $k $v
    }
    if {[dict get $o -jobs] ne ""} { fugue::jobs [dict get $o -jobs] }
    set h [fugue::kitinfo header]
    if {[dict get $h slew_derate_from_library] != 1} {
        fugue::fail "fugue::char_timing: the kit's slew_derate_from_library is [dict get $h slew_derate_from_library]; only 1 is supported"
    }
    set cells [fugue::noise::cells]
    foreach cell [dict get $o -skip_constraints] {
        if {$cell ni $cells} { fugue::fail "fugue::char_timing: -skip_constraints names $cell, which is not a cell of the session" }
    }
    set seed ""
    if {[dict get $o -seed] ne ""} { set seed [fugue::search::seed_read [dict get $o -seed]] }
    set opts [dict create]
    foreach cell $cells { dict set opts $cell [fugue::noise::char_opt $cell] }
    set ctx [fugue::nldm::characterise $cells $opts [dict get $o -constraints] [dict get $o -skip_constraints] $seed]
    dict set fugue::S timing $ctx
    dict unset fugue::S seed
    if {$seed ne ""} {
        dict set fugue::S seed [dict create file [file normalize [dict get $seed file]] digest [dict get $seed digest]]
    }
    set left [fugue::nldm::left_out_rows $ctx]
    puts "timing: left out of the written library: [expr {[llength $left] ? "" : "none"}]"
    foreach l $left { puts "  $l" }
    return $ctx
}

# Characterise delays, slews, energy, capacitance and leakage
# CONSTRAINTS 0 leaves the constraint searches out, for tests of the other
# tables, and SKIP names cells whose constraint tables are left out.  SEED
# is a seed library from fugue::search::seed_read, or "" to search cold.
proc fugue::nldm::characterise {cells opts {constraints 1} {skip {}} {seed ""}} {
    set ctx [dict create]
    set searched {}
    foreach cell $cells {
        if {!$constraints || $cell in $skip || [fugue::catalogue::get $cell kind] eq "comb"} { continue }
        lappend searched $cell
    }

    # Check the seed before any run
    if {$seed ne ""} { fugue::search::seed_check $seed $searched }

    # Leakage comes from the operating point, because some floating nodes
    # charge through leakage for far longer than a transient runs.  The
    # current is read where it returns (fugue::noise::parasitics).
    fugue::stage "timing states and leakage" {
        foreach cell $cells {
            dict set ctx $cell states [fugue::noise::states $cell [dict get $opts $cell]]
            dict set ctx $cell dc [fugue::noise::parasitics $cell [dict get $opts $cell]]
        }
    }
    foreach cell $cells {
        foreach ev [fugue::catalogue::events $cell] {
            dict set ctx $cell events [dict get $ev name] $ev
        }
        dict set ctx $cell arcs [arcs $cell]
    }

    # Refine the delay grids
    set seen [dict create]
    set counts [dict create]
    foreach cell $cells { dict set counts $cell [dict create grid 0 centre 0 refine 0 passive 0] }
    set round 0
    while {1} {
        incr round
        set need {}
        foreach cell $cells {
            dict for {ak a} [dict get $ctx $cell arcs] {
                if {[dict get $a status] ne "open"} { continue }
                set pts {}
                foreach s [dict get $a slews] {
                    foreach l [dict get $a loads] { lappend pts [list $s $l] }
                }
                set ng [llength $pts]
                foreach c [fugue::noise::centres [dict get $a slews] [dict get $a loads]] {
                    lappend pts [lrange $c 0 1]
                }
                foreach en [dict get $a events] {
                    set k 0
                    foreach sl $pts {
                        set p [list $cell $en {*}$sl]
                        if {![dict exists $seen $p]} {
                            lappend need $p
                            dict set seen $p 1
                            set kind [expr {$round > 1 ? "refine" : ($k < $ng ? "grid" : "centre")}]
                            dict set counts $cell $kind [expr {[dict get $counts $cell $kind] + 1}]
                        }
                        incr k
                    }
                }
            }
        }
        if {![llength $need]} { break }
        fugue::stage "timing arcs round $round ([llength $need] points)" {
            fugue::noise::simulate $need $opts $ctx
        }
        set points [dict get $fugue::S points]
        foreach cell $cells {
            dict for {gk keys} [timing_groups [dict get $ctx $cell arcs]] {
                set group [dict create]
                foreach ak $keys { dict set group $ak [dict get $ctx $cell arcs $ak] }
                dict for {ak a} [refine_group $group $points $cell] {
                    dict set ctx $cell arcs $ak $a
                }
            }
        }
    }

    # Run the events that leave the outputs still, at the kit's slews
    set need {}
    foreach cell $cells {
        dict for {en ev} [dict get $ctx $cell events] {
            if {[dict get $ev switching]} { continue }
            lassign [fugue::noise::kit_slews $cell [dict get $ev pin]] s cmin
            dict set ctx $cell events $en passive [list $s $cmin]
            foreach x $s { lappend need [list $cell $en $x $cmin] }
            dict set counts $cell passive [expr {[dict get $counts $cell passive] + [llength $s]}]
        }
    }
    fugue::stage "timing passive events ([llength $need] points)" {
        fugue::noise::simulate $need $opts $ctx
    }

    # Search the constraints, relaxed delays from the delay runs
    set specs [dict create]
    foreach cell $searched {
        dict set specs $cell [relaxed $cell [dict get $ctx $cell] [dict get $opts $cell]]
    }
    set cons [expr {[dict size $specs] ? [fugue::search::constraints $specs $seed] : {}}]

    # Gather the tables
    foreach cell $cells {
        dict set ctx $cell counts [dict get $counts $cell]
        set c [dict get $ctx $cell]
        dict set ctx $cell tables [tables $cell $c $fugue::S]
        if {[dict exists $cons $cell]} {
            dict set ctx $cell tables constraints [dict get $cons $cell]
        }
    }
    return $ctx
}

# Constraint search input of a cell: {opt relaxed load}
# The relaxed delays are each arc's slowest side state at the kit's
# smallest load, by the related pin's slew: CLK to output for flops, the
# opening edge and D to Q through the open latch, CLK to GCLK.
proc fugue::nldm::relaxed {cell c opt} {
    lassign [fugue::search::pins $cell] clock
    lassign [fugue::noise::kit_slews $cell $clock] - load
    set relaxed [dict create]
    dict for {ak a} [dict get $c arcs] {
        set j [lsearch -exact -real [dict get $a loads] $load]
        if {$j < 0} {
            fugue::fail "cell $cell: arc $ak has no load [fugue::util::num $load] for the relaxed delays"
        }
        set dt [lindex [slowest $a [dict get $fugue::S points] $cell] 0]
        set pairs {}
        foreach s [dict get $a slews] row $dt { lappend pairs $s [lindex $row $j] }
        dict set relaxed [list [dict get $a pin] [dict get $a out_edge]] $pairs
    }
    return [list $opt $relaxed $load]
}

# Energy of an event point, less the load's C*V^2 where it charges it
proc fugue::nldm::energy {ev p load} {
    set vdd [fugue::kitinfo vdd]
    set e [expr {$vdd * [dict get $p qwhole_vdd]}]
    if {[dict get $ev switching] && [dict get $ev out_edge] eq "rise"} {
        set e [expr {$e - $load * $vdd * $vdd}]
    }
    return $e
}

# Written tables of one cell from its simulated points
proc fugue::nldm::tables {cell c session} {
    set points [dict get $session points]
    set vdd [fugue::kitinfo vdd]
    set out [dict create]

    # Delay, transition and output energy per arc
    dict for {ak a} [dict get $c arcs] {
        if {[dict get $a status] ne "ok"} { continue }
        lassign [slowest $a $points $cell] dt tt et
        set energy [dict create]
        set whens [dict create]
        foreach en [dict get $a events] {
            set ev [dict get $c events $en]
            dict set whens $en [dict get $ev when]
            set tab {}
            foreach s [dict get $a slews] {
                set row {}
                foreach l [dict get $a loads] {
                    lappend row [energy $ev [dict get $points [list $cell $en $s $l]] $l]
                }
                lappend tab $row
            }
            dict set energy $en $tab
        }
        dict set out arcs $ak [dict merge $a [dict create delay $dt transition $tt slowest $et energy $energy whens $whens]]
    }

    # Input energy when the outputs stay, 0 where they switch
    set cat [fugue::catalogue::get $cell]
    foreach pin [dict get $cat inputs] {
        set groups [dict create]
        dict for {en ev} [dict get $c events] {
            if {[dict get $ev pin] ne $pin} { continue }
            set w [dict get $ev when]
            if {[dict get $ev switching]} {
                dict set groups $w [dict get $ev edge] 0
            } else {
                lassign [dict get $ev passive] slews cmin
                set vals {}
                foreach s $slews {
                    lappend vals [energy $ev [dict get $points [list $cell $en $s $cmin]] $cmin]
                }
                dict set groups $w [dict get $ev edge] [list $slews $vals]
            }
        }
        dict set out pin_power $pin $groups
    }

    # Capacitance over every point of the pin's events
    foreach pin [dict get $cat inputs] {
        dict set out capacitance $pin [capacitance_range "cell $cell pin $pin" [pin_charges $cell $c $points $pin $vdd]]
    }

    # Leakage power per state
    set leak [dict create]
    dict for {sn st} [dict get $c dc] {
        dict set leak [fugue::catalogue::when_of $cell [dict get $st state]] [expr {[dict get $st idc] * $vdd}]
    }
    dict set out leakage $leak
    return $out
}

# Charge over swing of PIN at every simulated point of its events
# Returns {edge capacitance {event slew load}} triples.  A switching event
# is taken over its arc's whole index, refinement points included, and an
# event that leaves the outputs still over its slews at the smallest load.
proc fugue::nldm::pin_charges {cell c points pin vdd} {
    set out {}
    dict for {en ev} [dict get $c events] {
        if {[dict get $ev pin] ne $pin} { continue }
        set edge [dict get $ev edge]
        if {[dict get $ev switching]} {
            set a [dict get $c arcs "$pin [dict get $ev out] [dict get $ev out_edge]"]
            set slews [dict get $a slews]
            set loads [dict get $a loads]
        } else {
            lassign [dict get $ev passive] slews cmin
            set loads [list $cmin]
        }
        set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
        foreach s $slews {
            foreach l $loads {
                set what [format "cell %s pin %s: %s at %.4g ps, %.4g fF" $cell $pin $en [expr {$s * 1e12}] [expr {$l * 1e15}]]
                set p [list $cell $en $s $l]
                if {![dict exists $points $p qin]} { fugue::fail "$what: no input charge was measured" }
                set q [fugue::util::number [dict get $points $p qin] "$what: input charge"]
                set cap [expr {$sign * $q / $vdd}]
                if {!($cap > 0.0)} { fugue::fail "$what: input charge $q C has the wrong sign for a $edge edge" }
                lappend out $edge $cap [list $en $s $l]
            }
        }
    }
    return $out
}

# Capacitance of a pin from {edge capacitance point ...}
# Returns per edge the greatest value (rise, fall), the least and the
# greatest (rise_range, fall_range) and the points they were taken at
# (rise_at, fall_at).  Equal values are ordered by their points, so the
# result does not depend on the order of the entries.
proc fugue::nldm::capacitance_range {what caps} {
    if {[llength $caps] % 3} { fugue::fail "$what: capacitance entries are not {edge value point} triples" }
    set out [dict create]
    foreach edge {rise fall} {
        set vals {}
        foreach {e c at} $caps {
            if {$e ni {rise fall}} { fugue::fail "$what: capacitance of an event with edge '$e'" }
            if {$e eq $edge} { lappend vals [list [fugue::util::number $c "$what: $edge capacitance at $at"] $at] }
        }
        if {![llength $vals]} { fugue::fail "$what: no $edge event to take a capacitance from" }
        set vals [lsort -real -index 0 [lsort -index 1 $vals]]
        lassign [lindex $vals 0] least least_at
        lassign [lindex $vals end] greatest greatest_at
        dict set out $edge $greatest
        dict set out ${edge}_range [list $least $greatest]
        dict set out ${edge}_at [list $least_at $greatest_at]
    }
    return $out
}

# Left-out rows with their errors
proc fugue::nldm::left_out_rows {ctx} {
    set out {}
    set corner [fugue::kitinfo corner_name]
    dict for {cell c} $ctx {
        set worst ""
        dict for {ak a} [dict get $c arcs] {
            if {[dict get $a status] eq "left_out"} {
                lappend worst [format "%s: centre error %.2f of the bound at %s, %d x %d grid points" \
                    $ak [dict get $a centre_worst] [dict get $a centre_worst_at] \
                    [llength [dict get $a slews]] [llength [dict get $a loads]]]
            }
        }
        if {[llength $worst]} {
            lappend out "fugue:liberty:$cell/$corner/present  [join $worst {; }]"
        }
    }
    return $out
}

# Cells written to the library
proc fugue::nldm::written_cells {ctx} {
    set out {}
    dict for {cell c} $ctx {
        set ok 1
        dict for {ak a} [dict get $c arcs] {
            if {[dict get $a status] ne "ok"} { set ok 0 }
        }
        if {$ok} { lappend out $cell }
    }
    return $out
}
