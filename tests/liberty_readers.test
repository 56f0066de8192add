# Liberty for its readers

source [file join [file dirname [info script]] common.tcl]

set CELL INVx1_ASAP7_75t_R
fugue::kit asap7 -corner TT -flavour R -temp 25

# Made-up tables of a one- or two-input cell: rise and fall on one 3 x 2
# index, all corners different, slews up to 80 ps and loads up to 4 fF
proc made_up {{cell INVx1_ASAP7_75t_R}} {
    set s {5e-12 20e-12 80e-12}
    set l {1e-15 4e-15}
    set d {{1e-11 2e-11} {1.5e-11 2.5e-11} {3e-11 4.5e-11}}
    set t {{2e-12 8e-12} {3e-12 9e-12} {5e-12 11e-12}}
    set e [dict create E {{2e-16 2.1e-16} {2.2e-16 2.3e-16} {2.4e-16 2.6e-16}}]
    set out [dict create arcs {} pin_power {} capacitance {} leakage [dict create {!A} 3.5e-11 {A} 3.7e-11]]
    foreach pin [fugue::catalogue::get $cell inputs] {
        set arc [dict create pin $pin out Y slews $s loads $l events E delay $d transition $t energy $e \
            whens [dict create E $pin] status ok]
        dict set out arcs "$pin Y rise" $arc
        dict set out arcs "$pin Y fall" $arc
        dict set out pin_power $pin [dict create Y {rise 0} !Y {fall 0}]
        dict set out capacitance $pin [fugue::nldm::capacitance_range $pin {rise 6e-16 {E 1e-11 1e-15} fall 5.9e-16 {E 1e-11 1e-15} rise 5e-16 {E 4e-11 1e-15} fall 5.5e-16 {E 4e-11 1e-15}}]
    }
    return $out
}

# Write made-up cells and return the file's path
proc write_made_up {{tables ""} {cells INVx1_ASAP7_75t_R}} {
    set timing [dict create]
    foreach cell $cells {
        set t [expr {$tables eq "" ? [made_up $cell] : $tables}]
        dict set timing $cell [dict create arcs [dict create] tables $t]
    }
    dict set fugue::S timing $timing
    set path [file join [::t::tmpdir lib] readers.lib]
    fugue::write_liberty $path
    return $path
}

proc attr_of {text name} {
    if {![regexp "\n\\s*${name}(?: : | \\()(\[^;\]+?)\\)?;" $text -> v]} { return "none" }
    return $v
}

# Templates

test readers-template-per-shape {one template per table shape, named by it, with its index values} -body {
    puts "  writing made-up INVx1 and listing its templates"
    set text [fugue::util::read_file [write_made_up]]
    set names [regexp -all -inline {(?:lu_table_template|power_lut_template) \(([^)]+)\)} $text]
    list [lmap {all n} $names {set n}] \
        [regexp {lu_table_template \(delay_template_3x2\) \{\s*variable_1 : input_net_transition;\s*variable_2 : total_output_net_capacitance;\s*index_1 \("5, 20, 80"\);\s*index_2 \("1, 4"\);} $text]
} -result {{delay_template_3x2 power_template_3x2} 1}

test readers-template-disagrees {a table whose index disagrees with its template fails the writer} -body {
    puts "  a 3 x 3 table under a 3 x 2 template, and a 3 x 2 index with rows of 3"
    set fugue::libwrite::templates [dict create]
    set name [fugue::libwrite::template delay {5 20 80} {1 4}]
    lassign [::t::outcome {fugue::libwrite::check_table $name {5 20 80} {1 2 4} {{1 2 3} {1 2 3} {1 2 3}}}] c1 m1
    lassign [::t::outcome {fugue::libwrite::check_table $name {5 20 80} {1 4} {{1 2 3} {1 2 3} {1 2 3}}}] c2 m2
    lassign [::t::outcome {fugue::libwrite::check_table $name {5 20 80} {1 4} {{1 2} {1 2} {1 2}}}] c3
    list $c1 [string match "*3 x 3 index points under template delay_template_3x2*" $m1] \
        $c2 [string match "*row of 3 values for 2 index_2 points*" $m2] $c3
} -result {1 1 1 1 0}

test readers-writer-refuses-bad-table {the writer itself refuses a delay table with a missing row} -body {
    puts "  made-up INVx1 whose rise delay has 2 rows for 3 slews"
    set t [made_up]
    dict set t arcs "A Y rise" delay {{1e-11 2e-11} {1.5e-11 2.5e-11}}
    lassign [::t::outcome {write_made_up $t}] code msg
    list $code [string match "*has 2 rows for 3 index_1 points*" $msg]
} -result {1 1}

test readers-abc-reads {yosys-abc read_lib reads the written library of three cell classes and lists every cell} -body {
    puts "  yosys-abc read_lib on made-up INVx1, BUFx2 and NAND2xp33"
    set path [write_made_up "" {INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R}]
    set code [catch {exec yosys-abc -c "read_lib -v $path; print_lib" 2>@1} out]
    list $code [regexp {has 3 cells in 3 classes} $out] [lmap c {INVx1 BUFx2 NAND2xp33} {regexp "\\d+\\s+: ${c}_ASAP7_75t_R " $out}]
} -result {0 1 {1 1 1}}

# Canned yosys-abc output of a three-cell library and a flop
set ABC_OUT {======== ABC command line "read_lib -w x.lib; print_lib"
Parsing finished successfully.  Parsing time =     0.00 sec
Scl_LibertyReadGenlib() skipped sequential cell "DFFHQNx1_ASAP7_75t_R".
Library "x" from "x.lib" has 3 cells (1 skipped: 1 seq; 0 tri-state; 0 no func; 0 dont_use; 0 with 2 outputs; 0 with 3+ outputs).  Time =     0.00 sec
Memory =    0.13 MB. Time =     0.00 sec
Library "x" has 3 cells in 3 classes.  Delay estimate is based on slew 40.00 ps and gain 100.00.
Class   0 : Cells =  1   Ins = 1  Outs = 1  A                                 F = (a)
    1   : BUFx2_ASAP7_75t_R       0   A =    0.07  L =   98.54  D =  26.6 ps
Class   1 : Cells =  1   Ins = 1  Outs = 1  !A                                F = (!a)
    1   : INVx1_ASAP7_75t_R       0   A =    0.04  L =   36.51  D =  12.6 ps
Class   2 : Cells =  1   Ins = 2  Outs = 1  (!A) + (!B)                       F = !(b*a)
    1   : NAND2xp33_ASAP7_75t_R   0   A =    0.06  L =   21.18  D =  17.4 ps
}
set ABC_CELLS {INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}

test readers-abc-parse {ABC's listing accounts for every cell: three for mapping, the flop skipped} -body {
    puts "  canned read_lib and print_lib output"
    set r [fugue::libwrite::abc_parse $ABC_OUT $ABC_CELLS x.lib]
    list [dict get $r classes] [lsort [dict get $r mapped]] [dict get $r skipped]
} -result {3 {BUFx2_ASAP7_75t_R INVx1_ASAP7_75t_R NAND2xp33_ASAP7_75t_R} {DFFHQNx1_ASAP7_75t_R sequential}}

test readers-abc-parse-missing-cell {a library cell that ABC neither lists nor skips fails} -body {
    puts "  the library holds SDFLx1 too"
    lassign [::t::outcome {fugue::libwrite::abc_parse $ABC_OUT [linsert $ABC_CELLS end SDFLx1_ASAP7_75t_R] x.lib}] code msg
    list $code [string match "*cell SDFLx1_ASAP7_75t_R is neither listed nor skipped*" $msg]
} -result {1 1}

test readers-abc-parse-refused {ABC refusing the library (too few classes) fails} -body {
    puts "  ABC's refusal of a library of one class"
    set out "======== ABC command line \"read_lib -w x.lib; print_lib\"\nLibrary with only 1 cell classes cannot be used.\n"
    lassign [::t::outcome {fugue::libwrite::abc_parse $out {INVx1_ASAP7_75t_R} x.lib}] code msg
    list $code [string match "*unexpected line 'Library with only 1 cell classes cannot be used.'*" $msg]
} -result {1 1}

test readers-abc-parse-truncated {output without the class listing fails} -body {
    puts "  the listing cut after parsing"
    set out [join [lrange [split $ABC_OUT \n] 0 3] \n]
    lassign [::t::outcome {fugue::libwrite::abc_parse $out $ABC_CELLS x.lib}] code msg
    list $code [string match "*no class listing*" $msg]
} -result {1 1}

test readers-abc-crash {templates without their indexes crash ABC, and the read fails} -body {
    puts "  the made-up library with its template indexes removed, as FUGUE wrote it before"
    set path [write_made_up "" {INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R}]
    set text [fugue::util::read_file $path]
    regsub -all {\n    index_[12] \([^)]*\);} $text "" text
    fugue::util::write_file $path $text
    lassign [::t::outcome {fugue::libwrite::abc_read $path}] code msg
    list $code [string match "*ABC read of * failed (CHILDKILLED * SIGSEGV)*" $msg]
} -result {1 1}

test readers-abc-missing-file {a missing library fails the read} -body {
    puts "  no file"
    lassign [::t::outcome {fugue::libwrite::abc_read /nonexistent/x.lib}] code msg
    list $code [string match "*missing or unreadable*" $msg]
} -result {1 1}

# Refinement on one index

# Points of events R and F on an index; F bends in slew past 30 ps
proc pair_points {s l} {
    set p [dict create]
    set all {}
    foreach x $s { foreach y $l { lappend all [list $x $y] } }
    foreach c [fugue::noise::centres $s $l] { lappend all [lrange $c 0 1] }
    foreach xy $all {
        lassign $xy x y
        set xs [expr {$x * 1e12}]
        set yf [expr {$y * 1e15}]
        set dr [expr {(3 + 0.5 * $xs + 2 * $yf) * 1e-12}]
        set df [expr {(50 + 2 * $yf + 3 * max($xs - 30, 0)) * 1e-12}]
        dict set p [list C R $x $y] [dict create delay $dr transition $dr]
        dict set p [list C F $x $y] [dict create delay $df transition $df]
    }
    return $p
}

proc pair_group {s l} {
    set g [dict create]
    foreach {k en edge} {"A Y rise" R rise "A Y fall" F fall} {
        dict set g $k [dict create pin A out Y type combinational out_edge $edge events $en \
            slews $s loads $l status open added 0]
    }
    return $g
}

test readers-refine-shared-index {a miss of the fall edge grows the one index of both edges and reopens the rise edge} -body {
    puts "  rise straight, fall bent at 30 ps, on a 4 x 2 index"
    set s {5e-12 10e-12 20e-12 40e-12}
    set l {1e-15 4e-15}
    set g [fugue::nldm::refine_group [pair_group $s $l] [pair_points $s $l] C]
    set r [dict get $g "A Y rise"]
    set f [dict get $g "A Y fall"]
    list [dict get $r status] [dict get $f status] [expr {[dict get $r slews] eq [dict get $f slews]}] \
        [expr {3e-11 in [dict get $f slews]}] [llength [dict get $r loads]]
} -result {open open 1 1 3}

test readers-refine-pass-both {both edges pass: both are ok on the index they had} -body {
    puts "  both edges straight"
    set s {5e-12 10e-12 20e-12}
    set l {1e-15 4e-15}
    set g [fugue::nldm::refine_group [pair_group $s $l] [pair_points $s $l] C]
    list [dict get $g "A Y rise" status] [dict get $g "A Y fall" status] [dict get $g "A Y fall" slews]
} -result {ok ok {5e-12 10e-12 20e-12}}

test readers-refine-limit {at the axis limit the missing edge is left out, the other kept} -body {
    puts "  13 slews, the fall edge still bent between two of them"
    set s {}
    foreach x {5 6 7 8 9 10 11 12 13 14 15 20 40} { lappend s [expr {$x * 1e-12}] }
    # a load axis at its limit too, so that nothing can grow
    set l13 {}
    for {set i 1} {$i <= 13} {incr i} { lappend l13 [expr {$i * 1e-15}] }
    set g [pair_group $s $l13]
    set g [fugue::nldm::refine_group $g [pair_points $s $l13] C]
    list [dict get $g "A Y rise" status] [dict get $g "A Y fall" status]
} -result {ok left_out}

test readers-refine-index-mismatch {edges of one group on different indexes fail} -body {
    puts "  rise on 3 slews, fall on 4"
    set g [pair_group {5e-12 10e-12 20e-12} {1e-15 4e-15}]
    dict set g "A Y fall" slews {5e-12 10e-12 20e-12 40e-12}
    set s {5e-12 10e-12 20e-12 40e-12}
    lassign [::t::outcome {fugue::nldm::refine_group $g [pair_points $s {1e-15 4e-15}] C}] code msg
    list $code [string match "*of one timing group have different indexes*" $msg]
} -result {1 1}

# Capacitance range

test readers-cap-one-point {a pin with one point per edge has equal ends of its range} -body {
    puts "  one rise and one fall point"
    set c [fugue::nldm::capacitance_range P {rise 5e-16 {E1 1e-11 1e-15} fall 4e-16 {E2 1e-11 1e-15}}]
    list [dict get $c rise_range] [dict get $c fall_range] [dict get $c rise] [dict get $c fall] [dict get $c rise_at]
} -result {{5e-16 5e-16} {4e-16 4e-16} 5e-16 4e-16 {{E1 1e-11 1e-15} {E1 1e-11 1e-15}}}

test readers-cap-both-orders {unequal capacitances in both orders give the same range, greatest value and points} -body {
    puts "  three rise points, listed in two orders"
    set a [fugue::nldm::capacitance_range P {rise 5e-16 {E 1e-11 1e-15} rise 7e-16 {E 4e-11 1e-15} fall 4e-16 {F 1e-11 1e-15} rise 6e-16 {E 1e-11 2e-15}}]
    set b [fugue::nldm::capacitance_range P {rise 6e-16 {E 1e-11 2e-15} fall 4e-16 {F 1e-11 1e-15} rise 7e-16 {E 4e-11 1e-15} rise 5e-16 {E 1e-11 1e-15}}]
    list [expr {$a eq $b}] [dict get $a rise_range] [dict get $a rise] [dict get $a rise_at]
} -result {1 {5e-16 7e-16} 7e-16 {{E 1e-11 1e-15} {E 4e-11 1e-15}}}

test readers-cap-ties-both-orders {equal capacitances at two points give the same points in either order} -body {
    puts "  two rise points of 5e-16, listed in two orders"
    set a [fugue::nldm::capacitance_range P {rise 5e-16 {E 1e-11 1e-15} rise 5e-16 {E 4e-11 1e-15} fall 4e-16 {F 1e-11 1e-15}}]
    set b [fugue::nldm::capacitance_range P {rise 5e-16 {E 4e-11 1e-15} rise 5e-16 {E 1e-11 1e-15} fall 4e-16 {F 1e-11 1e-15}}]
    list [expr {$a eq $b}] [dict get $a rise_at]
} -result {1 {{E 1e-11 1e-15} {E 4e-11 1e-15}}}

test readers-cap-missing-edge {a pin without a fall point fails} -body {
    puts "  rise points only"
    lassign [::t::outcome {fugue::nldm::capacitance_range P {rise 5e-16 {E 1e-11 1e-15}}}] code msg
    list $code [string match "*no fall event*" $msg]
} -result {1 1}

test readers-cap-garbled {a capacitance that is not a number fails} -body {
    puts "  a rise capacitance of 'nan'"
    lassign [::t::outcome {fugue::nldm::capacitance_range P {rise nan {E 1e-11 1e-15} fall 4e-16 {F 1e-11 1e-15}}}] code msg
    list $code [string match "*not a finite number*" $msg]
} -result {1 1}

test readers-cap-not-triples {entries without their points fail} -body {
    puts "  {rise 5e-16 fall 4e-16}, no points"
    lassign [::t::outcome {fugue::nldm::capacitance_range P {rise 5e-16 fall 4e-16}}] code msg
    list $code [string match "*not {edge value point} triples*" $msg]
} -result {1 1}

# Made-up cell context for the charge step: pin A with a switching rise
# event R on a 2 x 2 index and a falling event F that leaves Y still, at
# two slews and 1 fF.  Every charge differs; at VDD = 0.7 V the charges
# over swing are 0.50, 0.62, 0.55 and 0.58 fF for R and 0.40, 0.44 fF for F.
proc charge_context {} {
    set c [dict create]
    dict set c events R [dict create pin A edge rise switching 1 out Y out_edge fall]
    dict set c events F [dict create pin A edge fall switching 0 passive {{1e-11 4e-11} 1e-15}]
    dict set c events B [dict create pin B edge rise switching 0 passive {{1e-11} 1e-15}]
    dict set c arcs "A Y fall" [dict create slews {1e-11 4e-11} loads {1e-15 8e-15}]
    set p [dict create]
    foreach {s l q} {1e-11 1e-15 0.350e-15 1e-11 8e-15 0.434e-15 4e-11 1e-15 0.385e-15 4e-11 8e-15 0.406e-15} {
        dict set p [list C R $s $l] qin $q
    }
    dict set p {C F 1e-11 1e-15} qin -0.280e-15
    dict set p {C F 4e-11 1e-15} qin -0.308e-15
    dict set p {C B 1e-11 1e-15} qin 0.1e-15
    return [list $c $p]
}

test readers-cap-every-point {the range spans every point of the arc's index, off the smallest point too} -body {
    puts "  R on 2 slews x 2 loads, F on 2 slews"
    lassign [charge_context] c p
    set r [fugue::nldm::capacitance_range A [fugue::nldm::pin_charges C $c $p A 0.7]]
    list [lmap x [dict get $r rise_range] {format %.2f [expr {$x * 1e15}]}] [dict get $r rise_at] \
        [lmap x [dict get $r fall_range] {format %.2f [expr {$x * 1e15}]}] [dict get $r fall_at]
} -result {{0.50 0.62} {{R 1e-11 1e-15} {R 1e-11 8e-15}} {0.40 0.44} {{F 1e-11 1e-15} {F 4e-11 1e-15}}}

test readers-cap-missing-charge {a point without its input charge fails naming the point} -body {
    puts "  R at 40 ps, 8 fF has no qin"
    lassign [charge_context] c p
    dict unset p {C R 4e-11 8e-15}
    lassign [::t::outcome {fugue::nldm::pin_charges C $c $p A 0.7}] code msg
    list $code [string match "*R at 40 ps, 8 fF: no input charge*" $msg]
} -result {1 1}

test readers-cap-garbled-charge {an input charge that is not a number fails naming the point} -body {
    puts "  F at 10 ps has qin 'x'"
    lassign [charge_context] c p
    dict set p {C F 1e-11 1e-15} qin x
    lassign [::t::outcome {fugue::nldm::pin_charges C $c $p A 0.7}] code msg
    list $code [string match "*F at 10 ps, 1 fF: input charge: 'x' is not a finite number*" $msg]
} -result {1 1}

test readers-cap-wrong-sign {a rising edge that draws charge out of the pin fails} -body {
    puts "  R at 10 ps, 1 fF has qin -0.35 fC"
    lassign [charge_context] c p
    dict set p {C R 1e-11 1e-15} qin -0.35e-15
    lassign [::t::outcome {fugue::nldm::pin_charges C $c $p A 0.7}] code msg
    list $code [string match "*R at 10 ps, 1 fF: input charge * has the wrong sign for a rise edge*" $msg]
} -result {1 1}

# Design-rule limits

test readers-limits-written {max_capacitance is the largest load, max_transition and its default the largest slew; the ranges are written} -body {
    puts "  made-up INVx1: loads to 4 fF, slews to 80 ps, rise capacitance 0.5-0.6 fF"
    set text [fugue::util::read_file [write_made_up]]
    list [attr_of $text max_capacitance] [attr_of $text max_transition] [attr_of $text default_max_transition] \
        [attr_of $text rise_capacitance_range] [attr_of $text fall_capacitance_range] [attr_of $text rise_capacitance]
} -result {4 80 80 {0.5, 0.6} {0.55, 0.59} 0.6}

# Run OpenSTA on one INVx1 with LOAD (fF) on its output and SLEW (ps) at
# its input; return the pins it flags for max capacitance and max slew.
# The report without -violators is read, because OpenSTA 3.1.0 with
# -violators leaves out a capacitance violation on a net with a port load
# that it prints without it.
proc sta_flags {lib load slew} {
    set dir [::t::tmpdir sta]
    fugue::util::write_file [file join $dir top.v] "module top (in, out);\n  input in;\n  output out;\n  INVx1_ASAP7_75t_R u1 (.A(in), .Y(out));\nendmodule\n"
    fugue::util::write_file [file join $dir run.tcl] [string map [list @LIB@ $lib @DIR@ $dir @LOAD@ $load @SLEW@ $slew] {
        read_liberty @LIB@
        read_verilog @DIR@/top.v
        link_design top
        create_clock -name clk -period 1000
        set_input_delay 0 -clock clk [get_ports in]
        set_output_delay 0 -clock clk [get_ports out]
        set_load @LOAD@ [get_ports out]
        set_input_transition @SLEW@ [get_ports in]
        report_check_types -max_capacitance -max_slew
        exit
    }]
    set out [exec sta -no_init -no_splash [file join $dir run.tcl] 2>@1]
    set cap {}
    set slew {}
    set section ""
    foreach line [split $out \n] {
        if {[regexp {^max capacitance} $line]} { set section cap }
        if {[regexp {^max slew} $line]} { set section slew }
        if {[regexp {^(u1/[AY])\s+[-0-9.]+\s+[-0-9.]+\s+[-0-9.]+\s+\(VIOLATED\)} $line -> pin]} {
            lappend $section $pin
        }
    }
    return [list $cap $slew]
}

test readers-sta-flags-just-past {OpenSTA flags a load and a slew just past the written limits, and not just under} -body {
    puts "  OpenSTA on the made-up INVx1 at 3.99 / 4.01 fF and 79.9 / 80.1 ps"
    set lib [write_made_up]
    list [sta_flags $lib 3.99 79.9] [sta_flags $lib 4.01 80.1]
} -result {{{} {}} {u1/Y u1/A}}

cleanupTests
