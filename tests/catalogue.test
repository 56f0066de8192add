# Cell catalogue tests

source [file join [file dirname [info script]] common.tcl]

fugue::kit asap7 -corner TT -flavour R -temp 25

test catalogue-dffhqnx1-agrees-with-kit {compare_kit DFFHQNx1 against the kit Liberty: no mismatch} -body {
    fugue::catalogue::compare_kit DFFHQNx1_ASAP7_75t_R [fugue::kitdb::cell DFFHQNx1_ASAP7_75t_R]
} -result {}

test catalogue-dffhqnx3-agrees-with-kit {compare_kit DFFHQNx3 against the kit Liberty: no mismatch} -body {
    fugue::catalogue::compare_kit DFFHQNx3_ASAP7_75t_R [fugue::kitdb::cell DFFHQNx3_ASAP7_75t_R]
} -result {}

test catalogue-changed-next-state-reported {a copy of the DFFHQNx1 entry with next_state D is reported against the kit} -setup {
    set mod [fugue::catalogue::get DFFHQNx1_ASAP7_75t_R]
    dict set mod ff next_state D
    fugue::catalogue::define TEST_DFFHQNx1_NEXT_D $mod
} -body {
    set bad [fugue::catalogue::compare_kit TEST_DFFHQNx1_NEXT_D [fugue::kitdb::cell DFFHQNx1_ASAP7_75t_R]]
    list [llength $bad] [lindex $bad 0]
} -cleanup {
    dict unset fugue::catalogue::cells TEST_DFFHQNx1_NEXT_D
} -result {1 {ff next_state: catalogue 'D', kit '!D'}}

test catalogue-changed-function-reported {a copy with QN's function IQNN is reported too} -setup {
    set mod [fugue::catalogue::get DFFHQNx1_ASAP7_75t_R]
    dict set mod pins QN function IQNN
    fugue::catalogue::define TEST_DFFHQNx1_QN_IQNN $mod
} -body {
    fugue::catalogue::compare_kit TEST_DFFHQNx1_QN_IQNN [fugue::kitdb::cell DFFHQNx1_ASAP7_75t_R]
} -cleanup {
    dict unset fugue::catalogue::cells TEST_DFFHQNx1_QN_IQNN
} -result {{QN function: catalogue 'IQNN', kit 'IQN'}}

# An event is an edge of one input.  Two inputs (CLK, D) times 2 start
# levels times 2 levels of the other input times 2 stored values (IQN) give
# 16 events.  Only a rising CLK with D != QN before it changes QN, which takes
# !D.  That leaves 2 switching events, D=0 QN=0 (QN rises) and D=1 QN=1 (QN
# falls).
foreach cell {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R} {
    test catalogue-event-count-$cell "$cell has 2 x 2 x 2 x 2 = 16 events, 2 of which switch QN" -body {
        set evs [fugue::catalogue::events $cell]
        set sw {}
        foreach e $evs {
            if {[dict get $e switching]} { lappend sw [list [dict get $e name] [dict get $e out] [dict get $e out_edge]] }
        }
        set names {}
        foreach e $evs { lappend names [dict get $e name] }
        list [llength $evs] [expr {2 * 2 * 2 * 2}] [llength [lsort -unique $names]] [lsort $sw]
    } -result {16 16 16 {{CLK_rise_D0_QN0 QN rise} {CLK_rise_D1_QN1 QN fall}}}
}

test catalogue-event-next-state {a rising CLK stores !D; a falling CLK and any D edge keep the stored value} -body {
    set cell DFFHQNx1_ASAP7_75t_R
    list [dict get [fugue::catalogue::next_state $cell {CLK 0 D 0 IQN 0} CLK 1] IQN] \
        [dict get [fugue::catalogue::next_state $cell {CLK 0 D 1 IQN 1} CLK 1] IQN] \
        [dict get [fugue::catalogue::next_state $cell {CLK 1 D 0 IQN 0} CLK 0] IQN] \
        [dict get [fugue::catalogue::next_state $cell {CLK 0 D 0 IQN 0} D 1] IQN] \
        [dict get [fugue::catalogue::next_state $cell {CLK 1 D 1 IQN 1} D 0] IQN]
} -result {1 0 0 0 1}

# Liberty boolean expressions

# list the truth table of EXPR, first of VARS most significant
proc truth {expr vars} {
    set out {}
    set n [llength $vars]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a {}
        set i 0
        foreach v $vars { dict set a $v [expr {($k >> ($n - 1 - $i)) & 1}]; incr i }
        lappend out [fugue::catalogue::eval_bool $expr $a]
    }
    return [join $out ""]
}

test catalogue-bool-not {"!D" over D = 0, 1} -body {
    truth "!D" {D}
} -result 10

test catalogue-bool-and-or-precedence {"A * !B + C" is (A and not B) or C, over ABC = 000 ... 111} -body {
    # A B C : 000 0, 001 1, 010 0, 011 1, 100 1, 101 1, 110 0, 111 1
    truth "A * !B + C" {A B C}
} -result 01011101

test catalogue-bool-xor {"(A+B)^C" over ABC = 000 ... 111} -body {
    # A+B : 0 0 1 1 1 1 1 1 ; xor C: 0 1 1 0 1 0 1 0
    truth "(A+B)^C" {A B C}
} -result 01101010

test catalogue-bool-juxtaposition-and-alternatives {"A B" is A and B; "(!CLK * !D)" as the kit writes whens; "A|B&C" is A or (B and C)} -body {
    # A|B&C over ABC = 000 ... 111: 0 0 0 1 1 1 1 1
    list [truth "A B" {A B}] [truth "(!CLK * !D)" {CLK D}] [truth "A|B&C" {A B C}]
} -result {0001 1000 00011111}

test catalogue-bool-bad-token {an expression with a stray character is an error naming it} -body {
    fugue::catalogue::eval_bool "A # B" {A 1 B 1}
} -returnCodes error -match glob -result {*unexpected '#'*}

cleanupTests
