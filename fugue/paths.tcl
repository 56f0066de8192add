# Timed paths and SDF of a case: OpenSTA on a Liberty against the
# transistor run at ideal rails

namespace eval fugue::paths {
    variable sta_script sta/paths.tcl
}

# ---- path ends ---------------------------------------------------------------

# Path ends of a case: the output of each clock gate and of each flop.
# Returns {{inst INST cell CELL pin PIN net NET kind icg|flop} ...}.
proc fugue::paths::ends {case} {
    set out {}
    dict for {name d} [dict get $case instances] {
        set cell [dict get $d cell]
        set kind [fugue::catalogue::get $cell kind]
        if {$kind ni {icg flop}} { continue }
        foreach pin [fugue::catalogue::get $cell outputs] {
            if {![dict exists $d pins $pin]} { fugue::fail "case [dict get $case path]: $name has no net on $pin" }
            lappend out [dict create inst $name cell $cell pin $pin net [dict get $d pins $pin] kind $kind]
        }
    }
    if {![llength $out]} { fugue::fail "case [dict get $case path]: no clock gate or flop to time" }
    return $out
}

# The CLK edge that launches an end's EDGE: a clock gate's output follows
# CLK's own edge, and a flop, clocked on the rising edge through the gate,
# switches on CLK's rise
proc fugue::paths::launch_edge {kind edge} {
    switch -- $kind {
        icg { return $edge }
        flop { return rise }
        default { fugue::fail "path end of kind '$kind': no launching edge" }
    }
}

# 50 % times of CLK's edges in the stimulus: {rise {T ...} fall {T ...}}
proc fugue::paths::clock_edges {s} {
    set e [fugue::collapse::input_edges $s]
    if {![dict exists $e CLK]} { fugue::fail "stimulus [dict get $s path]: no CLK" }
    set out [dict create rise {} fall {}]
    foreach pair [dict get $e CLK edges] {
        lassign $pair t level
        dict lappend out [expr {$level ? "rise" : "fall"}] $t
    }
    return $out
}

# Time of the latest CLK EDGE at or before T
proc fugue::paths::launch_time {clock edge t} {
    set best ""
    foreach c [dict get $clock $edge] {
        if {$c <= $t && ($best eq "" || $c > $best)} { set best $c }
    }
    if {$best eq ""} { fugue::fail "no CLK $edge before [fugue::util::num $t] s to launch an edge" }
    return $best
}

# Count of each end's edges in the window [W0, W1] from the schedule:
# {NET {rise N fall N}}
proc fugue::paths::expected {ends events w0 w1} {
    set out [dict create]
    foreach e $ends { dict set out [dict get $e net] [dict create rise 0 fall 0] }
    foreach ev $events {
        if {![dict get $ev switching]} { continue }
        set t [dict get $ev out_time]
        if {$t < $w0 || $t > $w1} { continue }
        foreach e $ends {
            if {[dict get $e inst] eq [dict get $ev inst] && [dict get $e pin] eq [dict get $ev out]} {
                dict set out [dict get $e net] [dict get $ev out_edge] \
                    [expr {[dict get $out [dict get $e net] [dict get $ev out_edge]] + 1}]
            }
        }
    }
    return $out
}

# ---- the transistor run at ideal rails -------------------------------------------

# Name of the measure of the K-th EDGE crossing of NET
proc fugue::paths::measure_name {net edge k} {
    return "x_[string tolower $net]_${edge}_$k"
}

# Measures of every expected crossing: the K-th 50 % crossing of each end's
# net after TD
proc fugue::paths::measures {counts td} {
    set half [expr {[fugue::kitinfo vdd] / 2.0}]
    set L {}
    set keys {}
    dict for {net c} $counts {
        foreach edge {rise fall} {
            for {set k 1} {$k <= [dict get $c $edge]} {incr k} {
                set m [measure_name $net $edge $k]
                lappend L "meas tran $m when v($net)=$half $edge=$k td=[fugue::util::num $td]" "echo \"@@ID@ $m = \$&$m\""
                lappend keys $m
            }
        }
    }
    return [list [join $L \n] $keys]
}

# Deck of CASE as transistors at ideal rails, with the stimulus's sources
# and initial state and the collapse's maximum step, measuring and writing
# the end nets NETS
proc fugue::paths::ideal_deck {case s states opt tstop measures nets} {
    set maxstep $fugue::collapse::maxstep
    lassign [fugue::collapse::case_circuit $case [fugue::collapse::input_edges $s] [dict get $s slew]] sources circuit
    lassign [fugue::deck::template ideal_tran] circ point
    set head [fugue::deck::fill $circ [dict create what "transistor run of [file tail [dict get $case path]]" \
        corner [fugue::kitinfo corner_name] header [dict get $opt header] includes [dict get $opt includes] \
        sources $sources circuit $circuit ic [fugue::collapse::ic_lines $case $states] \
        options [fugue::collapse::case_options $case]]]
    set block [fugue::deck::fill $point [dict create tstep [fugue::util::num [expr {$maxstep / 2.0}]] \
        tstop [fugue::util::num $tstop] maxstep [fugue::util::num $maxstep] measures $measures \
        nets [join [lmap n $nets { string cat "v($n)" }] " "]]]
    return [list $head $block]
}

# Crossings of LEVEL by column COL of ROWS in [T0, T1], straight lines
# between samples: {{TIME rise|fall} ...}
proc fugue::paths::crossings {rows col level t0 t1} {
    set out {}
    set prev {}
    foreach r $rows {
        if {[llength $r] <= $col} { fugue::fail "a waveform row of [llength $r] values has no column $col" }
        set t [lindex $r 0]
        set v [lindex $r $col]
        if {$prev ne ""} {
            lassign $prev ta va
            if {($va < $level) != ($v < $level)} {
                set tc [expr {$ta + ($level - $va) * ($t - $ta) / ($v - $va)}]
                if {$tc >= $t0 && $tc <= $t1} { lappend out [list $tc [expr {$v > $va ? "rise" : "fall"}]] }
            }
        }
        set prev [list $t $v]
    }
    return $out
}

# Arrivals of the transistor run: for each end and edge, each measured
# crossing less the time of the CLK edge that launches it.  The run's own
# count of crossings in the window must equal the schedule's.
# Returns {NET {rise {{ARRIVAL TIME} ...} fall {...}}}.
proc fugue::paths::arrivals {run ends counts clock w0 w1} {
    set half [expr {[fugue::kitinfo vdd] / 2.0}]
    set col 0
    foreach e $ends {
        incr col
        set net [dict get $e net]
        set seen [crossings [dict get $run wave] $col $half $w0 $w1]
        foreach edge {rise fall} {
            set n [llength [lsearch -all -index 1 $seen $edge]]
            set want [dict get $counts $net $edge]
            if {$n != $want} {
                fugue::fail "$net: the transistor run crosses 50 % $n times ($edge) in the window, where the schedule has $want edges"
            }
        }
    }
    return [measured $run $ends $counts $clock]
}

# ---- pairing and errors ----------------------------------------------------------

# Pair OpenSTA's max arrival with the latest transistor arrival of each end
# and edge, its min with the earliest.  REF is arrivals' dict, STA
# {NET {rise {max A min A} fall {...}}} in s.  Returns a list of rows
# {net edge sta_max spice_max err_max sta_min spice_min err_min} (errors in %).
proc fugue::paths::pair {ref sta} {
    set rows {}
    dict for {net edges} $ref {
        foreach edge {rise fall} {
            set arr [lmap a [dict get $edges $edge] { lindex $a 0 }]
            if {![llength $arr]} { fugue::fail "$net $edge: no transistor arrival in the window" }
            if {![dict exists $sta $net $edge max] || ![dict exists $sta $net $edge min]} {
                fugue::fail "$net $edge: no OpenSTA arrival"
            }
            set late [tcl::mathfunc::max {*}$arr]
            set early [tcl::mathfunc::min {*}$arr]
            set smax [dict get $sta $net $edge max]
            set smin [dict get $sta $net $edge min]
            lappend rows [dict create net $net edge $edge cycles [llength $arr] \
                sta_max $smax spice_max $late err_max [error_pct $smax $late] \
                sta_min $smin spice_min $early err_min [error_pct $smin $early]]
        }
    }
    return $rows
}

# |STA - SPICE| / SPICE in per cent
proc fugue::paths::error_pct {sta spice} {
    if {![string is double -strict $sta] || ![string is double -strict $spice]} {
        fugue::fail "an arrival that is not a number: '$sta' against '$spice'"
    }
    if {$spice <= 0} { fugue::fail "a transistor arrival of $spice s, not after its launching edge" }
    return [expr {100.0 * abs($sta - $spice) / $spice}]
}

# Judge the pairs against BOUND (%): {worst PCT at {NET EDGE max|min} judged
# N misses {{NET EDGE max|min PCT} ...}}.  WANT is the count of path ends
# (each end and edge once) that must be judged.
proc fugue::paths::judge {rows bound want} {
    set worst {}
    set misses {}
    set ends {}
    foreach r $rows {
        lappend ends [list [dict get $r net] [dict get $r edge]]
        foreach m {max min} {
            set e [dict get $r err_$m]
            lappend worst [list $e [list [dict get $r net] [dict get $r edge] $m]]
            if {$e > $bound} { lappend misses [list [dict get $r net] [dict get $r edge] $m $e] }
        }
    }
    set ends [lsort -unique $ends]
    if {[llength $ends] != $want} { fugue::fail "[llength $ends] path ends judged, where the case has $want" }
    lassign [fugue::util::worst $worst] w at
    return [dict create worst $w at $at judged [llength $ends] misses $misses]
}

# ---- OpenSTA -------------------------------------------------------------------------

# Read what sta/paths.tcl printed.  Warning and error lines fail, or are
# counted where COUNT is 1; any other line that FUGUE does not read fails.
# Returns {ends {PIN {rise {max A min A} fall {...}}} dcalc {max {rise
# {slew S load C delay D} fall {...}} min {...}} warnings N sdf_written 0|1}
# in s and F.
proc fugue::paths::read_sta {out time_si cap_si pins {count 0}} {
    set num {-?[0-9.]+(?:e[-+]?\d+)?}
    set r [dict create ends [dict create] dcalc [dict create] warnings 0 sdf_written 0]
    set units [dict create]
    set dcalc ""
    set arc ""
    set slew ""
    set load ""
    set done 0
    set wns 0
    foreach l [split $out \n] {
        if {[string trim $l] eq ""} { continue }
        if {[regexp -nocase {^\s*(warning|error)\M} $l]} {
            if {!$count} { fugue::fail "OpenSTA: $l" }
            dict incr r warnings
            continue
        }
        if {$dcalc ne ""} {
            if {$l eq "end dcalc"} {
                set dcalc ""
                set arc ""
            } elseif {[regexp {^CLK \^ -> QN ([v^])$} $l -> te]} {
                set arc [expr {$te eq "^" ? "rise" : "fall"}]
                set slew ""
                set load ""
            } elseif {[regexp "^------- input_net_transition = ($num)\$" $l -> v]} {
                set slew [expr {$v * $time_si}]
            } elseif {[regexp "^\\|\\s+total_output_net_capacitance = ($num)\$" $l -> v]} {
                set load [expr {$v * $cap_si}]
            } elseif {[regexp "^Delay = ($num)\$" $l -> v]} {
                if {$arc eq "" || $slew eq "" || $load eq ""} { fugue::fail "OpenSTA: a delay with no arc, slew or load in the report of $dcalc: $l" }
                dict set r dcalc $dcalc $arc [dict create slew $slew load $load delay [expr {$v * $time_si}]]
            } elseif {[fugue::schedule::dcalc_line $l]} {
            } else {
                fugue::fail "OpenSTA: a line of the delay calculation that FUGUE does not read: $l"
            }
            continue
        }
        if {[regexp {^ (\w+) (\S+)$} $l -> quantity unit]} {
            dict set units $quantity $unit
        } elseif {[regexp "^wns max ($num)\$" $l]} {
            set wns 1
        } elseif {[regexp "^end (\\S+) arrival_max_rise ($num) arrival_min_rise ($num) arrival_max_fall ($num) arrival_min_fall ($num)\$" $l -> p xr nr xf nf]} {
            if {$p ni $pins} { fugue::fail "OpenSTA: a path end $p that the case does not have: $l" }
            dict set r ends $p rise [dict create max [expr {$xr * $time_si}] min [expr {$nr * $time_si}]]
            dict set r ends $p fall [dict create max [expr {$xf * $time_si}] min [expr {$nf * $time_si}]]
        } elseif {[regexp {^dcalc \S+ \S+ (max|min)$} $l -> m]} {
            set dcalc $m
        } elseif {$l eq "sdf written"} {
            dict set r sdf_written 1
        } elseif {$l eq "done"} {
            set done 1
        } else {
            fugue::fail "OpenSTA: a line that FUGUE does not read: $l"
        }
    }
    if {$dcalc ne ""} { fugue::fail "OpenSTA: the delay calculation report has no end" }
    if {!$done} { fugue::fail "OpenSTA: the timing script stopped before its end" }
    if {!$wns} { fugue::fail "OpenSTA: no wns line, so the timing was not updated" }
    fugue::schedule::check_units $units $time_si $cap_si
    foreach p $pins {
        if {![dict exists $r ends $p]} { fugue::fail "OpenSTA: no arrival line of path end $p" }
    }
    return $r
}

# Run sta/paths.tcl on LIB in DIR as NAME.tcl with the settings EXTRA
# (sdf_in sdf_out iopath); returns read_sta's dict
proc fugue::paths::sta_run {lib verilog top s case dir name extra {count 0}} {
    variable sta_script
    set pins [lmap e [ends $case] { string cat [dict get $e inst] / [dict get $e pin] }]
    lassign [fugue::schedule::run_sta $lib $verilog $top $s $case $dir $name $sta_script \
        [concat [list ends $pins] $extra] paths] out time_si cap_si
    return [read_sta $out $time_si $cap_si $pins $count]
}

# OpenSTA's arrivals of each end with the launching edge's time in the
# clock's waveform taken off: {NET {rise {max A min A} fall {...}}}
proc fugue::paths::sta_arrivals {sta ends s} {
    set T [dict get $s period]
    set clock [clock_edges $s]
    set out [dict create]
    foreach e $ends {
        set pin [dict get $e inst]/[dict get $e pin]
        foreach edge {rise fall} {
            set launch [launch_edge [dict get $e kind] $edge]
            # the edge's time in the clock's waveform, within the first period
            set t0 [lindex [dict get $clock $launch] 0]
            set w [expr {$t0 - floor($t0 / $T) * $T}]
            foreach m {max min} {
                set a [dict get $sta ends $pin $edge $m]
                if {![string is double -strict $a]} { fugue::fail "OpenSTA: no $m $edge arrival at $pin" }
                dict set out [dict get $e net] $edge $m [expr {$a - $w}]
            }
        }
    }
    return $out
}

# ---- SDF -------------------------------------------------------------------------------

# The IOPATH CLK QN of instance INST in SDF file PATH, in s:
# {rise {min A max A} fall {min A max A}}.  A missing CELL section, a
# missing or garbled IOPATH line, or a time scale other than ps or ns fails.
proc fugue::paths::sdf_iopath {path inst} {
    if {![file readable $path]} { fugue::fail "SDF $path: missing or unreadable" }
    set text [fugue::util::read_file $path]
    if {![regexp {\(TIMESCALE\s+([0-9.]+)\s*(ps|ns)\)} $text -> n u]} { fugue::fail "SDF $path: no TIMESCALE in ps or ns" }
    set scale [expr {$n * ($u eq "ps" ? 1e-12 : 1e-9)}]
    set cell ""
    foreach l [split $text \n] {
        if {[regexp {^\s*\(INSTANCE\s+(\S*)\)\s*$} $l -> name]} {
            set cell $name
            continue
        }
        if {$cell ne $inst || ![regexp {\(IOPATH\s} $l]} { continue }
        set v {-?[0-9.]+}
        if {![regexp "^\\s*\\(IOPATH CLK QN \\(($v)::($v)\\) \\(($v)::($v)\\)\\)\\s*\$" $l -> rn rx fn fx]} {
            fugue::fail "SDF $path: instance $inst has an IOPATH line that FUGUE does not read: [string trim $l]"
        }
        return [dict create rise [dict create min [expr {$rn * $scale}] max [expr {$rx * $scale}]] \
            fall [dict create min [expr {$fn * $scale}] max [expr {$fx * $scale}]]]
    }
    fugue::fail "SDF $path: no IOPATH CLK QN of instance $inst"
}

# A table KIND (cell_rise or cell_fall) of CELL's PIN related to RELATED in
# LIB: {slews S loads C values {{...} ...}} in s and F
proc fugue::paths::lib_table {lib cell pin related kind} {
    set h [fugue::libread::header $lib]
    foreach p [fugue::libread::subgroups [fugue::libread::cell_group $lib $cell] pin] {
        if {[lindex [dict get $p args] 0] ne $pin} { continue }
        foreach t [fugue::libread::subgroups $p timing] {
            if {[fugue::libread::attr $t related_pin ""] ne $related} { continue }
            foreach tb [fugue::libread::subgroups $t $kind] {
                return [fugue::libread::table_si $lib $tb $h "$lib: $cell/$pin $kind"]
            }
        }
        fugue::fail "$lib: $cell/$pin has no $kind related to $related"
    }
    fugue::fail "$lib: $cell has no pin $pin"
}

# Check the four values of an IOPATH CLK QN against the Liberty's tables,
# interpolated bilinearly at the slew and load of OpenSTA's delay
# calculation DCALC (read_sta's dcalc).  Returns rows {edge m sdf hand diff
# ok}, TOL in s.
proc fugue::paths::iopath_check {iopath dcalc tables tol} {
    set rows {}
    foreach edge {rise fall} {
        set tb [dict get $tables $edge]
        foreach m {min max} {
            if {![dict exists $dcalc $m $edge]} { fugue::fail "no $m delay calculation of the $edge arc" }
            set d [dict get $dcalc $m $edge]
            lassign [fugue::interp::bilinear [dict get $tb slews] [dict get $tb loads] [dict get $tb values] \
                [dict get $d slew] [dict get $d load]] hand
            set sdf [dict get $iopath $edge $m]
            set diff [expr {abs($sdf - $hand)}]
            lappend rows [dict create edge $edge m $m sdf $sdf hand $hand slew [dict get $d slew] \
                load [dict get $d load] diff $diff ok [expr {$diff <= $tol}]]
        }
    }
    return $rows
}

# ---- the case run ------------------------------------------------------------------------

# The bound of path_error in the locked limits file PATH, in %
proc fugue::paths::bound {path} {
    if {![file readable $path]} { fugue::fail "limits $path: missing or unreadable" }
    set name ""
    foreach l [split [fugue::util::read_file $path] \n] {
        if {[regexp {^\s*name\s*=\s*"([^"]*)"} $l -> n]} { set name $n }
        if {$name eq "path_error" && [regexp {^\s*max\s*=\s*(\S+)} $l -> v]} {
            return [fugue::util::number $v "$path: path_error max"]
        }
    }
    fugue::fail "limits $path: no max of path_error"
}

# Arrivals of the measured crossings of a run, each less the time of the
# CLK edge that launches it: {NET {rise {{ARRIVAL TIME} ...} fall {...}}}
proc fugue::paths::measured {run ends counts clock} {
    set out [dict create]
    foreach e $ends {
        set net [dict get $e net]
        foreach edge {rise fall} {
            set launch [launch_edge [dict get $e kind] $edge]
            set list {}
            for {set k 1} {$k <= [dict get $counts $net $edge]} {incr k} {
                set m [measure_name $net $edge $k]
                if {![dict exists $run values $m]} { fugue::fail "$net: no value of the measure $m" }
                set t [fugue::util::number [dict get $run values $m] "$net: measure $m"]
                lappend list [list [expr {$t - [launch_time $clock $launch $t]}] $t]
            }
            dict set out $net $edge $list
        }
    }
    return $out
}

# Time the paths of CASE on a Liberty against the transistor run at ideal
# rails, and write and read back its SDF.  Returns the figures as a dict;
# writes DIR/paths_report.md, DIR/shreg8.sdf and the sessions' logs.
proc fugue::paths {case args} {
    set root [file rootname $case]
    set o [dict create -out [fugue::build_dir shreg8] -lib [fugue::build_dir lib fugue_tt_r_25.lib] -kitlib "" \
        -stimulus ${root}_stimulus.tcl -verilog $root.v -header "" -netlist "" -run "fugue::paths" \
        -limits [file join $fugue::root signoff paths.limits.toml] -iopath ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} { fugue::fail "fugue::paths: unknown option $k" }
        dict set o $k $v
    }
    set dir [dict get $o -out]
    set lib [dict get $o -lib]
    if {![file readable $lib]} { fugue::fail "fugue::paths: no Liberty $lib" }
    file mkdir $dir
    set c [fugue::collapse::read_case $case]
    set s [fugue::collapse::stimulus [dict get $o -stimulus]]
    lassign [fugue::collapse::window $s] w0 w1
    set top [file tail $root]
    set verilog [dict get $o -verilog]
    set cells [lsort -unique [lmap {n d} [dict get $c instances] { dict get $d cell }]]
    if {[dict get $o -header] ne ""} {
        set opt [dict create header ".include [dict get $o -header]" includes ".include [dict get $o -netlist]"]
    } else {
        set opt [fugue::collapse::kit_opt $cells]
    }
    set ends [paths::ends $c]
    set clock [paths::clock_edges $s]
    set iopath [dict get $o -iopath]
    if {$iopath eq ""} {
        foreach e $ends { if {[dict get $e kind] eq "flop"} { set iopath [dict get $e inst]; break } }
    }

    # Which edges reach each end in the window, from the schedule
    fugue::stage "shreg8 paths schedule" {
        set events [fugue::schedule::build $c $s $lib $verilog [file join $dir paths_schedule]]
    }
    set counts [paths::expected $ends $events $w0 $w1]
    lassign [paths::measures $counts $w0] mlines keys
    set states [fugue::collapse::initial_states $c $s]

    # The transistor runs: at ideal rails (the reference) and behind the package
    fugue::stage "shreg8 paths transistor runs" {
        lassign [paths::ideal_deck $c $s $states $opt $w1 $mlines [lmap e $ends { dict get $e net }]] head block
        set ideal [fugue::collapse::run_deck $head $block "shreg8 transistor run at ideal rails" $keys]
        set ref [paths::arrivals $ideal $ends $counts $clock $w0 $w1]
        lassign [fugue::collapse::transistor_deck $c [fugue::collapse::input_edges $s] [dict get $s slew] $states $w1 $opt $mlines] head block
        set pkg [fugue::collapse::run_deck $head $block "shreg8 transistor run behind the package" $keys]
        set pref [paths::measured $pkg $ends $counts $clock]
    }

    # OpenSTA on the Liberty, writing the SDF; a fresh session reading it;
    # the kit's Liberty on the same netlist and settings
    set sdf [file normalize [file join $dir $top.sdf]]
    file delete $sdf
    fugue::stage "shreg8 paths OpenSTA" {
        set first [paths::sta_run $lib $verilog $top $s $c $dir paths_sta [list sdf_in "" sdf_out $sdf iopath $iopath]]
        if {![dict get $first sdf_written] || ![file exists $sdf]} { fugue::fail "OpenSTA wrote no SDF $sdf" }
        set again [paths::sta_run $lib $verilog $top $s $c $dir paths_sdf [list sdf_in $sdf sdf_out "" iopath ""] 1]
        set kit ""
        if {[dict get $o -kitlib] ne ""} {
            set kit [paths::sta_run [dict get $o -kitlib] $verilog $top $s $c $dir paths_kit [list sdf_in "" sdf_out "" iopath ""]]
        }
    }
    set sta [paths::sta_arrivals $first $ends $s]
    set rows [paths::pair $ref $sta]
    set bound [paths::bound [dict get $o -limits]]
    set verdict [paths::judge $rows $bound [expr {2 * [llength $ends]}]]

    # The read-back: every arrival within 0.5 ps of the first session
    set back [paths::sta_arrivals $again $ends $s]
    set rb {}
    dict for {net edges} $sta {
        foreach edge {rise fall} {
            foreach m {max min} {
                lappend rb [list [expr {abs([dict get $back $net $edge $m] - [dict get $edges $edge $m])}] [list $net $edge $m]]
            }
        }
    }
    lassign [fugue::util::worst $rb] rb_worst rb_at

    # The four values of one IOPATH against FUGUE's own interpolation of the tables
    set cell [dict get $c instances $iopath cell]
    set tables [dict create rise [paths::lib_table $lib $cell QN CLK cell_rise] fall [paths::lib_table $lib $cell QN CLK cell_fall]]
    set io [paths::iopath_check [paths::sdf_iopath $sdf $iopath] [dict get $first dcalc] $tables 0.1e-12]

    # Beside, not gated: the package run and the kit's Liberty
    set prows [paths::pair $pref $sta]
    set krows {}
    if {$kit ne ""} { set krows [paths::pair $ref [paths::sta_arrivals $kit $ends $s]] }

    set r [dict create path_error_pct_worst [dict get $verdict worst] worst_at [dict get $verdict at] \
        paths_judged [dict get $verdict judged] misses [dict get $verdict misses] sdf_warnings [dict get $again warnings] \
        readback_worst_s $rb_worst readback_at $rb_at readback_ok [expr {$rb_worst <= 0.5e-12}] \
        iopath_inst $iopath iopath $io \
        rows $rows package_rows $prows kit_rows $krows sdf $sdf \
        cpu_ideal_s [dict get $ideal values process_cpu_s] cpu_package_s [dict get $pkg values process_cpu_s] \
        bound $bound]
    set ok 1
    foreach row $io { if {![dict get $row ok]} { set ok 0 } }
    dict set r iopath_ok $ok
    fugue::util::write_file [file join $dir paths_report.md] [paths::report $c $s $lib [dict get $o -kitlib] $r [dict get $o -run]]
    return $r
}

# Report of the timed paths
proc fugue::paths::report {case s lib kitlib r command} {
    set ps {x { format %.2f [expr {$x * 1e12}] }}
    set L [list "# Timed paths of [file tail [dict get $case path]]" ""]
    lappend L "Generated by fugue::paths (fugue/paths.tcl); do not edit." "Run: [fugue::report::run_line $command]." ""
    lappend L "OpenSTA (sta/paths.tcl) times [file tail [dict get $case path]]'s twin on $lib with a propagated clock of [apply $ps [dict get $s period]] ps, so each flop's clock runs through the clock gate, each input's transition of [apply $ps [dict get $s slew]] ps from the stimulus and the off-die loads of the case."
    lappend L "Each path end is timed from the 50 % crossing of the CLK edge that launches it (rise for GCLK rise and every QN, fall for GCLK fall) to its own 50 % crossing; OpenSTA's arrival has that edge's time in the clock's waveform taken off."
    lappend L "The reference is the same netlist as transistors at ideal rails, one ngspice run over the stimulus's [dict get $s measured] measured cycles, each crossing measured by .measure. OpenSTA's max arrival is paired with the latest transistor arrival of that end and edge over those cycles, its min with the earliest." ""
    lappend L "## Path ends" ""
    lappend L "| end | edge | cycles | OpenSTA max (ps) | latest (ps) | error (%) | OpenSTA min (ps) | earliest (ps) | error (%) |" "|---|---|---|---|---|---|---|---|---|"
    foreach row [dict get $r rows] {
        lappend L [format "| %s | %s | %d | %s | %s | %.2f | %s | %s | %.2f |" [dict get $row net] [dict get $row edge] [dict get $row cycles] \
            [apply $ps [dict get $row sta_max]] [apply $ps [dict get $row spice_max]] [dict get $row err_max] \
            [apply $ps [dict get $row sta_min]] [apply $ps [dict get $row spice_min]] [dict get $row err_min]]
    }
    lassign [dict get $r worst_at] wn we wm
    lappend L "" [format "Worst: %.2f %% at %s %s (%s arrival), against a bound of %s %%; %d path ends judged." \
        [dict get $r path_error_pct_worst] $wn $we $wm [fugue::util::num [dict get $r bound]] [dict get $r paths_judged]]
    if {[llength [dict get $r misses]]} {
        lappend L "" "Past the bound:" ""
        foreach m [dict get $r misses] { lappend L [format "- %s %s %s: %.2f %%" {*}$m] }
    }
    lappend L "" "## Beside, not gated" ""
    lappend L "The transistor run behind the package of the supply-noise case (3 ohm and 2 nH per rail, 1 pF between the die's rails), against the same OpenSTA arrivals:" ""
    lappend L "| end | edge | latest (ps) | error (%) | earliest (ps) | error (%) |" "|---|---|---|---|---|---|"
    foreach row [dict get $r package_rows] {
        lappend L [format "| %s | %s | %s | %.2f | %s | %.2f |" [dict get $row net] [dict get $row edge] \
            [apply $ps [dict get $row spice_max]] [dict get $row err_max] [apply $ps [dict get $row spice_min]] [dict get $row err_min]]
    }
    if {[llength [dict get $r kit_rows]]} {
        lappend L "" "The kit's Liberty ($kitlib) on the same netlist and settings, against the transistor run at ideal rails:" ""
        lappend L "| end | edge | OpenSTA max (ps) | error (%) | OpenSTA min (ps) | error (%) |" "|---|---|---|---|---|---|"
        set kw {}
        foreach row [dict get $r kit_rows] {
            lappend L [format "| %s | %s | %s | %.2f | %s | %.2f |" [dict get $row net] [dict get $row edge] \
                [apply $ps [dict get $row sta_max]] [dict get $row err_max] [apply $ps [dict get $row sta_min]] [dict get $row err_min]]
            lappend kw [list [dict get $row err_max] "[dict get $row net] [dict get $row edge] max"] [list [dict get $row err_min] "[dict get $row net] [dict get $row edge] min"]
        }
        lassign [fugue::util::worst $kw] kwv kwa
        lappend L "" [format "Worst with the kit's Liberty: %.2f %% at %s." $kwv $kwa]
    }
    lappend L "" "## SDF" ""
    lappend L "OpenSTA wrote [file tail [dict get $r sdf]] from the first session (write_sdf). A fresh session read the netlist and the SDF with [dict get $r sdf_warnings] warning or error lines; its worst arrival differs from the first session's by [format %.3f [expr {[dict get $r readback_worst_s] * 1e12}]] ps ([join [dict get $r readback_at] { }]), against 0.5 ps."
    lappend L "" "The IOPATH CLK QN of [dict get $r iopath_inst] against FUGUE's cell_rise and cell_fall interpolated by FUGUE (bilinear, as OpenSTA's table look-up) at the slew and load of OpenSTA's delay calculation (report_dcalc), within 0.1 ps:" ""
    lappend L "| edge | analysis | slew (ps) | load (fF) | SDF (ps) | by the tables (ps) | difference (ps) |" "|---|---|---|---|---|---|---|"
    foreach row [dict get $r iopath] {
        lappend L [format "| %s | %s | %.3f | %.4f | %.3f | %.4f | %.4f |" [dict get $row edge] [dict get $row m] \
            [expr {[dict get $row slew] * 1e12}] [expr {[dict get $row load] * 1e15}] [expr {[dict get $row sdf] * 1e12}] \
            [expr {[dict get $row hand] * 1e12}] [expr {[dict get $row diff] * 1e12}]]
    }
    lappend L "" "FUGUE writes no SPEF: nothing is extracted, so the SDF's interconnect delays are 0." ""
    lappend L "## Speed" "" [format "Transistor run at ideal rails %.1f CPU s, behind the package %.1f CPU s (the time of the ngspice process that made each result)." \
        [dict get $r cpu_ideal_s] [dict get $r cpu_package_s]]
    return "[join $L \n]\n"
}

# The kit Liberty of the session that holds every cell of CELLS
proc fugue::paths::kit_liberty {cells} {
    foreach f [fugue::kitinfo libs] {
        set all 1
        foreach cell $cells {
            if {[lindex [fugue::libread::cell_text $f $cell] 0] eq ""} { set all 0; break }
        }
        if {$all} { return $f }
    }
    fugue::fail "no kit Liberty holds all of $cells"
}
