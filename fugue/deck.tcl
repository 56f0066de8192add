# deck.tcl: fills the SPICE deck templates of templates/ (architecture,
# section 4).  A template is plain SPICE with {name} fields; a field is
# filled only where NAME is given, so SPICE's own {expression}s pass through.
# Below the line '*@point' a template holds the control block of one point;
# a deck repeats it once per point (alterparam + reset), so one ngspice
# process reads the model card and the netlist once for many points.

namespace eval fugue::deck {
    variable templates
    array set templates {}
}

# Circuit part and point part of template NAME (templates/NAME.sp).
proc fugue::deck::template {name} {
    variable templates
    if {[info exists templates($name)]} { return $templates($name) }
    set path [file join $fugue::root templates $name.sp]
    set t [fugue::util::read_file $path]
    set i [string first "\n*@point\n" $t]
    if {$i < 0} { fugue::fail "template $path: no '*@point' line" }
    set r [list [string range $t 0 $i] [string range $t [expr {$i + 9}] end]]
    set templates($name) $r
    return $r
}

# Fill {name} fields of TEXT from dict FIELDS.  Only the names given are
# filled; any other {...} is left as it is (SPICE's own expressions), so a
# template must not use a field name as a SPICE parameter.
proc fugue::deck::fill {text fields} {
    set map {}
    dict for {k v} $fields {
        if {[string first "\{$k\}" $text] < 0} { continue }
        lappend map "\{$k\}" $v
    }
    return [string map $map $text]
}

# The header of a characterisation deck: model card, temperature, supply,
# seed (signoff's header for benches has the same lines).
proc fugue::deck::header {} {
    set k [fugue::kitinfo]
    return [join [list \
        ".include [dict get $k model]" \
        ".option seed=1" \
        ".temp [dict get $k temp]" \
        ".param vdd=[dict get $k vdd]"] \n]
}

# SPICE name of a node inside the cell instance xdut.
proc fugue::deck::inner {node} {
    return "xdut.$node"
}

# .ic (or .nodeset) lines for STATE of CELL: every node of every catalogued
# net, and the outputs, at their logic level, as {param} references so that
# alterparam can set them per point.  Returns {lines params} where params is
# the list of {param net} pairs.
proc fugue::deck::state_lines {cell netinfo {card .ic}} {
    set c [fugue::catalogue::get $cell]
    set items {}
    set params {}
    dict for {net e} [dict get $c nets] {
        if {![dict exists $netinfo nets $net]} {
            fugue::fail "cell $cell: catalogue net '$net' is not a net of the kit netlist"
        }
        set p "lv_$net"
        lappend params [list $p $net]
        foreach node [dict get $netinfo nets $net] {
            lappend items "v([inner $node])=\{$p\}"
        }
    }
    foreach o [dict get $c outputs] {
        set p "lv_$o"
        lappend params [list $p $o]
        lappend items "v($o)=\{$p\}"
        if {[dict exists $netinfo nets $o]} {
            foreach node [lrange [dict get $netinfo nets $o] 1 end] {
                lappend items "v([inner $node])=\{$p\}"
            }
        }
    }
    return [list [wrap $card $items] $params]
}

# .param line declaring PARAMS (list of names) at 0.
proc fugue::deck::param_line {names} {
    if {![llength $names]} { return "" }
    set parts {}
    foreach n $names { lappend parts "$n=0" }
    return ".param [join $parts { }]"
}

# alterparam lines for dict VALS.
proc fugue::deck::alter_lines {vals} {
    set out {}
    dict for {k v} $vals { lappend out "alterparam $k=[fugue::util::num $v]" }
    return [join $out \n]
}

# .nodeset lines for every node of every net of the cell, one parameter per
# net (ns_NET), and the parameter names.
proc fugue::deck::nodeset_lines {netinfo} {
    set items {}
    set params {}
    dict for {net nodes} [dict get $netinfo nets] {
        set p "ns_[param_name $net]"
        lappend params $p
        foreach node $nodes {
            if {$node in [dict get $netinfo ports]} {
                lappend items "v($node)=\{$p\}"
            } else {
                lappend items "v([inner $node])=\{$p\}"
            }
        }
    }
    return [list [wrap .nodeset $items] $params]
}

# Control lines that copy each net's voltage at the end of the last
# transient into its ns_ parameter.
proc fugue::deck::nodeset_copy {netinfo} {
    set out {}
    dict for {net nodes} [dict get $netinfo nets] {
        set p [param_name $net]
        set node [lindex $nodes 0]
        set v [expr {$node in [dict get $netinfo ports] ? "v($node)" : "v([inner $node])"}]
        lappend out "let f_$p = ${v}\[length($v)-1\]"
        lappend out "alterparam ns_$p = \$&f_$p"
    }
    return [join $out \n]
}

proc fugue::deck::param_name {net} {
    return [regsub -all {[^A-Za-z0-9_]} $net _]
}

# Continuation-wrapped card lines.
proc fugue::deck::wrap {card items} {
    set lines {}
    set cur $card
    foreach it $items {
        if {[string length $cur] + [string length $it] > 180} {
            lappend lines $cur
            set cur "+"
        }
        append cur " $it"
    }
    lappend lines $cur
    return [join $lines \n]
}
