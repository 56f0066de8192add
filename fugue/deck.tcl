# Deck templates

namespace eval fugue::deck {
    variable templates
    array set templates {}
}

# Circuit and point parts of a template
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

# Fill {name} fields
# Only the names given are filled, so SPICE's own {expressions} pass through
# and a template must not use a field name as a SPICE parameter.
proc fugue::deck::fill {text fields} {
    set map {}
    dict for {k v} $fields {
        if {[string first "\{$k\}" $text] < 0} { continue }
        lappend map "\{$k\}" $v
    }
    return [string map $map $text]
}

# Characterisation deck header
proc fugue::deck::header {} {
    set k [fugue::kitinfo]
    return [join [list \
        ".include [dict get $k model]" \
        ".option seed=1" \
        ".temp [dict get $k temp]" \
        ".param vdd=[dict get $k vdd]"] \n]
}

# Node inside an instance
proc fugue::deck::inner {node {inst xdut}} {
    return "$inst.$node"
}

# State lines for .ic or .nodeset
# Levels are {param} references, so alterparam sets them per point.  An
# instance other than xdut has its own parameters (lv_INST_NET) and its
# output nodes are named INST_PIN at the top level.
proc fugue::deck::state_lines {cell netinfo {card .ic} {inst xdut}} {
    set c [fugue::catalogue::get $cell]
    set prefix [expr {$inst eq "xdut" ? "lv_" : "lv_${inst}_"}]
    set items {}
    set params {}
    dict for {net e} [dict get $c nets] {
        if {![dict exists $netinfo nets $net]} {
            fugue::fail "cell $cell: catalogue net '$net' is not a net of the kit netlist"
        }
        set p "$prefix$net"
        lappend params [list $p $net]
        foreach node [dict get $netinfo nets $net] {
            lappend items "v([inner $node $inst])=\{$p\}"
        }
    }
    foreach o [dict get $c outputs] {
        set p "$prefix$o"
        set top [expr {$inst eq "xdut" ? $o : "${inst}_$o"}]
        lappend params [list $p $o]
        lappend items "v($top)=\{$p\}"
        if {[dict exists $netinfo nets $o]} {
            foreach node [lrange [dict get $netinfo nets $o] 1 end] {
                lappend items "v([inner $node $inst])=\{$p\}"
            }
        }
    }
    return [list [wrap $card $items] $params]
}

# .ic lines of NETS of instance INST, one level parameter per net
# The parameter is lv_NET, or lv_INST_NET for an instance other than xdut.
# Returns {lines params}, lines "" where NETS is empty.
proc fugue::deck::net_lines {netinfo nets {inst xdut}} {
    set prefix [expr {$inst eq "xdut" ? "lv_" : "lv_${inst}_"}]
    set items {}
    set params {}
    foreach net $nets {
        set p $prefix[param_name $net]
        lappend params $p
        foreach node [dict get $netinfo nets $net] { lappend items "v([inner $node $inst])=\{$p\}" }
    }
    if {![llength $items]} { return [list "" {}] }
    return [list [wrap .ic $items] $params]
}

# Parameter declarations at 0
proc fugue::deck::param_line {names} {
    if {![llength $names]} { return "" }
    set parts {}
    foreach n $names { lappend parts "$n=0" }
    return ".param [join $parts { }]"
}

# alterparam lines
proc fugue::deck::alter_lines {vals} {
    set out {}
    dict for {k v} $vals { lappend out "alterparam $k=[fugue::util::num $v]" }
    return [join $out \n]
}

# .nodeset lines, one parameter per net
# The device nodes outside the PM_* subcircuits take none.  With a nodeset
# on SDFLx1's three, its SS 100 C operating point in CLK0_D1_SE0_SI0_QN1
# was singular at n_14_11.
proc fugue::deck::nodeset_lines {netinfo} {
    set items {}
    set params {}
    dict for {net nodes} [nodeset_nets $netinfo] {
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

# Copy final net voltages into ns_ parameters
proc fugue::deck::nodeset_copy {netinfo} {
    set out {}
    dict for {net nodes} [nodeset_nets $netinfo] {
        set p [param_name $net]
        set node [lindex $nodes 0]
        set v [expr {$node in [dict get $netinfo ports] ? "v($node)" : "v([inner $node])"}]
        lappend out "let f_$p = ${v}\[length($v)-1\]"
        lappend out "alterparam ns_$p = \$&f_$p"
    }
    return [join $out \n]
}

# Nets of NETINFO that take a nodeset
proc fugue::deck::nodeset_nets {netinfo} {
    set out [dict create]
    dict for {net nodes} [dict get $netinfo nets] {
        if {$net ni [dict get $netinfo nodes]} { dict set out $net $nodes }
    }
    return $out
}

proc fugue::deck::param_name {net} {
    return [regsub -all {[^A-Za-z0-9_]} $net _]
}

# Wrap a card over continuation lines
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
