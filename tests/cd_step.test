# Supply parasitics hand checks
source [file join [file dirname [info script]] common.tcl]

# AC parasitics and the step run of every state, suite cache
fugue::jobs 2
fugue::kit asap7 -corner TT -flavour R -temp 25
set cell DFFHQNx1_ASAP7_75t_R
fugue::cells [list $cell]
::t::shared_cache
set opt [fugue::noise::char_opt $cell]
set par [fugue::noise::parasitics $cell $opt]
set step [fugue::noise::cd_check $cell $opt]

# The step run holds the inputs and steps the VDD pin by 10 mV.  Its C_D is
# the charge drawn over the step divided by 10 mV, and must be within 10 % of
# the C_D of the AC run at 1 GHz.
test cd-step-against-ac {C_D (AC) within 10 % of the 10 mV step's charge over 10 mV, every state} -body {
    set bad {}
    dict for {s cr} $step {
        set c [dict get $cr cd]
        set cd [dict get $par $s cd]
        if {!([::t::near $c $cd 0.10])} { lappend bad "$s step [expr {$c*1e15}] fF AC [expr {$cd*1e15}] fF" }
    }
    list [dict size $step] $bad
} -result {8 {}}

test r-step-against-ac {R_VDD (AC) within 10 % of the step's mean current time over its C, every state} -body {
    set bad {}
    dict for {s cr} $step {
        set r [dict get $cr r]
        set ra [dict get $par $s rvdd]
        if {!([::t::near $r $ra 0.10])} { lappend bad "$s step $r ohm AC $ra ohm" }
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
