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
                set cell [lindex $w end]
                if {![fugue::catalogue::known $cell]} { fugue::fail "$path:$ln: instance [lindex $w 0] is a $cell, which is not in FUGUE's catalogue" }
                if {[regexp -nocase {\sm\s*=} $l]} { fugue::fail "$path:$ln: m= on an instance; repeat the instance instead" }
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
    set inst [dict get $case instances]

    # flops first: their outputs are set by the stimulus
    dict for {name d} $inst {
        set c [fugue::catalogue::get [dict get $d cell]]
        if {[dict get $c kind] ne "flop"} { continue }
        if {![dict exists $s qn $name]} { fugue::fail "stimulus [dict get $s path]: no qn for flop $name" }
        set q [dict get $s qn $name]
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
                flop { dict set st [lindex [dict get $c state] 0] [dict get $s qn $name] }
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
