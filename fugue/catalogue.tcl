# Cell catalogue

namespace eval fugue::catalogue {
    variable cells [dict create]
}

# Liberty boolean expressions

# Translate Liberty boolean S into a Tcl expr over v(PIN)
proc fugue::catalogue::to_expr {s} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!*&+|^()']|\S} $s]
    set out {}
    set prev ""
    foreach t $toks {
        set operand [regexp {^[A-Za-z_]} $t]
        # Insert the AND implied by juxtaposition
        if {($operand || $t eq "(" || $t eq "!") && ($prev eq "operand" || $prev eq ")")} {
            append out " && "
        }
        switch -- $t {
            "!" { append out "!" ; set prev "!" }
            "*" - "&" { append out " && " ; set prev op }
            "+" - "|" { append out " || " ; set prev op }
            "^" { append out " ^ " ; set prev op }
            "(" { append out "(" ; set prev "(" }
            ")" { append out ")" ; set prev ")" }
            default {
                if {!$operand} { fugue::fail "boolean '$s': unexpected '$t'" }
                if {$t in {0 1}} { append out $t } else { append out "\$v($t)" }
                set prev operand
            }
        }
    }
    return $out
}

# Evaluate Liberty boolean S under the values VALS
proc fugue::catalogue::eval_bool {s vals} {
    array set v $vals
    set e [to_expr $s]
    if {[catch {expr "($e) ? 1 : 0"} r]} { fugue::fail "boolean '$s' under {$vals}: $r" }
    return $r
}

# Cell definitions

# A comment inside a definition's braces would be read as keys and
# values, so a definition whose words do not pair up or whose key begins
# with # is refused.
proc fugue::catalogue::define {cell d} {
    variable cells
    if {[catch {dict size $d}] || [llength [lsearch -all -inline -glob [dict keys $d] "#*"]]} {
        fugue::fail "catalogue entry $cell: not a list of keys and values (a comment inside its braces?)"
    }
    dict set cells $cell $d
}

# DFFHQN flops
# The nets keep the kit netlist's numbers, which both sizes share, and their
# levels set the .ic of each state. Nets 4 and 6 are the local clocks, 8 and 7
# the master latch, 10 and 9 the slave latch.
# With the trapezoidal rule the rail currents alternate in sign from
# step to step in 13 of the 16 events of either size (ringing scan
# at 2f6e319): CLK_rise_D1_QN1 at 5 ps and the largest load rings
# on VDD at 5 to 96 nA over 1660 samples (x1) and 5 to 29 nA over
# 3709 (x3), and the D edges while CLK is high ring on VSS at 5 nA
# and up over 360 to 400 samples.  Gear integration damps it.
foreach _c {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R} {
    fugue::catalogue::define $_c {
        kind flop
        inputs {CLK D}
        outputs {QN}
        clock CLK
        pins {
            CLK {direction input clock true}
            D   {direction input}
            QN  {direction output function IQN}
        }
        ff {vars {IQN IQNN} clocked_on CLK next_state !D}
        state {IQN}
        nets {
            4  {!CLK}
            6  {CLK}
            8  {(CLK * IQN) + (!CLK * !D)}
            7  {(CLK * !IQN) + (!CLK * D)}
            10 {!IQN}
            9  {IQN}
        }
        arcs {{CLK QN rising_edge non_unate}}
        spice_options method=gear
    }
}
unset _c

# Scan flop SDFLx1, capturing on the falling clock
# Net 4 is the inverted clock, 9 the buffered one, 6 the inverted SE; 11
# and 10 are the master latch, open while CLK is high, 13 and 12 the
# slave.  Nets 16 and 14 are the scan mux's pull-up stack.  Its events
# start from a clocked history (event_start), because the stack floats
# while CLK is low (M22 off) where D is high and SE low, or SE and SI are
# high, and keeps for microseconds the level that the last edges left it.
# The NMOS stack's device nodes noxref_15, noxref_17 and noxref_21 have no
# PM_* subcircuit and float alike, noxref_15 and noxref_17 with D, SE and
# CLK low.
# At the default abstol of 1 pA the time step of this netlist collapses
# even with every input held: the Newton check on gate currents of a
# few pA never settles.  10 pA lets it run and is far under the
# microampere currents of its events.
# With the trapezoidal rule 108 of its 128 events ring, the sign of a
# rail current alternating from step to step (ringing scan at
# 2f6e319): CLK_fall_D1_SE0_SI1_QN1 at 5 ps and the largest load on VDD
# at 6 to 69 nA over 1589 samples, SE_rise at 5 ps over 341 samples at
# 24 nA and up, and 28 of the 32 D edges, D_fall_CLK1_SE0_SI0_QN1 at
# 5 ps on VSS at 7 to 48 nA over 249 samples and on VDD at 10 to 77 nA.
# Gear integration damps it.
fugue::catalogue::define SDFLx1_ASAP7_75t_R {
    kind flop
    inputs {CLK D SE SI}
    outputs {QN}
    clock CLK
    pins {
        CLK {direction input clock true}
        D   {direction input}
        SE  {direction input}
        SI  {direction input}
        QN  {direction output function IQN}
    }
    ff {vars {IQN IQNN} clocked_on !CLK next_state {(!D * !SE) + (!D * !SI) + (SE * !SI)}}
    state {IQN}
    nets {
        4  {!CLK}
        9  {CLK}
        6  {!SE}
        11 {(CLK * ((!D * !SE) + (!D * !SI) + (SE * !SI))) + (!CLK * IQN)}
        10 {(CLK * ((D * !SE) + (SE * SI))) + (!CLK * !IQN)}
        13 {!IQN}
        12 {IQN}
    }
    arcs {{CLK QN falling_edge non_unate}}
    event_start history
    spice_options {abstol=1e-11 method=gear}
}

# Latches DLLx1 (transparent while CLK is low) and DHLx1 (while CLK is
# high).  Net 4 is the first clock inverter, 6 the second, 8 and 7 the
# storage loop; the stack nodes between series transistors are left out.
# With the trapezoidal rule the latches' rail currents alternate in sign
# from step to step in 10 (DLLx1) and 12 (DHLx1) of their 12 events
# (ringing scan at 2f6e319), at 5 to 57 nA over up to 1596 samples after a
# D edge through the open latch at the largest load.  Gear integration
# damps it, so both latches run with method=gear.
foreach {_c _enable _opening} {DLLx1_ASAP7_75t_R !CLK falling_edge DHLx1_ASAP7_75t_R CLK rising_edge} {
    fugue::catalogue::define $_c [dict create \
        kind latch \
        inputs {CLK D} \
        outputs {Q} \
        clock CLK \
        pins {
            CLK {direction input clock true}
            D   {direction input}
            Q   {direction output function IQ}
        } \
        latch [dict create vars {IQ IQN} enable $_enable data_in D] \
        state {IQ} \
        nets {
            4 {!CLK}
            6 {CLK}
            8 {!IQ}
            7 {IQ}
        } \
        arcs [list [list CLK Q $_opening non_unate] {D Q combinational positive_unate}] \
        spice_options method=gear]
}
unset _c _enable _opening

# Integrated clock gate ICGx2: a latch transparent while CLK is low holds
# ENA + SE, and GCLK is CLK & IQ.  Net 5 is the NOR of ENA and SE, 7 the
# inverted clock, 9 and 8 the latch, 10 the NAND that drives GCLK.  The
# statetable is written as the kit's; the latch entry gives the logic.
# With trapezoidal integration the supply currents of this netlist
# ring at about 350 nA, sign alternating every step, for the whole
# tail after ENA rises while CLK is high, so they never settle to
# leakage.  Gear integration damps the ringing.  In the ringing scan
# at 2f6e319 the trapezoidal rule rings in 29 of its 36 events, at 17
# to 671 nA over 369 samples on VSS after ENA rises.
fugue::catalogue::define ICGx2_ASAP7_75t_R {
    kind icg
    inputs {CLK ENA SE}
    outputs {GCLK}
    clock CLK
    gating latch_posedge_precontrol
    pins {
        CLK  {direction input clock true clock_gate_clock_pin true}
        ENA  {direction input clock_gate_enable_pin true}
        SE   {direction input clock_gate_test_pin true}
        GCLK {direction output state_function {CLK & IQ} clock_gate_out_pin true}
        IQ   {direction internal}
    }
    latch {vars {IQ} enable !CLK data_in {ENA + SE}}
    statetable {
        inputs {CLK ENA SE}
        vars {IQ}
        rows {
            {L L L : - : L}
            {L L H : - : H}
            {L H L : - : H}
            {L H H : - : H}
            {H - - : - : N}
        }
    }
    state {IQ}
    nets {
        5  {!ENA * !SE}
        7  {!CLK}
        9  {IQ}
        8  {!IQ}
        10 {!(CLK * IQ)}
    }
    arcs {{CLK GCLK combinational_rise positive_unate rise} {CLK GCLK combinational_fall positive_unate fall}}
    spice_options method=gear
}

# Combinational cells

# With the trapezoidal rule both edges ring (ringing scan at 2f6e319):
# A_fall at 5 ps on VDD at 21 to 80 nA over 317 samples.  Gear
# integration damps it.
fugue::catalogue::define INVx1_ASAP7_75t_R {
    kind comb
    inputs {A}
    outputs {Y}
    pins {
        A {direction input}
        Y {direction output function !A}
    }
    state {}
    nets {}
    arcs {{A Y combinational negative_unate}}
    spice_options method=gear
}
# With the trapezoidal rule both edges ring (ringing scan at 2f6e319):
# A_fall at 5 ps and the largest load on VDD at 6 to 26 nA over 783
# samples.  Gear integration damps it.
fugue::catalogue::define BUFx2_ASAP7_75t_R {
    kind comb
    inputs {A}
    outputs {Y}
    pins {
        A {direction input}
        Y {direction output function A}
    }
    state {}
    nets {
        4 {!A}
    }
    arcs {{A Y combinational positive_unate}}
    spice_options method=gear
}
# With the trapezoidal rule all 8 events ring (ringing scan at
# 2f6e319): A_rise with B high at 5 ps and the largest load on VDD at
# 1 to 139 nA over 531 samples, on a peak of 4.1 uA.  Gear integration
# damps it.
fugue::catalogue::define NAND2xp33_ASAP7_75t_R {
    kind comb
    inputs {A B}
    outputs {Y}
    pins {
        A {direction input}
        B {direction input}
        Y {direction output function {(!A) + (!B)}}
    }
    state {}
    nets {}
    arcs {{A Y combinational negative_unate} {B Y combinational negative_unate}}
    spice_options method=gear
}

# Check whether CELL is catalogued
proc fugue::catalogue::known {cell} {
    variable cells
    return [dict exists $cells $cell]
}

# Return CELL's definition, or one KEY of it
proc fugue::catalogue::get {cell {key ""}} {
    variable cells
    if {![dict exists $cells $cell]} { fugue::fail "cell $cell: not in FUGUE's catalogue" }
    if {$key eq ""} { return [dict get $cells $cell] }
    return [dict get $cells $cell $key]
}

# Function of output P: function, or state_function of a clock gate
proc fugue::catalogue::function_of {cell p} {
    set d [get $cell pins]
    if {[dict exists $d $p function]} { return [dict get $d $p function] }
    if {[dict exists $d $p state_function]} { return [dict get $d $p state_function] }
    fugue::fail "cell $cell: output $p has no function in the catalogue"
}

# Evaluate the outputs under VALS (inputs and state variables)
proc fugue::catalogue::outputs_of {cell vals} {
    set c [get $cell]
    set o {}
    foreach p [dict get $c outputs] {
        dict set o $p [eval_bool [function_of $cell $p] $vals]
    }
    return $o
}

# Whether a latch in state S is open (its enable true)
proc fugue::catalogue::open_in {cell s} {
    return [eval_bool [dict get [get $cell latch] enable] $s]
}

# Check that state S can hold: an open latch holds its data
proc fugue::catalogue::consistent {cell s} {
    set c [get $cell]
    if {![dict exists $c latch] || ![open_in $cell $s]} { return 1 }
    set q [lindex [dict get $c latch vars] 0]
    return [expr {[dict get $s $q] == [eval_bool [dict get $c latch data_in] $s]}]
}

# List every quiescent state as a dict of inputs and state variables
# An open latch holds its data, so the states where it would not are left
# out.
proc fugue::catalogue::states {cell} {
    set c [get $cell]
    set vars [concat [dict get $c inputs] [dict get $c state]]
    set n [llength $vars]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s {}
        set i 0
        foreach v $vars {
            dict set s $v [expr {($k >> ($n - 1 - $i)) & 1}]
            incr i
        }
        if {[consistent $cell $s]} { lappend out $s }
    }
    return $out
}

# Build the when of state S over the inputs (but EXCEPT) and outputs
proc fugue::catalogue::when_of {cell s {except {}}} {
    set c [get $cell]
    set terms {}
    foreach p [dict get $c inputs] {
        if {$p in $except} { continue }
        lappend terms [expr {[dict get $s $p] ? $p : "!$p"}]
    }
    dict for {p v} [outputs_of $cell $s] {
        lappend terms [expr {$v ? $p : "!$p"}]
    }
    return [join $terms " * "]
}

# Name state S by its inputs and outputs (CLK0_D1_QN1)
proc fugue::catalogue::state_name {cell s} {
    set c [get $cell]
    set parts {}
    foreach p [dict get $c inputs] { lappend parts $p[dict get $s $p] }
    dict for {p v} [outputs_of $cell $s] { lappend parts $p$v }
    return [join $parts _]
}

# Return the state after PIN moves from state S to level NEW
proc fugue::catalogue::next_state {cell s pin new} {
    set c [get $cell]
    set after $s
    dict set after $pin $new
    switch -- [dict get $c kind] {
        flop {
            set ff [dict get $c ff]
            set on [dict get $ff clocked_on]
            if {$pin eq [dict get $c clock] && ![eval_bool $on $s] && [eval_bool $on $after]} {
                # Load next_state as it was before the edge
                set q [lindex [dict get $ff vars] 0]
                dict set after $q [eval_bool [dict get $ff next_state] $s]
            }
        }
        latch - icg {
            # An open latch takes its data once the input has moved
            if {[open_in $cell $after]} {
                set q [lindex [dict get $c latch vars] 0]
                dict set after $q [eval_bool [dict get $c latch data_in] $after]
            }
        }
        comb {}
        default { fugue::fail "cell $cell: kind [dict get $c kind] has no logic in the catalogue" }
    }
    return $after
}

# List every input edge in every state, whether the output switches or not
proc fugue::catalogue::events {cell} {
    set c [get $cell]
    set out {}
    foreach s [states $cell] {
        foreach pin [dict get $c inputs] {
            set v [dict get $s $pin]
            set edge [expr {$v ? "fall" : "rise"}]
            set a [next_state $cell $s $pin [expr {!$v}]]
            set ob [outputs_of $cell $s]
            set oa [outputs_of $cell $a]
            set sw 0
            set o ""
            set oe ""
            dict for {p val} $ob {
                if {[dict get $oa $p] != $val} {
                    set sw 1
                    set o $p
                    set oe [expr {$val ? "fall" : "rise"}]
                }
            }
            set others {}
            foreach p [dict get $c inputs] {
                if {$p ne $pin} { lappend others $p[dict get $s $p] }
            }
            dict for {p val} $ob { lappend others $p$val }
            set name "${pin}_${edge}_[join $others _]"
            lappend out [dict create name $name pin $pin edge $edge before $s after $a \
                when [when_of $cell $s [list $pin]] switching $sw out $o out_edge $oe]
        }
    }
    return $out
}

# Evaluate each catalogued internal net in state S
proc fugue::catalogue::net_levels {cell s} {
    set out {}
    dict for {net e} [get $cell nets] {
        dict set out $net [eval_bool $e $s]
    }
    return $out
}

# List where CELL's pins, functions and ff group differ from the kit's
proc fugue::catalogue::compare_kit {cell kc} {
    set c [get $cell]
    set bad {}
    set mine [lsort [dict keys [dict get $c pins]]]
    set kits [lsort [dict keys [dict get $kc pins]]]
    if {$mine ne $kits} { lappend bad "pins: catalogue {$mine}, kit {$kits}" }
    dict for {p d} [dict get $c pins] {
        if {![dict exists $kc pins $p]} { continue }
        set kd [dict get $kc pins $p]
        if {[dict get $d direction] ne [dict get $kd direction]} {
            lappend bad "$p direction: catalogue [dict get $d direction], kit [dict get $kd direction]"
        }
        foreach k {function state_function} {
            set f [expr {[dict exists $d $k] ? [dict get $d $k] : ""}]
            set kf [expr {[dict exists $kd $k] ? [dict get $kd $k] : ""}]
            if {$f ne $kf} { lappend bad "$p $k: catalogue '$f', kit '$kf'" }
        }
        foreach k {clock_gate_clock_pin clock_gate_enable_pin clock_gate_test_pin clock_gate_out_pin} {
            set f [dict exists $d $k]
            set kf [expr {[dict exists $kd $k] && [dict get $kd $k] eq "true"}]
            if {$f != $kf} { lappend bad "$p $k: catalogue [expr {$f ? {true} : {none}}], kit [expr {$kf ? {true} : {none}}]" }
        }
    }
    if {[dict get $c kind] eq "latch"} { lappend bad {*}[group_diff latch {enable data_in} $c $kc] }
    if {[dict exists $c statetable]} {
        if {![dict exists $kc statetable]} {
            lappend bad "statetable: kit has none"
        } else {
            set st [dict get $c statetable]
            set kv [dict get $kc statetable vars]
            set want [list [join [dict get $st inputs] " "] [join [dict get $st vars] " "]]
            if {$kv ne $want} { lappend bad "statetable: catalogue {$want}, kit {$kv}" }
            set krows [lmap r [statetable_rows [dict get $kc statetable table]] { join $r " " }]
            set rows [lmap r [dict get $st rows] { join $r " " }]
            if {$krows ne $rows} {
                lappend bad "statetable table: catalogue {[join $rows ,]}, kit {[join $krows ,]}"
            }
        }
    }
    if {[dict exists $c ff]} { lappend bad {*}[group_diff ff {clocked_on next_state} $c $kc] }
    return $bad
}

# List where storage group GROUP (ff or latch) differs in KEYS and vars
# between the catalogue entry C and the kit cell KC
proc fugue::catalogue::group_diff {group keys c kc} {
    if {![dict exists $kc $group]} { return [list "$group: kit has none"] }
    set bad {}
    foreach k $keys {
        set a [dict get $c $group $k]
        set b [dict get $kc $group $k]
        if {$a ne $b} { lappend bad "$group $k: catalogue '$a', kit '$b'" }
    }
    if {[dict get $c $group vars] ne [dict get $kc $group vars]} {
        lappend bad "$group vars: catalogue {[dict get $c $group vars]}, kit {[dict get $kc $group vars]}"
    }
    return $bad
}

# Rows of a Liberty statetable's table string, each a list of its fields
proc fugue::catalogue::statetable_rows {text} {
    set out {}
    foreach r [split [string map {\\ ""} $text] ,] {
        set r [string trim $r]
        if {$r ne ""} { lappend out [regexp -all -inline {\S+} $r] }
    }
    return $out
}
