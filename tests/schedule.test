# Event schedule tests

source [file join [file dirname [info script]] common.tcl]

fugue::kit asap7 -corner TT -flavour R -temp 25

set DFF DFFHQNx1_ASAP7_75t_R
set sample [file join $::t::root lib fugue_tt_r_25.sample.lib]
set chain2_sp [file join $::t::cases chain2.sp]
set chain2_v [file join $::t::cases chain2.v]
set chain2_stim [file join $::t::cases chain2_stimulus.tcl]

# Every catalogue event of the flop, standing in for a written Liberty's
proc all_events {} {
    set keys [lmap e [fugue::catalogue::events $::DFF] {list [dict get $e pin] [dict get $e edge] [dict get $e when]}]
    return [dict create $::DFF $keys]
}

# Schedule chain2 with the committed sample Liberty and WRITTEN events
proc chain2 {written {verilog ""}} {
    if {$verilog eq ""} { set verilog $::chain2_v }
    set case [fugue::collapse::read_case $::chain2_sp]
    set s [fugue::collapse::stimulus $::chain2_stim]
    set dir [::t::tmpdir chain2]
    set events [fugue::schedule::build $case $s $::sample $verilog $dir -written $written]
    return [list $events $dir $s]
}

# A table of the flop's CLK to QN arc in the sample Liberty, as
# {index_1 index_2 rows}
proc sample_table {group} {
    set lib [fugue::libread::parse $::sample 1]
    foreach c [fugue::libread::subgroups $lib cell] {
        if {[lindex [dict get $c args] 0] ne $::DFF} { continue }
        foreach p [fugue::libread::subgroups $c pin] {
            if {[lindex [dict get $p args] 0] ne "QN"} { continue }
            foreach t [fugue::libread::subgroups $p timing] {
                set g [lindex [fugue::libread::subgroups $t $group] 0]
                set i1 [fugue::libread::numbers [lindex [fugue::libread::attr $g index_1] 0] $group]
                set i2 [fugue::libread::numbers [lindex [fugue::libread::attr $g index_2] 0] $group]
                set rows [lmap r [fugue::libread::attr $g values] {fugue::libread::numbers $r $group}]
                return [list $i1 $i2 $rows]
            }
        }
    }
    error "no $group table of QN in $::sample"
}

# A capacitance attribute of the flop's pin D in the sample Liberty
proc sample_cap {name} {
    set lib [fugue::libread::parse $::sample 1]
    foreach c [fugue::libread::subgroups $lib cell] {
        if {[lindex [dict get $c args] 0] ne $::DFF} { continue }
        foreach p [fugue::libread::subgroups $c pin] {
            if {[lindex [dict get $p args] 0] eq "D"} { return [fugue::libread::attr $p $name] }
        }
    }
    error "no pin D in $::sample"
}

# Interpolate on XS, YS at X, the end segments extended as OpenSTA does
proc interp {xs ys x} {
    set i 0
    while {$i < [llength $xs] - 2 && $x > [lindex $xs [expr {$i + 1}]]} { incr i }
    lassign [lrange $xs $i [expr {$i + 1}]] x0 x1
    lassign [lrange $ys $i [expr {$i + 1}]] y0 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Look a table up at SLEW and LOAD (Liberty units) by hand
proc lookup {table slew load} {
    lassign $table i1 i2 rows
    set column [lmap r $rows {interp $i2 $r $load}]
    return [interp $i1 $column $slew]
}

# Chain2 by hand

test schedule-chain2-count {chain2: two flops on CLK give 2 x 2 edges per cycle, plus the DIN edges and the edges of the first QN} -body {
    puts "  fugue::schedule::build on chain2 with the sample Liberty and every catalogue event written"
    lassign [chain2 [all_events]] events dir s
    set n [dict get $s cycles]
    set din [dict get $s din]

    # DIN edges, and the first QN, which takes !D at each rising edge
    set din_edges 0
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $din $k] != [lindex $din [expr {$k - 1}]]} { incr din_edges }
    }
    set qn [dict get $s qn xff0]
    set qn_edges 0
    foreach d $din {
        if {!$d != $qn} { incr qn_edges }
        set qn [expr {!$d}]
    }
    set want [expr {2 * 2 * $n + $din_edges + $qn_edges}]
    puts "  $n cycles, $din_edges DIN edges, $qn_edges edges of xff0/QN: $want events expected, [llength $events] scheduled"
    set rows [split [string trim [fugue::util::read_file [file join $dir events.tsv]]] \n]
    list [expr {[llength $events] == $want}] [llength $rows] [lindex [split [lindex $rows 0] \t] 0]
} -result {1 25 inst}

test schedule-chain2-clock-times {chain2: every CLK event lies at the stimulus's edge, since no gate stands between} -body {
    puts "  comparing each CLK event's time with (k + 0.25) T and (k + 0.75) T"
    lassign [chain2 [all_events]] events dir s
    set T [dict get $s period]
    set bad {}
    foreach e $events {
        if {[dict get $e pin] ne "CLK"} { continue }
        set k [dict get $e cycle]
        set want [expr {($k + ([dict get $e edge] eq "rise" ? 0.25 : 0.75)) * $T}]
        if {abs([dict get $e time] - $want) > 1e-17} { lappend bad [list [dict get $e inst] [dict get $e edge] $k [dict get $e time]] }
    }
    set bad
} -result {}

test schedule-chain2-d-times {chain2: the second D moves at the clock edge plus the first flop's clock-to-Q from the Liberty table} -body {
    puts "  xff1/D edges against the sample Liberty's cell_rise, cell_fall and transitions at 20 ps and the D pin's capacitance"
    lassign [chain2 [all_events]] events dir s
    set T [dict get $s period]
    set out {}
    foreach e $events {
        if {[dict get $e inst] ne "xff1" || [dict get $e pin] ne "D"} { continue }
        set edge [dict get $e edge]
        set load [sample_cap ${edge}_capacitance]
        set delay [expr {[lookup [sample_table cell_$edge] 20 $load] * 1e-12}]
        set slew [expr {[lookup [sample_table ${edge}_transition] 20 $load] * 1e-12}]
        set want [expr {([dict get $e cycle] + 0.25) * $T + $delay}]
        puts [format "  xff1/D %s in cycle %d: scheduled %.4f ps, by hand %.4f ps; slew %.4f ps, by hand %.4f ps" \
            $edge [dict get $e cycle] [expr {[dict get $e time] * 1e12}] [expr {$want * 1e12}] \
            [expr {[dict get $e slew] * 1e12}] [expr {$slew * 1e12}]]
        lappend out [list $edge [dict get $e cycle] [dict get $e event] \
            [expr {abs([dict get $e time] - $want) < 1e-17}] [expr {abs([dict get $e slew] - $slew) < 1e-17}]]
    }
    set out
} -result {{rise 1 D_rise_CLK1_QN1 1 1} {fall 3 D_fall_CLK1_QN0 1 1}}

# The window holds cycles 2 to 4: 12 CLK edges, the DIN rise of cycle 2 and
# the second D's fall in cycle 3.
test schedule-chain2-events {chain2: the switching events, their loads and the window} -body {
    puts "  switching events with their output edges and loads; the window is cycles 2 to 4"
    lassign [chain2 [all_events]] events dir s
    set out {}
    foreach e $events {
        if {![dict get $e switching]} { continue }
        lappend out [list [dict get $e inst] [dict get $e cycle] [dict get $e event] [dict get $e out_edge] \
            [format %.6g [expr {[dict get $e load] * 1e15}]] [dict get $e in_window]]
    }
    lappend out [llength [lsearch -all -exact [lmap e $events {dict get $e in_window}] 1]]
} -result {{xff0 1 CLK_rise_D0_QN0 rise 0.557876 0} {xff1 2 CLK_rise_D1_QN1 fall 2 1} {xff0 3 CLK_rise_D1_QN1 fall 0.551819 1} {xff1 4 CLK_rise_D0_QN0 rise 2 1} 14}

test schedule-chain2-time-of {chain2: the first QN's scheduled edge is the second D's} -body {
    puts "  time_of xff0/QN and xff1/D, rise in cycle 1, and xff1/CLK rise in cycle 3"
    lassign [chain2 [all_events]] events dir s
    set q [fugue::schedule::time_of $events xff0/QN rise 1]
    set d [fugue::schedule::time_of $events xff1/D rise 1]
    set c [fugue::schedule::time_of $events xff1/CLK rise 3]
    list [expr {$q ne "" && $q == $d}] [expr {abs($c - 3.25 * [dict get $s period]) < 1e-17}] \
        [fugue::schedule::time_of $events xff1/D rise 2]
} -result {1 1 {}}

# Failures

test schedule-z-fails {a pin that the gate-level twin leaves undriven fails on its z, naming the time, instance and pin} -body {
    puts "  Icarus on chain2 with xff1/D on a wire that nothing drives"
    set dir [::t::tmpdir z]
    set v [file join $dir chain2.v]
    fugue::util::write_file $v [string map {".D(qn0)" ".D(floating)" "wire qn0;" "wire qn0, floating;"} [fugue::util::read_file $chain2_v]]
    set case [fugue::collapse::read_case $chain2_sp]
    set s [fugue::collapse::stimulus $chain2_stim]
    lassign [::t::outcome {fugue::schedule::icarus $case $s $v $dir}] code msg
    puts "  $msg"
    list $code $msg
} -result {1 {Icarus: z on instance xff1 pin D at 1.000 ps, 1.000 ps after the input change at 0.000 ps}}

test schedule-mismatch-fails {a twin wired unlike the case fails where Icarus and the catalogue part} -body {
    puts "  chain2 with xff1/D on DIN in the Verilog and on qn0 in the netlist"
    set dir [::t::tmpdir wired]
    set v [file join $dir chain2.v]
    fugue::util::write_file $v [string map {".D(qn0)" ".D(DIN)"} [fugue::util::read_file $chain2_v]]
    lassign [::t::outcome {chain2 [all_events] $v}] code msg
    puts "  $msg"
    list $code $msg
} -result {1 {instance xff1 pin D at 0.000 ps: Icarus has 1, the catalogue's CLK0_D0_QN1 has 0}}

test schedule-sta-warning-fails {an OpenSTA warning fails: shreg8 on the sample Liberty, which has no ICGx2} -body {
    puts "  fugue::schedule::sta_times on shreg8 with the sample Liberty"
    set case [fugue::collapse::read_case [file join $::t::cases shreg8.sp]]
    set s [fugue::collapse::stimulus [file join $::t::cases shreg8_stimulus.tcl]]
    lassign [::t::outcome {fugue::schedule::sta_times $sample [file join $::t::cases shreg8.v] shreg8 $s $case [::t::tmpdir sta]}] code msg
    puts "  $msg"
    list $code [string match "OpenSTA: Warning *module ICGx2_ASAP7_75t_R not found*" $msg]
} -result {1 1}

test schedule-unmatched-fails {an edge without a written event fails, naming instance, pin, edge and state} -body {
    puts "  chain2 with D_rise_CLK1_QN1 left out of the written events"
    set written [all_events]
    dict set written $DFF [lsearch -all -inline -not -exact [dict get $written $DFF] {D rise {CLK * QN}}]
    lassign [::t::outcome {chain2 $written}] code msg
    puts "  $msg"
    list $code $msg
} -result {1 {instance xff1 (DFFHQNx1_ASAP7_75t_R): no written event for the rise at D in state CLK1_D0_QN1 (when "CLK * QN")}}

test schedule-no-cell-fails {a cell with no written events fails} -body {
    puts "  chain2 with written events of another cell only"
    lassign [::t::outcome {chain2 [dict create INVx1_ASAP7_75t_R {}]}] code msg
    list $code [string match "instance xff0 (DFFHQNx1_ASAP7_75t_R): no written event for the rise at CLK*" $msg]
} -result {1 1}

test schedule-missing-inputs-fail {a missing Liberty, Verilog or stimulus fails} -body {
    puts "  build with a missing Liberty, sta_times with a missing Verilog, and a missing stimulus"
    set case [fugue::collapse::read_case $chain2_sp]
    set s [fugue::collapse::stimulus $chain2_stim]
    set dir [::t::tmpdir missing]
    lassign [::t::outcome {fugue::schedule::build $case $s [file join $dir none.lib] $chain2_v $dir -written [all_events]}] c1 m1
    lassign [::t::outcome {fugue::schedule::sta_times $sample [file join $dir none.v] chain2 $s $case $dir}] c2 m2
    lassign [::t::outcome {fugue::collapse::stimulus [file join $dir none.tcl]}] c3 m3
    puts "  $m1 | $m2 | $m3"
    list $c1 [string match "library *none.lib: missing or unreadable" $m1] \
        $c2 [string match "gate-level netlist *none.v: missing or unreadable" $m2] \
        $c3 [string match "stimulus *none.tcl: missing or unreadable" $m3]
} -result {1 1 1 1 1 1}

test schedule-garbled-inputs-fail {a truncated Liberty, a Verilog without its instance and a stimulus with a level x fail} -body {
    puts "  sta_times on a truncated sample Liberty, build on a twin without xff1, a stimulus with din x"
    set case [fugue::collapse::read_case $chain2_sp]
    set s [fugue::collapse::stimulus $chain2_stim]
    set dir [::t::tmpdir garbled]
    set text [fugue::util::read_file $sample]
    set lib [file join $dir cut.lib]
    fugue::util::write_file $lib [string range $text 0 [expr {[string length $text] / 2}]]
    lassign [::t::outcome {fugue::schedule::sta_times $lib $chain2_v chain2 $s $case $dir}] c1 m1
    set v [file join $dir chain2.v]
    fugue::util::write_file $v [regsub {\n[^\n]*xff1 [^\n]*} [fugue::util::read_file $chain2_v] ""]
    lassign [::t::outcome {fugue::schedule::icarus $case $s $v $dir}] c2 m2
    set stim [file join $dir stim.tcl]
    fugue::util::write_file $stim [string map {"din {1 0 0 1 1}" "din {1 0 x 1 1}"} [fugue::util::read_file $chain2_stim]]
    lassign [::t::outcome {fugue::collapse::stimulus $stim}] c3 m3
    puts "  $m1 | $m2 | $m3"
    list $c1 [string match "*truncated group*" $m1] $c2 [string match "*no instance xff1 of the case" $m2] \
        $c3 [string match "*din level 'x' is not 0 or 1" $m3]
} -result {1 1 1 1 1 1}

# OpenSTA output, one line at a time
set sta_good {
 time 1ps
 capacitance 1fF
wns max 0.000000
pin xff0/CLK rise 125.000000 20.000000 fall 375.000000 20.000000
pin xff0/D rise 250.000000 20.000000 fall 250.000000 20.000000
pin xff0/QN rise 171.500000 17.000000 fall 170.200000 18.000000
dcalc xff0/CLK xff0/QN
CLK ^ -> QN ^
------- input_net_transition = 20.000000
|       total_output_net_capacitance = 0.557876
|        1.440000     2.880000
v      --------------------
20.000000 | 58.487797     66.671501
Table value = 46.500000
Delay = 46.500000
CLK ^ -> QN v
------- input_net_transition = 20.000000
|       total_output_net_capacitance = 0.551819
Delay = 45.200000
.............................................
end dcalc
done
}
set sta_pins {xff0/CLK xff0/D xff0/QN}

test schedule-read-sta {read_sta takes arrivals, slews and per-edge loads in SI} -body {
    puts "  read_sta on a short made-up report"
    set r [fugue::schedule::read_sta $sta_good 1e-12 1e-15 $sta_pins]
    list [format %.4g [dict get $r pins xff0/QN rise arrival]] [format %.4g [dict get $r pins xff0/D fall slew]] \
        [format %.6g [dict get $r loads xff0/QN rise]] [format %.6g [dict get $r loads xff0/QN fall]]
} -result {1.715e-10 2e-11 5.57876e-16 5.51819e-16}

test schedule-read-sta-fails {an OpenSTA warning or error, an unread line, a lost end or a wrong unit fails} -body {
    puts "  read_sta with a warning, an error, a stray line, no done line, a report without its end, and a time unit of 1ns"
    set cases [list \
        [string map {"wns max" "Warning 42: net n1 has no driver.\nwns max"} $sta_good] \
        [string map {"wns max" "Error: r.tcl, 3 unknown command\nwns max"} $sta_good] \
        [string map {"wns max" "Startpoint: xff0\nwns max"} $sta_good] \
        [string map {"done" ""} $sta_good] \
        [string map {"end dcalc" ""} $sta_good] \
        [string map {"time 1ps" "time 1ns"} $sta_good] \
        [string map {"= 0.557876" "= x"} $sta_good]]
    set out {}
    foreach text $cases {
        lassign [::t::outcome {fugue::schedule::read_sta $text 1e-12 1e-15 $sta_pins}] code msg
        puts "  $msg"
        lappend out $code
    }
    set out
} -result {1 1 1 1 1 1 1}

test schedule-read-snapshots-fails {a garbled or short vvp output fails} -body {
    puts "  read_snapshots of chain2 with a stray line, a short snapshot and a missing end"
    set case [fugue::collapse::read_case $chain2_sp]
    set s [fugue::collapse::stimulus $chain2_stim]
    set good "snapshot 0 1.000 010011\nschedule_tb: done"
    lassign [::t::outcome {fugue::schedule::read_snapshots "VCD info: dumpfile\n$good" $case $s}] c1 m1
    lassign [::t::outcome {fugue::schedule::read_snapshots "snapshot 0 1.000 01001\nschedule_tb: done" $case $s}] c2 m2
    lassign [::t::outcome {fugue::schedule::read_snapshots "snapshot 0 1.000 010011" $case $s}] c3 m3
    puts "  $m1 | $m2 | $m3"
    list $c1 $m1 $c2 $m2 $c3 [string match "*stopped after 1 of * snapshots" $m3]
} -result {1 {vvp: VCD info: dumpfile} 1 {vvp: snapshot 0 holds 5 levels for 6 pins} 1 1}

# shreg8 at zero delay

test schedule-shreg8-icarus {shreg8 in Icarus: the clock gate sees every CLK edge and passes all but the two gated cycles} -body {
    puts "  fugue::schedule::icarus and steps on shreg8 with its stimulus"
    set case [fugue::collapse::read_case [file join $::t::cases shreg8.sp]]
    set s [fugue::collapse::stimulus [file join $::t::cases shreg8_stimulus.tcl]]
    set snaps [fugue::schedule::icarus $case $s [file join $::t::cases shreg8.v] [::t::tmpdir shreg8]]
    set counts [dict create]
    foreach step [fugue::schedule::steps $case $s $snaps] {
        foreach pe [dict get $step edges] { dict incr counts [lindex $pe 0] }
    }
    set gated [llength [lsearch -all -exact [dict get $s ena] 0]]
    puts "  [llength $snaps] snapshots, [dict get $s cycles] cycles, $gated gated"
    list [dict get $counts xicg/CLK] [expr {2 * [dict get $s cycles]}] \
        [dict get $counts xff3/CLK] [expr {2 * ([dict get $s cycles] - $gated)}] \
        [dict get $counts xicg/ENA]
} -result {34 34 30 30 4}

cleanupTests
