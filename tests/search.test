# Constraint search on synthetic criteria

source [file join [file dirname [info script]] common.tcl]

set PS 1e-12

# Result of a trial at X for a boundary B (seconds)
# log: a setup-like log pushout margin with no margin well inside the
# failing side; jump: no margin at all; linear: margin (B - X) / 1 ps.
proc synthetic {shape b x} {
    set u [expr {($b - $x) / 1e-12}]
    switch -- $shape {
        log {
            if {$u > 6} { return {fail none} }
            set m [expr {max(-4.6, 0.3 * $u + 0.02 * $u * $u)}]
        }
        linear { set m $u }
        jump { return [expr {$u > 0 ? "fail" : "pass"}] }
    }
    return [list [expr {$m > 0 ? "fail" : "pass"}] $m]
}

# Boundary of a smooth 7x7 table, seconds
proc smooth {i j} {
    return [expr {(12.0 + 9.0 * log(1 + 1.3 * $i) - 4.0 * sqrt($j) + 0.6 * $i * $j) * 1e-12}]
}

# Evaluator of one-point tables: BOUNDS maps a key to its boundary.  Every
# trial is logged as {key x status}.
proc one_point {shape bounds trials} {
    set out [dict create]
    dict for {id x} $trials {
        lassign $id key i j
        set r [synthetic $shape [dict get $bounds $key] $x]
        lappend ::log [list $key $x [lindex $r 0]]
        dict set out $id $r
    }
    return $out
}

proc table_eval {shape trials} {
    set out [dict create]
    dict for {id x} $trials {
        lassign $id key i j
        dict set out $id [synthetic $shape [smooth $i $j] $x]
    }
    return $out
}

# Search one point, return {value trials log}
proc solve {shape b seed {opts {}}} {
    set ::log {}
    set r [fugue::search::run [dict create p [dict create n1 1 n2 1 start $seed label "synthetic $shape"]] \
        [list one_point $shape [dict create p $b]] $opts]
    return [list [lindex [dict get $r tables p values] 0 0] [dict get $r trials] $::log]
}

# Passing trial at V and a failing one at most 0.25 ps below it
proc confirmed {v log} {
    set pass 0
    set fail 0
    foreach t $log {
        lassign $t key x st
        if {$st eq "pass" && $x == $v} { set pass 1 }
        if {$st eq "fail" && $x < $v && $v - $x <= 0.25e-12 * (1 + 1e-9)} { set fail 1 }
    }
    return [expr {$pass && $fail}]
}

proc psf {x} { return [format %.3f [expr {$x * 1e12}]] }

test search-monotone-boundary {log margin: value within 0.25 ps above the boundary, confirmed by a pass at it and a fail 0.25 ps below} -body {
    set b [expr {13.37 * $PS}]
    lassign [solve log $b [expr {20 * $PS}]] v n log
    puts "    boundary [psf $b] ps: value [psf $v] ps after $n trials"
    list [expr {$v >= $b && $v - $b <= 0.25e-12}] [confirmed $v $log]
} -result {1 1}

test search-jump-bisects {no margin on either side: bisection still converges within 0.25 ps} -body {
    set b [expr {-7.81 * $PS}]
    lassign [solve jump $b [expr {3 * $PS}]] v n log
    puts "    boundary [psf $b] ps: value [psf $v] ps after $n trials"
    list [expr {$v >= $b && $v - $b <= 0.25e-12}] [confirmed $v $log]
} -result {1 1}

test search-seed-passes {a seed on the passing side steps down to a fail} -body {
    set b [expr {4.2 * $PS}]
    lassign [solve linear $b [expr {30 * $PS}]] v n log
    puts "    seed 30 ps, boundary [psf $b] ps: value [psf $v] ps after $n trials"
    list [lindex $log 0 2] [expr {$v >= $b && $v - $b <= 0.25e-12}] [confirmed $v $log]
} -result {pass 1 1}

test search-seed-fails {a seed on the failing side steps up to a pass} -body {
    set b [expr {24.9 * $PS}]
    lassign [solve linear $b [expr {-5 * $PS}]] v n log
    puts "    seed -5 ps, boundary [psf $b] ps: value [psf $v] ps after $n trials"
    list [lindex $log 0 2] [expr {$v >= $b && $v - $b <= 0.25e-12}] [confirmed $v $log]
} -result {fail 1 1}

test search-table-mean-trials {smooth 7x7 table seeded by neighbours in diagonal waves: every point within 0.25 ps, at most 4 trials a point on average} -body {
    set r [fugue::search::run [dict create t [dict create n1 7 n2 7 start [expr {20 * $PS}] label smooth]] \
        [list table_eval log]]
    set bad 0
    set i 0
    foreach row [dict get $r tables t values] {
        set j 0
        foreach v $row {
            set b [smooth $i $j]
            if {$v < $b || $v - $b > 0.25e-12} { incr bad }
            incr j
        }
        incr i
    }
    set mean [expr {[dict get $r trials] / 49.0}]
    puts [format "    %d trials in %d rounds, %.2f a point" [dict get $r trials] [dict get $r rounds] $mean]
    list $bad [expr {$mean <= 4.0}]
} -result {0 1}

# Count the trials a case takes, then run it with one trial less.
test search-trial-limit {one trial under what the case needs is an error naming the point, and no value} -body {
    set b [expr {-7.81 * $PS}]
    lassign [solve jump $b [expr {3 * $PS}] {trials 40}] v need
    puts "    the case takes $need trials"
    set ok [lindex [solve jump $b [expr {3 * $PS}] [dict create trials $need]] 0]
    set ::value ""
    set r [::t::outcome {set ::value [lindex [solve jump $b [expr {3 * $PS}] [dict create trials [expr {$need - 1}]]] 0]}]
    puts "    [lindex $r 1]"
    list [expr {$ok == $v}] [lindex $r 0] [string match "synthetic jump point (0,0): no confirmed boundary within *" [lindex $r 1]] $::value
} -result {1 1 1 {}}

test search-widen-limit {a boundary one widening past the limit is an error naming the point} -body {
    # 2 ps doubling from 0 ps reaches 2, 6, 14, 30, 62 ps after 5 widenings
    set b [expr {40 * $PS}]
    set opts [dict create widen 5 trials 40]
    lassign [solve jump $b 0.0 $opts] v n
    puts "    with 5 widenings: value [psf $v] ps after $n trials"
    set r [::t::outcome {solve jump $b 0.0 [dict create widen 4 trials 40]}]
    puts "    with 4: [lindex $r 1]"
    list [expr {$v >= $b && $v - $b <= 0.25e-12}] [lindex $r 0] \
        [string match "synthetic jump point (0,0): no bracket after 4 widenings*" [lindex $r 1]]
} -result {1 1 1}

proc garbled {what trials} {
    set out [dict create]
    dict for {id x} $trials { dict set out $id $what }
    return $out
}

test search-garbled-result {a result that is not pass or fail, or a margin of the wrong sign, is an error} -body {
    set out {}
    foreach what {ok {fail abc} {pass 0.3} {fail -1} {} {fail 1 2}} {
        set r [::t::outcome {fugue::search::run [dict create p [dict create n1 1 n2 1 start 0.0 label g]] [list garbled $what]}]
        lappend out [lindex $r 0]
        if {![string match "*garbled trial result*" [lindex $r 1]]} { lappend out [lindex $r 1] }
    }
    set out
} -result {1 1 1 1 1 1}

proc nothing {trials} { return {} }

test search-missing-result {an evaluator that leaves a trial out is an error} -body {
    set r [::t::outcome {fugue::search::run [dict create p [dict create n1 1 n2 1 start 0.0 label g]] nothing}]
    list [lindex $r 0] [lindex $r 1]
} -result {1 {g point (0,0): no result for its trial}}

# ---- criteria, no simulation ----

fugue::kit asap7 -corner TT -flavour R -temp 25

# Judge made-up measures of a run storing a 1 (QN rises, VDD 0.7 V),
# relaxed delay 40 ps at a 10 ps clock slew
proc judged {end delay glitch} {
    set ctx [dict create cell C relaxed {{CLK rise} {1e-11 4e-11} {CLK fall} {1e-11 5e-11}}]
    set info [dict create crit capture expect 1 rel {CLK rise} rslew 1e-11 \
        values [dict create end $end delay $delay glitch $glitch peak 0.7]]
    lindex [fugue::search::judge $ctx $info] 0
}

test search-criterion-delay-limit {CLK to QN at 109.9 % of relaxed passes, at 110.1 % fails} -body {
    list [judged 0.7 43.96e-12 0.0] [judged 0.7 44.04e-12 0.0]
} -result {pass fail}

test search-criterion-glitch-limit {a glitch of 69 mV (under 10 % of VDD) passes, 71 mV fails} -body {
    list [judged 0.7 41e-12 0.069] [judged 0.7 41e-12 0.071]
} -result {pass fail}

test search-criterion-late-flip-back {QN crossed in time but ends at the old level: fails, whatever its first crossing} -body {
    list [judged 0.0 41e-12 0.0] [judged 0.62 41e-12 0.0] [judged 0.64 41e-12 0.0]
} -result {fail fail pass}

test search-criterion-no-crossing {no output crossing (a delay of 0 or less): fails} -body {
    judged 0.7 0.0 0.0
} -result fail

test search-criterion-relaxed-by-edge {the relaxed delay is the arc's of the output edge: 52 ps passes a falling QN (relaxed 50 ps) and fails a rising one} -body {
    set ctx [dict create cell C relaxed {{CLK rise} {1e-11 4e-11} {CLK fall} {1e-11 5e-11}}]
    set out {}
    foreach e {rise fall} lv {0.7 0.0} x {1 0} {
        set info [dict create crit capture expect $x rel [list CLK $e] rslew 1e-11 \
            values [dict create end $lv delay 52e-12 glitch 0.0 peak 0.7]]
        lappend out [lindex [fugue::search::judge $ctx $info] 0]
    }
    set out
} -result {fail pass}

# A latch's or gate's output that must keep its level (GCLK low, VDD 0.7 V)
proc kept {end glitch} {
    set info [dict create crit keep expect 0 rel "" rslew "" \
        values [dict create end $end delay -1e-12 glitch $glitch peak $glitch]]
    lindex [fugue::search::judge [dict create cell C relaxed {}] $info] 0
}

test search-criterion-keep-limit {an output that must stay low: a bump of 69 mV passes, 71 mV fails, ending high fails} -body {
    list [kept 0.0 0.069] [kept 0.0 0.071] [kept 0.7 0.0]
} -result {pass fail fail}

# A clock gate's pulse that must reach the far rail and come back
proc pulsed {end peak} {
    set info [dict create crit pulse expect 0 rel "" rslew "" \
        values [dict create end $end delay 1e-11 glitch $peak peak $peak]]
    lindex [fugue::search::judge [dict create cell C relaxed {}] $info] 0
}

test search-criterion-pulse-limit {a GCLK pulse to 631 mV (within 10 % of VDD) passes, 629 mV fails, one left high fails} -body {
    list [pulsed 0.0 0.631] [pulsed 0.0 0.629] [pulsed 0.7 0.7]
} -result {pass fail fail}

# ---- worst over side states ----

# Two side states whose tables cross: S0 is later at (0,0), S1 at (0,1)
proc assembled {order} {
    set fugue::search::runs [dict create]
    set ctx [dict create tables [dict create {D setup_falling} [dict create related CLK type setup_falling \
        edges {rise} index_1 {1e-11 2e-11} index_2 {1e-11 2e-11}]]]
    set vals [dict create S0 {{5 1} {2 2}} S1 {{4 3} {2 1}}]
    set tables [dict create]
    set sol [dict create tables [dict create]]
    foreach side $order {
        set key [list C {D setup_falling} rise [list SE [string index $side 1]]]
        dict set tables $key [dict create n1 2 n2 2]
        dict set sol tables $key [dict create values [dict get $vals $side] trials 4]
    }
    set g [lindex [dict get [fugue::search::assemble [dict create C $ctx] $tables $sol] C groups] 0]
    list [dict get $g rise] [dict exists $g fall]
}

test search-assemble-worst-both-orders {the table holds the later value of the two side states at each point, whichever comes first} -body {
    list [assembled {S0 S1}] [assembled {S1 S0}]
} -result {{{{5 3} {2 2}} 0} {{{5 3} {2 2}} 0}}

# Two side states of one 3 x 3 table, one lying 2 ps above the other
# everywhere: A is the worse with ORDER "A", B otherwise.  Returns the worst
# of the two values at each point against the worse boundary, and the
# trials of the side that is not the worse.
proc side_pair {worse} {
    set tables [dict create]
    foreach side {A B} {
        dict set tables $side [dict create n1 3 n2 3 start [expr {20 * $::PS}] label "side $side" group toy]
    }
    set ::log {}
    set r [fugue::search::run $tables [list side_eval $worse]]
    set bad 0
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set v [expr {max([lindex [dict get $r tables A values] $i $j], [lindex [dict get $r tables B values] $i $j])}]
            set b [expr {[smooth $i $j] + 2e-12}]
            if {$v < $b || $v - $b > 0.25e-12} { incr bad }
        }
    }
    set other [expr {$worse eq "A" ? "B" : "A"}]
    puts "    worse side $worse: [dict get $r tables A trials] trials on A, [dict get $r tables B trials] on B"
    return [list $bad [dict get $r tables $other trials]]
}

proc side_eval {worse trials} {
    set out [dict create]
    dict for {id x} $trials {
        lassign $id key i j
        set b [expr {[smooth $i $j] + ($key eq $worse ? 2e-12 : 0.0)}]
        dict set out $id [synthetic log $b $x]
    }
    return $out
}

test search-side-worst-both-orders {two side states 2 ps apart, either one the worse: the worst is found within 0.25 ps at every point, and the other side takes one trial a point once it is not searched first} -body {
    lassign [side_pair A] bad_a other_a
    lassign [side_pair B] bad_b other_b
    # A is searched first at (0,0), where no point before it exists
    set r [fugue::search::run [dict create A [dict create n1 1 n2 1 start [expr {20 * $PS}] label "side A"]] \
        [list side_eval B]]
    list $bad_a $other_a $bad_b [expr {$other_b - [dict get $r trials]}]
} -result {0 9 0 8}

# ---- stimulus by kind, no simulation ----

test search-sides-by-kind {side states keep only those where the constrained pin can change what is stored} -body {
    list [fugue::search::sides SDFLx1_ASAP7_75t_R SE setup_falling] \
        [fugue::search::sides SDFLx1_ASAP7_75t_R D hold_falling] \
        [fugue::search::sides ICGx2_ASAP7_75t_R ENA setup_rising] \
        [fugue::search::sides ICGx2_ASAP7_75t_R CLK min_pulse_width] \
        [fugue::search::sides DLLx1_ASAP7_75t_R D setup_rising]
} -result {{{D 0 SI 1} {D 1 SI 0}} {{SE 0 SI 0} {SE 0 SI 1}} {{SE 0}} {{ENA 0 SE 1} {ENA 1 SE 0} {ENA 1 SE 1}} {{}}}

# Criterion, relaxed arc and start state of each kind's rise test
proc plan {cell pin type side} {
    set st [fugue::search::stimulus $cell $pin $type rise $side 20e-12 1e-11 1e-11]
    list [dict get $st crit] [dict get $st rel] [dict get $st before] [dict get $st expect]
}

test search-stimulus-latch {DLLx1: setup is timed from D through the open latch, hold keeps the old value, the low pulse stores D} -body {
    list [plan DLLx1_ASAP7_75t_R D setup_rising {}] [plan DLLx1_ASAP7_75t_R D hold_rising {}] \
        [dict get [fugue::search::stimulus DLLx1_ASAP7_75t_R CLK min_pulse_width fall {D 1} 40e-12 1e-11 1e-11] rel]
} -result {{capture {D rise} {CLK 0 D 0 IQ 0} 1} {keep {} {CLK 0 D 0 IQ 0} 0} {CLK rise}}

test search-stimulus-gate {ICGx2: an enabling setup times GCLK from CLK, a disabling one keeps GCLK low, a disabling hold keeps the full pulse, a high pulse must pulse} -body {
    set c ICGx2_ASAP7_75t_R
    set fall [fugue::search::stimulus $c ENA setup_rising fall {SE 0} 20e-12 1e-11 1e-11]
    set hold [fugue::search::stimulus $c ENA hold_rising fall {SE 0} 20e-12 1e-11 1e-11]
    list [plan $c ENA setup_rising {SE 0}] [dict get $fall crit] [dict get $hold crit] [dict get $hold rel] \
        [lindex [plan $c CLK min_pulse_width {ENA 1 SE 0}] 0]
} -result {{capture {CLK rise} {SE 0 CLK 0 ENA 0 IQ 0} 1} keep capture {CLK rise} pulse}

test search-stimulus-scan-flop {SDFLx1: a rising SI under SE captures on the falling CLK from the opposite value} -body {
    plan SDFLx1_ASAP7_75t_R SI setup_falling {D 0 SE 1}
} -result {capture {CLK fall} {D 0 SE 1 CLK 1 SI 0 IQN 1} 0}

# ---- clocked history ----

# History of the rise or fall test of a table: {from moves}
proc history_of {cell pin type edge side} {
    set st [fugue::search::stimulus $cell $pin $type $edge $side 20e-12 1e-11 1e-11]
    fugue::search::history $cell [fugue::search::history_pins $cell $pin $type] [dict get $st before] [expr {![dict get $st stored]}]
}

test search-history-flop {DFFHQNx1: before a setup a pulse from CLK low stores the old value with D as it is; before a hold D is held at its other level through the pulse and rises after it} -body {
    set c DFFHQNx1_ASAP7_75t_R
    list [history_of $c D setup_rising rise {}] [history_of $c D hold_rising fall {}]
} -result {{{CLK 0 D 0 IQN 1} {} 1} {{CLK 0 D 0 IQN 1} D 1}}

test search-history-latch {DLLx1: before a setup the pulse closes and reopens on the same D; before a rising hold the pulse stores D high, the opposite of the trial's value, and D falls after it} -body {
    set c DLLx1_ASAP7_75t_R
    list [history_of $c D setup_rising rise {}] [history_of $c D hold_rising rise {}]
} -result {{{CLK 0 D 0 IQ 0} {} 1} {{CLK 0 D 1 IQ 1} D 1}}

test search-history-gate-both-inputs {ICGx2 low pulse with ENA and SE high: CLK held low, its rise closes the latch on a disabled gate only with both inputs low, and both rise after it in order} -body {
    history_of ICGx2_ASAP7_75t_R CLK min_pulse_width fall {ENA 1 SE 1}
} -result {{CLK 0 ENA 0 SE 0 IQ 0} {ENA SE} 0}

test search-history-scan-flop {SDFLx1 high pulse with SE high: CLK held high and its fall captures; flipping D changes nothing, so SI is the input held at its other level} -body {
    history_of SDFLx1_ASAP7_75t_R CLK min_pulse_width rise {D 1 SE 1 SI 1}
} -result {{CLK 1 D 1 SE 1 SI 0 IQN 1} SI 0}

test search-history-none-fails {a start that no clock pulse and input moves reach is an error naming it} -body {
    lindex [::t::outcome {fugue::search::history DFFHQNx1_ASAP7_75t_R {} {CLK 0 D 1 IQN 1} 1}] 1
} -result {cell DFFHQNx1_ASAP7_75t_R: no storing clock edge from held inputs stores 1 and leads to {CLK 0 D 1 IQN 1}}

test search-free-nets {DFFHQNx1's free nets are the six stack nodes that the catalogue gives no level} -body {
    lsort -integer [fugue::search::free_nets DFFHQNx1_ASAP7_75t_R]
} -result {12 13 14 15 16 17}

test search-free-nets-device-nodes {SDFLx1's free nets hold the three device nodes that no PM_* subcircuit holds, each its own one node} -body {
    set ni [fugue::netlist::of SDFLx1_ASAP7_75t_R]
    lmap n [lsearch -all -inline [fugue::search::free_nets SDFLx1_ASAP7_75t_R] noxref_*] { list $n [dict get $ni nets $n] }
} -result {{noxref_15 noxref_15} {noxref_21 noxref_21} {noxref_17 noxref_17}}

test netlist-nets-device-node {a device node outside every PM_* subcircuit and port is a net of its own, whatever its case in other lines; ports and PM_* ports are not} -body {
    lassign [fugue::netlist::nets_of CELLX {
        {.subckt CELLX VSS VDD A Y}
        {x_PM_CELLX%Y vss Y N_M0_d N_M1_d PM_CELLX%Y}
        {M0 N_M0_d A n1 VSS nmos_rvt L=2e-08 nfin=2}
        {M2 N1 A vss VSS nmos_rvt L=2e-08 nfin=2}
        {M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 nfin=2}
        {.ends}
    }] nets pms ports nodes
    list $nets $pms $ports $nodes
} -result {{Y {Y N_M0_d N_M1_d} n1 n1} PM_CELLX%Y {VSS VDD A Y} n1}

test netlist-nodeset-nets {SDFLx1's operating-point nodeset leaves out its three device nodes and keeps its PM_* nets} -body {
    set ni [fugue::netlist::of SDFLx1_ASAP7_75t_R]
    set ns [dict keys [fugue::deck::nodeset_nets $ni]]
    list [llength [lsearch -all $ns noxref_*]] [expr {[llength $ns] + 3 == [dict size [dict get $ni nets]]}] [expr {"14" in $ns}]
} -result {0 1 1}

test netlist-nets-garbled-device {a device line without its four nodes and model fails, naming the line} -body {
    lindex [::t::outcome {fugue::netlist::nets_of CELLX {{.subckt CELLX VSS VDD A Y} {M0 Y A VSS} {.ends}}}] 1
} -result {cell CELLX: device line 'M0 Y A VSS' has no drain, gate, source, bulk and model}

test search-history-sources {a hold's history: CLK pulses at 30 ps plus half a ramp, D rises one ramp and 200 ps after the pulse's fall, and the nets are read 200 ps after D's ramp ends} -body {
    set tr 10e-12
    lassign [fugue::search::history_sources DFFHQNx1_ASAP7_75t_R {CLK 0 D 0 IQN 1} D 1 $tr] src tread
    list [lmap v [dict get $src CLK] { format %.4g $v }] [lmap v [dict get $src D] { format %.4g $v }] [format %.4g $tread]
} -result {{0 1 1 0 3e-11 4e-11 2.4e-10 2.5e-10} {0 1 1 1 4.5e-10 4.6e-10 1.46e-09 2.46e-09} 6.6e-10}

test search-off-rail {free-net levels within 1 mV of a rail start 1 mV inside it, from either side; levels just past 1 mV and pumped ones beyond the rails are kept} -body {
    lmap v {0.7 0.7000001 0.6991 0.6989 0.0 -0.0009 0.0011 0.83 -0.13} { format %.4f [fugue::search::off_rail $v 0.7] }
} -result {0.6990 0.6990 0.6990 0.6989 0.0010 0.0010 0.0011 0.8300 -0.1300}

# Two starts of one table whose values cross: the clocked start is later at
# (0,0), the held one at (0,1)
proc starts_assembled {order} {
    set fugue::search::runs [dict create]
    set ctx [dict create tables [dict create {D hold_rising} [dict create related CLK type hold_rising \
        edges {fall} index_1 {1e-11 2e-11} index_2 {1e-11 2e-11}]]]
    set vals [dict create clocked {{7 1} {3 3}} held {{6 2} {3 2}}]
    set tables [dict create]
    set sol [dict create tables [dict create]]
    foreach start $order {
        set key [list C {D hold_rising} fall {} $start]
        dict set tables $key [dict create n1 2 n2 2]
        dict set sol tables $key [dict create values [dict get $vals $start] trials 4]
    }
    dict get [lindex [dict get [fugue::search::assemble [dict create C $ctx] $tables $sol] C groups] 0] fall
}

test search-assemble-worse-start-both-orders {the table holds the later value of the clocked and the held start at each point, whichever comes first} -body {
    list [starts_assembled {clocked held}] [starts_assembled {held clocked}]
} -result {{{7 2} {3 3}} {{7 2} {3 3}}}

test search-tables-both-starts {every side state and edge of DFFHQNx1's tables has a clocked and a held start in one group, the clocked ones first (the pulse tables have two side states)} -body {
    set ctx [dict create cell DFFHQNx1_ASAP7_75t_R tables [fugue::search::kit_tables DFFHQNx1_ASAP7_75t_R]]
    set tables [fugue::search::cell_tables $ctx ""]
    set starts [dict create]
    dict for {key t} $tables { dict lappend starts [dict get $t group] [lindex $key 4] }
    set groups [lsort -unique [dict values $starts]]
    list [dict size $tables] $groups
} -result {16 {{clocked clocked held held} {clocked held}}}


test search-criterion-unknown {a criterion name that is not known is an error} -body {
    set info [dict create crit hold expect 0 values [dict create end 0.0 delay 0 glitch 0 peak 0]]
    lindex [::t::outcome {fugue::search::judge [dict create cell C relaxed {}] $info}] 1
} -result {criterion 'hold' is not known}

cleanupTests
