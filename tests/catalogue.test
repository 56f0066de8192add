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

# Latches, the clock gate and the scan flop

foreach cell {DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFLx1_ASAP7_75t_R} {
    test catalogue-agrees-with-kit-$cell "compare_kit $cell against the kit Liberty: no mismatch" -body {
        fugue::catalogue::compare_kit $cell [fugue::kitdb::cell $cell]
    } -result {}
}

test catalogue-changed-latch-enable-reported {a copy of DLLx1 with enable CLK is reported against the kit} -setup {
    set mod [fugue::catalogue::get DLLx1_ASAP7_75t_R]
    dict set mod latch enable CLK
    fugue::catalogue::define TEST_DLLx1_ENABLE $mod
} -body {
    fugue::catalogue::compare_kit TEST_DLLx1_ENABLE [fugue::kitdb::cell DLLx1_ASAP7_75t_R]
} -cleanup {
    dict unset fugue::catalogue::cells TEST_DLLx1_ENABLE
} -result {{latch enable: catalogue 'CLK', kit '!CLK'}}

test catalogue-changed-statetable-reported {a copy of ICGx2 whose last row keeps N as L is reported} -setup {
    set mod [fugue::catalogue::get ICGx2_ASAP7_75t_R]
    dict set mod statetable rows [lreplace [dict get $mod statetable rows] end end {H - - : - : L}]
    fugue::catalogue::define TEST_ICGx2_ROW $mod
} -body {
    set bad [fugue::catalogue::compare_kit TEST_ICGx2_ROW [fugue::kitdb::cell ICGx2_ASAP7_75t_R]]
    list [llength $bad] [string match "statetable table: *H - - : - : L*" [lindex $bad 0]]
} -cleanup {
    dict unset fugue::catalogue::cells TEST_ICGx2_ROW
} -result {1 1}

test catalogue-changed-gate-pin-reported {a copy of ICGx2 without clock_gate_enable_pin on ENA is reported} -setup {
    set mod [fugue::catalogue::get ICGx2_ASAP7_75t_R]
    dict unset mod pins ENA clock_gate_enable_pin
    fugue::catalogue::define TEST_ICGx2_ENA $mod
} -body {
    fugue::catalogue::compare_kit TEST_ICGx2_ENA [fugue::kitdb::cell ICGx2_ASAP7_75t_R]
} -cleanup {
    dict unset fugue::catalogue::cells TEST_ICGx2_ENA
} -result {{ENA clock_gate_enable_pin: catalogue none, kit true}}

# An open latch holds its data, so of the 2 x 2 x 2 (CLK, D, IQ) states the
# two open ones with IQ != D are left out: 6 states, 12 events.  The gate's
# latch is open while CLK is low and holds ENA + SE: 4 + 8 = 12 states, 36
# events.  The scan flop has 2^5 = 32 states, 128 events.
test catalogue-state-counts {states and events of the latches, the gate and the scan flop} -body {
    set out {}
    foreach cell {DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFLx1_ASAP7_75t_R} {
        set sw 0
        foreach e [fugue::catalogue::events $cell] { incr sw [dict get $e switching] }
        lappend out [llength [fugue::catalogue::states $cell]] [llength [fugue::catalogue::events $cell]] $sw
    }
    set out
} -result {6 12 4 6 12 4 12 36 7 32 128 8}

test catalogue-latch-next-state {DLLx1 follows D while CLK is low, keeps its value once CLK is high; DHLx1 the other way} -body {
    list [dict get [fugue::catalogue::next_state DLLx1_ASAP7_75t_R {CLK 0 D 0 IQ 0} D 1] IQ] \
        [dict get [fugue::catalogue::next_state DLLx1_ASAP7_75t_R {CLK 1 D 0 IQ 1} D 1] IQ] \
        [dict get [fugue::catalogue::next_state DLLx1_ASAP7_75t_R {CLK 1 D 0 IQ 1} CLK 0] IQ] \
        [dict get [fugue::catalogue::next_state DHLx1_ASAP7_75t_R {CLK 0 D 1 IQ 0} D 0] IQ] \
        [dict get [fugue::catalogue::next_state DHLx1_ASAP7_75t_R {CLK 0 D 1 IQ 0} CLK 1] IQ]
} -result {1 1 0 0 1}

test catalogue-gate-next-state {ICGx2 stores ENA + SE while CLK is low; GCLK is CLK and the stored value} -body {
    set c ICGx2_ASAP7_75t_R
    list [dict get [fugue::catalogue::next_state $c {CLK 0 ENA 0 SE 0 IQ 0} SE 1] IQ] \
        [dict get [fugue::catalogue::next_state $c {CLK 1 ENA 0 SE 0 IQ 0} ENA 1] IQ] \
        [dict get [fugue::catalogue::outputs_of $c {CLK 1 ENA 0 SE 0 IQ 1}] GCLK] \
        [dict get [fugue::catalogue::outputs_of $c {CLK 0 ENA 1 SE 0 IQ 1}] GCLK]
} -result {1 0 1 0}

test catalogue-scan-flop-next-state {SDFLx1 stores the mux's inverse on a falling CLK only: SE picks SI over D} -body {
    set c SDFLx1_ASAP7_75t_R
    list [dict get [fugue::catalogue::next_state $c {CLK 1 D 1 SE 0 SI 0 IQN 1} CLK 0] IQN] \
        [dict get [fugue::catalogue::next_state $c {CLK 1 D 1 SE 1 SI 0 IQN 0} CLK 0] IQN] \
        [dict get [fugue::catalogue::next_state $c {CLK 0 D 1 SE 0 SI 0 IQN 1} CLK 1] IQN]
} -result {0 1 1}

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
