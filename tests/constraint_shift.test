# Constraint shift between two libraries

source [file join [file dirname [info script]] common.tcl]

# Header of the committed sample, then one cell with a 3 x 3 setup table
# (entries 10 to 18 ps, all different) and a 3-point pulse-width table.
proc header_text {} {
    set t [fugue::util::read_file [file join $::t::root lib fugue_tt_r_25.sample.lib]]
    return [string range $t 0 [expr {[string first "\n  cell (" $t]}]]
}

# Library text with SHIFTS added: {table row column ps ...}, where table is
# setup or pulse.  DROP leaves that table out.
proc lib_text {shifts {drop ""}} {
    set setup {{10 11 12} {13 14 15} {16 17 18}}
    set pulse {{20 21 22}}
    foreach {tab i j d} $shifts {
        set v [set $tab]
        lset v $i $j [expr {[lindex $v $i $j] + $d}]
        set $tab $v
    }
    set rows [join [lmap r $setup { string cat "\"" [join $r ", "] "\"" }] ", "]
    set L [header_text]
    append L "  cell (TOY) \{\n    pin (D) \{\n      direction : input;\n"
    if {$drop ne "setup"} {
        append L "      timing () \{\n        related_pin : \"CLK\";\n        timing_type : setup_rising;\n"
        append L "        rise_constraint (fugue_constraint) \{\n          index_1 (\"5, 10, 20\");\n          index_2 (\"5, 10, 20\");\n"
        append L "          values ($rows);\n        \}\n      \}\n"
    }
    append L "    \}\n    pin (CLK) \{\n      direction : input;\n"
    if {$drop ne "pulse"} {
        append L "      timing () \{\n        related_pin : \"CLK\";\n        timing_type : min_pulse_width;\n"
        append L "        rise_constraint (fugue_mpw) \{\n          index_1 (\"5, 10, 20\");\n"
        append L "          values (\"[join [lindex $pulse 0] {, }]\");\n        \}\n      \}\n"
    }
    append L "    \}\n  \}\n\}\n"
    return $L
}

proc write_lib {name text} {
    set p [file join [::t::tmpdir shift] $name.lib]
    fugue::util::write_file $p $text
    return $p
}

# Shift from the unshifted library to one with SHIFTS: {median worst ok}
proc shift {shifts} {
    set r [fugue::report::constraint_shift [write_lib old [lib_text {}]] [write_lib new [lib_text $shifts]]]
    puts [format "    median %.3f ps, worst %.3f ps at {%s}, ok %d" [dict get $r median] [dict get $r worst] [dict get $r worst_at] [dict get $r ok]]
    return [list [format %.3f [dict get $r median]] [format %.3f [dict get $r worst]] [dict get $r ok]]
}

# every one of the 12 entries moved by D
proc all_by {d} {
    set out {}
    foreach i {0 1 2} { foreach j {0 1 2} { lappend out setup $i $j $d } }
    foreach j {0 1 2} { lappend out pulse 0 $j $d }
    return $out
}

test shift-reads-both-tables {the toy library holds the setup and the pulse table, 12 entries} -body {
    set p [write_lib toy [lib_text {}]]
    set t [fugue::report::constraint_tables $p]
    list [lsort [lmap k [dict keys $t] { lindex $k 3 }]] [llength [dict get [fugue::report::constraint_shift $p $p] shifts]]
} -result {{min_pulse_width setup_rising} 12}

test shift-worst-limit {one entry 0.99 ps off passes, 1.01 ps fails} -body {
    list [shift {setup 2 1 0.99}] [shift {setup 2 1 1.01}]
} -result {{0.000 0.990 1} {0.000 1.010 0}}

test shift-median-limit {every entry 0.24 ps off passes, 0.26 ps fails} -body {
    list [shift [all_by 0.24]] [shift [all_by -0.26]]
} -result {{0.240 0.240 1} {0.260 0.260 0}}

test shift-worst-both-orders {+0.6 and -0.9 ps on two entries, in either place: the worst is 0.9 ps where it lies} -body {
    set a [fugue::report::constraint_shift [write_lib o1 [lib_text {}]] [write_lib n1 [lib_text {setup 0 0 0.6 pulse 0 2 -0.9}]]]
    set b [fugue::report::constraint_shift [write_lib o2 [lib_text {}]] [write_lib n2 [lib_text {setup 0 0 -0.9 pulse 0 2 0.6}]]]
    list [format %.3f [dict get $a worst]] [lrange [dict get $a worst_at] 1 4] \
        [format %.3f [dict get $b worst]] [lrange [dict get $b worst_at] 1 4]
} -result {0.900 {0 2 22.0 21.1} 0.900 {0 0 10.0 9.1}}

test shift-table-missing-from-new {a table of the old library missing from the new one fails, naming it} -body {
    fugue::report::constraint_shift [write_lib o3 [lib_text {}]] [write_lib n3 [lib_text {} pulse]]
} -returnCodes error -match glob -result {constraint table {TOY CLK CLK min_pulse_width {} rise} of * is missing from *}

test shift-table-missing-from-old {a table of the new library missing from the old one fails, naming it} -body {
    fugue::report::constraint_shift [write_lib o4 [lib_text {} setup]] [write_lib n4 [lib_text {}]]
} -returnCodes error -match glob -result {constraint table {TOY D CLK setup_rising {} rise} of * is missing from *}

test shift-garbled-value {a value that is not a number fails} -body {
    set bad [string map {"13, 14, 15" "13, x14, 15"} [lib_text {}]]
    fugue::report::constraint_shift [write_lib o5 [lib_text {}]] [write_lib n5 $bad]
} -returnCodes error -match glob -result {*setup_rising rise*not a finite number*}

test shift-short-row {a row one value short fails} -body {
    set bad [string map {"13, 14, 15" "13, 14"} [lib_text {}]]
    fugue::report::constraint_shift [write_lib o6 [lib_text {}]] [write_lib n6 $bad]
} -returnCodes error -match glob -result {*setup_rising rise: values are not 3 x 3*}

test shift-missing-file {a library that is not there fails} -body {
    fugue::report::constraint_shift [file join [::t::tmpdir shift] none.lib] [write_lib n7 [lib_text {}]]
} -returnCodes error -match glob -result {*none.lib*missing or unreadable*}

cleanupTests
