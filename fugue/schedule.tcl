# Event schedule of a case

namespace eval fugue::schedule {
    # snapshot delay after each input change, in fs
    variable settle_fs 1000
    # timing script, from the project root
    variable sta_script sta/schedule_times.tcl
}

# ---- the design --------------------------------------------------------------

# Instance pins of CASE in snapshot order: each instance's inputs, then outputs
proc fugue::schedule::pins_of {case} {
    set out {}
    dict for {name d} [dict get $case instances] {
        set c [fugue::catalogue::get [dict get $d cell]]
        foreach p [concat [dict get $c inputs] [dict get $c outputs]] { lappend out $name/$p }
    }
    return $out
}

# Check the gate-level twin VERILOG against CASE; return its module
# Returns {name TOP ports {PORT DIRECTION ...}}.
proc fugue::schedule::twin {case verilog} {
    if {![file readable $verilog]} { fugue::fail "gate-level netlist $verilog: missing or unreadable" }
    set modules [fugue::map::read_netlist $verilog]
    if {[dict size $modules] != 1} {
        fugue::fail "gate-level netlist $verilog: holds [dict size $modules] modules, not one"
    }
    set top [lindex [dict keys $modules] 0]
    set m [dict get $modules $top]

    # Compare instances, cells and pins
    set seen {}
    foreach i [dict get $m instances] {
        lassign $i type name pins line
        if {![dict exists $case instances $name]} {
            fugue::fail "$verilog:$line: instance $name is not in case [dict get $case path]"
        }
        set cell [dict get $case instances $name cell]
        if {$type ne $cell} { fugue::fail "$verilog:$line: instance $name is a $type, and a $cell in the case" }
        set c [fugue::catalogue::get $cell]
        set want [lsort [concat [dict get $c inputs] [dict get $c outputs]]]
        if {[lsort $pins] ne $want} {
            fugue::fail "$verilog:$line: instance $name connects pins {[lsort $pins]}, not {$want}"
        }
        lappend seen $name
    }
    foreach name [dict keys [dict get $case instances]] {
        if {$name ni $seen} { fugue::fail "gate-level netlist $verilog: no instance $name of the case" }
    }

    # Compare the ports with the case's inputs and outputs
    set ports [dict get $m ports]
    foreach net [dict get $case inputs] {
        if {![dict exists $ports $net] || [dict get $ports $net] ne "input"} {
            fugue::fail "gate-level netlist $verilog: module $top has no input $net"
        }
    }
    foreach net [dict get $case outputs] {
        if {![dict exists $ports $net] || [dict get $ports $net] ne "output"} {
            fugue::fail "gate-level netlist $verilog: module $top has no output $net"
        }
    }
    return [dict create name $top ports $ports]
}

# Primary input edges of S that drive CASE, grouped by time
# Returns {{TIME_FS {NET LEVEL ...}} ...} in time order, and fails on a
# stimulus that leaves an input of the case undriven or moves a net that the
# case does not read.
proc fugue::schedule::input_steps {case s} {
    variable settle_fs
    set edges [fugue::collapse::input_edges $s]
    foreach net [dict get $case inputs] {
        if {![dict exists $edges $net]} { fugue::fail "stimulus [dict get $s path]: no edges for input $net of the case" }
    }
    set at [dict create]
    dict for {net e} $edges {
        if {$net ni [dict get $case inputs]} {
            if {[llength [dict get $e edges]]} {
                fugue::fail "stimulus [dict get $s path]: $net moves, and it is not an input of case [dict get $case path]"
            }
            continue
        }
        foreach pair [dict get $e edges] {
            lassign $pair t level
            dict lappend at [expr {round($t * 1e15)}] $net $level
        }
    }
    set out {}
    set last 0
    foreach t [lsort -integer [dict keys $at]] {
        if {$t - $last <= $settle_fs} {
            fugue::fail "stimulus [dict get $s path]: inputs move at [format %.3f [expr {$last / 1e3}]] and [format %.3f [expr {$t / 1e3}]] ps, closer than the snapshot delay"
        }
        lappend out [list $t [dict get $at $t]]
        set last $t
    }
    return $out
}

# ---- Icarus ------------------------------------------------------------------

# Write the zero-delay testbench of CASE under stimulus S
proc fugue::schedule::testbench {case s top} {
    variable settle_fs
    set edges [fugue::collapse::input_edges $s]
    set pins [pins_of $case]
    set L {}
    lappend L "// Event schedule testbench of $top"
    lappend L "`timescale 1ps/1fs"
    lappend L ""
    lappend L "module schedule_tb;"
    foreach net [dict get $case inputs] {
        lappend L "    reg $net = 1'b[dict get $edges $net initial];"
    }
    foreach net [dict get $case outputs] {
        lappend L "    wire $net;"
    }
    lappend L ""
    set conn [lmap n [concat [dict get $case inputs] [dict get $case outputs]] {string cat ".$n" "($n)"}]
    lappend L "    $top dut ([join $conn {, }]);"
    lappend L ""
    set fmt "snapshot %0d %.3f [string repeat %b [llength $pins]]"
    set refs [join [lmap p $pins {string cat dut. [string map {/ .} $p]}] ", "]
    lappend L "    task snapshot (input integer n);"
    lappend L "        \$display(\"$fmt\", n, \$realtime, $refs);"
    lappend L "    endtask"
    lappend L ""
    lappend L "    initial begin"

    # Deposit each flop's state on its model's UDP output
    # The kit's models name the UDP output of state variable V int_fwire_V.
    # A latch is left alone, because it is open at time 0 and settles.
    dict for {name d} [dict get $case instances] {
        set c [fugue::catalogue::get [dict get $d cell]]
        if {[dict get $c kind] ne "flop"} { continue }
        set var [lindex [dict get $c state] 0]
        lappend L "        \$deposit(dut.$name.int_fwire_$var, 1'b[dict get $s qn $name]);"
    }

    # Drive the edges, each followed by one snapshot
    lappend L "        #[fs_delay $settle_fs] snapshot(0);"
    set now $settle_fs
    set n 0
    foreach step [input_steps $case $s] {
        lassign $step t moves
        set line "        #[fs_delay [expr {$t - $now}]]"
        foreach {net level} $moves { append line " $net = 1'b$level;" }
        lappend L $line
        lappend L "        #[fs_delay $settle_fs] snapshot([incr n]);"
        set now [expr {$t + $settle_fs}]
    }
    lappend L "        \$display(\"schedule_tb: done\");"
    lappend L "        \$finish;"
    lappend L "    end"
    lappend L "endmodule"
    return "[join $L \n]\n"
}

# Delay of FS femtoseconds in picoseconds, exact to the femtosecond
proc fugue::schedule::fs_delay {fs} {
    return [format %d.%03d [expr {$fs / 1000}] [expr {$fs % 1000}]]
}

# Read the snapshots that vvp printed
# Returns {{time TIME_FS values {PIN LEVEL ...}} ...}, the first at time 0
# and then one per input step, each time the step's own.
proc fugue::schedule::read_snapshots {out case s} {
    variable settle_fs
    set pins [pins_of $case]
    set times [concat 0 [lmap step [input_steps $case $s] {lindex $step 0}]]
    set snaps {}
    set done 0
    foreach l [split $out \n] {
        if {[string trim $l] eq ""} { continue }
        if {[regexp {^snapshot (\d+) (\d+)\.(\d{3}) ([01xzXZ]+)$} $l -> n ps frac bits]} {
            if {$n != [llength $snaps] || $n >= [llength $times]} { fugue::fail "vvp: snapshot $n out of order: $l" }
            set at [lindex $times $n]
            scan $frac %d frac
            set fs [expr {$ps * 1000 + $frac}]
            if {$fs != $at + $settle_fs} {
                fugue::fail "vvp: snapshot $n at [fs_delay $fs] ps, where the testbench put it at [fs_delay [expr {$at + $settle_fs}]] ps"
            }
            if {[string length $bits] != [llength $pins]} {
                fugue::fail "vvp: snapshot $n holds [string length $bits] levels for [llength $pins] pins"
            }
            set values {}
            foreach p $pins b [split $bits ""] {
                if {$b ni {0 1}} {
                    fugue::fail "Icarus: [string tolower $b] on instance [lindex [split $p /] 0] pin [lindex [split $p /] 1] at [fs_delay $fs] ps, [fs_delay $settle_fs] ps after the input change at [fs_delay $at] ps"
                }
                lappend values $p $b
            }
            lappend snaps [dict create time $at values $values]
        } elseif {$l eq "schedule_tb: done"} {
            set done 1
        } elseif {![regexp {: \$finish called at \d+ } $l]} {
            fugue::fail "vvp: $l"
        }
    }
    if {!$done || [llength $snaps] != [llength $times]} {
        fugue::fail "vvp: the testbench stopped after [llength $snaps] of [llength $times] snapshots"
    }
    return $snaps
}

# Simulate CASE under S at zero delay on the kit's Verilog models
# The testbench and its image go under DIR. Returns the snapshots of
# read_snapshots.
proc fugue::schedule::icarus {case s verilog dir} {
    fugue::util::need_tool iverilog
    fugue::util::need_tool vvp
    set top [dict get [twin $case $verilog] name]
    set dir [file normalize $dir]
    file mkdir $dir
    set tb [file join $dir schedule_tb.v]
    set image [file join $dir schedule_tb.vvp]
    file delete -force $image
    fugue::util::write_file $tb [testbench $case $s $top]
    set models [fugue::map::model_files]

    # Compile, failing on any message but the known ones about the kit's models
    puts "schedule: iverilog on $tb, [file tail $verilog] and [llength $models] kit model files"
    flush stdout
    lassign [fugue::map::run_in $dir {} [list iverilog -o $image $tb [file normalize $verilog] {*}$models]] code out ec
    if {$code} { fugue::map::exec_failure iverilog $out $ec }
    fugue::map::compile_notes $out $models

    # Run and read every line
    puts "schedule: vvp on $image"
    flush stdout
    lassign [fugue::map::run_in $dir {} [list vvp -n $image]] code out ec
    if {$code} { fugue::map::exec_failure vvp $out $ec }
    return [read_snapshots $out $case $s]
}

# Pin edges between consecutive snapshots
# Returns {{time TIME_FS inputs {NET LEVEL ...} edges {{PIN EDGE} ...}} ...},
# one per input step.
proc fugue::schedule::steps {case s snaps} {
    set out {}
    set before [dict get [lindex $snaps 0] values]
    foreach snap [lrange $snaps 1 end] step [input_steps $case $s] {
        set values [dict get $snap values]
        set edges {}
        dict for {p v} $values {
            if {$v != [dict get $before $p]} { lappend edges [list $p [expr {$v ? "rise" : "fall"}]] }
        }
        lappend out [dict create time [dict get $snap time] inputs [lindex $step 1] edges $edges]
        set before $values
    }
    return $out
}

# ---- OpenSTA -----------------------------------------------------------------

# Read what the timing script printed
# Times and capacitances are scaled by TIME_SI and CAP_SI, the Liberty's
# units, which OpenSTA's own report must name. Returns {pins {PIN {rise
# {arrival A slew S} fall {...}}} loads {PIN {rise C fall C}}}, an arrival
# that OpenSTA has none of being the empty string.
proc fugue::schedule::read_sta {out time_si cap_si pins} {
    set num {-?[0-9.]+(?:e[-+]?\d+)?}
    set result [dict create pins [dict create] loads [dict create]]
    set units [dict create]
    set dcalc ""
    set arc ""
    set done 0
    set wns 0
    foreach l [split $out \n] {
        if {[string trim $l] eq ""} { continue }
        if {[regexp -nocase {^\s*(warning|error)\M} $l]} { fugue::fail "OpenSTA: $l" }

        # Read the delay calculation report of one arc
        if {$dcalc ne ""} {
            if {$l eq "end dcalc"} {
                set dcalc ""
                set arc ""
            } elseif {[regexp {^(\S+) ([v^]) -> (\S+) ([v^])$} $l -> from fe to te]} {
                set arc [expr {$te eq "^" ? "rise" : "fall"}]
            } elseif {[regexp "^(?:-------|\\|)\\s+(\\w+) = ($num)\$" $l -> var v]} {
                if {$var eq "total_output_net_capacitance"} {
                    if {$arc eq ""} { fugue::fail "OpenSTA: a load before any arc in the report of $dcalc: $l" }
                    set c [expr {$v * $cap_si}]
                    if {[dict exists $result loads $dcalc $arc] && abs([dict get $result loads $dcalc $arc] - $c) > 1e-6 * $c} {
                        fugue::fail "OpenSTA: two loads on $dcalc $arc, [dict get $result loads $dcalc $arc] and $c F"
                    }
                    dict set result loads $dcalc $arc $c
                } elseif {$var ni {input_net_transition related_pin_transition constrained_pin_transition}} {
                    fugue::fail "OpenSTA: a table over $var in the report of $dcalc: $l"
                }
            } elseif {[dcalc_line $l]} {
            } else {
                fugue::fail "OpenSTA: a line of the report of $dcalc that FUGUE does not read: $l"
            }
            continue
        }

        if {[regexp {^ (\w+) (\S+)$} $l -> quantity unit]} {
            dict set units $quantity $unit
        } elseif {[regexp "^wns max ($num)\$" $l]} {
            set wns 1
        } elseif {[regexp "^pin (\\S+) rise (-INF|$num) ($num) fall (-INF|$num) ($num)\$" $l -> p ar sr af sf]} {
            if {$p ni $pins} { fugue::fail "OpenSTA: a pin $p that the case does not have: $l" }
            foreach e {rise fall} a [list $ar $af] sl [list $sr $sf] {
                dict set result pins $p $e [dict create \
                    arrival [expr {$a eq "-INF" ? "" : $a * $time_si}] slew [expr {$sl * $time_si}]]
            }
        } elseif {[regexp {^dcalc (\S+) (\S+)$} $l -> from to]} {
            if {$to ni $pins} { fugue::fail "OpenSTA: a delay calculation to $to, which the case does not have: $l" }
            set dcalc $to
        } elseif {$l eq "done"} {
            set done 1
        } else {
            fugue::fail "OpenSTA: a line that FUGUE does not read: $l"
        }
    }
    if {$dcalc ne ""} { fugue::fail "OpenSTA: the report of $dcalc has no end" }
    if {!$done} { fugue::fail "OpenSTA: the timing script stopped before its end" }
    if {!$wns} { fugue::fail "OpenSTA: no wns line, so the timing was not updated" }

    check_units $units $time_si $cap_si
    foreach p $pins {
        if {![dict exists $result pins $p]} { fugue::fail "OpenSTA: no arrival line of pin $p" }
    }
    return $result
}

# Whether L is a line of report_dcalc that carries no figure FUGUE reads:
# the library, cell and arc heads, the operating point, a table's axis and
# rows, the table value and scale factor, the delay and slew, the separator
proc fugue::schedule::dcalc_line {l} {
    set num {-?[0-9.]+(?:e[-+]?\d+)?}
    return [expr {[regexp "^(?:Library|Cell|Arc sense|Arc type): \\S.*\$" $l]
                  || [regexp "^P = $num V = $num T = $num\$" $l]
                  || [regexp "^\\|(?:\\s+$num)+\$" $l]
                  || [regexp {^v\s+-+$} $l]
                  || [regexp "^$num \\|(?:\\s+$num)+\$" $l]
                  || [regexp "^(?:Table value|PVT scale factor|Delay|Slew|Driver waveform slew) = $num\$" $l]
                  || [regexp {^\.+$} $l]}]
}

# Fail where OpenSTA's report_units UNITS differ from the Liberty's time
# and capacitance units TIME_SI and CAP_SI
proc fugue::schedule::check_units {units time_si cap_si} {
    foreach {quantity si} [list time $time_si capacitance $cap_si] {
        if {![dict exists $units $quantity]} { fugue::fail "OpenSTA: report_units names no $quantity unit" }
        set u [fugue::libread::unit_si [dict get $units $quantity] OpenSTA 0]
        if {abs($u - $si) > 1e-9 * $si} {
            fugue::fail "OpenSTA: $quantity unit [dict get $units $quantity], where the Liberty's is $si"
        }
    }
}

# Write the settings of the timing script for CASE under S, then a line that
# sources SCRIPT (the schedule's by default) after the settings EXTRA
# {NAME VALUE ...}
proc fugue::schedule::sta_settings {lib verilog top s case time_si cap_si {script ""} {extra {}}} {
    if {$script eq ""} { set script $fugue::schedule::sta_script }
    set T [dict get $s period]
    set edges [fugue::collapse::input_edges $s]
    if {"CLK" ni [dict get $case inputs]} { fugue::fail "case [dict get $case path]: no input CLK to clock" }

    # Find the phase of every edge of a net in the first period
    set phase [dict create]
    dict for {net e} $edges {
        if {$net ni [dict get $case inputs]} { continue }
        foreach pair [dict get $e edges] {
            lassign $pair t level
            set p [expr {$t - floor($t / $T) * $T}]
            set key [expr {$net eq "CLK" ? "$net $level" : $net}]
            if {[dict exists $phase $key] && abs([dict get $phase $key] - $p) > 1e-15} {
                fugue::fail "stimulus [dict get $s path]: $net moves at [fugue::util::num [dict get $phase $key]] and [fugue::util::num $p] s into the period, and OpenSTA takes one input delay"
            }
            dict set phase $key $p
        }
    }
    foreach key {{CLK 1} {CLK 0}} {
        if {![dict exists $phase $key]} { fugue::fail "stimulus [dict get $s path]: CLK has no [expr {[lindex $key 1] ? "rising" : "falling"}] edge" }
    }
    set rise [dict get $phase {CLK 1}]

    # Set input delays from the clock's rise, and constants on the inputs that never move
    set delays {}
    set constants {}
    foreach net [dict get $case inputs] {
        if {$net eq "CLK"} { continue }
        if {[dict exists $phase $net]} {
            lappend delays $net [in_unit [expr {[dict get $phase $net] - $rise}] $time_si]
        } else {
            lappend constants $net [dict get $edges $net initial]
        }
    }

    # Split the off-die loads between ports and inner nets
    set port_loads {}
    set net_loads {}
    dict for {net c} [dict get $case loads] {
        if {$net in [dict get $case outputs]} {
            lappend port_loads $net [in_unit $c $cap_si]
        } else {
            lappend net_loads $net [in_unit $c $cap_si]
        }
    }

    set L {}
    lappend L "# Timing script settings of [file tail [dict get $case path]]"
    foreach {k v} [concat [list liberty [file normalize $lib] verilog [file normalize $verilog] top $top clock CLK \
                     period [in_unit $T $time_si] \
                     waveform [list [in_unit $rise $time_si] [in_unit [dict get $phase {CLK 0}] $time_si]] \
                     transitions [input_transitions $case $s $time_si] delays $delays constants $constants \
                     port_loads $port_loads net_loads $net_loads pins [pins_of $case]] $extra] {
        lappend L [list set $k $v]
    }
    lappend L [list source [file join $fugue::root $script]]
    return "[join $L \n]\n"
}

# Each input's transition for OpenSTA, from the stimulus whose ramps the
# transistor run's sources take: {NET T ...} in the Liberty's unit TIME_SI
proc fugue::schedule::input_transitions {case s time_si} {
    set out {}
    foreach net [dict get $case inputs] {
        if {![dict exists $s slew]} { fugue::fail "stimulus [dict get $s path]: no transition for input $net" }
        lappend out $net [in_unit [dict get $s slew] $time_si]
    }
    return $out
}

# Value X in SI as a number of UNIT, rounded to nine digits
proc fugue::schedule::in_unit {x unit} {
    return [format %.9g [expr {$x / $unit}]]
}

# Arrivals, slews and loads of every instance pin of CASE from one OpenSTA run
# Returns read_sta's dict, in s and F.
proc fugue::schedule::sta_times {lib verilog top s case dir} {
    lassign [run_sta $lib $verilog $top $s $case $dir sta_times "" {} schedule] out time_si cap_si
    return [read_sta $out $time_si $cap_si [pins_of $case]]
}

# Run the timing SCRIPT (the schedule's by default) on CASE with LIB in DIR as
# NAME.tcl after the settings EXTRA, its output in NAME.log beside it; TAG
# leads the progress line.  Returns {OUTPUT TIME_SI CAP_SI}.
proc fugue::schedule::run_sta {lib verilog top s case dir name script extra tag} {
    fugue::util::need_tool sta
    if {![file readable $lib]} { fugue::fail "library $lib: missing or unreadable" }
    if {![file readable $verilog]} { fugue::fail "gate-level netlist $verilog: missing or unreadable" }
    set h [fugue::libread::header $lib]
    set time_si [dict get $h time_si]
    set cap_si [dict get $h cap_si]
    set dir [file normalize $dir]
    file mkdir $dir
    set run [file join $dir $name.tcl]
    fugue::util::write_file $run [sta_settings $lib $verilog $top $s $case $time_si $cap_si $script $extra]
    puts "$tag: sta on $run ([file tail $lib], $top)"
    flush stdout
    lassign [fugue::map::run_in $dir {} [list sta -no_init -no_splash -exit $run]] code out ec
    fugue::util::write_file [file join $dir $name.log] $out
    if {$code} { fugue::map::exec_failure sta $out $ec }
    return [list $out $time_si $cap_si]
}

# ---- the schedule ------------------------------------------------------------

# Written events of every cell of CASE in LIB: {CELL {{PIN EDGE WHEN} ...}}
proc fugue::schedule::written_events {case lib} {
    set out [dict create]
    foreach cell [lsort -unique [lmap {n d} [dict get $case instances] {dict get $d cell}]] {
        dict set out $cell [dict keys [dict get [fugue::libwrite::read_noise $lib $cell] events]]
    }
    return $out
}

# Catalogue levels of an instance in STATE: its inputs and outputs
proc fugue::schedule::levels_of {cell state} {
    set out {}
    foreach p [fugue::catalogue::get $cell inputs] { lappend out $p [dict get $state $p] }
    return [concat $out [fugue::catalogue::outputs_of $cell $state]]
}

# Fail where an instance's catalogue levels differ from Icarus's snapshot
proc fugue::schedule::compare {name cell state values fs} {
    dict for {p v} [levels_of $cell $state] {
        if {[dict get $values $name/$p] != $v} {
            fugue::fail "instance $name pin $p at [fs_delay $fs] ps: Icarus has [dict get $values $name/$p], the catalogue's [fugue::catalogue::state_name $cell $state] has $v"
        }
    }
}

# Time of a pin edge: OpenSTA's arrival plus whole periods OFFSET
proc fugue::schedule::edge_time {times pin edge offset} {
    set a [dict get $times pins $pin $edge arrival]
    if {$a eq ""} { fugue::fail "OpenSTA: no $edge arrival at $pin, where Icarus has an edge" }
    return [expr {$a + $offset}]
}

# Schedule the events of CASE under S
# Options: -written {CELL {{PIN EDGE WHEN} ...}} in place of LIB's noise
# groups, -top NAME. Writes DIR/events.tsv and returns the events in time
# order, each a dict of inst cell pin edge event when switching time slew
# load cycle in_window out out_edge out_time (s and F).
proc fugue::schedule::build {case s lib verilog dir args} {
    set opts [dict create -written "" -top ""]
    foreach {k v} $args {
        if {![dict exists $opts $k]} { fugue::fail "fugue::schedule::build: unknown option $k" }
        dict set opts $k $v
    }
    if {![file readable $lib]} { fugue::fail "library $lib: missing or unreadable" }
    set T [dict get $s period]
    set written [dict get $opts -written]
    if {$written eq ""} { set written [written_events $case $lib] }
    set top [dict get $opts -top]
    if {$top eq ""} { set top [dict get [twin $case $verilog] name] }

    # Simulate, then time
    set snaps [icarus $case $s $verilog $dir]
    set times [sta_times $lib $verilog $top $s $case $dir]
    lassign [fugue::collapse::window $s] w0 w1

    # Start every instance at its initial state, as Icarus has it
    set states [fugue::collapse::initial_states $case $s]
    set inst [dict get $case instances]
    dict for {name st} $states {
        compare $name [dict get $inst $name cell] $st [dict get [lindex $snaps 0] values] 0
    }

    set events {}
    set all [steps $case $s $snaps]
    set n 0
    foreach step $all {
        incr n
        set at [expr {[dict get $step time] / 1e15}]
        set next [expr {$n < [llength $all] ? [dict get [lindex $all $n] time] / 1e15 : $at + $T}]

        # Find the whole periods between OpenSTA's first period and this step
        set cycle ""
        foreach {net level} [dict get $step inputs] {
            set reader [lindex [readers $case $net] 0]
            set a [dict get $times pins $reader [expr {$level ? "rise" : "fall"}] arrival]
            if {$a eq ""} { fugue::fail "OpenSTA: no arrival at $reader, which input $net drives" }
            set k [expr {($at - $a) / $T}]
            if {abs($k - round($k)) > 1e-6} {
                fugue::fail "OpenSTA puts the edge of $net at [fugue::util::num $a] s, which is not the stimulus's [fugue::util::num $at] s less whole periods"
            }
            if {$cycle ne "" && $cycle != round($k)} { fugue::fail "inputs [dict get $step inputs] at [fugue::util::num $at] s fall in different periods of OpenSTA" }
            set cycle [expr {round($k)}]
        }
        set offset [expr {$cycle * $T}]

        # Order each instance's input edges by OpenSTA's times
        set by [dict create]
        foreach pe [dict get $step edges] {
            lassign $pe pin edge
            lassign [split $pin /] name p
            set cell [dict get $inst $name cell]
            if {$p ni [fugue::catalogue::get $cell inputs]} { continue }
            set t [edge_time $times $pin $edge $offset]
            if {$t < $at - 1e-15 || $t >= $next} {
                fugue::fail "OpenSTA puts the $edge at $pin at [fugue::util::num $t] s, outside the step from [fugue::util::num $at] to [fugue::util::num $next] s, so Icarus's zero-delay order does not hold"
            }
            dict lappend by $name [list $t $p $edge]
        }

        # Walk the edges through the catalogue
        # Two edges of one instance at the same time have no catalogue
        # event, so they fail rather than take an arbitrary order.
        dict for {name list} $by {
            set cell [dict get $inst $name cell]
            set last ""
            foreach item [lsort -real -index 0 $list] {
                lassign $item t p edge
                if {$last ne "" && $t - [lindex $last 0] < 1e-15} {
                    fugue::fail "instance $name: edges at [lindex $last 1] and $p at the same time, [fugue::util::num $t] s"
                }
                set last $item
                set st [dict get $states $name]
                set ev [catalogue_event $cell $st $p $edge]
                set key [list $p $edge [dict get $ev when]]
                if {![dict exists $written $cell] || $key ni [dict get $written $cell]} {
                    fugue::fail "instance $name ($cell): no written event for the $edge at $p in state [fugue::catalogue::state_name $cell $st] (when \"[dict get $ev when]\")"
                }
                lappend events [event_row $name $cell $ev $t $times $offset $cycle $w0 $w1]
                dict set states $name [dict get $ev after]
            }
        }

        # Check every instance against Icarus after the step
        dict for {name st} $states {
            compare $name [dict get $inst $name cell] $st [dict get [lindex $snaps $n] values] [dict get $step time]
        }
    }
    set events [lsort -command fugue::schedule::compare_time $events]
    write_events [file join $dir events.tsv] $events
    return $events
}

# Order two events by time
proc fugue::schedule::compare_time {a b} {
    set ta [dict get $a time]
    set tb [dict get $b time]
    expr {$ta < $tb ? -1 : ($ta > $tb ? 1 : 0)}
}

# Instance input pins on NET
proc fugue::schedule::readers {case net} {
    set out {}
    dict for {name d} [dict get $case instances] {
        set inputs [fugue::catalogue::get [dict get $d cell] inputs]
        dict for {p n} [dict get $d pins] {
            if {$n eq $net && $p in $inputs} { lappend out $name/$p }
        }
    }
    if {![llength $out]} { fugue::fail "case [dict get $case path]: no instance reads $net" }
    return $out
}

# The catalogue event of an EDGE at PIN in state ST
proc fugue::schedule::catalogue_event {cell st pin edge} {
    set keys [concat [fugue::catalogue::get $cell inputs] [fugue::catalogue::get $cell state]]
    foreach ev [fugue::catalogue::events $cell] {
        if {[dict get $ev pin] ne $pin || [dict get $ev edge] ne $edge} { continue }
        set same 1
        foreach k $keys {
            if {[dict get $ev before $k] != [dict get $st $k]} { set same 0; break }
        }
        if {$same} { return $ev }
    }
    fugue::fail "cell $cell: no catalogue event for the $edge at $pin in state [fugue::catalogue::state_name $cell $st]"
}

# One scheduled event
# A non-switching event takes the larger of its output's two loads, because
# no output edge picks one.
proc fugue::schedule::event_row {name cell ev t times offset cycle w0 w1} {
    set pin [dict get $ev pin]
    set edge [dict get $ev edge]
    set out [dict get $ev out]
    set out_edge [dict get $ev out_edge]
    set out_time ""
    if {[dict get $ev switching]} {
        if {![dict exists $times loads $name/$out $out_edge]} { fugue::fail "OpenSTA: no $out_edge load on $name/$out" }
        set load [dict get $times loads $name/$out $out_edge]
        set out_time [edge_time $times $name/$out $out_edge $offset]
    } else {
        set out [lindex [fugue::catalogue::get $cell outputs] 0]
        if {![dict exists $times loads $name/$out]} { fugue::fail "OpenSTA: no load on $name/$out" }
        set load [tcl::mathfunc::max {*}[dict values [dict get $times loads $name/$out]]]
        set out ""
    }
    return [dict create inst $name cell $cell pin $pin edge $edge event [dict get $ev name] \
        when [dict get $ev when] switching [dict get $ev switching] time $t \
        slew [dict get $times pins $name/$pin $edge slew] load $load cycle $cycle \
        in_window [expr {$t >= $w0 && $t < $w1}] out $out out_edge $out_edge out_time $out_time]
}

# Write the events as a table with a header line
proc fugue::schedule::write_events {path events} {
    set cols {inst cell pin edge event when switching time slew load cycle in_window out out_edge out_time}
    set L [list [join $cols \t]]
    foreach e $events {
        set row {}
        foreach c $cols {
            set v [dict get $e $c]
            if {$c in {time slew load out_time} && $v ne ""} { set v [format %.12g $v] }
            lappend row $v
        }
        lappend L [join $row \t]
    }
    fugue::util::write_file $path "[join $L \n]\n"
}

# Scheduled time of PIN's EDGE in CYCLE: an input edge, or a switching output's
# Returns the empty string when the schedule has no such edge.
proc fugue::schedule::time_of {events pin edge cycle} {
    lassign [split $pin /] name p
    foreach e $events {
        if {[dict get $e inst] ne $name || [dict get $e cycle] != $cycle} { continue }
        if {[dict get $e pin] eq $p && [dict get $e edge] eq $edge} { return [dict get $e time] }
        if {[dict get $e out] eq $p && [dict get $e out_edge] eq $edge} { return [dict get $e out_time] }
    }
    return ""
}
