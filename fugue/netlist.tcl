# Cell netlist extraction

namespace eval fugue::netlist {
    variable kitlines   ;# kit netlist path -> joined lines
    array set kitlines {}
}

# Read the kit netlist with its + continuations joined
proc fugue::netlist::lines_of {path} {
    variable kitlines
    if {[info exists kitlines($path)]} { return $kitlines($path) }
    set out {}
    foreach l [split [fugue::util::read_file $path] \n] {
        if {[string index $l 0] eq "+"} {
            if {[llength $out] == 0} { fugue::fail "$path: continuation before any line" }
            lset out end "[lindex $out end] [string trim [string range $l 1 end]]"
        } else {
            lappend out $l
        }
    }
    set kitlines($path) $out
    return $out
}

# Return subcircuit NAME's lines (.subckt to .ends) from LINES, or {}
proc fugue::netlist::subckt {lines name} {
    set lname [string tolower $name]
    set on 0
    set out {}
    foreach l $lines {
        if {!$on} {
            if {[string match -nocase ".subckt *" $l] && [string tolower [lindex $l 1]] eq $lname} {
                set on 1
                lappend out $l
            }
        } else {
            lappend out $l
            if {[string match -nocase ".ends*" $l]} { return $out }
        }
    }
    if {$on} { fugue::fail "subcircuit $name: no .ends" }
    return {}
}

# Rename M devices to N, because the BSIM-CMG model is an OSDI device, and
# drop W=, because BSIM-CMG takes nfin.
proc fugue::netlist::rewrite {l} {
    if {[regexp -nocase {^m} $l]} {
        set l "N[string range $l 1 end]"
        regsub -all -nocase {\s+w=\S+} $l "" l
    }
    return $l
}

# Internal nets and ports of CELL from TOP, its .subckt lines
# A net is a PM_* subcircuit's net, with that subcircuit's ports as its
# nodes, or a device node that no PM_* subcircuit and no port holds (in
# SDFLx1 noxref_15, noxref_17 and noxref_21, between the scan mux's NMOS
# devices), with itself as its one node.  Returns {nets pms ports nodes},
# NODES naming the nets that are device nodes.
proc fugue::netlist::nets_of {cell top} {
    set pms {}
    set nets [dict create]
    foreach l $top {
        if {[string match -nocase "x*" $l]} {
            set w [regexp -all -inline {\S+} $l]
            set sub [lindex $w end]
            if {[string match -nocase "PM_*" $sub] && $sub ni $pms} { lappend pms $sub }
            if {[regexp {%(.+)$} $sub -> net]} {
                # Skip the first port, which is VSS
                dict set nets $net [lrange $w 2 end-1]
            }
        }
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $top 0]] 2 end]
    set held [dict create]
    set devnodes {}
    foreach node [concat $ports {*}[dict values $nets]] { dict set held [string tolower $node] 1 }
    foreach l $top {
        if {![regexp -nocase {^m} $l]} { continue }
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 6} { fugue::fail "cell $cell: device line '$l' has no drain, gate, source, bulk and model" }
        foreach node [lrange $w 1 4] {
            if {[dict exists $held [string tolower $node]]} { continue }
            dict set held [string tolower $node] 1
            dict set nets $node [list $node]
            lappend devnodes $node
        }
    }
    return [list $nets $pms $ports $devnodes]
}

# Extract CELL after its PM_* parasitic subcircuits, with its internal nets
proc fugue::netlist::extract {cell} {
    set lines [lines_of [fugue::kitinfo netlist]]
    set top [subckt $lines $cell]
    if {![llength $top]} {
        fugue::fail "cell $cell: no .subckt in [fugue::kitinfo netlist]"
    }
    lassign [nets_of $cell $top] nets pms ports nodes

    # Put the PM_* subcircuits first, then the cell
    set out [list "* $cell from [file tail [fugue::kitinfo netlist]]: PM_* subcircuits and the cell;" \
        "* M renamed N, W= dropped (BSIM-CMG takes nfin), continuations joined"]
    foreach pm $pms {
        set s [subckt $lines $pm]
        if {![llength $s]} { fugue::fail "cell $cell: subcircuit $pm missing in [fugue::kitinfo netlist]" }
        foreach l $s { lappend out [rewrite $l] }
    }
    foreach l $top { lappend out [rewrite $l] }
    return [dict create text "[join $out \n]\n" nets $nets ports $ports nodes $nodes]
}

# Write CELL's netlist under build/netlists/FLAVOUR, once per session
proc fugue::netlist::of {cell} {
    if {[dict exists $fugue::S netlists $cell]} { return [dict get $fugue::S netlists $cell] }
    set d [extract $cell]
    set path [fugue::build_dir netlists [fugue::kitinfo flavour] $cell.sp]
    if {![file exists $path] || [fugue::util::read_file $path] ne [dict get $d text]} {
        fugue::util::write_file $path [dict get $d text]
    }
    set r [dict create path $path nets [dict get $d nets] ports [dict get $d ports] nodes [dict get $d nodes]]
    dict set fugue::S netlists $cell $r
    return $r
}
