# Power and capacitance second simulations

source [file join [file dirname [info script]] common.tcl]

set FLOP DFFHQNx1_ASAP7_75t_R
set INV INVx1_ASAP7_75t_R
set SLEW 20e-12
set LOAD 2.88e-15
set TOY [file join $::t::cases power_groups.lib]

# The library's charge over swing must be 1.0 to 1.6 times the largest AC
# capacitance of the states, because the AC run sees the small-signal
# capacitance at a rail with the driven drains held, while a full swing
# moves those drains the other way and adds their gate-drain (Miller) charge.
set CAP_LOW 1.0
set CAP_HIGH 1.6
set ENERGY_LIMIT 0.10
set LEAK_LIMIT 0.05
set CLOSE_LIMIT 0.02

# ---- Liberty look-up ---------------------------------------------------------

# Read a Liberty file with its units in SI
proc lib_load {path} {
    set lib [fugue::libread::parse $path 1]
    set cl [fugue::libread::attr $lib capacitive_load_unit ""]
    if {[llength $cl] != 2} { fugue::fail "$path: no capacitive_load_unit (value, unit)" }
    set cap [fugue::libread::unit_si "[lindex $cl 0][lindex $cl 1]" $path 0]
    set units [dict create cap $cap]
    foreach {key name} {time_unit time voltage_unit voltage leakage_power_unit power} {
        set raw [fugue::libread::attr $lib $key ""]
        if {$raw eq ""} { fugue::fail "$path: no $key" }
        dict set units $name [fugue::libread::unit_si $raw $path 0]
    }
    dict set units energy [expr {$cap * [dict get $units voltage] ** 2}]
    set out [dict create path $path lib $lib units $units]
    foreach edge {rise fall} {
        set lo [lib_number $lib slew_lower_threshold_pct_$edge $path]
        set hi [lib_number $lib slew_upper_threshold_pct_$edge $path]
        dict set out ramp_share $edge [expr {($hi - $lo) / 100.0}]
    }
    return $out
}

# Number of attribute NAME of group G
proc lib_number {g name where} {
    set raw [fugue::libread::attr $g $name ""]
    if {$raw eq ""} { fugue::fail "$where: no attribute $name" }
    return [fugue::util::number $raw "$where: $name"]
}

# Child group of G of TYPE whose first argument is NAME
proc lib_named {g type name where} {
    foreach c [fugue::libread::subgroups $g $type] {
        if {[lindex [dict get $c args] 0] eq $name} { return $c }
    }
    fugue::fail "$where: no $type ($name)"
}

proc lib_pin {L cell pin} {
    set where [dict get $L path]
    set c [lib_named [dict get $L lib] cell $cell $where]
    return [lib_named $c pin $pin "$where: cell $cell"]
}

# Capacitance KIND (capacitance, rise_capacitance, fall_capacitance) in F
proc lib_cap {L cell pin kind} {
    set p [lib_pin $L $cell $pin]
    return [expr {[lib_number $p $kind "[dict get $L path]: $cell/$pin"] * [dict get $L units cap]}]
}

# The one group of G's GROUPS whose when holds under VALS
proc lib_holding {groups vals what} {
    set hit {}
    foreach g $groups {
        set when [fugue::libread::attr $g when ""]
        if {$when eq "" || [fugue::catalogue::eval_bool $when $vals]} { lappend hit $g }
    }
    if {[llength $hit] != 1} { fugue::fail "$what: [llength $hit] groups hold under {$vals}, not one" }
    return [lindex $hit 0]
}

# Leakage power (W) of the state VALS (inputs and outputs)
proc lib_leakage {L cell vals} {
    set where [dict get $L path]
    set c [lib_named [dict get $L lib] cell $cell $where]
    set g [lib_holding [fugue::libread::subgroups $c leakage_power] $vals "$where: $cell leakage_power"]
    return [expr {[lib_number $g value "$where: $cell leakage_power"] * [dict get $L units power]}]
}

# Energy (J) of PIN's internal_power group related to RELATED ("" on an
# input pin) whose when holds under VALS, EDGE's table at SLEW and LOAD
proc lib_energy {L cell pin related edge vals slew load} {
    set where "[dict get $L path]: $cell/$pin"
    set groups {}
    foreach g [fugue::libread::subgroups [lib_pin $L $cell $pin] internal_power] {
        if {[fugue::libread::attr $g related_pin ""] eq $related} { lappend groups $g }
    }
    set g [lib_holding $groups $vals "$where internal_power related to '$related'"]
    set tabs [fugue::libread::subgroups $g ${edge}_power]
    if {[llength $tabs] != 1} { fugue::fail "$where: [llength $tabs] ${edge}_power tables under {$vals}, not one" }
    set t [lindex $tabs 0]
    set at "$where ${edge}_power, line [dict get $t line]"
    set u [dict get $L units]
    set nums [fugue::libread::numbers [join [fugue::libread::attr $t values ""] ,] $at]
    set i1 [fugue::libread::attr $t index_1 ""]
    set i2 [fugue::libread::attr $t index_2 ""]

    # Read a scalar, a 1-D table over slew or a 2-D table over slew and load
    if {$i1 eq ""} {
        if {[llength $nums] != 1} { fugue::fail "$at: [llength $nums] values without an index" }
        return [expr {[lindex $nums 0] * [dict get $u energy]}]
    }
    set slews [fugue::libread::numbers [lindex $i1 0] "$at index_1"]
    set x [expr {$slew / [dict get $u time]}]
    set loads {0.0}
    set y 0.0
    if {$i2 ne ""} {
        set loads [fugue::libread::numbers [lindex $i2 0] "$at index_2"]
        set y [expr {$load / [dict get $u cap]}]
    }
    set n [llength $loads]
    if {[llength $nums] != [llength $slews] * $n} {
        fugue::fail "$at: [llength $nums] values for a [llength $slews] x $n index"
    }
    if {$x < [lindex $slews 0] || $x > [lindex $slews end] || $y < [lindex $loads 0] || $y > [lindex $loads end]} {
        fugue::fail "$at: slew $x, load $y outside the index"
    }
    set rows {}
    for {set k 0} {$k < [llength $nums]} {incr k $n} {
        lappend rows [lrange $nums $k [expr {$k + $n - 1}]]
    }
    set e [lindex [fugue::interp::bilinear $slews $loads $rows $x $y] 0]
    return [expr {$e * [dict get $u energy]}]
}

# Energy of a sequence of edges as OpenSTA adds the groups
# STATE holds the inputs and outputs before the first edge; each edge is
# {pin edge outputs_after}.  An edge adds its pin's group that holds before
# it, and the output's group related to the pin where an output moves.
# Returns {total terms}.
proc lib_sequence {L cell state edges slew load} {
    set total 0.0
    set terms {}
    foreach e $edges {
        lassign $e pin edge after
        set side [dict remove $state $pin]
        set part [lib_energy $L $cell $pin "" $edge $side $slew 0.0]
        lappend terms [list $pin $edge input $part]
        set total [expr {$total + $part}]
        dict for {o v} $after {
            if {$v == [dict get $state $o]} { continue }
            set oe [expr {$v ? "rise" : "fall"}]
            set part [lib_energy $L $cell $o $pin $oe $side $slew $load]
            lappend terms [list $o $oe output $part]
            set total [expr {$total + $part}]
        }
        dict set state $pin [expr {$edge eq "rise" ? 1 : 0}]
        set state [dict merge $state $after]
    }
    return [list $total $terms]
}

# ---- comparisons ---------------------------------------------------------------

# Ratio of VALUE to REFERENCE and whether it is within LIMIT of 1
proc within {value reference limit what} {
    set v [fugue::util::number $value "$what: value"]
    set r [fugue::util::number $reference "$what: reference"]
    if {$r == 0.0} { fugue::fail "$what: reference is 0" }
    set ratio [expr {$v / $r}]
    return [list [expr {abs($ratio - 1.0) <= $limit}] $ratio]
}

# Library capacitance against the AC one, by the band above
proc cap_within {lib ac} {
    global CAP_LOW CAP_HIGH
    set l [fugue::util::number $lib "capacitance: library"]
    set a [fugue::util::number $ac "capacitance: AC"]
    if {$a <= 0.0} { fugue::fail "capacitance: AC value $a is not positive" }
    set ratio [expr {$l / $a}]
    return [list [expr {$ratio >= $CAP_LOW && $ratio <= $CAP_HIGH}] $ratio]
}

# Whether each edge's table is nearer its own run than the other edge's
proc edges_paired {rise_lib fall_lib rise_run fall_run} {
    foreach x [list $rise_lib $fall_lib $rise_run $fall_run] { fugue::util::number $x "edge pairing" }
    set own [expr {abs($rise_lib - $rise_run) + abs($fall_lib - $fall_run)}]
    set swapped [expr {abs($rise_lib - $fall_run) + abs($fall_lib - $rise_run)}]
    return [expr {$own < $swapped}]
}

proc fJ {e} { return [format %.4f [expr {$e * 1e15}]] }
proc fF {c} { return [format %.4f [expr {$c * 1e15}]] }

# ---- comparison helpers, no simulation -------------------------------------------

test power-helper-within-limit {10 %: 1.0999 and 0.9001 pass, 1.1001 and 0.8999 fail} -body {
    lmap v {1.0999 0.9001 1.1001 0.8999} { lindex [within $v 1.0 $ENERGY_LIMIT test] 0 }
} -result {1 1 0 0}

test power-helper-within-garbled {an unparsed value, an unparsed reference or a zero reference fails} -body {
    list [lindex [::t::outcome {within 1.0e 1.0 0.1 test}] 0] [lindex [::t::outcome {within 1.0 "" 0.1 test}] 0] \
        [lindex [::t::outcome {within 1.0 0.0 0.1 test}] 0]
} -result {1 1 1}

test power-helper-cap-band {capacitance band: just inside 1.0 and 1.6 passes, just past fails, non-positive or garbled AC fails} -body {
    set r [lmap k {1.001 1.599 0.999 1.601} { lindex [cap_within $k 1.0] 0 }]
    lappend r [lindex [::t::outcome {cap_within 1.0 0.0}] 0] [lindex [::t::outcome {cap_within 1.0 abc}] 0]
} -result {1 1 0 0 1 1}

test power-helper-edges-paired {tables paired with their own runs pass, swapped fail, garbled fails} -body {
    list [edges_paired 1.00 0.95 1.01 0.96] [edges_paired 0.95 1.00 1.01 0.96] \
        [lindex [::t::outcome {edges_paired 1.0 x 1.0 1.0}] 0]
} -result {1 0 1}

test power-helper-lookup {made-up library: capacitance, leakage by state, scalar, 1-D and 2-D energy} -body {
    set L [lib_load $TOY]
    list [fF [lib_cap $L TOGGLE CLK fall_capacitance]] \
        [format %.4g [expr {[lib_leakage $L TOGGLE {CLK 1 QN 0}] * 1e12}]] \
        [fJ [lib_energy $L TOGGLE CLK "" rise {QN 1} 20e-12 0.0]] \
        [fJ [lib_energy $L TOGGLE CLK "" fall {QN 1} 20e-12 0.0]] \
        [fJ [lib_energy $L TOGGLE QN CLK rise {} 20e-12 2e-15]] \
        [fJ [lib_energy $L TOGGLE QN CLK fall {} 10e-12 3e-15]]
} -result {0.2500 300 0.0000 3.0000 25.0000 7.0000}

test power-helper-sequence {made-up library: two toggles sum to 0 + 25 + 3 + 0 + 8 + 2 = 38 fJ} -body {
    set L [lib_load $TOY]
    lassign [lib_sequence $L TOGGLE {CLK 0 QN 0} {{CLK rise {QN 1}} {CLK fall {}} {CLK rise {QN 0}} {CLK fall {}}} \
        20e-12 2e-15] total terms
    list [fJ $total] [llength $terms]
} -result {38.0000 6}

# Write the made-up library with one edit
proc toy_edit {from to} {
    global TOY
    set text [fugue::util::read_file $TOY]
    if {[string first $from $text] < 0} { error "no '$from' in $TOY" }
    set path [file join [::t::tmpdir toy] power_groups.lib]
    fugue::util::write_file $path [string map [list $from $to] $text]
    return [lib_load $path]
}

# outcome code and whether the message names WORDS
proc fails_with {script words} {
    lassign [uplevel 1 [list ::t::outcome $script]] code msg
    return [list $code [string match *$words* $msg]]
}

test power-helper-missing {no such cell, pin, edge table, capacitance or holding group fails with its name} -body {
    set L [lib_load $TOY]
    set L2 [toy_edit "when : \"CLK * QN\";\n      value : 400;" "when : \"CLK * QN\";"]
    list [fails_with {lib_cap $L NOPE CLK capacitance} "no cell (NOPE)"] \
        [fails_with {lib_cap $L TOGGLE D capacitance} "no pin (D)"] \
        [fails_with {lib_cap $L TOGGLE CLK max_capacitance} "no attribute max_capacitance"] \
        [fails_with {lib_energy $L TOGGLE QN D rise {} 20e-12 2e-15} "0 groups hold"] \
        [fails_with {lib_leakage $L TOGGLE {CLK 1}} "QN"] \
        [fails_with {lib_leakage $L2 TOGGLE {CLK 1 QN 1}} "no attribute value"]
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test power-helper-no-edge-table {a group without the edge's table fails} -body {
    set L [toy_edit "fall_power (fugue_passive) \{\n          index_1 (\"10, 30\");\n          values (\"2, 4\");" \
        "fall_powr (fugue_passive) \{\n          index_1 (\"10, 30\");\n          values (\"2, 4\");"]
    fails_with {lib_energy $L TOGGLE CLK "" fall {QN 1} 20e-12 0.0} "0 fall_power tables"
} -result {1 1}

test power-helper-two-groups {two groups that hold under one state fail} -body {
    set L [toy_edit {when : "QN";} {when : "QN + !QN";}]
    fails_with {lib_energy $L TOGGLE CLK "" fall {QN 0} 20e-12 0.0} "2 groups hold"
} -result {1 1}

test power-helper-garbled {an unparsed value, table value or index fails} -body {
    list [fails_with {lib_leakage [toy_edit {value : 200;} {value : 2O0;}] TOGGLE {CLK 0 QN 1}} "2O0"] \
        [fails_with {lib_energy [toy_edit {"30, 40"} {"30, 4x0"}] TOGGLE QN CLK rise {} 20e-12 2e-15} "4x0"] \
        [fails_with {lib_energy [toy_edit {values ("1, 3");} {values ("1, 3, 5");}] TOGGLE CLK "" fall {QN 0} 20e-12 0.0} "3 values"] \
        [fails_with {lib_energy [toy_edit {values ("0");} {values ("zero");}] TOGGLE CLK "" rise {QN 0} 20e-12 0.0} "zero"]
} -result {{1 1} {1 1} {1 1} {1 1}}

test power-helper-outside {a slew or load outside the index fails} -body {
    set L [lib_load $TOY]
    list [fails_with {lib_energy $L TOGGLE QN CLK rise {} 40e-12 2e-15} "outside"] \
        [fails_with {lib_energy $L TOGGLE QN CLK rise {} 20e-12 5e-15} "outside"] \
        [fails_with {lib_energy $L TOGGLE CLK "" fall {QN 0} 5e-12 0.0} "outside"]
} -result {{1 1} {1 1} {1 1}}

# ---- the library under test ----------------------------------------------------

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 4
::t::shared_cache
fugue::cells [list $FLOP $INV]
::t::private_rundir
set VDD [fugue::kitinfo vdd]

# Characterise both cells and read the written Liberty back, once.  A
# failure is kept, so that every test shows the same error.
proc library {} {
    global library library_error
    if {[info exists library]} { return $library }
    if {[info exists library_error]} { return -code error $library_error }
    puts "power: characterising timing, energy, capacitance and leakage"
    if {[catch {
        fugue::char_timing -constraints 0
        set path [file join [::t::tmpdir lib] power_check.lib]
        fugue::write_liberty $path -noise 0
        set L [lib_load $path]
    } err]} {
        set library_error $err
        return -code error $err
    }
    set library $L
    return $L
}

# ---- second simulations -----------------------------------------------------------

# Deck head of CELL with SOURCES, a load on every output and the state's .ic
# EXTRA goes before the control block.
proc deck_head {title cell sources load state {extra {}}} {
    global VDD
    set c [fugue::catalogue::get $cell]
    set ni [fugue::netlist::of $cell]
    lassign [fugue::deck::state_lines $cell $ni .ic] ic params
    set levels [dict merge [fugue::catalogue::net_levels $cell $state] [fugue::catalogue::outputs_of $cell $state]]
    set pv {}
    foreach pp $params {
        lassign $pp name net
        lappend pv "$name=[fugue::util::num [expr {[dict get $levels $net] * $VDD}]]"
    }
    set L [list "* FUGUE power check: $title" [fugue::deck::header] ".include [dict get $ni path]" \
        [expr {[llength $pv] ? ".param [join $pv { }]" : ""}] "vdd VDD 0 \{vdd\}" "vss VSS 0 0" {*}$sources \
        "xdut [join [dict get $ni ports]] $cell"]
    foreach o [dict get $c outputs] { lappend L "cl_$o $o 0 [fugue::util::num $load]" }
    lappend L $ic {*}$extra ".option klu" ".control" "{points}" ".endc" ".end"
    return [join $L \n]
}

# Echo lines of measured vectors
proc echoes {keys} {
    return [join [lmap k $keys {string cat "echo \"@@ID@ $k = \$&x_$k\""}] \n]
}

# Input sources held at the state's levels, PIN driven by DRIVE
proc held_sources {cell state {pin ""} {drive ""}} {
    global VDD
    set out {}
    foreach p [fugue::catalogue::get $cell inputs] {
        if {$p eq $pin} {
            lappend out "v$p $p 0 $drive"
        } else {
            lappend out "v$p $p 0 dc [fugue::util::num [expr {[dict get $state $p] * $VDD}]]"
        }
    }
    return $out
}

# AC capacitance of PIN in every state of CELL
# The state is held by a transient from its .ic, whose end voltages seed
# the operating point's .nodeset, because a bare .nodeset lets the flop's
# CLK1_D0_QN1 settle in the other state.
proc cap_jobs {cell pin} {
    global VDD
    set ni [fugue::netlist::of $cell]
    lassign [fugue::deck::nodeset_lines $ni] nslines nsparams
    set jobs {}
    foreach s [fugue::catalogue::states $cell] {
        set name [fugue::catalogue::state_name $cell $s]
        set bias [fugue::util::num [expr {[dict get $s $pin] * $VDD}]]
        set head [deck_head "AC capacitance of $cell $pin, $name" $cell \
            [held_sources $cell $s $pin "dc $bias ac 1"] 0.72e-15 $s \
            [list [fugue::deck::param_line $nsparams] $nslines]]
        set outs [dict keys [fugue::catalogue::outputs_of $cell $s]]
        set m [lmap o $outs {string cat "let x_$o = v($o)"}]
        set block [join [list "tran 1p 200p 0 5p" [fugue::deck::nodeset_copy $ni] reset op {*}$m [echoes $outs] \
            "ac lin 1 1e9 1e9" "let x_c = imag(-i(v$pin)) / (2 * pi * 1e9)" [echoes c]] \n]
        set keys [concat $outs c]
        lappend jobs [list cap $cell $pin $name $s] [dict create head $head points [list \
            [dict create block $block keys $keys wave 0 label "$cell $pin AC $name"]]]
    }
    return $jobs
}

# PWL text of a pin: LEVEL at the start, then each {time edge} ramp of TR
proc pwl {level ramps tr} {
    global VDD
    set pts [list 0 [fugue::util::num [expr {$level * $VDD}]]]
    foreach r $ramps {
        lassign $r t edge
        set from [expr {$edge eq "rise" ? 0.0 : $VDD}]
        lappend pts [fugue::util::num $t] [fugue::util::num $from] \
            [fugue::util::num [expr {$t + $tr}]] [fugue::util::num [expr {$VDD - $from}]]
    }
    return "pwl([join $pts { }])"
}

# Transient of CELL from STATE with timed edges {time pin edge}
# It reports the VDD charge over the whole run and the outputs at each CHECK
# time.
proc edge_job {tag cell state edges tr tstop load checks} {
    set c [fugue::catalogue::get $cell]
    set src {}
    foreach p [dict get $c inputs] {
        set ramps {}
        foreach e $edges {
            lassign $e t pin edge
            if {$pin eq $p} { lappend ramps [list $t $edge] }
        }
        lappend src "v$p $p 0 [pwl [dict get $state $p] $ramps $tr]"
    }
    set head [deck_head "$tag transient of $cell" $cell $src $load $state]
    set m [list "tran 0.1p [fugue::util::num $tstop] 0 0.5p" "let ivdd = -i(vdd)" \
        "meas tran x_q integ ivdd from=0 to=[fugue::util::num $tstop]"]
    set keys {q}
    set k 0
    foreach t $checks {
        foreach o [dict get $c outputs] {
            lappend m "meas tran x_${o}_$k find v($o) at=[fugue::util::num $t]"
            lappend keys ${o}_$k
        }
        incr k
    }
    set block [join [list {*}$m [echoes $keys]] \n]
    return [dict create head $head points [list [dict create block $block keys $keys wave 0 label "$cell $tag"]]]
}

# Leakage of every state of CELL from a 1 us transient
# The steps are large.  The supply current at 1, 10 and 100 ns shows how far
# the floating nodes have charged, and its mean over the last 200 ns is the
# figure, with the VSS and input currents to check that the currents close.
# Set gmin and abstol to 1e-15, because at the defaults (1e-12) the flop's
# CLK1_D0_QN1 draws 350 pA from VDD against 207 pA into VSS, a difference
# that scales with gmin, and CLK0_D0_QN1 misses by 3 %.
proc leak_jobs {cell} {
    set jobs {}
    set inputs [fugue::catalogue::get $cell inputs]
    foreach s [fugue::catalogue::states $cell] {
        set name [fugue::catalogue::state_name $cell $s]
        set head [deck_head "leakage of $cell $name" $cell [held_sources $cell $s] 0.72e-15 $s {".option gmin=1e-15 abstol=1e-15"}]
        set m [list "tran 1n 1u 0 20n" "let ivdd = -i(vdd)" "let ivss = i(vss)"]
        set keys {}
        foreach {k at} {i1n 1n i10n 10n i100n 100n} {
            lappend m "meas tran x_$k find ivdd at=$at"
            lappend keys $k
        }
        lappend m "let iin = [join [lmap p $inputs {string cat "-i(v$p)"}] { + }]"
        foreach {k v} {i1u ivdd iss ivss iin iin} {
            lappend m "meas tran x_$k avg $v from=800n to=1u"
            lappend keys $k
        }
        foreach o [fugue::catalogue::get $cell outputs] {
            lappend m "meas tran x_$o find v($o) at=1u"
            lappend keys $o
        }
        lappend jobs [list leak $cell $name $s] [dict create head $head points [list \
            [dict create block [join [list {*}$m [echoes $keys]] \n] keys $keys wave 0 label "$cell leakage $name"]]]
    }
    return $jobs
}

# Input charge of PIN's EDGE at the two points where the written range's
# ends were taken, from their own decks: the ramp starts at 100 ps, not at
# the characterisation's 30 ps, and the step is a quarter of its step.  The
# charge over the whole run, to 200 ps plus 30 ps per fF past the ramp, is
# measured too.
proc range_jobs {L cell pin edge} {
    global EDGE_AT
    set jobs {}
    set start [expr {$edge eq "rise" ? 0 : 1}]
    foreach at [dict get $fugue::S timing $cell tables capacitance $pin ${edge}_at] end {least greatest} {
        lassign $at en slew load
        set tr [ramp $L $edge $slew]
        set state [dict create $pin $start]
        set src [list "v$pin $pin 0 [pwl $start [list [list $EDGE_AT $edge]] $tr]"]
        set head [deck_head "input charge of $cell $pin $edge, $en at $slew s and $load F" $cell $src $load $state]
        set stop [expr {$EDGE_AT + $tr + 200e-12 + 30e-12 * $load / 1e-15}]
        set step [expr {max(0.05e-12, min(0.5e-12, $tr / 40.0))}]
        set block [join [list "tran 0.1p [fugue::util::num $stop] 0 [fugue::util::num $step]" "let iin = -i(v$pin)" \
            "meas tran x_q integ iin from=[fugue::util::num $EDGE_AT] to=[fugue::util::num [expr {$EDGE_AT + $tr}]]" \
            "meas tran x_whole integ iin from=0 to=[fugue::util::num $stop]" [echoes {q whole}]] \n]
        lappend jobs [list range $cell $pin $edge $end] [dict create head $head points [list \
            [dict create block $block keys {q whole} wave 0 label "$cell $pin $edge range $end"]]]
    }
    return $jobs
}

# The clocked events, start 100 ps, end 1.1 ns
set EDGE_AT 100e-12
set EDGE_STOP 1.1e-9

# One clock cycle: D rises, CLK rises (QN falls), CLK falls, D falls, CLK
# rises (QN rises), CLK falls, 500 ps apart
set CYCLE_STATE {CLK 0 D 0 QN 1}
set CYCLE_EDGES {{D rise {QN 1}} {CLK rise {QN 0}} {CLK fall {QN 0}} {D fall {QN 0}} {CLK rise {QN 1}} {CLK fall {QN 1}}}
set CYCLE_STEP 500e-12
set CYCLE_STOP 3.2e-9

# Full ramp of a 10-90 % slew, by the written header
proc ramp {L edge slew} {
    return [expr {$slew / [dict get $L ramp_share $edge]}]
}

# Run every second simulation in one pool run, once
proc second_runs {} {
    global FLOP INV SLEW LOAD EDGE_AT EDGE_STOP CYCLE_STATE CYCLE_EDGES CYCLE_STEP CYCLE_STOP
    global second second_error
    if {[info exists second]} { return $second }
    if {[info exists second_error]} { return -code error $second_error }
    set L [library]
    if {[catch {
        set jobs {}
        lappend jobs {*}[cap_jobs $INV A] {*}[cap_jobs $FLOP CLK] {*}[cap_jobs $FLOP D]

        # Clocked events that raise and lower QN
        set tr [ramp $L rise $SLEW]
        foreach {tag d qn} {qn_rise 0 0 qn_fall 1 1} {
            set s [dict create CLK 0 D $d IQN $qn]
            lappend jobs [list event $tag] [edge_job $tag $FLOP $s [list [list $EDGE_AT CLK rise]] $tr \
                $EDGE_STOP $LOAD [list $EDGE_AT [expr {$EDGE_STOP - 1e-12}]]]
        }

        # One clock cycle, checking QN before each edge and at the end
        set edges {}
        set checks {}
        set t $CYCLE_STEP
        foreach e $CYCLE_EDGES {
            lappend edges [list $t [lindex $e 0] [lindex $e 1]]
            lappend checks $t
            set t [expr {$t + $CYCLE_STEP}]
        }
        lappend checks [expr {$CYCLE_STOP - 1e-12}]
        set s [dict create CLK [dict get $CYCLE_STATE CLK] D [dict get $CYCLE_STATE D] IQN [dict get $CYCLE_STATE QN]]
        lappend jobs {cycle} [edge_job cycle $FLOP $s $edges $tr $CYCLE_STOP $LOAD $checks]
        lappend jobs {*}[leak_jobs $FLOP]
        lappend jobs {*}[range_jobs $L $INV A rise] {*}[range_jobs $L $INV A fall]

        puts "power: [expr {[llength $jobs] / 2}] second simulations"
        set hits0 $::fugue::cache::hits
        fugue::stage "power second simulations" {
            set res [fugue::ngspice::run [dict values $jobs]]
        }
        set out [dict create hits [expr {$::fugue::cache::hits - $hits0}] edges $edges]
        foreach k [dict keys $jobs] r $res {
            dict set out runs $k [dict get [lindex $r 0] values]
        }
    } err]} {
        set second_error $err
        return -code error $err
    }
    set second $out
    return $out
}

proc run_of {key} { return [dict get [second_runs] runs $key] }

# Check that an output level is a rail
proc level_is {v lv} {
    global VDD
    return [expr {abs($v - $lv * $VDD) <= 0.1 * $VDD}]
}

# Whole-run energy less the states' leakage and the rising outputs' C V^2
# SEGMENTS are {state_vals duration}; RISES counts rising outputs.
proc run_energy {L cell q segments rises load} {
    global VDD
    set e [expr {$VDD * $q}]
    foreach seg $segments {
        lassign $seg vals dt
        set e [expr {$e - [lib_leakage $L $cell $vals] * $dt}]
    }
    return [expr {$e - $rises * $load * $VDD * $VDD}]
}

# ---- capacitance ------------------------------------------------------------------

# AC capacitance of PIN, largest over the states with PIN at LEVEL ("" any)
proc ac_cap {cell pin level} {
    set best 0.0
    foreach s [fugue::catalogue::states $cell] {
        if {$level ne "" && [dict get $s $pin] != $level} { continue }
        set v [run_of [list cap $cell $pin [fugue::catalogue::state_name $cell $s] $s]]
        dict for {o lv} [fugue::catalogue::outputs_of $cell $s] {
            if {![level_is [dict get $v $o] $lv]} {
                fugue::fail "$cell $pin AC [fugue::catalogue::state_name $cell $s]: $o at [dict get $v $o] V, not the state's level"
            }
        }
        set best [expr {max($best, [dict get $v c])}]
    }
    return $best
}

# Library against AC capacitance: rise (pin low), fall (pin high), both
proc cap_rows {cell pin} {
    global cap_seen
    if {[info exists cap_seen] && [dict exists $cap_seen $cell $pin]} { return [dict get $cap_seen $cell $pin] }
    set L [library]
    set out {}
    foreach {kind level} {rise_capacitance 0 fall_capacitance 1 capacitance ""} {
        set lib [lib_cap $L $cell $pin $kind]
        set ac [ac_cap $cell $pin $level]
        lassign [cap_within $lib $ac] ok ratio
        puts [format "    %s/%s %-16s library %s fF, AC %s fF, ratio %.3f" $cell $pin $kind [fF $lib] [fF $ac] $ratio]
        lappend out [list $kind $ok $lib $ac]
    }
    dict set cap_seen $cell $pin $out
    return $out
}

test power-cap-inv-a {INVx1 A: rise, fall and capacitance within the band of the AC value at 1 GHz} -body {
    lmap r [cap_rows $INV A] { lindex $r 1 }
} -result {1 1 1}

test power-cap-flop-clk {DFFHQNx1 CLK: rise, fall and capacitance within the band of the AC value at 1 GHz} -body {
    lmap r [cap_rows $FLOP CLK] { lindex $r 1 }
} -result {1 1 1}

test power-cap-flop-d {DFFHQNx1 D: rise, fall and capacitance within the band of the AC value at 1 GHz} -body {
    lmap r [cap_rows $FLOP D] { lindex $r 1 }
} -result {1 1 1}

test power-cap-doubled-halved {a capacitance doubled or halved fails against the AC value} -body {
    set out {}
    foreach {cell pin} [list $INV A $FLOP CLK] {
        foreach r [cap_rows $cell $pin] {
            lassign $r kind ok lib ac
            lappend out [lindex [cap_within [expr {2 * $lib}] $ac] 0] [lindex [cap_within [expr {$lib / 2}] $ac] 0]
        }
    }
    lsort -unique $out
} -result 0

test power-cap-range-second-sim {INVx1 A rise and fall capacitance ranges: each end within 2 % of its own deck at the point where it was taken, each range wider than 5 %} -body {
    set L [library]
    set p [lib_pin $L $INV A]
    set out {}
    foreach edge {rise fall} {
        set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
        set range [fugue::libread::attr $p ${edge}_capacitance_range]
        if {[llength $range] != 2} { fugue::fail "$INV/A: ${edge}_capacitance_range is '$range', not two values" }
        foreach end {least greatest} written $range at [dict get $fugue::S timing $INV tables capacitance A ${edge}_at] {
            set lib [expr {[fugue::util::number $written "$INV/A $edge range"] * [dict get $L units cap]}]
            set v [run_of [list range $INV A $edge $end]]
            set run [expr {$sign * [dict get $v q] / $VDD}]
            set ratio [expr {$lib / $run}]
            puts [format "    %s/A %s %-8s %s at %.4g ps, %.4g fF: library %s fF, own deck %s fF (whole run %s fF), ratio %.4f" \
                $INV $edge $end [lindex $at 0] [expr {[lindex $at 1] * 1e12}] [expr {[lindex $at 2] * 1e15}] \
                [fF $lib] [fF $run] [fF [expr {$sign * [dict get $v whole] / $VDD}]] $ratio]
            lappend out [expr {abs($ratio - 1.0) <= $CLOSE_LIMIT}]
        }
        lappend out [expr {[lindex $range 1] - [lindex $range 0] > 0.05 * [lindex $range 1]}]
    }
    set out
} -result {1 1 1 1 1 1}

test power-cap-whole-run-flat {INVx1 A: over the whole run the charge at the two range ends differs by under 2 %, so it could not give the range} -body {
    set out {}
    foreach edge {rise fall} {
        set a [dict get [run_of [list range $INV A $edge least]] whole]
        set b [dict get [run_of [list range $INV A $edge greatest]] whole]
        lappend out [::t::near $a $b 0.02]
    }
    set out
} -result {1 1}

# ---- energy of the output's table ------------------------------------------------

# Direct run's whole-event energy of the clocked event TAG
proc event_energy {tag} {
    global FLOP LOAD EDGE_AT EDGE_STOP SLEW VDD
    set L [library]
    set v [run_of [list event $tag]]
    # D and QN before the edge
    set level [expr {$tag eq "qn_fall"}]
    if {![level_is [dict get $v QN_0] $level] || ![level_is [dict get $v QN_1] [expr {!$level}]]} {
        fugue::fail "$FLOP $tag: QN from [dict get $v QN_0] V to [dict get $v QN_1] V"
    }
    set t50 [expr {$EDGE_AT + [ramp $L rise $SLEW] / 2.0}]
    set segs [list [list [dict create CLK 0 D $level QN $level] $t50] \
        [list [dict create CLK 1 D $level QN [expr {!$level}]] [expr {$EDGE_STOP - $t50}]]]
    return [run_energy $L $FLOP [dict get $v q] $segs [expr {$tag eq "qn_rise"}] $LOAD]
}

# Output table entry of QN's EDGE related to CLK at the check point
proc table_energy {edge} {
    global FLOP SLEW LOAD
    set qn [expr {$edge eq "rise" ? 0 : 1}]
    return [lib_energy [library] $FLOP QN CLK $edge [dict create D $qn QN $qn] $SLEW $LOAD]
}

test power-energy-qn-rise {DFFHQNx1 QN rise_power (CLK, 20 ps, 2.88 fF) within 10 % of a direct run} -body {
    set lib [table_energy rise]
    set run [event_energy qn_rise]
    lassign [within $lib $run $ENERGY_LIMIT "QN rise_power"] ok ratio
    puts "    QN rise_power: library [fJ $lib] fJ, direct run [fJ $run] fJ, ratio [format %.4f $ratio]"
    set ok
} -result 1

test power-energy-qn-fall {DFFHQNx1 QN fall_power (CLK, 20 ps, 2.88 fF) within 10 % of a direct run} -body {
    set lib [table_energy fall]
    set run [event_energy qn_fall]
    lassign [within $lib $run $ENERGY_LIMIT "QN fall_power"] ok ratio
    puts "    QN fall_power: library [fJ $lib] fJ, direct run [fJ $run] fJ, ratio [format %.4f $ratio]"
    set ok
} -result 1

# QN's rise and fall energies are within 6 % of each other, so a swapped
# table still passes 10 % against the other edge's run.  The pairing check
# catches the swap instead.
test power-energy-swapped-edge {rise_power taken for a falling QN fails: the swapped pairing loses, and a kept C V^2 fails 10 %} -body {
    set rl [table_energy rise]
    set fl [table_energy fall]
    set rr [event_energy qn_rise]
    set fr [event_energy qn_fall]
    lassign [within $rl $fr $ENERGY_LIMIT swapped] swapped_ok swapped_ratio
    lassign [within [expr {$rl + $LOAD * $VDD * $VDD}] $rr $ENERGY_LIMIT "C V^2 kept"] kept_ok kept_ratio
    puts "    rise_power against the falling run: ratio [format %.4f $swapped_ratio] (within 10 %: $swapped_ok)"
    puts "    rise_power with C V^2 kept against the rising run: ratio [format %.4f $kept_ratio]"
    list [edges_paired $rl $fl $rr $fr] [edges_paired $fl $rl $rr $fr] $kept_ok
} -result {1 0 0}

# ---- one clock cycle ---------------------------------------------------------------

test power-cycle {DFFHQNx1 clock cycle at 20 ps, 2.88 fF: the Liberty's groups summed within 10 % of a transistor run} -body {
    set L [library]
    set v [run_of cycle]
    set edges [dict get [second_runs] edges]
    set tr [ramp $L rise $SLEW]

    # Check QN before each edge and at the end
    set state $CYCLE_STATE
    set segs {}
    set tprev 0.0
    set rises 0
    set k 0
    foreach e $CYCLE_EDGES te $edges {
        lassign $e pin edge after
        if {![level_is [dict get $v QN_$k] [dict get $state QN]]} {
            fugue::fail "cycle: QN at [dict get $v QN_$k] V before edge $k ($pin $edge), not [dict get $state QN]"
        }
        set t50 [expr {[lindex $te 0] + $tr / 2.0}]
        lappend segs [list $state [expr {$t50 - $tprev}]]
        set tprev $t50
        if {[dict get $after QN] > [dict get $state QN]} { incr rises }
        dict set state $pin [expr {$edge eq "rise"}]
        set state [dict merge $state $after]
        incr k
    }
    if {![level_is [dict get $v QN_$k] [dict get $state QN]]} { fugue::fail "cycle: QN at [dict get $v QN_$k] V at the end" }
    lappend segs [list $state [expr {$CYCLE_STOP - $tprev}]]
    set run [run_energy $L $FLOP [dict get $v q] $segs $rises $LOAD]

    # Sum the groups
    lassign [lib_sequence $L $FLOP $CYCLE_STATE $CYCLE_EDGES $SLEW $LOAD] lib terms
    foreach t $terms { puts [format "    %-4s %-4s %-6s %s fJ" {*}[lrange $t 0 2] [fJ [lindex $t 3]]] }
    lassign [within $lib $run $ENERGY_LIMIT cycle] ok ratio
    puts "    cycle: library sum [fJ $lib] fJ, transistor run [fJ $run] fJ, ratio [format %.4f $ratio]"
    set ok
} -result 1

# ---- leakage --------------------------------------------------------------------------

test power-leakage-flop {DFFHQNx1: every state's currents close within 2 % and its leakage_power is within 5 % of a 1 us transient} -body {
    set L [library]
    set bad {}
    foreach s [fugue::catalogue::states $FLOP] {
        set name [fugue::catalogue::state_name $FLOP $s]
        set v [run_of [list leak $FLOP $name $s]]
        set vals [dict create CLK [dict get $s CLK] D [dict get $s D] QN [dict get $s IQN]]
        if {![level_is [dict get $v QN] [dict get $s IQN]]} { fugue::fail "$FLOP leakage $name: QN at [dict get $v QN] V at 1 us" }
        set lib [lib_leakage $L $FLOP $vals]
        set run [expr {$VDD * [dict get $v i1u]}]
        lassign [within [expr {[dict get $v i1u] + [dict get $v iin]}] [dict get $v iss] $CLOSE_LIMIT "currents $name"] closed
        lassign [within $lib $run $LEAK_LIMIT "leakage $name"] ok ratio
        puts [format "    %s: library %.2f pW, run %.2f pW, ratio %.4f; I_VDD %.1f pA (1 ns %.1f, 10 ns %.1f, 100 ns %.1f), I_VSS %.1f pA, inputs %.1f pA" \
            $name [expr {$lib * 1e12}] [expr {$run * 1e12}] $ratio [expr {[dict get $v i1u] * 1e12}] \
            [expr {[dict get $v i1n] * 1e12}] [expr {[dict get $v i10n] * 1e12}] [expr {[dict get $v i100n] * 1e12}] \
            [expr {[dict get $v iss] * 1e12}] [expr {[dict get $v iin] * 1e12}]]
        if {!$closed} { lappend bad "$name currents" }
        if {!$ok} { lappend bad $name }
    }
    set bad
} -result {}

test power-runs-real {the second simulations were simulated (none was a cache hit)} -body {
    dict get [second_runs] hits
} -result 0

cleanupTests
