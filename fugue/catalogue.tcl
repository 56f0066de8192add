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

proc fugue::catalogue::define {cell d} {
    variable cells
    dict set cells $cell $d
}

# DFFHQN flops
# The nets keep the kit netlist's numbers, which both sizes share, and their
# levels set the .ic of each state. Nets 4 and 6 are the local clocks, 8 and 7
# the master latch, 10 and 9 the slave latch.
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
    }
}
unset _c

# Combinational cells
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
}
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

# Evaluate the outputs under VALS (inputs and state variables)
proc fugue::catalogue::outputs_of {cell vals} {
    set c [get $cell]
    set o {}
    foreach p [dict get $c outputs] {
        dict set o $p [eval_bool [dict get $c pins $p function] $vals]
    }
    return $o
}

# List every quiescent state as a dict of inputs and state variables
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
        lappend out $s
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
            set clk [dict get $ff clocked_on]
            if {$pin eq $clk && [dict get $s $pin] == 0 && $new == 1} {
                # Load next_state as it was before the edge
                set q [lindex [dict get $ff vars] 0]
                dict set after $q [eval_bool [dict get $ff next_state] $s]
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
        set f [expr {[dict exists $d function] ? [dict get $d function] : ""}]
        set kf [expr {[dict exists $kd function] ? [dict get $kd function] : ""}]
        if {$f ne $kf} { lappend bad "$p function: catalogue '$f', kit '$kf'" }
    }
    if {[dict exists $c ff]} {
        if {![dict exists $kc ff]} {
            lappend bad "ff: kit has none"
        } else {
            foreach k {clocked_on next_state} {
                set a [dict get $c ff $k]
                set b [dict get $kc ff $k]
                if {$a ne $b} { lappend bad "ff $k: catalogue '$a', kit '$b'" }
            }
            if {[dict get $c ff vars] ne [dict get $kc ff vars]} {
                lappend bad "ff vars: catalogue {[dict get $c ff vars]}, kit {[dict get $kc ff vars]}"
            }
        }
    }
    return $bad
}
