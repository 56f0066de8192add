# pending.tcl: reads signoff/pending and checks it against the build, for
# CI (architecture, sections 4 and 11; finding L1).  FUGUE never writes the
# pending list; it prints the set it left out, and CI fails when the
# left_out rows differ from that set, or when an accuracy gate stands on it.

namespace eval fugue::pending {
    # Signoff keys that are accuracy gates: none may stand on pending.
    # noise: every spec row (event_charge, events_judged); fugue: the kit
    # median (reference), the arcs against ngspice, and every spec row.
    # A NAME with a wildcard would cover them too.  Own keys (unbuilt:,
    # left_out:) enter no verdict and are not gates.
    variable gates {noise:* fugue:reference* fugue:arcs* fugue:spec* fugue:goals* *:spec:*}
}

# Rows of pending file PATH: list of {key reason line}.  A row is a key and
# a reason of at least one word; anything else is an error naming the line.
proc fugue::pending::rows {path} {
    if {![file readable $path]} { fugue::fail "pending list $path: missing" }
    set out {}
    set n 0
    foreach l [split [fugue::util::read_file $path] \n] {
        incr n
        if {[regexp {^\s*(#|$)} $l]} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $l -> key reason]} {
            fugue::fail "$path:$n: a row needs a key and a reason: '$l'"
        }
        lappend out [list $key $reason $n]
    }
    return $out
}

# Problems (list of messages) of pending file PATH against the left-out
# set in LEFTFILE (one key per line, as fugue::noise::write_left_out writes).
proc fugue::pending::problems {path leftfile} {
    variable gates
    set rows [rows $path]
    if {![file readable $leftfile]} { fugue::fail "left-out set $leftfile: missing (was the model built?)" }
    set built {}
    set n 0
    foreach l [split [fugue::util::read_file $leftfile] \n] {
        incr n
        set l [string trim $l]
        if {$l eq ""} { continue }
        if {![regexp {^left_out:\S+$} $l]} { fugue::fail "$leftfile:$n: not a left_out key: '$l'" }
        lappend built $l
    }
    set listed {}
    set bad {}
    foreach r $rows {
        lassign $r key reason line
        if {[string match left_out:* $key]} { lappend listed $key }
        if {[string match unbuilt:* $key] || [string match left_out:* $key]} { continue }
        if {[string first * [lindex [split $key :] 0]] >= 0} {
            lappend bad "$path:$line: $key names signoff's configurations by a wildcard, which would cover an accuracy gate"
            continue
        }
        foreach g $gates {
            if {[string match $g $key]} {
                lappend bad "$path:$line: $key is an accuracy gate; it may not stand on the pending list"
                break
            }
        }
    }
    foreach k [lsort -unique $built] {
        if {$k ni $listed} { lappend bad "the build left out $k, which signoff/pending does not list" }
    }
    foreach k [lsort -unique $listed] {
        if {$k ni $built} { lappend bad "signoff/pending lists $k, which the build did not leave out" }
    }
    return $bad
}
