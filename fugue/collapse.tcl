# Block supply noise: the shift-register case

namespace eval fugue::collapse {
    # package of each rail, after the thesis's bondwire (section 7.2.1)
    variable package [dict create r 3.0 l 2e-9 cdec 1e-12]
    variable die_vdd VDD_DIE
    variable die_vss VSS_DIE
    # transient limits: maximum step and the count of accepted steps
    variable maxstep 1e-12
    variable step_limit 200000
}

# ---- the case ----------------------------------------------------------------

# Instances, nets and off-die loads of a case netlist
# Returns {instances {INST {cell CELL pins {PIN NET ...}}} loads {NET F}
# inputs {NET ...} outputs {NET ...}}; inputs are the nets that no
# instance drives, outputs the driven nets that no instance reads.
proc fugue::collapse::read_case {path} {
    variable die_vdd
    variable die_vss
    if {![file readable $path]} { fugue::fail "case $path: missing or unreadable" }
    set inst [dict create]
    set loads [dict create]
    set ln 0
    foreach l [split [fugue::util::read_file $path] \n] {
        incr ln
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} { continue }
        set w [regexp -all -inline {\S+} $l]
        switch -regexp -- [string tolower [lindex $w 0]] {
            {^x} {
                if {[regexp -nocase {\sm\s*=} $l]} { fugue::fail "$path:$ln: m= on an instance; repeat the instance instead" }
                set cell [lindex $w end]
                if {![fugue::catalogue::known $cell]} { fugue::fail "$path:$ln: instance [lindex $w 0] is a $cell, which is not in FUGUE's catalogue" }
                set ports [dict get [fugue::netlist::of $cell] ports]
                set nets [lrange $w 1 end-1]
                if {[llength $nets] != [llength $ports]} {
                    fugue::fail "$path:$ln: [llength $nets] nets for the [llength $ports] ports of $cell"
                }
                set pins [dict create]
                foreach p $ports n $nets { dict set pins $p $n }
                if {[dict get $pins VDD] ne $die_vdd || [dict get $pins VSS] ne $die_vss} {
                    fugue::fail "$path:$ln: [lindex $w 0] is not on the die's rails $die_vdd and $die_vss"
                }
                if {[dict exists $inst [lindex $w 0]]} { fugue::fail "$path:$ln: instance [lindex $w 0] twice" }
                dict set inst [lindex $w 0] [dict create cell $cell pins $pins]
            }
            {^c} {
                if {[llength $w] != 4 || [lindex $w 2] ne "0"} { fugue::fail "$path:$ln: a load must run from a net to node 0: $l" }
                dict set loads [lindex $w 1] [fugue::noise::spice_value [lindex $w 3] "$path:$ln"]
            }
            {^\.(end|ends)$} {}
            default { fugue::fail "$path:$ln: not an instance or an off-die load: $l" }
        }
    }
    if {![dict size $inst]} { fugue::fail "case $path: no instance" }

    # Drivers and readers of each net
    set driven [dict create]
    set read [dict create]
    dict for {name d} $inst {
        set c [fugue::catalogue::get [dict get $d cell]]
        dict for {p n} [dict get $d pins] {
            if {$p in [dict get $c outputs]} {
                if {[dict exists $driven $n]} { fugue::fail "case $path: net $n has two drivers" }
                dict set driven $n "$name/$p"
            } elseif {$p in [dict get $c inputs]} {
                dict lappend read $n "$name/$p"
            }
        }
    }
    set inputs [lsort [lmap n [dict keys $read] { expr {[dict exists $driven $n] ? [continue] : $n} }]]
    set outputs [lsort [lmap n [dict keys $driven] { expr {[dict exists $read $n] ? [continue] : $n} }]]
    dict for {n c} $loads {
        if {![dict exists $driven $n]} { fugue::fail "case $path: off-die load on $n, which no instance drives" }
    }
    return [dict create path $path instances $inst loads $loads inputs $inputs outputs $outputs]
}

# ---- the stimulus ------------------------------------------------------------

# Read a stimulus file: keys and values, # lines left out
proc fugue::collapse::stimulus {path} {
    if {![file readable $path]} { fugue::fail "stimulus $path: missing or unreadable" }
    set text {}
    foreach l [split [fugue::util::read_file $path] \n] {
        if {[string index [string trim $l] 0] ne "#"} { lappend text $l }
    }
    if {[catch {dict size [join $text \n]}]} { fugue::fail "stimulus $path: not a list of keys and values" }
    set s [join $text \n]
    foreach k {period slew preamble measured din ena se qn} {
        if {![dict exists $s $k]} { fugue::fail "stimulus $path: no $k" }
    }
    foreach k {period slew} {
        set v [dict get $s $k]
        if {![string is double -strict $v] || $v <= 0} { fugue::fail "stimulus $path: $k '$v' is not a positive number" }
    }
    foreach k {preamble measured} {
        set v [dict get $s $k]
        if {![string is integer -strict $v] || $v < 1} { fugue::fail "stimulus $path: $k '$v' is not a positive count" }
    }
    set n [expr {[dict get $s preamble] + [dict get $s measured]}]
    foreach k {din ena} {
        if {[llength [dict get $s $k]] != $n} { fugue::fail "stimulus $path: $k has [llength [dict get $s $k]] levels for $n cycles" }
        foreach v [dict get $s $k] {
            if {$v ni {0 1}} { fugue::fail "stimulus $path: $k level '$v' is not 0 or 1" }
        }
    }
    if {0 in [lrange [dict get $s ena] 0 [expr {[dict get $s preamble] - 1}]]} {
        fugue::fail "stimulus $path: the preamble must be enabled in every cycle"
    }
    if {[dict get $s se] ni {0 1}} { fugue::fail "stimulus $path: se '[dict get $s se]' is not 0 or 1" }
    if {[catch {dict size [dict get $s qn]}]} { fugue::fail "stimulus $path: qn is not a list of instances and levels" }
    dict for {i v} [dict get $s qn] {
        if {$v ni {0 1}} { fugue::fail "stimulus $path: qn of $i '$v' is not 0 or 1" }
    }
    set ramp [fugue::noise::ramp [dict get $s slew]]
    if {$ramp > [dict get $s period] / 8.0} {
        fugue::fail "stimulus $path: a ramp of [fugue::util::num $ramp] s does not fit an eighth of the period"
    }
    dict set s cycles $n
    dict set s path $path
    return $s
}

# Edges of each primary input: {NET {initial LEVEL edges {{TIME LEVEL} ...}}}
# Times are the 50 % crossings.
proc fugue::collapse::input_edges {s} {
    set T [dict get $s period]
    set n [dict get $s cycles]
    set clk {}
    for {set k 0} {$k < $n} {incr k} {
        lappend clk [list [expr {($k + 0.25) * $T}] 1] [list [expr {($k + 0.75) * $T}] 0]
    }
    set out [dict create CLK [dict create initial 0 edges $clk]]
    foreach net {DIN ENA} key {din ena} at {0.5 0.625} {
        set lv [dict get $s $key]
        set edges {}
        for {set k 1} {$k < $n} {incr k} {
            if {[lindex $lv $k] != [lindex $lv [expr {$k - 1}]]} {
                lappend edges [list [expr {($k - 1 + $at) * $T}] [lindex $lv $k]]
            }
        }
        dict set out $net [dict create initial [lindex $lv 0] edges $edges]
    }
    dict set out SE [dict create initial [dict get $s se] edges {}]
    return $out
}

# The measured window: from the end of the preamble to the end of the run
proc fugue::collapse::window {s} {
    set T [dict get $s period]
    return [list [expr {[dict get $s preamble] * $T}] [expr {[dict get $s cycles] * $T}]]
}

# ---- the initial state -------------------------------------------------------

# Each instance's catalogue state at time 0: input levels from the primary
# inputs and the outputs that drive them, stored values from the stimulus
# (flops) or from the open latch (the clock gate)
# Returns {INST STATE}.
proc fugue::collapse::initial_states {case s} {
    set level [dict create]
    dict for {net e} [input_edges $s] { dict set level $net [dict get $e initial] }
    return [settle $case $level [dict get $s qn]]
}

# States at time 0 from the primary inputs' LEVELS and each flop's output QN
proc fugue::collapse::settle {case level qn} {
    set inst [dict get $case instances]

    # flops first: their outputs are set by the stimulus
    dict for {name d} $inst {
        set c [fugue::catalogue::get [dict get $d cell]]
        if {[dict get $c kind] ne "flop"} { continue }
        if {![dict exists $qn $name]} { fugue::fail "case [dict get $case path]: no initial output for flop $name" }
        set q [dict get $qn $name]
        set var [lindex [dict get $c state] 0]
        foreach o [dict get $c outputs] {
            dict set level [dict get $d pins $o] [fugue::catalogue::eval_bool [fugue::catalogue::function_of [dict get $d cell] $o] [list $var $q]]
        }
    }

    # Settle the rest: an open latch takes its data, a gate's output follows
    set states [dict create]
    for {set pass 0} {$pass <= [dict size $inst]} {incr pass} {
        set moved 0
        dict for {name d} $inst {
            set cell [dict get $d cell]
            set c [fugue::catalogue::get $cell]
            set st [dict create]
            set known 1
            foreach p [dict get $c inputs] {
                set n [dict get $d pins $p]
                if {![dict exists $level $n]} { set known 0; break }
                dict set st $p [dict get $level $n]
            }
            if {!$known} { continue }
            switch -- [dict get $c kind] {
                flop { dict set st [lindex [dict get $c state] 0] [dict get $qn $name] }
                latch - icg {
                    if {![fugue::catalogue::open_in $cell $st]} {
                        fugue::fail "instance $name: its latch is closed at time 0, so its state is not set by its inputs"
                    }
                    dict set st [lindex [dict get $c latch vars] 0] [fugue::catalogue::eval_bool [dict get $c latch data_in] $st]
                }
                comb {}
            }
            dict for {o v} [fugue::catalogue::outputs_of $cell $st] {
                set n [dict get $d pins $o]
                if {![dict exists $level $n] || [dict get $level $n] != $v} { set moved 1 }
                dict set level $n $v
            }
            dict set states $name $st
        }
        if {!$moved && [dict size $states] == [dict size $inst]} { return $states }
    }
    fugue::fail "case [dict get $case path]: the initial state does not settle"
}

# ---- decks behind the package -----------------------------------------------

# Deck options: the kit header and each cell's netlist, included by paths
# relative to the run folder so that a copy of the project hits the same
# cache keys
proc fugue::collapse::kit_opt {cells} {
    set from [file join [fugue::ngspice::rundir] w0]
    set includes {}
    foreach cell [lsort -unique $cells] {
        lappend includes ".include [fugue::util::relpath [dict get [fugue::netlist::of $cell] path] $from]"
    }
    return [dict create header [fugue::deck::header] includes [join $includes \n]]
}

# Simulator options of a case: the union of its cells' catalogue options
proc fugue::collapse::case_options {case} {
    set out {}
    dict for {name d} [dict get $case instances] {
        foreach o [fugue::noise::cell_options [dict get $d cell]] {
            if {$o ni $out} { lappend out $o }
        }
    }
    set methods [lsearch -all -inline -glob $out method=*]
    if {[llength $methods] > 1} { fugue::fail "case [dict get $case path]: its cells ask for different methods ($methods)" }
    return [join $out " "]
}

# PWL source of a primary input from its edges
proc fugue::collapse::source_line {net e slew} {
    set vdd [fugue::kitinfo vdd]
    set half [expr {[fugue::noise::ramp $slew] / 2.0}]
    set lv [dict get $e initial]
    set pts [list 0 [expr {$lv * $vdd}]]
    foreach edge [dict get $e edges] {
        lassign $edge t new
        lappend pts [fugue::util::num [expr {$t - $half}]] [expr {$lv * $vdd}] \
            [fugue::util::num [expr {$t + $half}]] [expr {$new * $vdd}]
        set lv $new
    }
    return "[fugue::deck::wrap "v$net $net 0 pwl(" $pts] )"
}

# .ic of every instance's storage and output nets in its state at time 0
proc fugue::collapse::ic_lines {case states} {
    set vdd [fugue::kitinfo vdd]
    set items {}
    dict for {name d} [dict get $case instances] {
        set cell [dict get $d cell]
        set ni [fugue::netlist::of $cell]
        set st [dict get $states $name]
        dict for {net lv} [fugue::catalogue::net_levels $cell $st] {
            if {![dict exists $ni nets $net]} { fugue::fail "cell $cell: catalogue net '$net' is not a net of the kit netlist" }
            foreach node [dict get $ni nets $net] { lappend items "v($name.$node)=[expr {$lv * $vdd}]" }
        }
        dict for {o lv} [fugue::catalogue::outputs_of $cell $st] {
            lappend items "v([dict get $d pins $o])=[expr {$lv * $vdd}]"
            if {[dict exists $ni nets $o]} {
                foreach node [lrange [dict get $ni nets $o] 1 end] { lappend items "v($name.$node)=[expr {$lv * $vdd}]" }
            }
        }
    }
    return [fugue::deck::wrap .ic $items]
}

# The line of the added decoupling between the die's rails: the package's,
# or none where OPT says {cdec 0}
proc fugue::collapse::decoupling {opt} {
    variable package
    set c [expr {[dict exists $opt cdec] ? [dict get $opt cdec] : [dict get $package cdec]}]
    if {![string is double -strict $c] || $c < 0} { fugue::fail "added decoupling '$c' is not a capacitance" }
    if {$c == 0} { return "* no added decoupling" }
    return "cdec VDD_DIE VSS_DIE [fugue::util::num $c]"
}

# Fill the package template around CIRCUIT
proc fugue::collapse::package_deck {what opt circuit sources ic options tstop {measures ""}} {
    variable package
    variable maxstep
    lassign [fugue::deck::template package_tran] circ point
    set head [fugue::deck::fill $circ [dict create what $what corner [fugue::kitinfo corner_name] \
        header [dict get $opt header] includes [dict get $opt includes] \
        rpkg [fugue::util::num [dict get $package r]] lpkg [fugue::util::num [dict get $package l]] \
        decoupling [decoupling $opt] sources $sources circuit $circuit ic $ic options $options]]
    set block [fugue::deck::fill $point [dict create tstep [fugue::util::num [expr {$maxstep / 2.0}]] \
        tstop [fugue::util::num $tstop] maxstep [fugue::util::num $maxstep] measures $measures]]
    return [list $head $block]
}

# Transistor deck of a case: its netlist, sources and initial state
proc fugue::collapse::transistor_deck {case edges slew states tstop opt {measures ""}} {
    lassign [case_circuit $case $edges $slew] sources circuit
    return [package_deck "transistor run of [file tail [dict get $case path]]" $opt $circuit $sources \
        [ic_lines $case $states] [case_options $case] $tstop $measures]
}

# Source lines of a case's inputs from EDGES, and the line that includes
# its netlist from the run folder: {SOURCES CIRCUIT}
proc fugue::collapse::case_circuit {case edges slew} {
    set sources {}
    dict for {net e} $edges { lappend sources [source_line $net $e $slew] }
    set circuit ".include [fugue::util::relpath [file normalize [dict get $case path]] [file join [fugue::ngspice::rundir] w0]]"
    return [list [join $sources \n] $circuit]
}

# Run one package deck: its values and its rows {t bvdd bvss ivdd ivss}
proc fugue::collapse::run_deck {head block label {keys {}}} {
    variable step_limit
    set pt [dict create block $block keys [concat steps $keys] wave 1 label $label cpu 1]
    set r [lindex [fugue::ngspice::run [list [dict create head $head points [list $pt]]]] 0 0]
    set steps [dict get $r values steps]
    if {$steps > $step_limit} { fugue::fail "$label: [expr {int($steps)}] time steps, past the limit of $step_limit" }
    return $r
}

# ---- figures of a run --------------------------------------------------------

# RMS of column COL of ROWS over [T0, T1], the samples joined by straight lines
proc fugue::collapse::rms {rows col t0 t1} {
    if {$t1 <= $t0} { fugue::fail "RMS over an empty window ($t0 to $t1 s)" }
    if {[llength $rows] < 2} { fugue::fail "RMS of [llength $rows] samples" }
    if {[lindex $rows 0 0] > $t0 || [lindex $rows end 0] < $t1} {
        fugue::fail "RMS window $t0 to $t1 s is not inside the samples' [lindex $rows 0 0] to [lindex $rows end 0] s"
    }
    set sum 0.0
    set prev {}
    foreach r $rows {
        set t [lindex $r 0]
        set v [lindex $r $col]
        if {[llength $prev]} {
            lassign $prev ta va
            set a [expr {max($ta, $t0)}]
            set b [expr {min($t, $t1)}]
            if {$b > $a} {
                set slope [expr {($v - $va) / ($t - $ta)}]
                set x [expr {$va + $slope * ($a - $ta)}]
                set y [expr {$va + $slope * ($b - $ta)}]
                set sum [expr {$sum + ($b - $a) * ($x * $x + $x * $y + $y * $y) / 3.0}]
            }
        }
        set prev [list $t $v]
    }
    return [expr {sqrt($sum / ($t1 - $t0))}]
}

# Charge of column COL of ROWS over [T0, T1]
proc fugue::collapse::charge {rows col t0 t1} {
    set sum 0.0
    set prev {}
    foreach r $rows {
        set t [lindex $r 0]
        set v [lindex $r $col]
        if {[llength $prev]} {
            lassign $prev ta va
            set a [expr {max($ta, $t0)}]
            set b [expr {min($t, $t1)}]
            if {$b > $a} {
                set slope [expr {($v - $va) / ($t - $ta)}]
                set sum [expr {$sum + ($b - $a) * ($va + $slope * (($a + $b) / 2.0 - $ta))}]
            }
        }
        set prev [list $t $v]
    }
    return $sum
}

# ---- the per-instance model --------------------------------------------------

# Noise models of the case's cells, read back from the Liberty
proc fugue::collapse::models {case lib} {
    set out [dict create]
    dict for {name d} [dict get $case instances] {
        set cell [dict get $d cell]
        if {![dict exists $out $cell]} { dict set out $cell [fugue::libwrite::read_noise $lib $cell] }
    }
    return $out
}

# Each instance's state over the run: {INST {{TIME STATE} ...}}, from its
# state at time 0 and its events in time order
proc fugue::collapse::state_history {states events} {
    set out [dict create]
    dict for {name st} $states { dict set out $name [list [list 0.0 $st]] }
    foreach e [lsort -real -index 1 [lmap e $events { list $e [dict get $e time] }]] {
        set e [lindex $e 0]
        set name [dict get $e inst]
        set cell [dict get $e cell]
        set st [lindex [dict get $out $name] end 1]
        set pin [dict get $e pin]
        set new [expr {[dict get $e edge] eq "rise" ? 1 : 0}]
        if {[dict get $st $pin] == $new} {
            fugue::fail "$name/$pin [dict get $e edge] at [fugue::util::num [dict get $e time]] s: the pin is at $new already"
        }
        dict lappend out $name [list [dict get $e time] [fugue::catalogue::next_state $cell $st $pin $new]]
    }
    return $out
}

# State of a history at time T
proc fugue::collapse::state_at {history t} {
    set st [lindex $history 0 1]
    foreach h $history {
        if {[lindex $h 0] > $t} { break }
        set st [lindex $h 1]
    }
    return $st
}

# Sum of piecewise-linear waveforms, each {t i ...} and zero outside its span
proc fugue::collapse::sum_waves {waves} {
    set ts {}
    foreach w $waves { foreach {t i} $w { lappend ts $t } }
    # Put the times on a 1 fs grid, so that the sources of instances
    # switched by one edge share their breakpoints instead of holding
    # ngspice's step at the distance between them
    set ts [lsort -real -unique [lmap t $ts { expr {round($t * 1e15) * 1e-15} }]]
    set sum [lrepeat [llength $ts] 0.0]
    foreach w $waves {
        set t0 [lindex $w 0]
        set t1 [lindex $w end-1]
        set k [lsearch -sorted -real -bisect $ts $t0]
        set j 0
        set n [expr {[llength $w] / 2}]
        if {$k < 0} { set k 0 }
        for {} {$k < [llength $ts]} {incr k} {
            # Times within the grid's rounding of an end are at that end
            set t [lindex $ts $k]
            if {$t < $t0 - 1e-15} { continue }
            if {$t > $t1 + 1e-15} { break }
            set t [expr {min(max($t, $t0), $t1)}]
            while {$j < $n - 2 && [lindex $w [expr {2 * ($j + 1)}]] <= $t} { incr j }
            set ta [lindex $w [expr {2 * $j}]]
            set ia [lindex $w [expr {2 * $j + 1}]]
            set tb [lindex $w [expr {2 * $j + 2}]]
            set ib [lindex $w [expr {2 * $j + 3}]]
            set v [expr {$tb > $ta ? $ia + ($ib - $ia) * ($t - $ta) / ($tb - $ta) : $ib}]
            lset sum $k [expr {[lindex $sum $k] + $v}]
        }
    }
    set out {}
    foreach t $ts v $sum { lappend out $t $v }
    return $out
}

# Leakage of an instance over the run as a waveform per rail, each state's
# leakage taken over the input ramp of the event that starts it
proc fugue::collapse::leakage_waves {cell history model tend ramps} {
    set out {}
    foreach rail {ivdd ivss} {
        set w {}
        set k 0
        foreach h $history {
            lassign $h t st
            set when [fugue::catalogue::when_of $cell $st]
            if {![dict exists $model states $when $rail]} { fugue::fail "$cell: no leakage_current for '$when'" }
            set v [dict get $model states $when $rail]
            if {$k == 0} {
                lappend w 0.0 $v
            } else {
                set half [expr {[lindex $ramps $k] / 2.0}]
                lappend w [expr {$t - $half}] [lindex $w end] [expr {$t + $half}] $v
            }
            incr k
        }
        lappend w $tend [lindex $w end]
        lappend out $w
    }
    return $out
}

# Every instance's own macromodel: its events' currents at their slews and
# loads, placed at their times, with its leakage, and its parasitics in its
# state at time AT.  Returns {INST {par PAR wvdd W wvss W events N outside N}}.
proc fugue::collapse::instance_models {case states events models at tend} {
    set hist [state_history $states $events]
    set out [dict create]
    dict for {name d} [dict get $case instances] {
        set cell [dict get $d cell]
        set m [dict get $models $cell]
        set vdd_waves {}
        set vss_waves {}
        set ramps [list 0.0]
        set outside 0
        set n 0
        foreach e [lsort -real -index 1 [lmap e $events { list $e [dict get $e time] }]] {
            set e [lindex $e 0]
            if {[dict get $e inst] ne $name} { continue }
            set when [fugue::catalogue::when_of $cell [state_at [dict get $hist $name] [expr {[dict get $e time] - 1e-15}]] [list [dict get $e pin]]]
            if {[dict exists $e when] && [dict get $e when] ne $when} {
                fugue::fail "$name/[dict get $e pin] [dict get $e edge] at [fugue::util::num [dict get $e time]] s: scheduled when '[dict get $e when]', but its state gives '$when'"
            }
            set key [list [dict get $e pin] [dict get $e edge] $when]
            if {![dict exists $m events $key]} {
                fugue::fail "$name: $cell has no written event for [dict get $e pin] [dict get $e edge] when '$when'"
            }
            lassign [fugue::noise::model_at [dict get $m events $key] [dict get $e slew] [dict get $e load]] wvdd wvss off
            if {$off} { incr outside }
            set t [dict get $e time]
            lappend vdd_waves [lmap {a b} $wvdd { list [expr {$a + $t}] $b }]
            lappend vss_waves [lmap {a b} $wvss { list [expr {$a + $t}] $b }]
            lappend ramps [fugue::noise::ramp [dict get $e slew]]
            incr n
        }
        lassign [leakage_waves $cell [dict get $hist $name] $m $tend $ramps] lvdd lvss
        set wvdd [sum_waves [concat [list $lvdd] [lmap w $vdd_waves { concat {*}$w }]]]
        set wvss [sum_waves [concat [list $lvss] [lmap w $vss_waves { concat {*}$w }]]]
        set st [state_at [dict get $hist $name] $at]
        set when [fugue::catalogue::when_of $cell $st]
        foreach k {rvdd rvss cd} {
            if {![dict exists $m states $when $k]} { fugue::fail "$cell: no intrinsic_parasitic $k for '$when'" }
        }
        dict set out $name [dict create par [dict get $m states $when] wvdd $wvdd wvss $wvss events $n outside $outside when $when]
    }
    return $out
}

# The collapse of the thesis (section 7.2.1, equations 7.1 to 7.6): one
# model from every instance's own.  PARTS is {INST {par {rvdd R rvss R cd C}
# wvdd W wvss W ...}}; each rail's currents are summed on one time axis, the
# rail resistances combined in parallel and the C_D summed.  Returns
# {par {rvdd R rvss R cd C} wvdd W wvss W instances N}.
proc fugue::collapse::combine {parts} {
    if {[catch {dict size $parts} n] || $n == 0} { fugue::fail "collapse: no instance models" }
    set g [dict create rvdd 0.0 rvss 0.0]
    set cd 0.0
    set waves [dict create wvdd {} wvss {}]
    dict for {name p} $parts {
        foreach k {rvdd rvss cd} {
            if {[catch {dict get $p par $k} v]} { fugue::fail "collapse: instance $name has no $k" }
            if {![string is double -strict $v] || $v != $v || abs($v) == Inf} {
                fugue::fail "collapse: instance $name has $k '$v', not a finite number"
            }
            if {$k ne "cd" && $v <= 0} { fugue::fail "collapse: instance $name has $k $v, not above 0" }
            if {$k eq "cd" && $v < 0} { fugue::fail "collapse: instance $name has cd $v, below 0" }
        }
        dict for {k r} $g { dict set g $k [expr {$r + 1.0 / [dict get $p par $k]}] }
        set cd [expr {$cd + [dict get $p par cd]}]
        foreach w {wvdd wvss} {
            if {[catch {dict get $p $w} wave]} { fugue::fail "collapse: instance $name has no $w" }
            if {[llength $wave] < 4 || [llength $wave] % 2} {
                fugue::fail "collapse: instance $name has a $w of [llength $wave] values, not pairs of time and current"
            }
            set last -Inf
            foreach {t i} $wave {
                if {![string is double -strict $t] || ![string is double -strict $i]} {
                    fugue::fail "collapse: instance $name has '$t $i' in its $w, not a time and a current"
                }
                if {$t < $last} { fugue::fail "collapse: instance $name has its $w going back in time at $t s" }
                set last $t
            }
            dict lappend waves $w $wave
        }
    }
    set par [dict create rvdd [expr {1.0 / [dict get $g rvdd]}] rvss [expr {1.0 / [dict get $g rvss]}] cd $cd]
    return [dict create par $par wvdd [sum_waves [dict get $waves wvdd]] wvss [sum_waves [dict get $waves wvss]] \
        instances [dict size $parts]]
}

# Deck of the per-instance model behind the package
proc fugue::collapse::model_deck {case parts tstop opt} {
    set subs {}
    set insts {}
    dict for {name p} $parts {
        lappend subs [fugue::noise::subckt m_$name [dict get $p par] [dict get $p wvdd] [dict get $p wvss] 0.0]
        lappend insts "xm_$name VDD_DIE VSS_DIE m_$name"
    }
    return [package_deck "per-instance noise model of [file tail [dict get $case path]]" $opt \
        [join [concat $subs $insts] \n] "" "" [case_options $case] $tstop]
}

# Input capacitance of PIN of CELL for an EDGE (rise or fall) in LIB, in F
proc fugue::collapse::pin_capacitance {lib cell pin edge} {
    set g [fugue::libread::parse $lib 0]
    set cl [fugue::libread::attr $g capacitive_load_unit]
    set unit [fugue::libread::unit_si "[lindex $cl 0][lindex $cl 1]" $lib 0]
    foreach c [fugue::libread::subgroups $g cell] {
        if {[lindex [dict get $c args] 0] ne $cell} { continue }
        foreach p [fugue::libread::subgroups $c pin] {
            if {[lindex [dict get $p args] 0] ne $pin} { continue }
            set v [fugue::libread::attr $p ${edge}_capacitance ""]
            if {$v eq ""} { fugue::fail "$lib: $cell/$pin has no ${edge}_capacitance" }
            return [expr {[fugue::util::number $v "$lib: $cell/$pin ${edge}_capacitance"] * $unit}]
        }
        fugue::fail "$lib: $cell has no pin $pin"
    }
    fugue::fail "$lib: no cell $cell"
}

# ---- the case run --------------------------------------------------------------

# Run the shift-register case and collapse its noise model: the schedule,
# the transistor run, each instance's own model and the collapsed model of
# the thesis (section 7.2.1), each behind the package with and without the
# added decoupling.  Writes the collapsed model to -out as one subcircuit,
# with a plot and a short report beside it.  Returns its figures as a dict.
proc fugue::collapse {case args} {
    set root [file rootname $case]
    set o [dict create -out [fugue::build_dir shreg8 [file tail $root]_noise.sp] \
        -lib [fugue::build_dir lib fugue_tt_r_25.lib] -stimulus ${root}_stimulus.tcl -verilog $root.v \
        -header "" -netlist "" -run "fugue::collapse"]
    foreach {k v} $args {
        if {![dict exists $o $k]} { fugue::fail "fugue::collapse: unknown option $k" }
        dict set o $k $v
    }
    set out [dict get $o -out]
    set dir [file dirname $out]
    set lib [dict get $o -lib]
    if {![file readable $lib]} { fugue::fail "fugue::collapse: no Liberty $lib" }
    file mkdir $dir
    set c [collapse::read_case $case]
    set s [collapse::stimulus [dict get $o -stimulus]]
    lassign [collapse::window $s] w0 w1
    set cells [lsort -unique [lmap {n d} [dict get $c instances] { dict get $d cell }]]
    if {[dict get $o -header] ne ""} {
        set opt [dict create header ".include [dict get $o -header]" includes ".include [dict get $o -netlist]"]
    } else {
        set opt [collapse::kit_opt $cells]
    }
    set bare [dict create header [fugue::deck::header] includes ""]

    # Schedule the events against the noise models read back once
    set models [collapse::models $c $lib]
    set written [dict map {cell m} $models { dict keys [dict get $m events] }]
    fugue::stage "shreg8 schedule" {
        set events [fugue::schedule::build $c $s $lib [dict get $o -verilog] $dir -written $written]
    }
    set placed [llength [lsearch -all -inline -index 0 [lmap e $events { dict get $e in_window }] 1]]

    # Run the transistor netlist, timing one GCLK and one QN edge, then
    # again with no added decoupling
    set probe [collapse::probe_edges $c $s $events]
    set states [collapse::initial_states $c $s]
    set runs [dict create]
    fugue::stage "shreg8 transistor runs" {
        set edges [collapse::input_edges $s]
        lassign [collapse::transistor_deck $c $edges [dict get $s slew] $states $w1 $opt \
            [collapse::probe_measures $probe $w0]] head block
        dict set runs transistor [collapse::run_deck $head $block "shreg8 transistor run" [dict keys $probe]]
        lassign [collapse::transistor_deck $c $edges [dict get $s slew] $states $w1 [dict replace $opt cdec 0]] head block
        dict set runs transistor_nodecap [collapse::run_deck $head $block "shreg8 transistor run, no added decoupling"]
    }

    # Run each instance's own model, and the collapsed model written to -out
    fugue::stage "shreg8 noise models" {
        set parts [collapse::instance_models $c $states $events $models $w0 $w1]
        lassign [collapse::model_deck $c $parts $w1 $bare] head block
        fugue::util::write_file [file join $dir [file tail $root]_instances.sp] \
            [string map [list "{points}" [string map {@ID@ instances} $block]] $head]
        dict set runs instances [collapse::run_deck $head $block "shreg8 per-instance model run"]
        set one [collapse::combine $parts]
        set name [file rootname [file tail $out]]
        fugue::util::write_file $out [collapse::collapsed_subckt $name $one $case $lib]
        foreach k {collapsed collapsed_nodecap} cdec {{} 0} {
            set dopt [expr {$cdec eq "" ? $bare : [dict replace $bare cdec $cdec]}]
            lassign [collapse::package_deck "collapsed noise model of [file tail $case]" $dopt \
                ".include [fugue::util::relpath [file normalize $out] [file join [fugue::ngspice::rundir] w0]]\nx$name VDD_DIE VSS_DIE $name" \
                "" "" [collapse::case_options $c] $w1] head block
            dict set runs $k [collapse::run_deck $head $block "shreg8 $k model run"]
        }
    }

    # Figures over the window: each rail's RMS against its ideal supply,
    # the bounce between the die's rails and the mean of both rails
    set r [dict create events [llength $events] events_placed $placed window [list $w0 $w1] subckt $out]
    dict for {k run} $runs {
        set rows [dict get $run wave]
        dict set r rms_${k}_vdd [collapse::rms $rows 1 $w0 $w1]
        dict set r rms_${k}_vss [collapse::rms $rows 2 $w0 $w1]
        dict set r rms_${k}_die [collapse::rms [lmap row $rows { list [lindex $row 0] [expr {[lindex $row 1] - [lindex $row 2]}] }] 1 $w0 $w1]
        dict set r rms_${k}_common [collapse::rms [lmap row $rows { list [lindex $row 0] [expr {([lindex $row 1] + [lindex $row 2]) / 2.0}] }] 1 $w0 $w1]
        dict set r q_${k}_vdd [collapse::charge $rows 3 $w0 $w1]
        dict set r q_${k}_vss [collapse::charge $rows 4 $w0 $w1]
        dict set r cpu_${k}_s [dict get $run values process_cpu_s]
        dict set r steps_$k [expr {int([dict get $run values steps])}]
    }
    foreach rail {vdd vss die common} {
        foreach k {instances collapsed} {
            dict set r rms_error_${k}_${rail}_pct [collapse::error_pct [dict get $r rms_${k}_$rail] [dict get $r rms_transistor_$rail]]
        }
        dict set r rms_error_nodecap_${rail}_pct \
            [collapse::error_pct [dict get $r rms_collapsed_nodecap_$rail] [dict get $r rms_transistor_nodecap_$rail]]
    }
    foreach rail {vdd vss} { dict set r rms_error_${rail}_pct [dict get $r rms_error_collapsed_${rail}_pct] }
    dict for {k p} $probe {
        set got [dict get $runs transistor values $k]
        set err [expr {abs($got - [dict get $p time])}]
        set bound [expr {max(0.05 * [dict get $p arrival], 2e-12)}]
        dict set probe $k transistor $got
        dict set probe $k ok [expr {$err <= $bound}]
        dict set probe $k key "miss:shreg8/time/[dict get $probe $k net]_[dict get $probe $k edge]"
        dict set probe $k bound $bound
    }
    dict set r probes $probe
    dict set r cpu_ratio [expr {[dict get $r cpu_transistor_s] / max(0.01, [dict get $r cpu_collapsed_s])}]
    set outside 0
    set per_cell [dict create]
    dict for {n p} $parts { incr outside [dict get $p outside] }
    foreach e $events {
        if {[dict get $e in_window]} { dict incr per_cell [dict get $e cell] }
    }
    dict set r extrapolated $outside
    dict set r placed_per_cell $per_cell
    dict set r collapsed [dict get $one par]

    # Write the plot and the report
    collapse::plot $runs [list $w0 $w1] [file join $dir bounce]
    fugue::util::write_file [file join $dir report.md] [collapse::report $c $s $lib $events $parts $r [dict get $o -run]]
    return $r
}

# |A - B| / B in per cent
proc fugue::collapse::error_pct {a b} {
    if {$b <= 0} { fugue::fail "an RMS error against a reference of $b" }
    return [expr {100.0 * abs($a - $b) / $b}]
}

# The collapsed model ONE as a subcircuit NAME, ports the die's VDD and VSS
# rails, node 0 its reference
proc fugue::collapse::collapsed_subckt {name one case lib} {
    set L [list "* Generated by fugue::collapse (fugue/collapse.tcl) from [file tail $case] on [file tail $lib]; do not edit."]
    lappend L "* The collapsed supply-noise model of [dict get $one instances] instances (the thesis, section 7.2.1):" \
        "* I_VDD from p to node 0 and I_VSS from node 0 to n, each the sum of the instances' own; R_VDD and" \
        "* R_VSS the instances' in parallel; C_D their sum.  Bulk currents are inside the rail currents," \
        "* because ASAP7 ties each body to its rail.  Ports: the die's VDD and VSS rails."
    lappend L [fugue::noise::subckt $name [dict get $one par] [dict get $one wvdd] [dict get $one wvss] 0.0]
    return "[join $L \n]\n"
}

# One GCLK rise and one QN edge of the window, with their scheduled times
# and their arrivals from the CLK edge that launches them
proc fugue::collapse::probe_edges {case s events} {
    set T [dict get $s period]
    set gclk ""
    set qn ""
    set sorted [lsort -real -index 1 [lmap e $events { list $e [dict get $e time] }]]
    foreach pair $sorted {
        set e [lindex $pair 0]
        if {![dict get $e in_window]} { continue }
        set pins [dict get $case instances [dict get $e inst] pins]
        set net [dict get $pins [dict get $e pin]]
        if {$gclk eq "" && $net eq "GCLK" && [dict get $e edge] eq "rise"} { set gclk $e }
        if {$qn eq "" && $net eq "qn3"} { set qn $e }
    }
    if {$gclk eq "" || $qn eq ""} { fugue::fail "shreg8: no GCLK rise or no edge of qn3 in the window to time" }
    set out [dict create]
    foreach k {t_gclk t_qn} e [list $gclk $qn] net {GCLK qn3} {
        # take the last CLK rise before the edge as its launch
        set launch [expr {(floor([dict get $e time] / $T - 0.25) + 0.25) * $T}]
        dict set out $k [dict create net $net edge [dict get $e edge] time [dict get $e time] \
            arrival [expr {[dict get $e time] - $launch}] what "$net [dict get $e edge] in cycle [dict get $e cycle]"]
    }
    return $out
}

# Measures of the probed edges: the first crossing of each net after TD
proc fugue::collapse::probe_measures {probe td} {
    set vdd [fugue::kitinfo vdd]
    set L {}
    dict for {k p} $probe {
        lappend L "meas tran $k when v([dict get $p net])=[expr {$vdd / 2.0}] [dict get $p edge]=1 td=[fugue::util::num $td]" \
            "echo \"@@ID@ $k = \$&$k\""
    }
    return [join $L \n]
}

# Plot the rail bounce of the runs with the added decoupling with gnuplot:
# BASE.png, from BASE.NAME.dat
proc fugue::collapse::plot {runs window base} {
    fugue::util::need_tool gnuplot
    set names {transistor instances collapsed}
    set titles {{transistor run} {per-instance model} {collapsed model}}
    foreach name $names {
        set f [open $base.$name.dat w]
        foreach row [dict get $runs $name wave] { puts $f [join [lrange $row 0 2] " "] }
        close $f
    }
    lassign $window w0 w1
    set script [list "set terminal pngcairo noenhanced size 1400,800" "set output '$base.png'" \
        "set multiplot layout 2,1" "set xlabel 'time (ns)'" "set ylabel 'mV'" \
        "set xrange \[[expr {$w0 * 1e9}]:[expr {$w1 * 1e9}]\]"]
    foreach col {2 3} title {{VDD_DIE - VDD} {VSS_DIE - VSS}} {
        lappend script "set title '$title'"
        lappend script "plot [join [lmap name $names t $titles { string cat "'$base.$name.dat' using (\$1*1e9):(\$$col*1e3) with lines title '$t'" }] {, }]"
    }
    lappend script "unset multiplot"
    fugue::util::write_file $base.gp "[join $script \n]\n"
    if {[catch {exec gnuplot $base.gp 2>@1} err]} { fugue::fail "gnuplot $base.gp: $err" }
    if {![file exists $base.png] || [file size $base.png] == 0} { fugue::fail "gnuplot wrote no $base.png" }
    return $base.png
}

# Short report of the case run
proc fugue::collapse::report {case s lib events parts r command} {
    variable package
    lassign [dict get $r window] w0 w1
    set ps {x { format %.2f [expr {$x * 1e12}] }}
    set mv {x { format %.4f [expr {$x * 1e3}] }}
    set L [list "# Collapsed supply-noise model of [file tail [dict get $case path]]" ""]
    lappend L "Generated by fugue::collapse (fugue/collapse.tcl); do not edit." "Run: [fugue::report::run_line $command]." ""
    set cells [lsort -unique [lmap {n d} [dict get $case instances] { dict get $d cell }]]
    lappend L "The case: [dict size [dict get $case instances]] instances of [join $cells { and }] on the die's rails, behind a package of [fugue::util::num [dict get $package r]] ohm and [fugue::util::num [expr {[dict get $package l] * 1e9}]] nH per rail, with [fugue::util::num [expr {[dict get $package cdec] * 1e12}]] pF of added decoupling between the die's rails (none in the runs so named)."
    lappend L "The stimulus has [dict get $s preamble] enabled cycles of [fugue::util::num [expr {[dict get $s period] * 1e12}]] ps before the window and [dict get $s measured] in it ([apply $ps $w0] to [apply $ps $w1] ps)."
    lappend L "Events were scheduled by Icarus at zero delay and timed by OpenSTA on $lib."
    lappend L "Each instance's model is its own macromodel from that Liberty, wired as in characterisation (I_VDD from p to node 0, I_VSS from node 0 to n)."
    lappend L "The collapsed model ([file tail [dict get $r subckt]]) follows the thesis (section 7.2.1, equations 7.1 to 7.6): each rail's currents summed over every placed event of every instance on one time axis, the rail resistances in parallel, the C_D summed; R_VDD [format %.4g [dict get $r collapsed rvdd]] ohm, R_VSS [format %.4g [dict get $r collapsed rvss]] ohm, C_D [format %.4g [expr {[dict get $r collapsed cd] * 1e15}]] fF."
    lappend L "Bulk currents are folded into the rail currents, because ASAP7 ties each body to its rail." ""

    lappend L "## Bounce over the window" ""
    lappend L "RMS of each rail against its ideal supply (VDD_DIE - VDD, VSS_DIE - VSS), of the bounce between the die's rails (VDD_DIE - VSS_DIE - VDD) and of the rails' mean ((VDD_DIE - VDD + VSS_DIE) / 2), in mV; each error against the transistor run with the same decoupling." ""
    lappend L "| run | VDD | error (%) | VSS | error (%) | between the rails | error (%) | mean of the rails | error (%) |" "|---|---|---|---|---|---|---|---|---|"
    foreach k {transistor instances collapsed transistor_nodecap collapsed_nodecap} \
        what {{transistor run} {per-instance model} {collapsed model} {transistor run, no added decoupling} {collapsed model, no added decoupling}} {
        set row "| $what |"
        foreach rail {vdd vss die common} {
            append row " [apply $mv [dict get $r rms_${k}_$rail]] |"
            switch $k {
                instances - collapsed { append row " [format %.2f [dict get $r rms_error_${k}_${rail}_pct]] |" }
                collapsed_nodecap { append row " [format %.2f [dict get $r rms_error_nodecap_${rail}_pct]] |" }
                default { append row " |" }
            }
        }
        lappend L $row
    }
    lappend L "" "The gate of signoff/collapse.limits.toml is the collapsed model's error on each rail against its ideal supply, at most 10 %. The thesis's own comparison, on its cascaded inverters with a substrate node (section 7.2.1), puts the RMS of its model within 5 % of the full transistor simulation; that figure is the thesis's, quoted here beside this one, not a claim about this case." ""
    lappend L "| run | VDD bondwire charge (fC) | VSS bondwire charge (fC) |" "|---|---|---|"
    foreach k {transistor instances collapsed} what {{transistor run} {per-instance model} {collapsed model}} {
        lappend L [format "| %s | %.2f | %.2f |" $what [expr {[dict get $r q_${k}_vdd] * 1e15}] [expr {[dict get $r q_${k}_vss] * 1e15}]]
    }
    lappend L ""

    lappend L "## Events" ""
    lappend L "[llength $events] events in the run, [dict get $r events_placed] of them in the window; [dict get $r extrapolated] were taken outside their written grid."
    lappend L "" "| cell | events placed in the window |" "|---|---|"
    dict for {cell n} [dict get $r placed_per_cell] { lappend L "| $cell | $n |" }
    lappend L "" "| instance | cell | events | state at the window's start | R_VDD (ohm) | R_VSS (ohm) | C_D (fF) |" "|---|---|---|---|---|---|---|"
    dict for {n p} $parts {
        lappend L [format "| %s | %s | %d | %s | %.4g | %.4g | %.4g |" $n [dict get $case instances $n cell] [dict get $p events] \
            [dict get $p when] [dict get $p par rvdd] [dict get $p par rvss] [expr {[dict get $p par cd] * 1e15}]]
    }
    lappend L "" "## Timing against the transistor run" ""
    lappend L "| edge | scheduled (ps) | transistor run (ps) | bound (ps) | result |" "|---|---|---|---|---|"
    dict for {k p} [dict get $r probes] {
        lappend L "| [dict get $p what] | [apply $ps [dict get $p time]] | [apply $ps [dict get $p transistor]] | [apply $ps [dict get $p bound]] | [expr {[dict get $p ok] ? "pass" : "miss"}] |"
    }
    lappend L "" "The bound is 5 % of the arrival from the launching CLK edge or 2 ps, whichever is larger." ""

    lappend L "## Speed" ""
    lappend L "| run | time steps | CPU s |" "|---|---|---|"
    foreach k {transistor transistor_nodecap instances collapsed collapsed_nodecap} \
        what {{transistor run} {transistor run, no added decoupling} {per-instance model} {collapsed model} {collapsed model, no added decoupling}} {
        lappend L "| $what | [dict get $r steps_$k] | [format %.1f [dict get $r cpu_${k}_s]] |"
    }
    lappend L "" "The transistor run takes [format %.1f [dict get $r cpu_ratio]] times the CPU time of the collapsed model's. Each time is that of the ngspice process that ran the deck, kept with its result, so a cached result reports the time of the run that made it."
    return "[join $L \n]\n"
}
