# Shift-register case: reading, stimulus, package deck and figures

source [file join [file dirname [file normalize [info script]]] common.tcl]

fugue::kit asap7 -corner TT -flavour R -temp 25

set shreg8 [file join $::t::cases shreg8.sp]
set stimulus [file join $::t::cases shreg8_stimulus.tcl]

# Write TEXT to a file of the test's own folder
proc case_file {name text} {
    set d [::t::tmpdir case]
    set p [file join $d $name]
    fugue::util::write_file $p $text
    return $p
}

# Stimulus text with KEY set to VALUE
proc stimulus_with {key value} {
    set s [fugue::util::read_file $::stimulus]
    regsub -line "^$key .*\$" $s [list $key $value] s
    return $s
}

# Sine of amplitude A over PERIODS periods, N samples each
proc sine_rows {a f periods n} {
    set rows {}
    set dt [expr {1.0 / ($f * $n)}]
    for {set k 0} {$k <= $periods * $n} {incr k} {
        set t [expr {$k * $dt}]
        lappend rows [list $t [expr {$a * sin(2 * 3.141592653589793 * $f * $t)}]]
    }
    return $rows
}

# ---- the case ----------------------------------------------------------------

test collapse-case-read {shreg8.sp: nine instances on the die's rails, CLK DIN ENA SE in, DOUT out with 2 fF off the die} -body {
    puts "  reading $shreg8"
    set c [fugue::collapse::read_case $shreg8]
    set cells {}
    dict for {n d} [dict get $c instances] { dict incr cells [dict get $d cell] }
    list [dict get $c inputs] [dict get $c outputs] [dict get $c loads] $cells \
        [dict get $c instances xff3 pins] [dict get $c instances xicg pins GCLK]
} -result {{CLK DIN ENA SE} DOUT {DOUT 2e-15} {ICGx2_ASAP7_75t_R 1 DFFHQNx1_ASAP7_75t_R 8} {VSS VSS_DIE VDD VDD_DIE CLK GCLK D qn2 QN qn3} GCLK}

test collapse-case-twin {shreg8.v names the same instances on the same nets as shreg8.sp} -body {
    puts "  comparing the instance lines of shreg8.v with shreg8.sp"
    set c [fugue::collapse::read_case $shreg8]
    set v [fugue::util::read_file [file join $::t::cases shreg8.v]]
    set bad {}
    dict for {n d} [dict get $c instances] {
        if {![regexp "[dict get $d cell] $n \\((\[^;\]*)\\);" $v -> conn]} { lappend bad "$n missing"; continue }
        foreach {- p net} [regexp -all -inline {\.(\w+)\((\w+)\)} $conn] {
            if {[dict get $d pins $p] ne $net} { lappend bad "$n/$p: $net against [dict get $d pins $p]" }
        }
    }
    set bad
} -result {}

test collapse-case-missing {a missing case fails} -body {
    lindex [::t::outcome { fugue::collapse::read_case /nonexistent/shreg8.sp }] 1
} -result {case /nonexistent/shreg8.sp: missing or unreadable}

test collapse-case-m {an m= on an instance fails} -body {
    set p [case_file m.sp "xa VSS_DIE VDD_DIE A Y INVx1_ASAP7_75t_R m=2\n"]
    string match "*m= on an instance*" [lindex [::t::outcome { fugue::collapse::read_case $p }] 1]
} -result 1

test collapse-case-ports {an instance with a net short of its ports fails} -body {
    set p [case_file short.sp "xa VSS_DIE VDD_DIE A INVx1_ASAP7_75t_R\n"]
    string match "*3 nets for the 4 ports*" [lindex [::t::outcome { fugue::collapse::read_case $p }] 1]
} -result 1

test collapse-case-rails {an instance off the die's rails fails} -body {
    set p [case_file rails.sp "xa VSS VDD_DIE A Y INVx1_ASAP7_75t_R\n"]
    string match "*not on the die's rails*" [lindex [::t::outcome { fugue::collapse::read_case $p }] 1]
} -result 1

test collapse-case-garbled {a line that is neither an instance nor a load fails} -body {
    set p [case_file bad.sp "xa VSS_DIE VDD_DIE A Y INVx1_ASAP7_75t_R\nr1 Y 0 1k\n"]
    string match "*not an instance or an off-die load*" [lindex [::t::outcome { fugue::collapse::read_case $p }] 1]
} -result 1

test collapse-case-unknown-cell {an instance of a cell outside the catalogue fails} -body {
    set p [case_file cell.sp "xa VSS_DIE VDD_DIE A Y INVx9_nokit\n"]
    string match "*not in FUGUE's catalogue*" [lindex [::t::outcome { fugue::collapse::read_case $p }] 1]
} -result 1

# ---- the stimulus --------------------------------------------------------------

test collapse-stimulus-edges {edges: 34 clock edges, DIN and ENA at their fractions of the cycle, the window after 9 cycles} -body {
    set s [fugue::collapse::stimulus $stimulus]
    set e [fugue::collapse::input_edges $s]
    set T [dict get $s period]
    set clk [dict get $e CLK edges]
    list [llength $clk] [::t::near [lindex $clk 0 0] [expr {0.25 * $T}] 1e-12] [lindex $clk 0 1] \
        [::t::near [lindex $clk 1 0] [expr {0.75 * $T}] 1e-12] [lindex $clk 1 1] \
        [dict get $e DIN initial] [::t::near [lindex [dict get $e DIN edges] 0 0] [expr {0.5 * $T}] 1e-12] \
        [dict get $e ENA initial] [::t::near [lindex [dict get $e ENA edges] 0 0] [expr {9.625 * $T}] 1e-12] \
        [lindex [dict get $e ENA edges] 0 1] [dict get $e SE] \
        [lmap x [fugue::collapse::window $s] { expr {round($x / $T)} }]
} -result {34 1 1 1 0 1 1 1 1 0 {initial 0 edges {}} {9 17}}

test collapse-stimulus-missing-key {a stimulus without its period fails} -body {
    set p [case_file s.tcl [regsub -line {^period .*$} [fugue::util::read_file $stimulus] ""]]
    lindex [::t::outcome { fugue::collapse::stimulus $p }] 1
} -match glob -result {stimulus *: no period}

test collapse-stimulus-short {a din list one cycle short fails} -body {
    set p [case_file s.tcl [stimulus_with din {1 0 1 1 0 0 1 0 1  0 1 1 0 1 0 0}]]
    lindex [::t::outcome { fugue::collapse::stimulus $p }] 1
} -match glob -result {stimulus *: din has 16 levels for 17 cycles}

test collapse-stimulus-level {a level that is not 0 or 1 fails} -body {
    set p [case_file s.tcl [stimulus_with ena {1 1 1 1 1 1 1 1 1  1 x 1 1 0 1 1 1}]]
    lindex [::t::outcome { fugue::collapse::stimulus $p }] 1
} -match glob -result {stimulus *: ena level 'x' is not 0 or 1}

test collapse-stimulus-gated-preamble {a gated cycle in the preamble fails} -body {
    set p [case_file s.tcl [stimulus_with ena {1 1 1 1 0 1 1 1 1  1 0 1 1 0 1 1 1}]]
    lindex [::t::outcome { fugue::collapse::stimulus $p }] 1
} -match glob -result {stimulus *: the preamble must be enabled in every cycle}

test collapse-stimulus-slew {a ramp past an eighth of the period fails; one just inside passes} -body {
    # 62.5 ps of period / 8 is a ramp of 62.5 ps, a 10-90 % slew of 50 ps
    set out {}
    foreach slew {50.1e-12 49.9e-12} {
        set p [case_file s.tcl [stimulus_with slew $slew]]
        set text [stimulus_with slew $slew]
        regsub -line {^period .*$} $text "period 500e-12" text
        fugue::util::write_file $p $text
        lappend out [lindex [::t::outcome { fugue::collapse::stimulus $p }] 0]
    }
    set out
} -result {1 0}

test collapse-stimulus-garbled {a stimulus that is not keys and values fails} -body {
    set p [case_file s.tcl "period 500e-12\nslew\n"]
    lindex [::t::outcome { fugue::collapse::stimulus $p }] 1
} -match glob -result {stimulus *: not a list of keys and values}

test collapse-initial-states {states at time 0: the gate transparent with ENA high, each flop at its stimulus output, each D at the previous flop's QN} -body {
    set c [fugue::collapse::read_case $shreg8]
    set s [fugue::collapse::stimulus $stimulus]
    set st [fugue::collapse::initial_states $c $s]
    list [dict get $st xicg] [dict get $st xff0] [dict get $st xff1]
} -result {{CLK 0 ENA 1 SE 0 IQ 1} {CLK 0 D 1 IQN 0} {CLK 0 D 0 IQN 0}}

# ---- the package deck -------------------------------------------------------------

test collapse-package-deck {the transistor deck: each rail's 3 ohm and 2 nH from the ideal supply to the die, 1 pF between the die's rails, the case included, sources on the inputs} -body {
    set c [fugue::collapse::read_case $shreg8]
    set s [fugue::collapse::stimulus $stimulus]
    set opt [fugue::collapse::kit_opt {ICGx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}]
    lassign [fugue::collapse::transistor_deck $c [fugue::collapse::input_edges $s] [dict get $s slew] \
        [fugue::collapse::initial_states $c $s] 8.5e-9 $opt] head block
    puts "  package lines of the transistor deck:"
    set out {}
    foreach l [split $head \n] {
        if {[regexp {^(vsup|vgnd|rpkg|lpkg|cdec|vCLK|vDIN|vENA|vSE)\S*} $l]} {
            lappend out [lrange $l 0 3]
            puts "    [lrange $l 0 3]"
        }
    }
    lappend out [regexp {\.include \S*tests/cases/shreg8.sp} $head] [regexp {method=gear} $head] [regexp {tran 5e-13 8.5e-09 0 1e-12} $block]
} -result {{vsup VDD 0 vdd} {vgnd VSS 0 0} {rpkg_vdd VDD pkg_vdd 3} {lpkg_vdd pkg_vdd VDD_DIE 2e-09} {rpkg_vss VSS pkg_vss 3} {lpkg_vss pkg_vss VSS_DIE 2e-09} {cdec VDD_DIE VSS_DIE 1e-12} {vCLK CLK 0 pwl(} {vDIN DIN 0 pwl(} {vENA ENA 0 pwl(} {vSE SE 0 pwl(} 1 1 1}

test collapse-source-ramp {a source's edge is a straight ramp of the 10-90 % slew / 0.8 centred on its time} -body {
    set l [fugue::collapse::source_line A [dict create initial 0 edges {{100e-12 1}}] 20e-12]
    regexp {pwl\((.*)\)} $l -> pts
    set pts [string trim $pts]
    list [llength $pts] [::t::near [lindex $pts 2] 87.5e-12 1e-9] [::t::near [lindex $pts 4] 112.5e-12 1e-9] [lindex $pts 5]
} -result {6 1 1 0.7}

test collapse-ic {the .ic holds each flop's storage nets and its output net at its state's levels} -body {
    set c [fugue::collapse::read_case $shreg8]
    set s [fugue::collapse::stimulus $stimulus]
    set ic [fugue::collapse::ic_lines $c [fugue::collapse::initial_states $c $s]]
    list [regexp {v\(qn0\)=0\.0} $ic] [regexp {v\(DOUT\)=0\.0} $ic] [regexp {v\(GCLK\)=0\.0} $ic] [regexp {v\(xff0\.\S+\)=0\.7} $ic]
} -result {1 1 1 1}

# ---- figures -----------------------------------------------------------------------

test collapse-rms-sine {the RMS of a sampled sine of amplitude 5 mV over 8 periods is A / sqrt(2) within 0.5 %} -body {
    set rows [sine_rows 5e-3 1e9 8 40]
    set r [fugue::collapse::rms $rows 1 0.0 8e-9]
    puts "  RMS [format %.6g $r] V against [format %.6g [expr {5e-3 / sqrt(2)}]] V"
    ::t::near $r [expr {5e-3 / sqrt(2)}] 0.005
} -result 1

test collapse-rms-window {the RMS is taken over the window only: a step of 2 V after the window's end is not seen, one inside is} -body {
    set rows {{0 1.0} {1e-9 1.0} {1.001e-9 3.0} {2e-9 3.0}}
    list [format %.6f [fugue::collapse::rms $rows 1 0.0 0.9e-9]] [format %.4f [fugue::collapse::rms $rows 1 0.5e-9 1.5e-9]]
} -result {1.000000 2.2350}

test collapse-rms-outside {an RMS window outside the samples fails} -body {
    lindex [::t::outcome { fugue::collapse::rms {{0 1} {1e-9 1}} 1 0 2e-9 }] 1
} -match glob -result {RMS window * is not inside the samples'*}

test collapse-charge-hand {the charge of a triangle of 10 uA over 4 ps, cut at 3 ps: 17.5 aC by hand} -body {
    set rows {{0 0} {2e-12 10e-6} {4e-12 0}}
    format %.4g [fugue::collapse::charge $rows 1 0 3e-12]
} -result 1.75e-17

test collapse-sum-waves {sum of two waveforms on the union of their times, each zero outside its span} -body {
    set w [fugue::collapse::sum_waves {{0 0 2e-12 2e-6 4e-12 0} {1e-12 0 3e-12 4e-6 5e-12 0}}]
    lmap {t i} $w { list [format %.3g [expr {$t * 1e12}]] [format %.3g [expr {$i * 1e6}]] }
} -result {{0 0} {1 1} {2 4} {3 5} {4 2} {5 0}}

test collapse-history-order {an event given before an earlier one is placed in time order, and an edge to the level a pin holds fails} -body {
    set st [dict create xa {A 0}]
    set ev1 [dict create inst xa cell INVx1_ASAP7_75t_R pin A edge rise time 1e-10]
    set ev2 [dict create inst xa cell INVx1_ASAP7_75t_R pin A edge fall time 3e-10]
    set h [fugue::collapse::state_history $st [list $ev2 $ev1]]
    set bad [::t::outcome { fugue::collapse::state_history $st [list $ev1 [dict replace $ev2 edge rise]] }]
    list [lmap x [dict get $h xa] { lindex $x 1 }] [string match "*the pin is at 1 already*" [lindex $bad 1]]
} -result {{{A 0} {A 1} {A 0}} 1}



test collapse-process-cpu {a point's process CPU time against the same deck run again under /usr/bin/time, within 30 % or 0.1 s} -body {
    set head "* CPU check\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.control\n{points}\n.endc\n.end\n"
    set block "tran 1p 300n\nlet n = length(time)\necho \"@@ID@ n = \$&n\""
    ::t::fresh_cache
    set r [lindex [fugue::ngspice::run [list [dict create head $head points \
        [list [dict create block $block keys n wave 0 label "cpu check" cpu 1]]]]] 0 0]
    set d [::t::tmpdir cpu]
    fugue::util::write_file [file join $d deck.sp] [string map [list "{points}" [string map {@ID@ p} $block]] $head]
    set out [exec sh -c "cd '$d' && /usr/bin/time -f 'cpu %U %S' ngspice -b deck.sp 2>&1"]
    regexp {cpu ([0-9.]+) ([0-9.]+)} $out -> u s
    set again [expr {$u + $s}]
    set mine [dict get $r values process_cpu_s]
    puts "  runner [format %.2f $mine] s, /usr/bin/time [format %.2f $again] s"
    list [dict get $r values process_points] [expr {abs($mine - $again) <= max(0.3 * $again, 0.1)}] [expr {$again > 0.2}]
} -result {1 1 1}

test collapse-sum-waves-start {a waveform that starts after the first time of the sum adds nothing before its start, and its start on the 1 fs grid is its own first value} -body {
    set w [fugue::collapse::sum_waves {{0.0 3e-10 1e-10 3e-10 1.2e-10 2e-10 5e-9 2e-10} {0.9e-10 0 1.0e-10 1e-6 1.1e-10 0}}]
    list [lindex $w 1] [::t::near [lindex $w 3] 3e-10 1e-6] [::t::near [lindex $w 5] [expr {1e-6 + 3e-10}] 1e-6]
} -result {3e-10 1 1}
# ---- the collapse ---------------------------------------------------------------

# An instance model with rail resistances RV and RS (ohm), C_D CD (F) and
# one triangle of current per rail: peak IV or IS at time TP, 2 ps wide
proc part {rv rs cd tp iv is} {
    set a [expr {$tp - 1e-12}]
    set b [expr {$tp + 1e-12}]
    dict create par [dict create rvdd $rv rvss $rs cd $cd] wvdd [list $a 0 $tp $iv $b 0] wvss [list $a 0 $tp $is $b 0]
}

# Charge of a waveform {t i ...} by trapezoids
proc wave_charge {w} {
    set q 0.0
    set q 0.0
    set n [expr {[llength $w] / 2}]
    for {set k 1} {$k < $n} {incr k} {
        set q [expr {$q + ([lindex $w [expr {2 * $k}]] - [lindex $w [expr {2 * $k - 2}]]) * ([lindex $w [expr {2 * $k + 1}]] + [lindex $w [expr {2 * $k - 1}]]) / 2.0}]
    }
    return $q
}

set three [dict create xa [part 1000 600 2e-15 10e-12 40e-6 30e-6] xb [part 2500 1500 3e-15 20e-12 -20e-6 10e-6] \
    xc [part 400 900 5e-15 30e-12 60e-6 50e-6]]

test collapse-combine-three {three unequal instances: R in parallel (1 / (1/1000 + 1/2500 + 1/400) = 256.41 ohm by hand, VSS 1 / (1/600 + 1/1500 + 1/900) = 290.32 ohm), C_D summed (10 fF), not the series sum (3900 ohm)} -body {
    set one [fugue::collapse::combine $three]
    set p [dict get $one par]
    list [format %.2f [dict get $p rvdd]] [format %.2f [dict get $p rvss]] [format %.4g [dict get $p cd]] \
        [expr {abs([dict get $p rvdd] - 3900) > 1000}] [dict get $one instances]
} -result {256.41 290.32 1e-14 1 3}

test collapse-combine-order {the same three instances in the other order give the same sums and reciprocal sums} -body {
    set back [dict create]
    foreach k [lreverse [dict keys $three]] { dict set back $k [dict get $three $k] }
    set a [fugue::collapse::combine $three]
    set b [fugue::collapse::combine $back]
    set same 1
    foreach k {rvdd rvss cd} {
        if {![::t::near [dict get $a par $k] [dict get $b par $k] 1e-12]} { set same 0 }
    }
    list $same [expr {[dict get $a wvdd] eq [dict get $b wvdd]}] [expr {[dict get $a wvss] eq [dict get $b wvss]}]
} -result {1 1 1}

test collapse-combine-sums {each rail's current is the instances' sum: VDD 40, -20 and 60 uA at 10, 20 and 30 ps; charge 80 aC by hand} -body {
    set one [fugue::collapse::combine $three]
    set w [dict get $one wvdd]
    set at {}
    foreach {t i} $w {
        foreach tp {10 20 30} { if {abs($t * 1e12 - $tp) < 1e-6} { lappend at [format %.3g [expr {$i * 1e6}]] } }
    }
    list $at [format %.4g [expr {[wave_charge $w] * 1e18}]] [format %.4g [expr {[wave_charge [dict get $one wvss]] * 1e18}]]
} -result {{40 -20 60} 80 90}

test collapse-combine-one {a one-instance collapse is that instance's own model, its times on the 1 fs grid} -body {
    set p [dict get $three xb]
    set one [fugue::collapse::combine [dict create xb $p]]
    set same 1
    foreach k {rvdd rvss cd} {
        if {![::t::near [dict get $one par $k] [dict get $p par $k] 1e-12]} { set same 0 }
    }
    foreach w {wvdd wvss} {
        foreach {t i} [dict get $one $w] {t0 i0} [dict get $p $w] {
            if {abs($t - $t0) > 1e-17 || abs($i - $i0) > 1e-12} { set same 0 }
        }
    }
    set same
} -result 1

test collapse-combine-overlap {two overlapping pulses on one time axis keep each one's charge: 20 + 30 aC} -body {
    set a [dict create par {rvdd 1000 rvss 1000 cd 1e-15} wvdd {0 0 2e-12 10e-6 4e-12 0} wvss {0 0 1e-12 1e-6 2e-12 0}]
    set b [dict create par {rvdd 1000 rvss 1000 cd 1e-15} wvdd {1.3e-12 0 3.3e-12 15e-6 5.3e-12 0} wvss {0 0 1e-12 1e-6 2e-12 0}]
    set one [fugue::collapse::combine [dict create xa $a xb $b]]
    format %.4g [expr {[wave_charge [dict get $one wvdd]] * 1e18}]
} -result 50

test collapse-combine-missing {an instance with no R_VSS fails, naming it} -body {
    set bad $three
    dict unset bad xb par rvss
    fugue::collapse::combine $bad
} -returnCodes error -match glob -result {*instance xb has no rvss*}

test collapse-combine-garbled {an instance whose R_VDD is not a number fails, naming it} -body {
    set bad $three
    dict set bad xc par rvdd 4OO
    fugue::collapse::combine $bad
} -returnCodes error -match glob -result {*instance xc has rvdd '4OO', not a finite number*}

test collapse-combine-zero {an R_VDD of 0 ohm fails: it has no conductance to sum} -body {
    set bad $three
    dict set bad xa par rvdd 0
    fugue::collapse::combine $bad
} -returnCodes error -match glob -result {*instance xa has rvdd 0, not above 0*}

test collapse-combine-wave-garbled {a waveform of an odd count of values fails, and one with a word in it} -body {
    set bad $three
    dict set bad xa wvss {0 0 1e-12}
    set e1 [catch {fugue::collapse::combine $bad} m1]
    dict set bad xa wvss {0 0 1e-12 x}
    set e2 [catch {fugue::collapse::combine $bad} m2]
    list $e1 [string match {*xa has a wvss of 3 values*} $m1] $e2 [string match {*xa has '1e-12 x' in its wvss*} $m2]
} -result {1 1 1 1}

test collapse-combine-none {a collapse of no instances fails} -body {
    fugue::collapse::combine {}
} -returnCodes error -match glob -result {*no instance models*}

test collapse-decoupling-line {the added decoupling is the package's 1 pF, none for 0, and a word fails} -body {
    list [fugue::collapse::decoupling {}] [fugue::collapse::decoupling {cdec 0}] \
        [catch {fugue::collapse::decoupling {cdec 1pF}} m] $m
} -result {{cdec VDD_DIE VSS_DIE 1e-12} {* no added decoupling} 1 {added decoupling '1pF' is not a capacitance}}

test collapse-subckt-head {the collapsed subcircuit says on its first line that it is generated, with ports VDD and VSS and its sources to node 0} -body {
    set one [fugue::collapse::combine $three]
    set text [fugue::collapse::collapsed_subckt shreg8_noise $one shreg8.sp fugue_tt_r_25.lib]
    set lines [split $text \n]
    list [string match {\* Generated by fugue::collapse*do not edit.} [lindex $lines 0]] \
        [llength [lsearch -all -inline -regexp $lines {^\.subckt shreg8_noise VDD VSS$}]] \
        [llength [lsearch -all -inline -regexp $lines {^ivdd p 0 pwl}]] [llength [lsearch -all -inline -regexp $lines {^ivss 0 n pwl}]] \
        [lsearch -inline -regexp $lines {^rvdd }]
} -result {1 1 1 1 {rvdd VDD p 256.41}}

test collapse-error-pct {the RMS error is |model - transistor| / transistor, above and below, and a zero reference fails} -body {
    list [format %.2f [fugue::collapse::error_pct 11.0 10.0]] [format %.2f [fugue::collapse::error_pct 9.0 10.0]] \
        [catch {fugue::collapse::error_pct 1.0 0.0}]
} -result {10.00 10.00 1}

cleanupTests
