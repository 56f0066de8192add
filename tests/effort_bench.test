# Effort bench tests
source [file join [file dirname [info script]] common.tcl]
source [file join $::t::root benches effort_unseen.tcl]

# make bench_fail raise instead of exiting
proc bench_fail {msg} { return -code error "effort_unseen: $msg" }

# Table of INVx1's two arc edges, less the edges named in DROP, plus EXTRA
proc inv_table {dir drop {extra {}}} {
    set res [dict create tau 2.3e-12 slew 23e-12 fit_h {1 2 4 8 16} fits {}]
    foreach edge {rise fall} {
        if {$edge in $drop} { continue }
        dict lappend res fits [dict create cell INVx1_ASAP7_75t_R pin A out Y edge $edge g 1.0 p 3.9 \
            c_in 0.61e-15 residual 0.2e-12 status ok]
    }
    foreach f $extra { dict lappend res fits $f }
    set path [file join $dir effort.tsv]
    fugue::util::write_file $path [fugue::effort::tsv $res]
    return $path
}

# Run the bench's main on INVx1's netlist with signoff's variables set
proc run_bench {table pending} {
    set dir [::t::tmpdir bench]
    fugue::kit asap7 -corner TT -flavour R -temp 25
    fugue::cells {INVx1_ASAP7_75t_R}
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER [file join $dir header.sp] \
        SIGNOFF_NETLIST [dict get [fugue::netlist::of INVx1_ASAP7_75t_R] path] SIGNOFF_DIR $dir \
        SIGNOFF_VDD 0.7 SIGNOFF_TEMP 25 SIGNOFF_PROCESS tt]
    try {
        main [list --table $table --pending $pending]
    } finally {
        foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
        array set ::env $saved
    }
}

proc pending_file {dir rows} {
    set path [file join $dir pending]
    fugue::util::write_file $path "[join [concat [list "unbuilt:x  nothing"] $rows] \n]\n"
    return $path
}

# The bench stops before any simulation in each of these cases.
test effort-bench-unjudged-edge {an arc edge neither in the table nor on pending: no value, an error naming it} -setup {
    set dir [::t::tmpdir table]
} -body {
    run_bench [inv_table $dir rise] [pending_file $dir {}]
} -returnCodes error -match glob -result {*INVx1_ASAP7_75t_R A -> Y rise: neither in * nor on * as left_out:effort/INVx1_ASAP7_75t_R/A_Y/rise*}

test effort-bench-row-not-in-catalogue {a table row that is no arc edge of the catalogue: no value} -setup {
    set dir [::t::tmpdir table]
    set extra [dict create cell INVx1_ASAP7_75t_R pin B out Y edge rise g 1.0 p 3.9 c_in 0.61e-15 residual 0.2e-12 status ok]
} -body {
    run_bench [inv_table $dir {} [list $extra]] [pending_file $dir {}]
} -returnCodes error -match glob -result {*row {INVx1_ASAP7_75t_R B_Y rise} is not an arc edge of the catalogue*}

test effort-bench-missing-table {a missing table: no value} -setup {
    set dir [::t::tmpdir table]
} -body {
    run_bench [file join $dir none.tsv] [pending_file $dir {}]
} -returnCodes error -match glob -result {*effort table * missing*}

test effort-bench-missing-pending {a missing pending list: no value} -setup {
    set dir [::t::tmpdir table]
} -body {
    run_bench [inv_table $dir {}] [file join $dir none]
} -returnCodes error -match glob -result {*pending list * missing*}

test effort-bench-no-signoff {run outside signoff (no SIGNOFF_HEADER): no value} -setup {
    set dir [::t::tmpdir table]
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
} -body {
    main [list --table [inv_table $dir {}]]
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

cleanupTests
