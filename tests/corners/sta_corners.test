# OpenSTA across the release corners: one session reads every corner's
# library, and each corner reports its own tables

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]

fugue::kit asap7 -corner TT -flavour R -temp 25

set corners {tt_r_25 ss_r_100 ss_r_125}
set libs [lmap c $corners { file join $::t::root build lib fugue_$c.lib }]
set chain2 [file join $::t::cases chain2.v]

# The 1-D table KIND of pin PIN's timing group of TYPE related to itself
proc pulse_table {lib cell pin kind} {
    set g [fugue::libread::parse $lib 1]
    set h [fugue::libread::header $lib]
    foreach c [fugue::libread::subgroups $g cell] {
        if {[lindex [dict get $c args] 0] ne $cell} { continue }
        foreach p [fugue::libread::subgroups $c pin] {
            if {[lindex [dict get $p args] 0] ne $pin} { continue }
            foreach t [fugue::libread::subgroups $p timing] {
                if {[fugue::libread::attr $t timing_type ""] ne "min_pulse_width"} { continue }
                set tb [lindex [fugue::libread::subgroups $t $kind] 0]
                set ix [fugue::libread::table_index $lib $tb $h {}]
                set vals [fugue::libread::numbers [lindex [fugue::libread::attr $tb values] 0] "$lib $kind"]
                return [list [lmap x [dict get $ix index_1] { expr {$x * [dict get $h time_si]} }] \
                    [lmap x $vals { expr {$x * [dict get $h time_si]} }]]
            }
        }
    }
    fugue::fail "$lib: no min_pulse_width $kind on $cell/$pin"
}

test corners-sta-one-session {OpenSTA reads the three corners' libraries in one session with define_corners; DFFHQNx1's CLK to QN delay and CLK's high pulse width at a 23 ps clock transition, off the grid, are each corner's own tables, and SS is slower than TT} -body {
    foreach lib $libs {
        if {![file readable $lib]} { fugue::fail "no library $lib: make corners builds it" }
    }
    set dir [::t::tmpdir sta]
    set L [list "define_corners $corners"]
    foreach c $corners lib $libs { lappend L "read_liberty -corner $c $lib" }
    lappend L "read_verilog $chain2" "link_design chain2" "create_clock -name CLK -period 500 \[get_ports CLK\]" \
        "set_input_transition 23 \[all_inputs\]" "set_clock_transition 23 \[get_clocks CLK\]" "report_wns -digits 4"
    foreach c $corners {
        lappend L "puts \"corner $c\"" \
            "report_dcalc -corner $c -from \[get_pins xff0/CLK\] -to \[get_pins xff0/QN\] -max -digits 6" \
            "report_check_types -min_pulse_width -verbose -digits 6 -corner $c"
    }
    fugue::util::write_file [file join $dir corners.tcl] "[join $L \n]\n"
    lassign [fugue::map::run_in $dir {} [list sta -no_init -no_splash -exit corners.tcl]] code out ec
    if {$code} { fugue::map::exec_failure sta $out $ec }
    set warnings [llength [lsearch -all -regexp [split $out \n] {^(Warning|Error)}]]

    # Read each corner's delay, its slew and load, and its pulse width
    set got [dict create]
    set c ""
    set arc ""
    foreach l [split $out \n] {
        if {[regexp {^corner (\S+)$} $l -> c]} { set arc ""; continue }
        if {[regexp {^CLK \^ -> QN \^$} $l]} { set arc rise; continue }
        if {[regexp {^CLK \^ -> QN v$} $l]} { set arc fall; continue }
        if {$arc eq "rise" && ![dict exists $got $c delay] && [regexp {^------- input_net_transition = ([0-9.]+)$} $l -> v]} { dict set got $c slew [expr {$v * 1e-12}] }
        if {$arc eq "rise" && ![dict exists $got $c delay] && [regexp {total_output_net_capacitance = ([0-9.]+)$} $l -> v]} { dict set got $c load [expr {$v * 1e-15}] }
        if {$arc eq "rise" && ![dict exists $got $c delay] && [regexp {^Delay = ([0-9.]+)$} $l -> v]} { dict set got $c delay [expr {$v * 1e-12}] }
        if {[regexp {^\s*([0-9.]+)\s+required pulse width \(high\)$} $l -> v]} { dict set got $c pulse [expr {$v * 1e-12}] }
    }

    # Interpolate each corner's own tables off the grid
    set rows {}
    set pulses {}
    set ok 1
    foreach c $corners lib $libs {
        foreach k {slew load delay pulse} {
            if {![dict exists $got $c $k]} { fugue::fail "OpenSTA printed no $k at corner $c" }
        }
        set t [fugue::paths::lib_table $lib DFFHQNx1_ASAP7_75t_R QN CLK cell_rise]
        set d [lindex [fugue::interp::bilinear [dict get $t slews] [dict get $t loads] [dict get $t values] \
            [dict get $got $c slew] [dict get $got $c load]] 0]
        lassign [pulse_table $lib DFFHQNx1_ASAP7_75t_R CLK rise_constraint] xs ys
        set p [lindex [fugue::interp::bilinear $xs {0} [lmap y $ys { list $y }] [dict get $got $c slew] 0] 0]
        puts [format "  %s: CLK to QN rise %.4f ps (tables %.4f ps at %.3f ps and %.4f fF), high pulse %.4f ps (table %.4f ps)" $c \
            [expr {[dict get $got $c delay] * 1e12}] [expr {$d * 1e12}] [expr {[dict get $got $c slew] * 1e12}] \
            [expr {[dict get $got $c load] * 1e15}] [expr {[dict get $got $c pulse] * 1e12}] [expr {$p * 1e12}]]
        if {abs($d - [dict get $got $c delay]) > 0.01e-12 || abs($p - [dict get $got $c pulse]) > 0.01e-12} { set ok 0 }
        lappend rows [dict get $got $c delay]
        lappend pulses [dict get $got $c pulse]
    }
    lassign $rows tt s100 s125
    lassign $pulses ptt p100 p125
    set offgrid [expr {abs([dict get $got tt_r_25 slew] - 23e-12) < 1e-15}]
    list $warnings $ok [expr {$s100 > $tt && $s125 > $tt}] [expr {$p100 > $ptt && $p125 > $ptt}] $offgrid
} -result {0 1 1 1 1}

cleanupTests
