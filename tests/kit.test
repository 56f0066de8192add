# Kit registry tests
source [file join [file dirname [info script]] common.tcl]

test kit-all-corners-flavours {TT FF SS x R L SL resolve to existing files} -body {
    set bad {}
    foreach c {TT FF SS} {
        foreach fl {R L SL} {
            if {[catch {fugue::kit asap7 -corner $c -flavour $fl -temp 25} k]} { lappend bad "$c $fl: $k"; continue }
            foreach f {model osdi netlist lef} {
                if {![file exists [dict get $k $f]]} { lappend bad "$c $fl $f" }
            }
            if {![llength [dict get $k libs]]} { lappend bad "$c $fl libs" }
        }
    }
    set bad
} -result {}

test kit-vdd-default {vdd is the kit header's nom_voltage per corner} -body {
    set out {}
    foreach c {TT FF SS} { lappend out [dict get [fugue::kit asap7 -corner $c -flavour R -temp 25] vdd] }
    set out
} -result {0.7 0.77 0.63}

test kit-vdd-given {-vdd overrides} -body {
    dict get [fugue::kit asap7 -corner TT -flavour R -temp 25 -vdd 0.65] vdd
} -result 0.65

test kit-bad-corner {an unknown corner fails naming it} -body {
    fugue::kit asap7 -corner XX
} -returnCodes error -match glob -result {*no corner 'XX'*}

test kit-bad-flavour {an unknown flavour fails} -body {
    fugue::kit asap7 -flavour Q
} -returnCodes error -match glob -result {*no flavour 'Q'*}

test kit-bad-option {an unknown option fails naming it} -body {
    fugue::kit asap7 -corners TT
} -returnCodes error -match glob -result {*unknown option '-corners'*}

test kit-bad-temp {a temperature that is not a number fails} -body {
    fugue::kit asap7 -temp hot
} -returnCodes error -match glob -result {*-temp 'hot'*}

test kit-corner-change-rereads-cells {a second fugue::kit at another corner reads the cell from that corner's Liberty} -body {
    fugue::kit asap7 -corner TT -flavour R -temp 25
    set tt [dict get [fugue::kitdb::cell DFFHQNx1_ASAP7_75t_R] file]
    fugue::kit asap7 -corner SS -flavour R -temp 25
    set ss [dict get [fugue::kitdb::cell DFFHQNx1_ASAP7_75t_R] file]
    list [string match *_TT_* [file tail $tt]] [string match *_SS_* [file tail $ss]]
} -cleanup {
    fugue::kit asap7 -corner TT -flavour R -temp 25
} -result {1 1}

cleanupTests
