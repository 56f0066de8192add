# Supply R and C: inverter by hand, agreement and input checks
source [file join [file dirname [info script]] common.tcl]

fugue::jobs [expr {[info exists ::env(FUGUE_JOBS)] && [string is integer -strict $::env(FUGUE_JOBS)] ? $::env(FUGUE_JOBS) : 2}]
fugue::kit asap7 -corner TT -flavour R -temp 25
set cell INVx1_ASAP7_75t_R
fugue::cells [list $cell]
::t::shared_cache

# Run the AC sweep and the steps of both states
puts "supply_rc: AC sweep and supply steps of $cell"
set opt [fugue::noise::char_opt $cell]
set par [fugue::noise::parasitics $cell $opt]
set step [fugue::noise::cd_check $cell $opt]

# Every figure of both methods, both states and both rails, within 10 %.
# In A1_Y0 the VDD pin sees only the off pull-up's overlap capacitance
# (34 aF) behind the gate line, about 60 ohm, so R C_D is 2 fs.
test inv-step-against-ac {INVx1: R_VDD, R_VSS, C_D and the VSS pin's C of the steps within 10 % of the AC sweep} -body {
    set bad [fugue::noise::rc_mismatches $par $step]
    dict for {s cr} $step {
        if {!([::t::near [dict get $cr css] [dict get $par $s css] 0.10])} { lappend bad "$s css" }
    }
    set bad
} -result {}

test inv-off-pullup-r {INVx1 A1_Y0: R_VDD under 200 ohm by both methods, not the leakage conductance's tens of kilohms} -body {
    list [expr {[dict get $par A1_Y0 rvdd] < 200}] [expr {[dict get $step A1_Y0 rvdd] < 200}]
} -result {1 1}

# The hand calculation from the operating point's device figures and the
# netlist's capacitors: every C within 5 %, the on device's R within 10 %.
test inv-hand-c {INVx1: hand C of each rail within 5 % of the AC sweep and of the step} -body {
    set bad {}
    foreach s {A0_Y1 A1_Y0} {
        foreach key {hand_dd hand_ss} cap {cd css} {
            set c [dict get $par $s $key c]
            foreach src [list $par $step] side {AC step} {
                if {!([::t::near $c [dict get $src $s $cap] 0.05])} { lappend bad "$s $cap hand $c $side [dict get $src $s $cap]" }
            }
        }
    }
    set bad
} -result {}

test inv-hand-r {INVx1: hand R within 10 % of both methods wherever a capacitance lies behind R_on} -body {
    set bad {}
    set n 0
    foreach s {A0_Y1 A1_Y0} {
        foreach key {hand_dd hand_ss} r {rvdd rvss} {
            set h [dict get $par $s $key]
            if {[dict get $h behind] < 0.05 * [dict get $h c]} { continue }
            incr n
            foreach src [list $par $step] side {AC step} {
                if {!([::t::near [dict get $h r] [dict get $src $s $r] 0.10])} { lappend bad "$s $r hand [dict get $h r] $side [dict get $src $s $r]" }
            }
        }
    }
    list $n $bad
} -result {3 {}}

test inv-hand-on-device {INVx1: the device on each rail is on where its gate says, and R_on is 1 to 5 kohm} -body {
    set out {}
    foreach s {A0_Y1 A1_Y0} {
        foreach key {hand_dd hand_ss} {
            set h [dict get $par $s $key]
            lappend out [dict get $h on] [expr {[dict get $h ron] > 1e3 && [dict get $h ron] < 5e3}]
        }
    }
    set out
} -result {1 1 0 1 0 1 1 1}

test inv-hand-g0 {INVx1: G_0 of an off device's rail, g_m + g_ds at the operating point, within 10 % of the sweep's 1 kHz conductance} -body {
    set bad {}
    foreach s {A0_Y1 A1_Y0} {
        foreach key {hand_dd hand_ss} g {gdd gss} {
            set h [dict get $par $s $key]
            if {[dict get $h on]} { continue }
            if {!([::t::near [dict get $h g] [dict get $par $s $g] 0.10])} { lappend bad "$s $g hand [dict get $h g] AC [dict get $par $s $g]" }
        }
    }
    set bad
} -result {}

# The report's section takes every figure from the summary
test inv-hand-report {the noise report's hand section holds the run's figures for both states and rails} -body {
    set sum [dict create cells [dict create $cell [dict create parasitics $par cd_step $step]]]
    set text [join [fugue::report::hand_section $sum] \n]
    set missing {}
    foreach s {A0_Y1 A1_Y0} {
        foreach key {hand_dd hand_ss} r {rvdd rvss} cap {cd css} {
            set h [dict get $par $s $key]
            set want "[format %.0f [dict get $h r]]; [format %.0f [dict get $par $s $r]]; [format %.0f [dict get $step $s $r]] | [format %.4g [expr {[dict get $h c] * 1e15}]];"
            if {[string first $want $text] < 0} { lappend missing "$s $r: $want" }
        }
    }
    list [regexp -line {^## Hand calculation on INVx1_ASAP7_75t_R$} $text] [regexp -all -line {^\| A[01]_Y[01] \| VDD|^\| A[01]_Y[01] \| VSS} $text] $missing
} -result {1 4 {}}

test hand-section-none {a summary without hand figures gives no hand section} -body {
    set p [dict map {s v} $par { dict remove $v hand_dd hand_ss }]
    fugue::report::hand_section [dict create cells [dict create $cell [dict create parasitics $p cd_step $step]]]
} -result {}

test inverter-only {the hand calculation takes only a one-stage inverter} -body {
    fugue::cells {NAND2xp33_ASAP7_75t_R BUFx2_ASAP7_75t_R}
    list [expr {[fugue::noise::inverter $cell] ne ""}] [fugue::noise::inverter NAND2xp33_ASAP7_75t_R] [fugue::noise::inverter BUFx2_ASAP7_75t_R]
} -result {1 {} {}}

# ---- agreement check, no simulation ----

# Made-up figures: every figure 1000 (C 1 fF) by AC, the step's scaled by F
proc ::t::rc_pair {fig f} {
    set p [dict create S [dict create rvdd 1000.0 rvss 1000.0 cd 1e-15]]
    set s [dict create S [dict create rvdd 1000.0 rvss 1000.0 cd 1e-15]]
    dict set s S $fig [expr {[dict get $p S $fig] * $f}]
    return [list $p $s]
}

test rc-limit-past-above {a step figure just over 10 % above the AC one is listed, for each figure} -body {
    lmap fig {rvdd rvss cd} {
        lassign [::t::rc_pair $fig 1.1001] p s
        lindex [fugue::noise::rc_mismatches $p $s] 0 1
    }
} -result {rvdd rvss cd}

test rc-limit-past-below {a step figure just over 10 % below the AC one is listed, for each figure} -body {
    lmap fig {rvdd rvss cd} {
        lassign [::t::rc_pair $fig 0.8999] p s
        lindex [fugue::noise::rc_mismatches $p $s] 0 1
    }
} -result {rvdd rvss cd}

test rc-limit-within {just inside 10 % either way is not listed} -body {
    set out {}
    foreach fig {rvdd rvss cd} {
        foreach f {1.0999 0.9001} {
            lassign [::t::rc_pair $fig $f] p s
            lappend out [llength [fugue::noise::rc_mismatches $p $s]]
        }
    }
    set out
} -result {0 0 0 0 0 0}

test rc-limit-figures {a listed figure carries both values} -body {
    lassign [::t::rc_pair rvss 2.0] p s
    fugue::noise::rc_mismatches $p $s
} -result {{S rvss 1000.0 2000.0}}

test rc-negative-step {a step R at or under zero, which the step cannot resolve, is listed, not taken} -body {
    lassign [::t::rc_pair rvdd -0.1] p s
    lindex [fugue::noise::rc_mismatches $p $s] 0 1
} -result rvdd

test rc-missing-state {a state without step figures fails} -body {
    lassign [::t::rc_pair rvdd 1.0] p s
    dict set p T [dict get $p S]
    catch {fugue::noise::rc_mismatches $p $s} msg
    set msg
} -result {state T: no supply-step figures}

test rc-missing-figure {a step without R_VSS fails} -body {
    lassign [::t::rc_pair rvdd 1.0] p s
    dict unset s S rvss
    catch {fugue::noise::rc_mismatches $p $s} msg
    set msg
} -result {state S: step figure rvss is missing or not a number}

test rc-garbled-figure {a figure that is not a number fails} -body {
    lassign [::t::rc_pair rvdd 1.0] p s
    dict set p S cd 1.2fF
    catch {fugue::noise::rc_mismatches $p $s} msg
    set msg
} -result {state S: AC figure cd is missing or not a number}

test rc-ac-not-positive {an AC figure at zero fails} -body {
    lassign [::t::rc_pair rvdd 1.0] p s
    dict set p S rvdd 0.0
    catch {fugue::noise::rc_mismatches $p $s} msg
    set msg
} -result {state S: AC figure rvdd is not positive}

# ---- measures of the sweep and the step, no simulation ----

# A state's sweep values of one rail: a series R C of 1 kohm and 1 fF
proc ::t::sweep_values {f} {
    set v [dict create fdd $f gdd 1e-9 gbdd 1.1e-9]
    foreach side {"" _hi} fs [list $f [expr {$f * sqrt(10)}]] {
        set w [expr {2 * acos(-1) * $fs}]
        set z [list 1000.0 [expr {-1.0 / ($w * 1e-15)}]]
        lassign $z zr zi
        set d [expr {$zr * $zr + $zi * $zi}]
        dict set v ydd_re$side [expr {$zr / $d}]
        dict set v ydd_im$side [expr {-$zi / $d}]
    }
    return $v
}

test rail-rc-hand {a sweep of 1 kohm in series with 1 fF gives 1 kohm and 1 fF at both points} -body {
    set r [fugue::noise::rail_rc [::t::sweep_values 1e9] dd test]
    list [format %.6g [dict get $r r]] [format %.6g [dict get $r c]] [format %.6g [dict get $r r_hi]] [format %.6g [dict get $r gband]]
} -result {1000 1e-15 1000 1.1e-09}

test rail-rc-wrong-point {a sweep point off the AC frequency fails} -body {
    catch {fugue::noise::rail_rc [::t::sweep_values 1.1e9] dd test} msg
    set msg
} -match glob -result {test: sweep point at 1.1e+09 Hz, not at 1e+09 Hz}

test rail-rc-inductive {an admittance that is not capacitive fails} -body {
    set v [::t::sweep_values 1e9]
    dict set v ydd_im [expr {-[dict get $v ydd_im]}]
    catch {fugue::noise::rail_rc $v dd test} msg
    set msg
} -match glob -result {test at 1e+09 Hz: admittance is not capacitive*}

test rail-rc-missing {a sweep without its value at 3.16 GHz fails} -body {
    set v [::t::sweep_values 1e9]
    dict unset v ydd_re_hi
    catch {fugue::noise::rail_rc $v dd test}
} -result 1

# A step's values: 10 mV on 1 fF (10 aC) with a mean time of 2 ps after the
# ramp's middle split between the two runs, and 1 nS more leakage after
proc ::t::step_values {} {
    return [dict create ilk_dd 1e-10 tail_dd 1.1e-10 drift_dd 1.1e-10 q1_dd 9e-18 m1_dd 1e-29 q2_dd 1e-18 m2_dd 1e-29 fine_dd 2e-14]
}

test step-rc-hand {10 aC over 10 mV with a 2 ps mean time gives 1 fF and 2 kohm, 1 nS, no drift} -body {
    lassign [fugue::noise::step_rc [::t::step_values] dd 0.01 300e-12 test] c r g settle
    list [format %.6g $c] [format %.6g $r] [format %.6g $g] [format %.3g $settle]
} -result {1e-15 2000 1e-09 0}

test step-rc-no-charge {a step that drew no charge fails} -body {
    set v [::t::step_values]
    dict set v q1_dd -1e-18
    catch {fugue::noise::step_rc $v dd 0.01 300e-12 test} msg
    set msg
} -result {test: the step drew no charge (0.0 C)}

test step-rc-missing {a step without its second run's moment fails} -body {
    set v [::t::step_values]
    dict unset v m2_dd
    catch {fugue::noise::step_rc $v dd 0.01 300e-12 test}
} -result 1

test spice-value {SPICE numbers with and without scale} -body {
    lmap x {0.00931856f 1.5meg 2K 3e-3 -4u} { format %.6g [fugue::noise::spice_value $x test] }
} -result {9.31856e-18 1.5e+06 2000 0.003 -4e-06}

test spice-value-garbled {a capacitor value that is not a SPICE number fails} -body {
    catch {fugue::noise::spice_value 0.1ff test} msg
    set msg
} -result {test: '0.1ff' is not a SPICE number}

cleanupTests
