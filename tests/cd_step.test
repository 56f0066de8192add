# Supply parasitics hand checks
source [file join [file dirname [info script]] common.tcl]

# AC parasitics and the step runs of every state, suite cache
fugue::jobs [expr {[info exists ::env(FUGUE_JOBS)] && [string is integer -strict $::env(FUGUE_JOBS)] ? $::env(FUGUE_JOBS) : 2}]
fugue::kit asap7 -corner TT -flavour R -temp 25
set cell DFFHQNx1_ASAP7_75t_R
fugue::cells [list $cell]
::t::shared_cache
set opt [fugue::noise::char_opt $cell]
set par [fugue::noise::parasitics $cell $opt]
set step [fugue::noise::cd_check $cell $opt]

# The step runs hold the inputs and step each supply pin in turn by 10 mV.
# Their R and C (charge over 10 mV, Elmore resistance of the charging
# current) must be within 10 % of the AC sweep's, on both rails.
test cd-step-against-ac {R_VDD, R_VSS, C_D (and the VSS pin's C) of the steps within 10 % of the AC sweep, every state} -body {
    set bad [fugue::noise::rc_mismatches $par $step]
    dict for {s cr} $step {
        if {!([::t::near [dict get $cr css] [dict get $par $s css] 0.10])} { lappend bad "$s css step [dict get $cr css] AC [dict get $par $s css]" }
    }
    list [dict size $step] $bad
} -result {8 {}}

test step-tail-settled {the steps' tail current moves by under 0.1 % of the charge over the window, both rails, every state} -body {
    set bad {}
    dict for {s cr} $step {
        foreach k {settle_dd settle_ss} {
            if {!([dict get $cr $k] < 1e-3)} { lappend bad "$s $k [dict get $cr $k]" }
        }
    }
    set bad
} -result {}

test ac-flat {Re Z at 3.16 GHz within 10 % of the figure at 1 GHz, both rails, every state} -body {
    set bad {}
    dict for {s p} $par {
        foreach k {rvdd rvss} {
            if {!([::t::near [dict get $p ${k}_hi] [dict get $p $k] 0.10])} { lappend bad "$s $k [dict get $p $k] at 3.16 GHz [dict get $p ${k}_hi]" }
        }
    }
    set bad
} -result {}

# The written leakage is the DC operating point of the AC deck, whose
# .nodeset is copied from a held .ic transient of 100 ps.  The second run
# copies it from a held transient of 1 ns instead, by which time floating
# stack nodes have moved on, and must land in the same state with supply
# currents within 5 %.  Note that an operating point started from the
# catalogue levels alone (other nets at VDD/2) lands in the other stored
# state in 4 of the 8 states, because ngspice's gmin stepping loses the
# .nodeset.  FUGUE does not start from such a point.
test leakage-op-second-start {each state's DC leakage from a second operating point (nodeset after 1 ns) within 5 %} -body {
    lassign [fugue::noise::head noise_ac $cell $opt] h point
    set ni [fugue::netlist::of $cell]
    lassign [fugue::noise::level_measures $cell 0 op] mlines mkeys
    set pts {}
    foreach s [fugue::catalogue::states $cell] {
        set alt [fugue::noise::level_params $cell $s $s]
        dict set alt cl 0.72e-15
        set block "[fugue::deck::alter_lines $alt]\nreset\ntran 1p 1n 0 5p\n[fugue::deck::nodeset_copy $ni]\nreset\nop\nlet a = -i(vdd)\nlet b = i(vss)\necho \"@@ID@ iddc = \$&a\"\necho \"@@ID@ issc = \$&b\"\n$mlines"
        lappend pts [dict create block $block keys [concat iddc issc $mkeys] wave 0 label "second op [fugue::catalogue::state_name $cell $s]" state $s]
    }
    set res [lindex [fugue::ngspice::run [list [dict create head $h points $pts]]] 0]
    set bad {}
    foreach pt $pts r $res {
        set s [dict get $pt state]
        set sn [fugue::catalogue::state_name $cell $s]
        set v [dict get $r values]
        set lvl [fugue::noise::check_levels $cell $s $v]
        if {$lvl ne ""} { lappend bad "$sn: $lvl"; continue }
        foreach k {iddc issc} {
            if {!([::t::near [dict get $v $k] [dict get $par $sn $k] 0.05])} {
                lappend bad "$sn $k [dict get $v $k] first op [dict get $par $sn $k]"
            }
        }
    }
    set bad
} -result {}

test cd-sense {C_D between 0.5 and 20 fF, R_VDD and R_VSS positive, in every state} -body {
    set bad {}
    dict for {s p} $par {
        set cd [dict get $p cd]
        if {$cd < 0.5e-15 || $cd > 20e-15 || [dict get $p rvdd] <= 0 || [dict get $p rvss] <= 0} { lappend bad $s }
    }
    set bad
} -result {}

test cd-qn-high-more {with QN high, C_D is larger than with QN low in the same inputs (the output's capacitance hangs from VDD)} -body {
    set bad {}
    foreach clk {0 1} d {0 1} {
        set hi [dict get $par CLK${clk}_D${d}_QN1 cd]
        set lo [dict get $par CLK${clk}_D${d}_QN0 cd]
        if {$hi <= $lo} { lappend bad "CLK$clk D$d" }
    }
    set bad
} -result {}

cleanupTests
