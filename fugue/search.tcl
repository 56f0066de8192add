# Constraint searches

namespace eval fugue::search {
    # confirmed bracket
    variable resolution 0.25e-12
    variable first_step 2e-12
    # limits, counts
    variable trial_limit 14
    variable widen_limit 8
    # Passing margins under minus this are flat tails far from the
    # boundary, so they are not used to place trials.
    variable trust 0.5
    # flop criterion
    variable delay_share 1.10
    variable glitch_share 0.10
    # Output counts as settled once inside this band around its final level,
    # kept under the glitch limit so that the settling tail is not a glitch.
    variable settle_share 0.05
    # Pushout under 0.1 % of the relaxed delay is taken as 0.1 %, so that
    # the margin stays finite on runs far on the passing side.
    variable pushout_floor 1e-3
    variable t0 30e-12
    variable settle 200e-12
    # setup time of the reference runs
    variable relaxed_setup 200e-12
    # first trial of each table
    variable starts {setup_rising 20e-12 hold_rising 0.0 min_pulse_width 40e-12}
    # transients by table type, since the last reset
    variable runs [dict create]
}

# ---- one point -----------------------------------------------------------

# Search options over the defaults
proc fugue::search::options {opts} {
    variable resolution
    variable first_step
    variable trial_limit
    variable widen_limit
    variable trust
    set o [dict create resolution $resolution step $first_step trials $trial_limit \
        widen $widen_limit trust $trust progress ""]
    dict for {k v} $opts {
        if {![dict exists $o $k]} { fugue::fail "search option '$k' is not known ([dict keys $o])" }
        dict set o $k $v
    }
    return $o
}

# New search of one point
# SLOPE is the expected margin slope (per second, negative) or "".
proc fugue::search::start {name seed slope opts} {
    set o [options $opts]
    return [dict create name $name seed $seed hint $slope \
        step [dict get $o step] resolution [dict get $o resolution] \
        trial_limit [dict get $o trials] widen_limit [dict get $o widen] trust [dict get $o trust] \
        trials {} fail {} pass {} weight_fail 1.0 weight_pass 1.0 last_end "" \
        widths {} status open value ""]
}

proc fugue::search::known {m} {
    return [expr {$m ne "none" && $m ne ""}]
}

# Read a trial's result
# A result is pass or fail, with a margin that is a number or none.  A
# margin must be positive on a failing run and not positive on a passing one.
proc fugue::search::parse {result name} {
    set st [lindex $result 0]
    set m [expr {[llength $result] > 1 ? [lindex $result 1] : "none"}]
    if {[llength $result] < 1 || [llength $result] > 2 || $st ni {pass fail}
        || ($m ne "none" && ![fugue::util::finite $m])
        || ($m ne "none" && $st eq "fail" && $m <= 0)
        || ($m ne "none" && $st eq "pass" && $m > 0)} {
        fugue::fail "$name: garbled trial result '$result' (pass or fail with a margin or none)"
    }
    return [list $st $m]
}

# Margin slope from the latest two known margins, or the hint
proc fugue::search::slope {s} {
    set pts {}
    foreach t [dict get $s trials] {
        lassign $t x st m
        if {[known $m]} { lappend pts [list $x $m] }
    }
    if {[llength $pts] >= 2} {
        lassign [lindex $pts end-1] x1 m1
        lassign [lindex $pts end] x2 m2
        if {$x2 != $x1} {
            set k [expr {($m2 - $m1) / double($x2 - $x1)}]
            if {$k < 0} { return $k }
        }
    }
    return [dict get $s hint]
}

proc fugue::search::clamp {x lo hi} {
    return [expr {min(max($x, $lo), $hi)}]
}

# Next trial of an open search
proc fugue::search::propose {s} {
    set d [dict get $s resolution]
    if {![llength [dict get $s trials]]} { return [dict get $s seed] }
    set f [dict get $s fail]
    set p [dict get $s pass]

    # widen from the one end known
    if {$f eq "" || $p eq ""} {
        set span [expr {[dict get $s step] * (1 << ([llength [dict get $s trials]] - 1))}]
        set k [slope $s]
        if {$p eq ""} {
            lassign $f xf mf
            if {[known $mf] && $k ne ""} {
                return [clamp [expr {$xf - $mf / $k + $d / 2.0}] [expr {$xf + $d}] [expr {$xf + $span}]]
            }
            return [expr {$xf + $span}]
        }
        lassign $p xp mp
        if {[known $mp] && $k ne ""} {
            return [clamp [expr {$xp - $mp / $k - $d / 2.0}] [expr {$xp - $span}] [expr {$xp - $d}]]
        }
        return [expr {$xp - $span}]
    }

    # Place the trial one step inside an end when the estimate lies that
    # close, so that a failing (or passing) result there ends the search.
    lassign $f xf
    lassign $p xp
    set r [estimate $s]
    if {$xp - $xf <= 2 * $d} {
        return [expr {$r >= ($xf + $xp) / 2.0 ? $xp - $d : $xf + $d}]
    }
    if {$r >= $xp - $d} { return [expr {$xp - $d}] }
    if {$r <= $xf + $d} { return [expr {$xf + $d}] }
    return $r
}

# Boundary estimate inside the bracket
# Regula falsi with the Illinois weights where both margins are known,
# Newton from one end with the slope otherwise, and the middle when the
# bracket did not halve over the last two trials.
proc fugue::search::estimate {s} {
    lassign [dict get $s fail] xf mf
    lassign [dict get $s pass] xp mp
    set mid [expr {($xf + $xp) / 2.0}]
    set ws [dict get $s widths]
    if {[llength $ws] >= 3 && [lindex $ws end] > 0.5 * [lindex $ws end-2]} { return $mid }
    if {[known $mf] && [known $mp]} {
        set a [expr {$mf * [dict get $s weight_fail]}]
        set b [expr {$mp * [dict get $s weight_pass]}]
        return [expr {$xf + $a * ($xp - $xf) / ($a - $b)}]
    }
    set k [slope $s]
    set r $mid
    if {$k ne "" && [known $mf]} {
        set r [expr {$xf - $mf / $k}]
    } elseif {$k ne "" && [known $mp]} {
        set r [expr {$xp - $mp / $k}]
    }
    # a slope that points outside the bracket is not trusted
    if {$r <= $xf || $r >= $xp} { return $mid }
    return $r
}

# Take the result of trial X
proc fugue::search::update {s x result} {
    set name [dict get $s name]
    lassign [parse $result $name] st m
    if {[known $m] && $m < -[dict get $s trust]} { set m none }
    dict lappend s trials [list $x $st $m]
    set bracket [expr {[dict get $s fail] ne "" && [dict get $s pass] ne ""}]
    set other [expr {$st eq "pass" ? "fail" : "pass"}]
    set end [dict get $s $st]
    set inward [expr {$end eq "" || ($st eq "pass" ? $x < [lindex $end 0] : $x > [lindex $end 0])}]
    if {$inward} {
        dict set s $st [list $x $m]
        # halve the margin of an end kept twice
        if {$bracket && [dict get $s last_end] eq $st} {
            dict set s weight_$other [expr {[dict get $s weight_$other] * 0.5}]
        }
        dict set s weight_$st 1.0
        dict set s last_end $st
    }
    set f [dict get $s fail]
    set p [dict get $s pass]
    set n [llength [dict get $s trials]]
    if {$f ne "" && $p ne ""} {
        set w [expr {[lindex $p 0] - [lindex $f 0]}]
        if {$w <= 0} {
            fugue::fail "$name: passes at [ps [lindex $p 0]] but fails at [ps [lindex $f 0]] above it"
        }
        dict lappend s widths $w
        if {$w <= [dict get $s resolution] * (1 + 1e-9)} {
            dict set s status done
            dict set s value [lindex $p 0]
            return $s
        }
        if {$n >= [dict get $s trial_limit]} {
            fugue::fail "$name: no confirmed boundary within [dict get $s trial_limit] trials (bracket [ps [lindex $f 0]] to [ps [lindex $p 0]])"
        }
    } else {
        if {$n - 1 >= [dict get $s widen_limit]} {
            set at [expr {$p eq "" ? "fails up to [ps [lindex $f 0]]" : "passes down to [ps [lindex $p 0]]"}]
            fugue::fail "$name: no bracket after [dict get $s widen_limit] widenings ($at)"
        }
        if {$n >= [dict get $s trial_limit]} {
            fugue::fail "$name: no bracket within [dict get $s trial_limit] trials"
        }
    }
    return $s
}

# Margin slope at the confirmed bracket, or ""
proc fugue::search::final_slope {s} {
    lassign [dict get $s fail] xf mf
    lassign [dict get $s pass] xp mp
    if {[known $mf] && [known $mp] && $xp > $xf} {
        set k [expr {($mp - $mf) / double($xp - $xf)}]
        if {$k < 0} { return $k }
    }
    return ""
}

proc fugue::search::ps {x} {
    return "[format %.3f [expr {$x * 1e12}]] ps"
}

# ---- tables in diagonal waves ----------------------------------------------

# Seed and slope of point I J from its solved neighbours
proc fugue::search::seed_of {solved key i j start} {
    set near {}
    foreach {di dj} {1 0 0 1 1 1} {
        set id [list $key [expr {$i - $di}] [expr {$j - $dj}]]
        lappend near [expr {[dict exists $solved $id] ? [dict get $solved $id] : ""}]
    }
    lassign $near a b c
    if {$a ne "" && $b ne "" && $c ne ""} {
        set seed [expr {[dict get $a value] + [dict get $b value] - [dict get $c value]}]
    } elseif {$a ne ""} {
        set seed [dict get $a value]
    } elseif {$b ne ""} {
        set seed [dict get $b value]
    } else {
        return [list $start "" ""]
    }
    set ks {}
    set miss 0.0
    foreach n $near {
        if {$n eq ""} { continue }
        if {[dict get $n slope] ne ""} { lappend ks [dict get $n slope] }
        set miss [expr {max($miss, [dict get $n miss])}]
    }
    set k [expr {[llength $ks] ? [tcl::mathop::+ {*}$ks] / [llength $ks] : ""}]
    return [list $seed $k $miss]
}

# Solve tables of points, every open point one trial a round
# TABLES maps a key to a dict: n1 n2 start label.  EVALUATE is called at
# global level with a dict {key i j} -> x and returns {key i j} -> result.
# A point starts once the points before it in both indexes are solved.
# Returns a dict: tables (key -> {values rows trials N}), rounds, trials.
proc fugue::search::run {tables evaluate {opts {}}} {
    set o [options $opts]
    set solved [dict create]
    set open [dict create]
    set total 0
    dict for {key t} $tables { incr total [expr {[dict get $t n1] * [dict get $t n2]}] }
    set round 0
    set ntrials 0
    while {[dict size $solved] < $total} {
        # start points whose neighbours are solved
        dict for {key t} $tables {
            for {set i 0} {$i < [dict get $t n1]} {incr i} {
                for {set j 0} {$j < [dict get $t n2]} {incr j} {
                    set id [list $key $i $j]
                    if {[dict exists $solved $id] || [dict exists $open $id]} { continue }
                    if {$i > 0 && ![dict exists $solved [list $key [expr {$i - 1}] $j]]} { continue }
                    if {$j > 0 && ![dict exists $solved [list $key $i [expr {$j - 1}]]]} { continue }
                    lassign [seed_of $solved $key $i $j [dict get $t start]] seed k miss
                    set name "[dict get $t label] point ($i,$j)"
                    set s [start $name $seed $k $opts]
                    # first step the neighbours' seed miss
                    if {$miss ne ""} {
                        set d [dict get $o resolution]
                        dict set s step [clamp $miss [expr {2 * $d}] [expr {8 * [dict get $o step]}]]
                    }
                    dict set open $id $s
                }
            }
        }

        # one trial per open point
        incr round
        set trials [dict create]
        dict for {id s} $open { dict set trials $id [propose $s] }
        if {[dict get $o progress] ne ""} {
            uplevel #0 [list {*}[dict get $o progress] $round [dict size $trials] [dict size $solved] $total]
        }
        set res [uplevel #0 [list {*}$evaluate $trials]]
        dict for {id x} $trials {
            incr ntrials
            set s [dict get $open $id]
            if {![dict exists $res $id]} { fugue::fail "[dict get $s name]: no result for its trial" }
            set s [update $s $x [dict get $res $id]]
            if {[dict get $s status] eq "done"} {
                dict set solved $id [dict create value [dict get $s value] slope [final_slope $s] \
                    trials [llength [dict get $s trials]] miss [expr {abs([dict get $s value] - [dict get $s seed])}]]
                dict unset open $id
            } else {
                dict set open $id $s
            }
        }
    }

    # tables of values
    set out [dict create rounds $round trials $ntrials]
    dict for {key t} $tables {
        set rows {}
        set n 0
        for {set i 0} {$i < [dict get $t n1]} {incr i} {
            set row {}
            for {set j 0} {$j < [dict get $t n2]} {incr j} {
                set r [dict get $solved [list $key $i $j]]
                lappend row [dict get $r value]
                incr n [dict get $r trials]
            }
            lappend rows $row
        }
        dict set out tables $key [dict create values $rows trials $n]
    }
    return $out
}

# ---- stimulus --------------------------------------------------------------

# Source levels {l0 l1 l2 l3 t1 t2 t3 t4}: l0 until t1, then straight
# segments to l1 at t2, l2 at t3 and l3 at t4.

proc fugue::search::steady {a} {
    return [list $a $a $a $a 1e-12 2e-12 3e-12 4e-12]
}

# Edge from A to B with its 50 % crossing at T
proc fugue::search::edge {a b t tr} {
    set e [expr {$t + $tr / 2.0}]
    return [list $a $b $b $b [expr {$t - $tr / 2.0}] $e [expr {$e + 1e-9}] [expr {$e + 2e-9}]]
}

# Pulse from A to B and back, crossing 50 % at TA and TB
# A pulse shorter than its ramp is a triangle whose top lies below B.
proc fugue::search::pulse {a b ta tb tr} {
    set h [expr {$tr / 2.0}]
    if {$tb - $ta >= $tr} {
        return [list $a $b $b $a [expr {$ta - $h}] [expr {$ta + $h}] [expr {$tb - $h}] [expr {$tb + $h}]]
    }
    set frac [expr {($tb - $ta + $tr) / (2.0 * $tr)}]
    if {$frac <= 0} { return [steady $a] }
    set tm [expr {($ta + $tb) / 2.0}]
    set top [expr {$a + ($b - $a) * $frac}]
    set t4 [expr {$tb + $h}]
    return [list $a $top [expr {($a + $top) / 2.0}] $a [expr {$ta - $h}] $tm [expr {($tm + $t4) / 2.0}] $t4]
}

# Flop pins and output
proc fugue::search::pins {cell} {
    set c [fugue::catalogue::get $cell]
    if {[dict get $c kind] ne "flop"} {
        fugue::fail "cell $cell: kind [dict get $c kind] has no constraint criterion in FUGUE"
    }
    set clock [dict get $c ff clocked_on]
    set data [lsearch -all -inline -not -exact [dict get $c inputs] $clock]
    if {[llength $data] != 1 || [llength [dict get $c outputs]] != 1} {
        fugue::fail "cell $cell: the flop criterion takes one data pin and one output"
    }
    return [list $clock [lindex $data 0] [lindex [dict get $c outputs] 0]]
}

# Stimulus of one instance
# TYPE and EDGE name the table, SIDE holds the levels of the other inputs,
# SD and SC are the constrained and the clock slews.  Returns a dict: tc
# (the capturing clock's 50 % time), end (the last input edge's end),
# before (the state at the start), expect (the output level captured),
# sources (pin -> levels and times).
proc fugue::search::stimulus {cell type edge side x sd sc} {
    variable t0
    lassign [pins $cell] clock data out
    set trc [fugue::noise::ramp $sc]
    set trd [fugue::noise::ramp $sd]
    set up [expr {$edge eq "rise"}]
    set src [dict create]
    switch -- $type {
        setup_rising {
            set d0 [expr {!$up}]
            set dcap $up
            set clk0 0
            set tc [expr {$t0 + max($trc / 2.0, $x + $trd / 2.0)}]
            dict set src $clock [edge 0 1 $tc $trc]
            dict set src $data [edge $d0 $dcap [expr {$tc - $x}] $trd]
            set end [expr {max($tc + $trc / 2.0, $tc - $x + $trd / 2.0)}]
        }
        hold_rising {
            set d0 [expr {!$up}]
            set dcap $d0
            set clk0 0
            set tc [expr {$t0 + max($trc / 2.0, $trd / 2.0 - $x)}]
            dict set src $clock [edge 0 1 $tc $trc]
            dict set src $data [edge $d0 $up [expr {$tc + $x}] $trd]
            set end [expr {max($tc + $trc / 2.0, $tc + $x + $trd / 2.0)}]
        }
        min_pulse_width {
            set d0 [dict get $side $data]
            set dcap $d0
            dict set src $data [steady $d0]
            if {$up} {
                set clk0 0
                set tc [expr {$t0 + $trc / 2.0}]
                dict set src $clock [pulse 0 1 $tc [expr {$tc + $x}] $trc]
                set end [expr {max($tc, $tc + $x) + $trc / 2.0}]
            } else {
                set clk0 1
                set tc [expr {$t0 + $trc / 2.0 + max($x, 0.0)}]
                dict set src $clock [pulse 1 0 [expr {$tc - $x}] $tc $trc]
                set end [expr {$tc + $trc / 2.0}]
            }
        }
        default { fugue::fail "constraint type '$type' is not known" }
    }
    dict for {p v} $side {
        if {$p ne $data} { dict set src $p [steady $v] }
    }

    # state before: the opposite of the value captured
    set q [lindex [fugue::catalogue::get $cell state] 0]
    set capture [dict merge $side [dict create $clock 0 $data $dcap $q 0]]
    set qcap [dict get [fugue::catalogue::next_state $cell $capture $clock 1] $q]
    set before [dict merge $side [dict create $clock $clk0 $data $d0 $q [expr {!$qcap}]]]
    set after [dict merge $before [dict create $q $qcap]]
    set expect [dict get [fugue::catalogue::outputs_of $cell $after] $out]
    if {$expect == [dict get [fugue::catalogue::outputs_of $cell $before] $out]} {
        fugue::fail "cell $cell $type $edge: the output does not switch on the captured value"
    }
    return [dict create tc $tc end $end before $before expect $expect sources $src]
}

# ---- deck ----------------------------------------------------------------

# Deck head and point block of a cell
proc fugue::search::head {cell opt} {
    set c [fugue::catalogue::get $cell]
    set ni [fugue::netlist::of $cell]
    lassign [pins $cell] clock data out
    set params {cl=1e-15}
    set src {}
    set inst {}
    set loads {}
    set ic {}
    foreach x {xr xf} {
        foreach p [dict get $c inputs] {
            set n ${x}_$p
            foreach k {l0 l1 l2 l3} { lappend params ${n}_$k=0 }
            foreach k {t1 t2 t3 t4} v {1e-12 2e-12 3e-12 4e-12} { lappend params ${n}_$k=$v }
            set pw "0 \{${n}_l0\} \{${n}_t1\} \{${n}_l0\}"
            foreach k {2 3 4} l {1 2 3} { append pw " \{${n}_t$k\} \{${n}_l$l\}" }
            lappend src "v$n $n 0 pwl($pw)"
        }
        set ports {}
        foreach p [dict get $ni ports] {
            lappend ports [expr {$p in [concat [dict get $c inputs] [dict get $c outputs]] ? "${x}_$p" : $p}]
        }
        lappend inst [join $ports " "]
        foreach o [dict get $c outputs] { lappend loads "cl_${x}_$o ${x}_$o 0 \{cl\}" }
        lassign [fugue::deck::state_lines $cell $ni .ic $x] lines pp
        lappend ic $lines
        foreach p $pp { lappend params "[lindex $p 0]=0" }
    }
    set fields [dict create cell $cell corner [fugue::kitinfo corner_name] \
        header [dict get $opt header] netlist [dict get $opt netlist] \
        params [fugue::deck::wrap .param $params] sources [join $src \n] \
        ports_r [lindex $inst 0] ports_f [lindex $inst 1] loads [join $loads \n] \
        ic [join $ic \n] options [dict get $opt options] qr xr_$out qf xf_$out]
    lassign [fugue::deck::template constraint] circ point
    set point [fugue::deck::fill $point [dict create qr xr_$out qf xf_$out]]
    return [list [fugue::deck::fill $circ $fields] $point]
}

# Alter values of one instance
proc fugue::search::instance_params {cell x st} {
    set vdd [fugue::kitinfo vdd]
    set alt [dict create]
    dict for {p lv} [dict get $st sources] {
        foreach k {l0 l1 l2 l3} v [lrange $lv 0 3] { dict set alt ${x}_${p}_$k [expr {$v * $vdd}] }
        foreach k {t1 t2 t3 t4} v [lrange $lv 4 7] { dict set alt ${x}_${p}_$k $v }
    }
    set before [dict get $st before]
    dict for {net lv} [fugue::catalogue::net_levels $cell $before] {
        dict set alt lv_${x}_$net [expr {$lv * $vdd}]
    }
    dict for {o lv} [fugue::catalogue::outputs_of $cell $before] {
        dict set alt lv_${x}_$o [expr {$lv * $vdd}]
    }
    return $alt
}

# Check the kit's thresholds
# Ramps are placed by their 50 % crossings.
proc fugue::search::thresholds {} {
    set h [fugue::kitinfo header]
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        if {[dict get $h $k] != 50} { fugue::fail "kit header $k is [dict get $h $k], and the constraint deck places edges at 50 %" }
    }
}

# ---- context ---------------------------------------------------------------

# Kit grid of a constraint table, in SI
proc fugue::search::kit_grid {cell pin related type} {
    set kc [fugue::kitdb::cell $cell]
    set ts [dict get [fugue::kitinfo header] time_si]
    foreach t [dict get $kc tables] {
        if {[dict get $t group] eq "timing" && [dict get $t pin] eq $pin && [dict get $t related] eq $related
            && [dict get $t timing_type] eq $type && [dict get $t kind] in {rise_constraint fall_constraint}
            && [dict exists $t index_1]} {
            set out {}
            foreach ix {index_1 index_2} {
                set v {}
                if {[dict exists $t $ix]} {
                    foreach x [dict get $t $ix] { lappend v [expr {$x * $ts}] }
                }
                lappend out $v
            }
            return $out
        }
    }
    fugue::fail "cell $cell: the kit Liberty has no $type table on $pin related to $related"
}

# Side states of a table: the levels of inputs outside the test
proc fugue::search::sides {cell type} {
    lassign [pins $cell] clock data out
    set others [lsearch -all -inline -not -exact [fugue::catalogue::get $cell inputs] $clock]
    if {$type ne "min_pulse_width"} {
        set others [lsearch -all -inline -not -exact $others $data]
    }
    set out [list {}]
    foreach p $others {
        set next {}
        foreach s $out {
            foreach v {0 1} { lappend next [dict merge $s [dict create $p $v]] }
        }
        set out $next
    }
    return $out
}

proc fugue::search::side_name {side} {
    set parts {}
    dict for {p v} $side { lappend parts $p$v }
    return [join $parts _]
}

# Search context of a cell
# RELAXED holds CLK->output delays by clock slew, {rise {s d ...} fall {...}}.
proc fugue::search::context {cell opt relaxed load} {
    thresholds
    lassign [pins $cell] clock data out
    lassign [head $cell $opt] h point
    set grids [dict create]
    foreach type {setup_rising hold_rising} {
        dict set grids $type [kit_grid $cell $data $clock $type]
    }
    dict set grids min_pulse_width [kit_grid $cell $clock $clock min_pulse_width]
    return [dict create cell $cell head $h point $point relaxed $relaxed load $load grids $grids \
        clock $clock data $data out $out]
}

# Constrained and clock slews of point I J
proc fugue::search::slews {ctx type i j} {
    lassign [dict get $ctx grids $type] s1 s2
    set sd [lindex $s1 $i]
    set sc [expr {$type eq "min_pulse_width" ? $sd : [lindex $s2 $j]}]
    return [list $sd $sc]
}

# Relaxed delay of an output edge at a clock slew
proc fugue::search::relaxed_at {ctx edge sc} {
    set rel [dict get $ctx relaxed]
    if {![dict exists $rel $edge]} { fugue::fail "[dict get $ctx cell]: no relaxed $edge delays" }
    set s {}
    set d {}
    foreach {a b} [dict get $rel $edge] { lappend s $a; lappend d $b }
    lassign [fugue::interp::locate $s $sc] i f
    if {[llength $s] == 1} { return [lindex $d 0] }
    return [expr {(1 - $f) * [lindex $d $i] + $f * [lindex $d [expr {$i + 1}]]}]
}

# ---- simulation --------------------------------------------------------------

# Measure pairs of instances in one pool run
# CTXS maps a cell to its context.  A pair is {cell type side i j xr xf}:
# the rise test on instance xr and the fall test on xf, in one transient.
# Returns per pair a dict: r and f, each {values tc expect sc}.
proc fugue::search::measure {ctxs pairs} {
    variable settle
    variable runs
    set jobs {}
    set jidx [dict create]
    set order {}
    set vdd [fugue::kitinfo vdd]
    foreach pr $pairs {
        lassign $pr cell type side i j xr xf
        set ctx [dict get $ctxs $cell]
        if {![dict exists $jidx $cell]} {
            dict set jidx $cell [llength $jobs]
            lappend jobs [dict create head [dict get $ctx head] points {}]
        }
        lassign [slews $ctx $type $i $j] sd sc
        set alt [dict create cl [dict get $ctx load]]
        set ends {}
        set info [dict create]
        foreach x {xr xf} edge {rise fall} v [list $xr $xf] {
            set st [stimulus $cell $type $edge $side $v $sd $sc]
            set alt [dict merge $alt [instance_params $cell $x $st]]
            lappend ends [dict get $st end]
            dict set info [string index $x 1] [dict create tc [dict get $st tc] expect [dict get $st expect] sc $sc]
        }
        set late 0.0
        foreach e {rise fall} {
            set oedge [expr {[dict get $info [string index $e 0] expect] ? "rise" : "fall"}]
            if {[dict size [dict get $ctx relaxed]]} {
                set late [expr {max($late, 4 * [relaxed_at $ctx $oedge $sc])}]
            }
        }
        set tstop [expr {[tcl::mathfunc::max {*}$ends] + max($settle, $late)}]
        set ramps [list [fugue::noise::ramp $sd] [fugue::noise::ramp $sc]]
        set block [fugue::deck::fill [dict get $ctx point] [dict create \
            alter [fugue::deck::alter_lines $alt] tstep 1p tstop [fugue::util::num $tstop] \
            maxstep [fugue::util::num [fugue::noise::maxstep [tcl::mathfunc::min {*}$ramps]]] \
            tend [fugue::util::num [expr {$tstop - 1e-12}]] \
            tc_r [fugue::util::num [dict get $info r tc]] tc_f [fugue::util::num [dict get $info f tc]] \
            half [fugue::util::num [expr {0.5 * $vdd}]] \
            band [fugue::util::num [expr {$::fugue::search::settle_share * $vdd}]]]]
        set label [format "%s %s%s %d,%d (slews %.4g/%.4g ps) rise x=%.4g ps fall x=%.4g ps" \
            $cell $type [expr {[dict size $side] ? " [side_name $side]" : ""}] $i $j \
            [expr {$sd * 1e12}] [expr {$sc * 1e12}] [expr {$xr * 1e12}] [expr {$xf * 1e12}]]
        set k [dict get $jidx $cell]
        set job [lindex $jobs $k]
        dict lappend job points [dict create block $block wave 0 label $label \
            keys {r_end r_delay r_glitch f_end f_delay f_glitch}]
        lset jobs $k $job
        lappend order [list $k [expr {[llength [dict get $job points]] - 1}] $info]
        dict incr runs [list $cell $type]
    }
    set res [fugue::ngspice::run $jobs]
    set out {}
    foreach o $order {
        lassign $o k n info
        set v [dict get [lindex $res $k $n] values]
        foreach e {r f} {
            dict set info $e values [dict create end [dict get $v ${e}_end] \
                delay [dict get $v ${e}_delay] glitch [dict get $v ${e}_glitch]]
        }
        lappend out $info
    }
    return $out
}

# Flop criterion of one instance
# Pass when the output ends at the captured level, its delay from the
# capturing clock is at most 110 % of the relaxed delay and it does not
# glitch past 10 % of VDD once settled.  The margin is the log of the
# pushout over its limit, or of the glitch over its limit when that fails,
# and none when the wrong value is captured.
proc fugue::search::judge {ctx info} {
    variable delay_share
    variable glitch_share
    variable pushout_floor
    set vdd [fugue::kitinfo vdd]
    set v [dict get $info values]
    set expect [dict get $info expect]
    set delay [dict get $v delay]
    if {abs([dict get $v end] - $expect * $vdd) > $glitch_share * $vdd || $delay <= 0} {
        return {fail none}
    }
    set rel [relaxed_at $ctx [expr {$expect ? "rise" : "fall"}] [dict get $info sc]]
    set push [expr {$delay / $rel - 1.0}]
    set m [expr {log(max($push, $pushout_floor) / ($delay_share - 1.0))}]
    set g [dict get $v glitch]
    if {$g > $glitch_share * $vdd} {
        return [list fail [expr {max($m, log($g / ($glitch_share * $vdd)))}]]
    }
    if {$delay > $delay_share * $rel} { return [list fail $m] }
    return [list pass [expr {min($m, 0.0)}]]
}

# Evaluate search trials
# Trials are {{cell type edge side} i j} -> x.  The rise and fall trials of a
# point share one transient.  An instance without a trial of its own runs
# its partner's value and is not judged.
proc fugue::search::evaluate {ctxs trials} {
    set pairs [dict create]
    dict for {id x} $trials {
        lassign $id key i j
        lassign $key cell type edge side
        dict set pairs [list $cell $type $side $i $j] $edge $x
    }
    set list {}
    dict for {p xs} $pairs {
        set xr [expr {[dict exists $xs rise] ? [dict get $xs rise] : [dict get $xs fall]}]
        set xf [expr {[dict exists $xs fall] ? [dict get $xs fall] : $xr}]
        lappend list [concat $p [list $xr $xf]]
    }
    set res [measure $ctxs $list]
    set out [dict create]
    foreach pr $list r $res {
        lassign $pr cell type side i j
        set xs [dict get $pairs [list $cell $type $side $i $j]]
        foreach edge {rise fall} e {r f} {
            if {[dict exists $xs $edge]} {
                dict set out [list [list $cell $type $edge $side] $i $j] \
                    [judge [dict get $ctxs $cell] [dict get $r $e]]
            }
        }
    }
    return $out
}

# Relaxed CLK->output delays from runs at a long setup time
# Returns {rise {slew delay ...} fall {...}} over the clock slews of the
# setup table (the first COUNT of them when given), at its first data slew.
proc fugue::search::relaxed {cell opt load {count ""}} {
    variable relaxed_setup
    set ctx [context $cell $opt {} $load]
    lassign [dict get $ctx grids setup_rising] s1 s2
    if {$count ne ""} { set s2 [lrange $s2 0 [expr {$count - 1}]] }
    set pairs {}
    set j 0
    foreach sc $s2 {
        lappend pairs [list $cell setup_rising {} 0 $j $relaxed_setup $relaxed_setup]
        incr j
    }
    set res [measure [dict create $cell $ctx] $pairs]
    set out [dict create rise {} fall {}]
    set vdd [fugue::kitinfo vdd]
    foreach sc $s2 r $res {
        foreach e {r f} {
            set i [dict get $r $e]
            set v [dict get $i values]
            set expect [dict get $i expect]
            if {abs([dict get $v end] - $expect * $vdd) > 0.1 * $vdd || [dict get $v delay] <= 0} {
                fugue::fail "$cell: the relaxed run at clock slew [ps $sc] does not capture (output [format %.3f [dict get $v end]] V)"
            }
            dict lappend out [expr {$expect ? "rise" : "fall"}] $sc [dict get $v delay]
        }
    }
    return $out
}

# ---- fugue::search::char_constraints ------------------------------------------

# Setup, hold and minimum pulse width tables of a cell
proc fugue::search::char_constraints {cell opt relaxed load} {
    set r [constraints [dict create $cell [list $opt $relaxed $load]]]
    return [dict get $r $cell]
}

# Constraint tables of several cells, searched together
# SPECS maps a cell to {opt relaxed load}.
proc fugue::search::constraints {specs} {
    variable starts
    variable runs
    set runs [dict create]
    return [fugue::stage "timing constraints" {
        set ctxs [dict create]
        set tables [dict create]
        dict for {cell spec} $specs {
            lassign $spec opt relaxed load
            set ctx [context $cell $opt $relaxed $load]
            dict set ctxs $cell $ctx
            foreach type {setup_rising hold_rising min_pulse_width} {
                lassign [dict get $ctx grids $type] s1 s2
                set n2 [expr {$type eq "min_pulse_width" ? 1 : [llength $s2]}]
                foreach side [sides $cell $type] {
                    foreach edge {rise fall} {
                        set label "$cell $type $edge[expr {[dict size $side] ? " [side_name $side]" : ""}]"
                        dict set tables [list $cell $type $edge $side] [dict create n1 [llength $s1] n2 $n2 \
                            start [dict get $starts $type] label $label]
                    }
                }
            }
        }
        set sol [run $tables [list fugue::search::evaluate $ctxs] \
            [dict create progress fugue::search::progress]]
        assemble $ctxs $tables $sol
    }]
}

proc fugue::search::progress {round n solved total} {
    puts [format "  constraints round %d: %d trials, %d of %d points solved" $round $n $solved $total]
    flush stdout
}

# Tables of each cell, the worst over side states
proc fugue::search::assemble {ctxs tables sol} {
    variable runs
    set out [dict create]
    dict for {cell ctx} $ctxs {
        set res [dict create]
        set counts [dict create setup 0 hold 0 pulse 0]
        set points $counts
        set trials $counts
        foreach type {setup_rising hold_rising min_pulse_width} short {setup hold pulse} {
            lassign [dict get $ctx grids $type] s1 s2
            set d [dict create index_1 $s1]
            if {$type ne "min_pulse_width"} { dict set d index_2 $s2 }
            foreach edge {rise fall} {
                set worst {}
                dict for {key t} $tables {
                    lassign $key kc kt ke
                    if {$kc ne $cell || $kt ne $type || $ke ne $edge} { continue }
                    set tab [dict get $sol tables $key]
                    dict incr points $short [expr {[dict get $t n1] * [dict get $t n2]}]
                    dict incr trials $short [dict get $tab trials]
                    set rows [dict get $tab values]
                    if {![llength $worst]} {
                        set worst $rows
                    } else {
                        set worst [lmap a $worst b $rows { lmap x $a y $b { expr {max($x, $y)} } }]
                    }
                }
                if {$type eq "min_pulse_width"} { set worst [lmap r $worst { lindex $r 0 }] }
                dict set d $edge $worst
            }
            dict set res $type $d
            if {[dict exists $runs [list $cell $type]]} { dict set counts $short [dict get $runs [list $cell $type]] }
        }
        dict set res runs $counts
        dict set res points $points
        dict set res trials $trials
        dict set out $cell $res
    }
    return $out
}
