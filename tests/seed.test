# Seeded constraint searches

source [file join [file dirname [info script]] common.tcl]

set PS 1e-12
set FF DFFHQNx1_ASAP7_75t_R
set LAT DLLx1_ASAP7_75t_R

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::cells [list $FF $LAT]

set DIR [::t::tmpdir seed]
set SLEWS {5e-12 40e-12}
set LOADS {0.72e-15 5.76e-15}

proc psf {x} { return [format %.3f [expr {$x * 1e12}]] }

# ---- seed libraries of made-up tables ----

# Planes a + b x + c y, in ps with x and y in ps (and fF for loads)
set PLANES {
    setup_rising,rise {8 0.2 -0.1}
    setup_rising,fall {4 0.3 -0.2}
    hold_rising,rise {-2 0.05 0.15}
    hold_rising,fall {3 0.1 0.1}
    min_pulse_width,rise {30 0.2 0}
    min_pulse_width,fall {25 0.25 0}
    cell_rise {45 0.1 4}
    cell_fall {40 0.12 5}
}

proc plane {name x y} {
    lassign [dict get $::PLANES $name] a b c
    return [expr {$a + $b * $x + $c * $y}]
}

# Rows of a plane over two axes in SI, in seconds
proc plane_rows {name xs ys {yscale 1e-12}} {
    lmap x $xs { lmap y $ys { expr {[plane $name [expr {$x / 1e-12}] [expr {$y / $yscale}]] * 1e-12} } }
}

# Made-up tables of every arc, input and state of CELL, the clock's arcs
# to the output from the cell_rise and cell_fall planes
proc made_up_tables {cell} {
    global SLEWS LOADS
    set cat [fugue::catalogue::get $cell]
    set clock [dict get $cat clock]
    set t [dict create arcs {} pin_power {} capacitance {} leakage {}]
    foreach a [dict get $cat arcs] {
        lassign $a rel o type sense edges
        if {$edges eq ""} { set edges {rise fall} }
        foreach edge $edges {
            set delay [plane_rows cell_$edge $SLEWS $LOADS 1e-15]
            if {$rel ne $clock} { set delay [lmap r $delay { lmap v $r { expr {0.5 * $v} } }] }
            dict set t arcs "$rel $o $edge" [dict create pin $rel out $o slews $SLEWS loads $LOADS events E status ok \
                delay $delay transition $delay energy [dict create E [lmap r $delay { lmap v $r { expr {1e-16} } }]] \
                whens [dict create E $rel]]
        }
    }
    foreach p [dict get $cat inputs] {
        dict set t pin_power $p [dict create "!$p" [list rise 0 fall [list $SLEWS {1e-17 2e-17}]]]
        dict set t capacitance $p [fugue::nldm::capacitance_range $p [list rise 6e-16 {E 1e-11 1e-15} fall 5.9e-16 {E 1e-11 1e-15}]]
    }
    foreach s [lrange [fugue::catalogue::states $cell] 0 1] v {3.5e-11 3.7e-11} {
        dict set t leakage [fugue::catalogue::when_of $cell $s] $v
    }

    # constraint groups of the kit's tables, from the planes
    set groups {}
    dict for {tkey kt} [fugue::search::kit_tables $cell] {
        lassign $tkey pin type
        set g [dict create pin $pin related $clock type $type index_1 $SLEWS]
        foreach edge [dict get $kt edges] {
            set rows [plane_rows $type,$edge $SLEWS $SLEWS]
            if {$type eq "min_pulse_width"} {
                set rows [lmap r $rows { lindex $r 0 }]
            } else {
                dict set g index_2 $SLEWS
            }
            dict set g $edge $rows
        }
        lappend groups $g
    }
    dict set t constraints [dict create groups $groups runs {setup 1 hold 1 pulse 1} \
        points {setup 4 hold 4 pulse 2} trials {setup 6 hold 6 pulse 3}]
    return $t
}

# Write the made-up session of CELLS to PATH
proc made_up_lib {path cells} {
    set timing [dict create]
    foreach cell $cells { dict set timing $cell [dict create arcs {} tables [made_up_tables $cell]] }
    dict set fugue::S timing $timing
    fugue::libwrite::write $path
    return $path
}

set SEED [made_up_lib [file join $DIR fugue_seed_made_up.lib] [list $FF $LAT]]
puts "seed library $SEED"
set SEED_TEXT [fugue::util::read_file $SEED]

# Write the seed library to a new file NAME with the first OLD made NEW
proc changed_seed {name old new} {
    set at [string first $old $::SEED_TEXT]
    if {$at < 0} { error "$name: '$old' is not in the seed library" }
    set path [file join $::DIR $name]
    fugue::util::write_file $path [string replace $::SEED_TEXT $at [expr {$at + [string length $old] - 1}] $new]
    return $path
}

# Search context of CELL without a deck: relaxed delays K times the seed's
# cell_rise (KR) and cell_fall (KF) at the smallest load
proc made_up_ctx {cell kr kf} {
    global SLEWS LOADS
    lassign [fugue::search::pins $cell] clock q out
    set relaxed [dict create]
    foreach edge {rise fall} k [list $kr $kf] {
        set pairs {}
        foreach s $SLEWS {
            lappend pairs $s [expr {$k * [plane cell_$edge [expr {$s / 1e-12}] [expr {[lindex $LOADS 0] / 1e-15}]] * 1e-12}]
        }
        dict set relaxed [list $clock $edge] $pairs
    }
    return [dict create cell $cell clock $clock out $out load [lindex $LOADS 0] relaxed $relaxed \
        tables [fugue::search::kit_tables $cell]]
}

# Worst relative miss of a table's seeds against K times its plane at
# every point of the kit's index
proc seed_miss {ctx key k} {
    lassign $key cell tkey edge side
    lassign $tkey pin type
    set rows [fugue::search::corner_seeds $ctx [fugue::search::seed_read $::SEED] $key]
    set t [dict get $ctx tables $tkey]
    set worst 0.0
    set i 0
    foreach row $rows {
        set j 0
        foreach v $row {
            lassign [fugue::search::slews $ctx $tkey $i $j] sd sc
            set want [expr {$k * [plane $type,$edge [expr {$sd / 1e-12}] [expr {$sc / 1e-12}]] * 1e-12}]
            set worst [expr {max($worst, abs($v - $want) / max(abs($want), 1e-15))}]
            incr j
        }
        incr i
    }
    puts [format "    %s %s %s: %d x %d seeds, (0,0) %s ps, (6,6) %s ps, worst relative miss %.2g" $cell $type $edge \
        [llength $rows] [llength [lindex $rows 0]] [psf [lindex $rows 0 0]] [psf [lindex $rows end end]] $worst]
    return [expr {$worst < 1e-9}]
}

# ---- scaling ----

test seed-ratio-one {relaxed delays equal to the seed's: every seed of the flop's tables is the seed library's value, interpolated inside 5 to 40 ps and extrapolated out to 320 ps} -body {
    set ctx [made_up_ctx $FF 1 1]
    set out {}
    foreach {tkey edge side} [list {D setup_rising} rise {} {D setup_rising} fall {} {D hold_rising} rise {} \
                                  {D hold_rising} fall {} {CLK min_pulse_width} rise {D 0} {CLK min_pulse_width} fall {D 1}] {
        lappend out [seed_miss $ctx [list $FF $tkey $edge $side] 1]
    }
    set out
} -result {1 1 1 1 1 1}

# The flop's QN falls on a rising D (setup rise, hold fall) and rises on a
# falling one, so each table follows one of the two arcs.
test seed-ratio-two {CLK to QN twice as slow falling, as fast rising: setup rise and hold fall seeds double, setup fall and hold rise stay} -body {
    set ctx [made_up_ctx $FF 1 2]
    set out {}
    foreach {type edge k} {setup_rising rise 2 setup_rising fall 1 hold_rising rise 1 hold_rising fall 2} {
        lappend out [seed_miss $ctx [list $FF [list D $type] $edge {}] $k]
    }
    set out
} -result {1 1 1 1}

test seed-ratio-pulse-side {pulse-width seeds follow each side's own arc: D low captures a rising QN (ratio 1), D high a falling one (ratio 2)} -body {
    set ctx [made_up_ctx $FF 1 2]
    list [seed_miss $ctx [list $FF {CLK min_pulse_width} rise {D 0}] 1] \
        [seed_miss $ctx [list $FF {CLK min_pulse_width} rise {D 1}] 2]
} -result {1 1}

# DLLx1's setup is timed from D through the open latch, so no clock arc is
# timed and the slower clock arc here scales the seed.  The seed's cell_rise
# and cell_fall differ, so a wrong pick gives another ratio.
test seed-ratio-slower-arc-both-orders {latch setup: relaxed CLK to Q rise 3 and fall 2 times the seed's cell_rise picks rise (ratio 3), rise 2 and fall 3 picks fall (ratio 3 x cell_rise / cell_fall)} -body {
    set key [list $LAT {D setup_rising} rise {} held]
    set seed [fugue::search::seed_read $SEED]
    set out {}
    foreach {kr kf} {3 2 2 3} {
        # relaxed as multiples of the seed's cell_rise
        set ctx [made_up_ctx $LAT $kr 1]
        set pairs {}
        foreach s $SLEWS { lappend pairs $s [expr {$kf * [plane cell_rise [expr {$s / 1e-12}] 0.72] * 1e-12}] }
        dict set ctx relaxed {CLK fall} $pairs
        set rows [fugue::search::corner_seeds $ctx $seed $key]
        set sc [lindex [fugue::search::slews $ctx {D setup_rising} 2 3] 1]
        set sd [lindex [fugue::search::slews $ctx {D setup_rising} 2 3] 0]
        set arc [fugue::search::seed_arc $ctx $key $sd $sc]
        set ratio [expr {[lindex $rows 2 3] / ([plane setup_rising,rise [expr {$sd / 1e-12}] [expr {$sc / 1e-12}]] * 1e-12)}]
        set want [expr {$kr > $kf ? 3.0 : 3.0 * [plane cell_rise [expr {$sc / 1e-12}] 0.72] / [plane cell_fall [expr {$sc / 1e-12}] 0.72]}]
        puts [format "    relaxed rise x%d, fall x%d: arc %s, ratio %.6f, expected %.6f" $kr $kf $arc $ratio $want]
        lappend out $arc [expr {abs($ratio - $want) < 1e-9}]
    }
    set out
} -result {{CLK rise} 1 {CLK fall} 1}

# ---- the search from a seed ----

# Trial at X of a point whose boundary is B
# jump: pass at or above it, no margin.  log: a setup-like log margin,
# none far on the failing side and flat far on the passing side.
proc trial_at {shape b trials} {
    set out [dict create]
    dict for {id x} $trials {
        set u [expr {($b - $x) / 1e-12}]
        if {$shape eq "jump" || $u > 6} {
            set r [expr {$u > 0 ? "fail" : "pass"}]
        } elseif {$u > 0} {
            set r [list fail [expr {0.3 * $u + 0.02 * $u * $u}]]
        } else {
            set r [list pass [expr {max(-4.6, 0.3 * $u)}]]
        }
        lappend ::log [list $x [lindex $r 0]]
        dict set out $id $r
    }
    return $out
}

# Search one point from a seed corner's first trial SEED, boundary B
proc seeded_point {shape seed b} {
    set ::log {}
    set r [fugue::search::run [dict create p [dict create n1 1 n2 1 start [expr {20 * $::PS}] \
        label "seeded" corner [list [list $seed]]]] [list trial_at $shape $b]]
    set v [lindex [dict get $r tables p values] 0 0]
    set confirmed 0
    foreach t $::log {
        lassign $t x st
        if {$st eq "fail" && $x < $v && $v - $x <= 0.25e-12 * (1 + 1e-9)} { set confirmed 1 }
    }
    puts "    $shape: seed [psf $seed] ps, boundary [psf $b] ps: value [psf $v] ps after [llength $::log] trials, first at [psf [lindex $::log 0 0]] ps ([lindex $::log 0 1])"
    return [list [expr {[lindex $::log 0 0] == $seed}] [expr {$v >= $b && $v - $b <= 0.25e-12 * (1 + 1e-9)}] $confirmed $v]
}

test seed-outside-bracket {a seed 40 ps under or 60 ps over the boundary is the first trial only: the search widens from it and confirms the boundary within 0.25 ps} -body {
    set low [seeded_point log [expr {5 * $PS}] [expr {45 * $PS}]]
    set high [seeded_point log [expr {70 * $PS}] [expr {10 * $PS}]]
    list [lrange $low 0 2] [lrange $high 0 2]
} -result {{1 1 1} {1 1 1}}

test seed-just-past-resolution {a seed 0.26 ps over the boundary passes and is not kept; one 0.24 ps over still takes a failing run under it} -body {
    set b [expr {7.3 * $PS}]
    set past [seeded_point jump [expr {$b + 0.26 * $PS}] $b]
    set inside [seeded_point jump [expr {$b + 0.24 * $PS}] $b]
    list [lrange $past 0 2] [expr {[lindex $past 3] < $b + 0.26 * $PS}] [lrange $inside 0 2] [expr {[llength $::log] >= 2}]
} -result {{1 1 1} 1 {1 1 1} 1}

# Boundary of the made-up flop's tables at a corner 1.3 times as slow:
# each plane scaled, 0.6 ps higher and bent, so that the seeds miss by
# 0.6 to 2.4 ps
proc boundary {key i j} {
    lassign $key cell tkey edge side
    lassign $tkey pin type
    set t [dict get $::FF_TABLES $tkey]
    set sd [lindex [dict get $t index_1] $i]
    set sc [expr {$type eq "min_pulse_width" ? $sd : [lindex [dict get $t index_2] $j]}]
    return [expr {(1.3 * [plane $type,$edge [expr {$sd / 1e-12}] [expr {$sc / 1e-12}]] + 0.6 + 0.05 * $i * $j) * 1e-12}]
}

proc made_up_eval {trials} {
    set out [dict create]
    dict for {id x} $trials {
        lassign $id key i j
        set u [expr {([boundary $key $i $j] - $x) / 1e-12}]
        if {$u > 6} {
            dict set out $id {fail none}
        } elseif {$u > 0} {
            dict set out $id [list fail [expr {0.3 * $u + 0.02 * $u * $u}]]
        } else {
            dict set out $id [list pass [expr {max(-4.6, 0.3 * $u)}]]
        }
    }
    return $out
}

set FF_TABLES [fugue::search::kit_tables $FF]

# Values and trials of table KEY of TABLES, and its points off the boundary
proc solved {tables key} {
    set r [fugue::search::run [dict create $key [dict get $tables $key]] made_up_eval]
    set rows [dict get $r tables $key values]
    set bad 0
    for {set i 0} {$i < [llength $rows]} {incr i} {
        for {set j 0} {$j < [llength [lindex $rows $i]]} {incr j} {
            set d [expr {[lindex $rows $i $j] - [boundary $key $i $j]}]
            if {$d < 0 || $d > 0.25e-12 * (1 + 1e-9)} { incr bad }
        }
    }
    return [list $rows [dict get $r trials] $bad]
}

test seed-order-independent {the flop's setup rise table seeded alone, and again after a cold solve of its hold rise table in the same session: identical values, every point within 0.25 ps} -body {
    set ctx [made_up_ctx $FF 1.3 1.3]
    set key [list $FF {D setup_rising} rise {} held]
    set other [list $FF {D hold_rising} rise {} held]

    # seeded alone
    set alone [solved [fugue::search::cell_tables $ctx [fugue::search::seed_read $SEED]] $key]
    puts "    seeded alone: [lindex $alone 1] trials, [lindex $alone 2] points off"

    # a cold table first, then the seed read and searched again
    set cold [solved [fugue::search::cell_tables $ctx ""] $other]
    puts "    cold hold rise before it: [lindex $cold 1] trials, [lindex $cold 2] points off"
    set after [solved [fugue::search::cell_tables $ctx [fugue::search::seed_read $SEED]] $key]
    puts "    seeded after it: [lindex $after 1] trials, [lindex $after 2] points off"

    # the same table cold, for its trial count
    set same [solved [fugue::search::cell_tables $ctx ""] $key]
    puts "    the same table cold: [lindex $same 1] trials, [lindex $same 2] points off"
    list [expr {[lindex $alone 0] eq [lindex $after 0]}] [lindex $alone 1] [expr {[lindex $after 1] == [lindex $alone 1]}] \
        [lindex $alone 2] [lindex $cold 2] [lindex $same 2]
} -match glob -result {1 * 1 0 0 0}

test seed-cold-tables-unchanged {cold tables carry no seed rows, and seeded ones differ from them only by their seed rows} -body {
    set ctx [made_up_ctx $FF 1 1]
    set cold [fugue::search::cell_tables $ctx ""]
    set warm [fugue::search::cell_tables $ctx [fugue::search::seed_read $SEED]]
    set same 1
    dict for {key t} $warm {
        if {[dict remove $t corner] ne [dict get $cold $key]} { set same 0 }
    }
    set rows 0
    dict for {key t} $cold { if {[dict exists $t corner]} { incr rows } }
    puts "    [dict size $cold] tables: [dict size $warm] seeded"
    list [expr {[dict keys $cold] eq [dict keys $warm]}] $same $rows
} -result {1 1 0}

# ---- the seed through the flow ----

# Search constraints of the flop with every table's run answering its seed
proc seed_answers {tables evaluate {opts {}}} {
    set ::seen $tables
    set out [dict create tables [dict create] rounds 1 trials 0]
    dict for {key t} $tables {
        set rows [expr {[dict exists $t corner] ? [dict get $t corner] : [lrepeat [dict get $t n1] [lrepeat [dict get $t n2] 0.0]]}]
        dict set out tables $key [dict create values $rows trials 1]
    }
    return $out
}

test seed-threaded-constraints {fugue::search::constraints with a seed gives every table its seed rows, and the written groups hold them} -body {
    set ctx [made_up_ctx $FF 1 2]
    set spec [list [fugue::noise::char_opt $FF] [dict get $ctx relaxed] [dict get $ctx load]]
    rename fugue::search::run saved_run
    rename seed_answers fugue::search::run
    try {
        set cons [fugue::search::constraints [dict create $FF $spec] [fugue::search::seed_read $SEED]]
    } finally {
        rename fugue::search::run seed_answers
        rename saved_run fugue::search::run
    }
    set n 0
    dict for {key t} $::seen { if {[dict exists $t corner]} { incr n } }
    set want [fugue::search::corner_seeds $ctx [fugue::search::seed_read $SEED] [list $FF {D setup_rising} rise {} held]]
    set got ""
    foreach g [dict get $cons $FF groups] {
        if {[dict get $g type] eq "setup_rising"} { set got [dict get $g rise] }
    }
    puts "    [dict size $::seen] tables, $n with seed rows; setup rise (0,0) [psf [lindex $got 0 0]] ps"
    list [expr {$n == [dict size $::seen]}] [expr {$got eq $want}]
} -result {1 1}

# Characterise with the delay and search runs left out
proc stub_characterise {cells opts {constraints 1} {skip {}} {seed ""}} {
    set ::given $seed
    return [dict create]
}

proc char_stubbed {args} {
    rename fugue::nldm::characterise saved_characterise
    rename stub_characterise fugue::nldm::characterise
    try {
        fugue::char_timing {*}$args
    } finally {
        rename fugue::nldm::characterise stub_characterise
        rename saved_characterise fugue::nldm::characterise
    }
}

test seed-threaded-char-timing {fugue::char_timing -seed reads the library, passes it on and keeps its file and digest in the session; a later run without -seed drops them} -body {
    set ::given ""
    char_stubbed -seed $SEED
    set kept [dict get $fugue::S seed]
    set digest [lindex [exec sha256sum $SEED] 0]
    puts "    session seed: $kept"
    set passed [list [dict get $::given file] [dict get $::given digest]]
    puts "    passed on: $passed"
    char_stubbed
    list [expr {$passed eq [list $SEED $digest]}] [expr {$kept eq [dict create file [file normalize $SEED] digest $digest]}] \
        [dict exists $fugue::S seed] $::given
} -result {1 1 0 {}}

test seed-library-header {a library written after a seeded search names the seed and its sha256 in a comment on line 3 and still reads back; an unseeded one has no such line} -body {
    set digest [lindex [exec sha256sum $SEED] 0]
    dict set fugue::S seed [dict create file [file normalize $SEED] digest $digest]
    file mkdir [file join $DIR seeded] [file join $DIR cold]
    set seeded [made_up_lib [file join $DIR seeded fugue_header.lib] [list $FF]]
    dict unset fugue::S seed
    set cold [made_up_lib [file join $DIR cold fugue_header.lib] [list $FF]]
    set line [::t::line_of_file $seeded 3]
    puts "    $line"
    set n [llength [fugue::libread::subgroups [fugue::libread::parse $seeded] cell]]
    list [expr {$line eq "/* Constraint searches seeded from [file tail $SEED], sha256 $digest. */"}] $n \
        [regexp {seeded} [fugue::util::read_file $cold]] \
        [expr {[fugue::util::read_file $cold] eq [join [lreplace [split [fugue::util::read_file $seeded] \n] 2 2] \n]}]
} -result {1 1 0 1}

test seed-session-saved {save_session keeps the seed and load_session brings it back} -body {
    set digest [lindex [exec sha256sum $SEED] 0]
    made_up_lib [file join $DIR saved.lib] [list $FF]
    dict set fugue::S seed [dict create file [file normalize $SEED] digest $digest]
    set path [fugue::save_session [file join $DIR state.tcl]]
    dict unset fugue::S seed
    fugue::load_session $path
    set back [dict get $fugue::S seed]
    dict unset fugue::S seed
    expr {$back eq [dict create file [file normalize $SEED] digest $digest]}
} -result 1

# ---- missing and garbled seeds ----

proc refused {path} {
    set r [::t::outcome {fugue::search::seed_check [fugue::search::seed_read $path] [list $::FF $::LAT]}]
    puts "    [lindex $r 1]"
    return $r
}

test seed-missing-file {a seed library that is not there stops fugue::char_timing at once, naming the file} -body {
    set path [file join $DIR fugue_ss_r_m40.lib]
    set r [::t::outcome {char_stubbed -seed $path}]
    puts "    [lindex $r 1]"
    list [lindex $r 0] [lindex $r 1] [dict exists $fugue::S seed]
} -result [list 1 "seed library [file join $DIR fugue_ss_r_m40.lib]: missing or unreadable" 0]

test seed-garbled-truncated {a seed cut short is an error naming the file and its last line} -body {
    set path [file join $DIR cut.lib]
    set lines [split $SEED_TEXT \n]
    fugue::util::write_file $path [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]
    lassign [refused $path] code msg
    list $code [string match "seed library $path:*: * (truncated group)" $msg]
} -result {1 1}

test seed-garbled-number {a seed table value that is not a number is an error naming the file and the values line} -body {
    set path [changed_seed number.lib {"8.5, 5"} {"x8.5, 5"}]
    set line [expr {[::t::find_line $path "            \"x8.5, 5\", \\"] - 1}]
    lassign [refused $path] code msg
    list $code [string match "seed library $path:$line: *'x8.5' is not a finite number" $msg]
} -result {1 1}

test seed-garbled-shape {a seed table one value short is an error naming the file and the values line} -body {
    set path [changed_seed shape.lib {"-1, 4.25"} {"-1"}]
    set line [expr {[::t::find_line $path "            \"-1\", \\"] - 1}]
    lassign [refused $path] code msg
    list $code [expr {$msg eq "seed library $path:$line: cell $FF pin D hold_rising rise_constraint related to CLK has values that are not 2 x 2"}]
} -result {1 1}

test seed-missing-table {a seed without the flop's hold tables stops fugue::char_timing before any run, naming the file and the pin's line} -body {
    set path [changed_seed nohold.lib {timing_type : hold_rising;} {timing_type : hold_falling;}]
    set line [::t::find_line $path "    pin (D) \{"]
    set n [llength [glob -nocomplain -directory $::env(FUGUE_RUNDIR) *]]
    set r [::t::outcome {fugue::char_timing -seed $path -skip_constraints $LAT}]
    puts "    [lindex $r 1]"
    list [lindex $r 0] [expr {[lindex $r 1] eq "seed library $path:$line: no cell $FF pin D hold_rising rise_constraint related to CLK"}] \
        [expr {[llength [glob -nocomplain -directory $::env(FUGUE_RUNDIR) *]] == $n}]
} -result {1 1 1}

test seed-missing-arc {a seed without the flop's cell_fall from CLK is an error naming the file and QN's line} -body {
    set path [changed_seed nofall.lib "cell_fall (" "cell_fell ("]
    set line [::t::find_line $path "    pin (QN) \{"]
    lassign [refused $path] code msg
    list $code [expr {$msg eq "seed library $path:$line: no cell $FF pin QN cell_fall related to CLK"}]
} -result {1 1}

test seed-missing-cell {a seed of other cells is an error naming the file and the cell} -body {
    set path [changed_seed nocell.lib "cell ($FF)" "cell (DFFHQNx2_ASAP7_75t_R)"]
    lassign [refused $path] code msg
    list $code $msg
} -result [list 1 "seed library [file join $DIR nocell.lib]: no cell $FF"]

# Copy the flop's setup_rising group on D in place
proc doubled {} {
    set text $::SEED_TEXT
    set type [string first "timing_type : setup_rising;" $text]
    set from [string last "      timing () \{" $text $type]
    set to [expr {[string first "\n      \}\n" $text $type] + 9}]
    set group [string range $text $from [expr {$to - 1}]]
    set path [file join $::DIR twice.lib]
    fugue::util::write_file $path [string replace $text $from [expr {$to - 1}] $group$group]
    set second [lindex [lsearch -all [split [fugue::util::read_file $path] \n] "*timing_type : setup_rising;"] 1]
    return [list $path [expr {$second + 2}]]
}

test seed-two-tables {two setup_rising groups on D are an error naming the second table's line, not a pick of one} -body {
    lassign [doubled] path line
    puts "    second rise_constraint at line $line: [::t::line_of_file $path $line]"
    lassign [refused $path] code msg
    list $code [expr {$msg eq "seed library $path:$line: 2 tables of cell $FF pin D setup_rising rise_constraint related to CLK, where one is needed"}]
} -result {1 1}

test seed-swapped-template {a constraint template whose variables are swapped is an error naming the file and the table's line} -body {
    set path [changed_seed swapped.lib "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;" \
        "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"]
    lassign [refused $path] code msg
    list $code [string match "seed library $path:*: cell $FF pin D hold_rising rise_constraint related to CLK has variable_1 'related_pin_transition' in template constraint_template_2x2, not constrained_pin_transition" $msg]
} -result {1 1}

# ---- one seeded point of the flop in ngspice ----

fugue::jobs 2
::t::shared_cache

# Search context of CELL with its relaxed delays from the delay runs: each
# arc's slowest side state at its first and fourth slews (5 and 40 ps) and
# the kit's smallest load
proc simulated_ctx {cell} {
    set opt [fugue::noise::char_opt $cell]
    set ev [dict create]
    foreach e [fugue::catalogue::events $cell] { dict set ev $cell events [dict get $e name] $e }
    dict set ev $cell states [fugue::noise::states $cell $opt]
    lassign [fugue::noise::kit_slews $cell [fugue::catalogue::get $cell clock]] - load
    set arcs [fugue::nldm::arcs $cell]
    set need {}
    dict for {ak a} $arcs {
        foreach s [lmap k {0 3} { lindex [dict get $a slews] $k }] {
            foreach en [dict get $a events] { lappend need [list $cell $en $s $load] }
        }
    }
    set points [fugue::noise::simulate $need [dict create $cell $opt] $ev]
    set relaxed [dict create]
    dict for {ak a} $arcs {
        set pairs {}
        foreach s [lmap k {0 3} { lindex [dict get $a slews] $k }] {
            set d 0.0
            foreach en [dict get $a events] { set d [expr {max($d, [dict get $points [list $cell $en $s $load] delay])}] }
            lappend pairs $s $d
            puts "    $cell relaxed $ak at [psf $s] ps: [psf $d] ps"
        }
        dict set relaxed [list [dict get $a pin] [dict get $a out_edge]] $pairs
    }
    return [fugue::search::context $cell $opt $relaxed $load]
}

proc logged_eval {ctxs trials} {
    set res [fugue::search::evaluate $ctxs $trials]
    dict for {id x} $trials { lappend ::log [list $x [lindex [dict get $res $id] 0]] }
    return $res
}

test seed-dff-setup-sim {DFFHQNx1 at TT 25, setup of a rising D at 5 ps D and CLK slews, seeded from lib/fugue_tt_r_25.sample.lib: fresh runs pass at the value found and fail 0.5 ps under it} -body {
    set ctx [simulated_ctx $FF]
    set tkey {D setup_rising}
    dict set ctx tables [dict create $tkey [dict merge [dict get $ctx tables $tkey] {index_1 5e-12 index_2 5e-12 edges rise}]]
    set path [file join $::t::root lib fugue_tt_r_25.sample.lib]
    set seed [fugue::search::seed_read $path]
    set key [list $FF $tkey rise {} held]
    set tables [fugue::search::cell_tables $ctx $seed]
    set first [lindex [dict get $tables $key corner] 0 0]

    # the seed's figures at the point
    set setup [fugue::search::seed_table $seed $FF D CLK setup_rising rise_constraint constraint]
    set fall [fugue::search::seed_table $seed $FF QN CLK "" cell_fall delay]
    puts "    seed [file tail $path]: setup [psf [fugue::search::seed_at $setup 5e-12 5e-12]] ps, CLK to QN fall [psf [fugue::search::seed_at $fall 5e-12 [dict get $ctx load]]] ps"
    puts "    here: CLK to QN fall [psf [fugue::search::relaxed_at $ctx {CLK fall} 5e-12]] ps, first trial [psf $first] ps"

    # search, then run the value and 0.5 ps under it afresh
    set ::log {}
    set r [fugue::search::run [dict create $key [dict get $tables $key]] [list logged_eval [dict create $FF $ctx]]]
    set v [lindex [dict get $r tables $key values] 0 0]
    puts "    searched: [psf $v] ps after [llength $::log] trials: [join [lmap t $::log { format {%s %s} [psf [lindex $t 0]] [lindex $t 1] }] {, }]"
    ::t::fresh_cache
    set runs [list [list $FF $tkey rise {} 0 0 $v] [list $FF $tkey rise {} 0 0 [expr {$v - 0.5e-12}]]]
    set verdicts {}
    foreach tr $runs info [fugue::search::measure [dict create $FF $ctx] $runs] {
        set j [fugue::search::judge $ctx $info]
        set d [dict get $info values delay]
        puts "    run at [psf [lindex $tr 6]] ps: QN delay [expr {$d > 0 ? "[psf $d] ps" : "none"}], end [format %.3f [dict get $info values end]] V: $j"
        lappend verdicts [lindex $j 0]
    }
    list [expr {[lindex $::log 0 0] == $first}] {*}$verdicts $::fugue::cache::hits
} -result {1 pass fail 0}

cleanupTests
