# Pending list check

namespace eval fugue::pending {
    # Signoff keys of the accuracy gates, for the CI sample's configurations
    # and the whole library's: the noise specification, the kit median, a
    # delay or slew of the arcs check, and every spec row and goal
    variable gates {noise:* noise-*:* fugue:reference* fugue-*:reference* fugue:arcs fugue-*:arcs
        fugue:arcs:*/delay/* fugue-*:arcs:*/delay/* fugue:arcs:*/slew/* fugue-*:arcs:*/slew/*
        fugue:spec* fugue-*:spec* fugue:goals* fugue-*:goals* *:spec:*}
}

# Write the session's left-out keys, timing, noise and effort, to PATH
proc fugue::pending::write_left_out {path} {
    set rows {}
    if {[dict exists $fugue::S timing]} { lappend rows {*}[fugue::nldm::left_out_rows [dict get $fugue::S timing]] }
    if {[dict exists $fugue::S noise]} { lappend rows {*}[fugue::noise::left_out_rows [dict get $fugue::S noise]] }
    if {[dict exists $fugue::S effort]} { lappend rows {*}[fugue::effort::left_out_rows [dict get $fugue::S effort]] }
    set keys [lsort [lmap r $rows {lindex $r 0}]]
    fugue::util::write_file $path "[join $keys \n][expr {[llength $keys] ? "\n" : ""}]"
}

# Left-out key: own key of a part left out or a check missed, or signoff's
# key of a cell left out
proc fugue::pending::left_key {key} {
    return [regexp {^(left_out:\S+|miss:effort/slope/\S+|fugue:liberty:[^/\s]+/[^/\s]+/present)$} $key]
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

# List the problems of pending file PATH against the left-out sets in
# LEFTFILES, the builds that together make what the list speaks for
proc fugue::pending::problems {path leftfiles} {
    variable gates
    set rows [rows $path]

    # Read the builds' left-out sets
    set built {}
    foreach leftfile $leftfiles {
        if {![file readable $leftfile]} { fugue::fail "left-out set $leftfile: missing (was the model built?)" }
        set n 0
        foreach l [split [fugue::util::read_file $leftfile] \n] {
            incr n
            set l [string trim $l]
            if {$l eq ""} { continue }
            if {![left_key $l]} { fugue::fail "$leftfile:$n: not a left-out key: '$l'" }
            lappend built $l
        }
    }

    # Check each row
    set listed {}
    set bad {}
    foreach r $rows {
        lassign $r key reason line
        if {[left_key $key]} { lappend listed $key; continue }
        if {[string match unbuilt:* $key]} { continue }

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
