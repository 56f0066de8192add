# Pending list check

namespace eval fugue::pending {
    # Signoff keys of the accuracy gates
    variable gates {noise:* fugue:reference* fugue:arcs* fugue:spec* fugue:goals* *:spec:*}
}

# Read the rows of pending file PATH as {key reason line}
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

# List the problems of pending file PATH against the left-out set in LEFTFILE
proc fugue::pending::problems {path leftfile} {
    variable gates
    set rows [rows $path]
    if {![file readable $leftfile]} { fugue::fail "left-out set $leftfile: missing (was the model built?)" }

    # Read the build's left-out set
    set built {}
    set n 0
    foreach l [split [fugue::util::read_file $leftfile] \n] {
        incr n
        set l [string trim $l]
        if {$l eq ""} { continue }
        if {![regexp {^left_out:\S+$} $l]} { fugue::fail "$leftfile:$n: not a left_out key: '$l'" }
        lappend built $l
    }

    # Check each row
    set listed {}
    set bad {}
    foreach r $rows {
        lassign $r key reason line
        if {[string match left_out:* $key]} { lappend listed $key }
        if {[string match unbuilt:* $key] || [string match left_out:* $key]} { continue }

        # Refuse a wildcard configuration name and every gate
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

    # Compare the left_out rows with the build's set
    foreach k [lsort -unique $built] {
        if {$k ni $listed} { lappend bad "the build left out $k, which signoff/pending does not list" }
    }
    foreach k [lsort -unique $listed] {
        if {$k ni $built} { lappend bad "signoff/pending lists $k, which the build did not leave out" }
    }
    return $bad
}
