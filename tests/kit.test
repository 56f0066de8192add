# Kit registry tests
source [file join [file dirname [info script]] common.tcl]

test kit-all-corners-flavours {TT FF SS x R L SL resolve to existing files} -body {
    set bad {}
    foreach c {TT FF SS} {
        foreach fl {R L SL} {
            if {[catch {fugue::kit asap7 -corner $c -flavour $fl -temp 25} k]} { lappend bad "$c $fl: $k"; continue }
            foreach f {model osdi netlist lef} {
                if {![file exists [dict get $k $f]]} { lappend bad "$c $fl $f" }
            }
            if {![llength [dict get $k libs]]} { lappend bad "$c $fl libs" }
        }
    }
    set bad
} -result {}

test kit-vdd-default {vdd is the kit header's nom_voltage per corner} -body {
    set out {}
    foreach c {TT FF SS} { lappend out [dict get [fugue::kit asap7 -corner $c -flavour R -temp 25] vdd] }
    set out
} -result {0.7 0.77 0.63}

test kit-vdd-given {-vdd overrides} -body {
    dict get [fugue::kit asap7 -corner TT -flavour R -temp 25 -vdd 0.65] vdd
} -result 0.65

test kit-bad-corner {an unknown corner fails naming it} -body {
    fugue::kit asap7 -corner XX
} -returnCodes error -match glob -result {*no corner 'XX'*}

test kit-bad-flavour {an unknown flavour fails} -body {
    fugue::kit asap7 -flavour Q
} -returnCodes error -match glob -result {*no flavour 'Q'*}

test kit-bad-option {an unknown option fails naming it} -body {
    fugue::kit asap7 -corners TT
} -returnCodes error -match glob -result {*unknown option '-corners'*}

test kit-bad-temp {a temperature that is not a number fails} -body {
    fugue::kit asap7 -temp hot
} -returnCodes error -match glob -result {*-temp 'hot'*}

test kit-corner-change-rereads-cells {a second fugue::kit at another corner reads the cell from that corner's Liberty} -body {
    fugue::kit asap7 -corner TT -flavour R -temp 25
    set tt [dict get [fugue::kitdb::cell DFFHQNx1_ASAP7_75t_R] file]
    fugue::kit asap7 -corner SS -flavour R -temp 25
    set ss [dict get [fugue::kitdb::cell DFFHQNx1_ASAP7_75t_R] file]
    list [string match *_TT_* [file tail $tt]] [string match *_SS_* [file tail $ss]]
} -cleanup {
    fugue::kit asap7 -corner TT -flavour R -temp 25
} -result {1 1}

test kit-corner-name-negative {a negative temperature is spelled m40 in the corner's name} -body {
    list [dict get [fugue::kit asap7 -corner SS -flavour R -temp -40] corner_name] \
        [dict get [fugue::kit asap7 -corner FF -flavour L -temp -40.0] corner_name]
} -cleanup {
    fugue::kit asap7 -corner TT -flavour R -temp 25
} -result {ss_r_m40 ff_l_m40}

test kit-corner-name-fraction {a temperature that is not whole is spelled with p, never cut into another corner's name} -body {
    set a [dict get [fugue::kit asap7 -corner TT -flavour R -temp 25.5] corner_name]
    set b [dict get [fugue::kit asap7 -corner TT -flavour R -temp 25] corner_name]
    set c [dict get [fugue::kit asap7 -corner SS -flavour SL -temp -12.25] corner_name]
    set d [dict get [fugue::kit asap7 -corner SS -flavour R -temp 125] corner_name]
    list $a $b $c $d [expr {$a ne $b}]
} -cleanup {
    fugue::kit asap7 -corner TT -flavour R -temp 25
} -result {tt_r_25p5 tt_r_25 ss_sl_m12p25 ss_r_125 1}

test kit-temp-word-garbled {a temperature word of something that is not a number fails} -body {
    fugue::kitdb::temp_word 25C
} -returnCodes error -match glob -result {*'25C' is not a number*}

test kit-ss-vdd {SS with no -vdd takes the kit's SS nom_voltage, 0.63 V} -body {
    dict get [fugue::kit asap7 -corner SS -flavour R -temp 100] vdd
} -cleanup {
    fugue::kit asap7 -corner TT -flavour R -temp 25
} -result 0.63

test kit-bench-flavour {a bench session takes its flavour from its netlist's cells, and cells of two flavours or none fail} -body {
    list [fugue::noise::cells_flavour {INVx1_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L}] [fugue::noise::cells_flavour {ICGx2_ASAP7_75t_SL}] \
        [catch {fugue::noise::cells_flavour {INVx1_ASAP7_75t_R INVx1_ASAP7_75t_L}} m1] [string match {*two flavours*} $m1] \
        [catch {fugue::noise::cells_flavour {nokit_inv}} m2] [string match {*no flavour*} $m2]
} -result {L SL 1 1 1 1}

test kit-bench-session-corner {a bench session sets the kit at signoff's process, temperature and supply, with its cells' flavour (R: the catalogue holds no other yet)} -body {
    set d [::t::tmpdir bench]
    set net [file join $d cells.sp]
    fugue::util::write_file $net ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n"
    set keep [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER [file join $d header.sp] SIGNOFF_NETLIST $net SIGNOFF_DIR $d \
        SIGNOFF_VDD 0.63 SIGNOFF_TEMP 125 SIGNOFF_PROCESS ss]
    set s [fugue::noise::bench_session]
    set k [fugue::kitinfo]
    list [dict get $k corner] [dict get $k flavour] [dict get $k vdd] [dict get $k corner_name] [dict get $s cells]
} -cleanup {
    foreach n [array names ::env SIGNOFF_*] { unset ::env($n) }
    array set ::env $keep
    unset -nocomplain ::env(FUGUE_RUNDIR)
    fugue::kit asap7 -corner TT -flavour R -temp 25
} -result {SS R 0.63 ss_r_125 INVx1_ASAP7_75t_R}

test kit-corner-path {a bench path with {corner} takes signoff's corner; without $SIGNOFF_CORNER it fails; a plain path stays} -body {
    set keep [array get ::env SIGNOFF_CORNER]
    set ::env(SIGNOFF_CORNER) ss_r_125
    set a [fugue::noise::corner_path "build/lib/fugue_{corner}.lib"]
    unset ::env(SIGNOFF_CORNER)
    set e [catch {fugue::noise::corner_path "build/lib/fugue_{corner}.lib"} m]
    list $a $e [string match {*SIGNOFF_CORNER is not set*} $m] [fugue::noise::corner_path build/lib/fugue_tt_r_25.lib]
} -cleanup {
    array set ::env $keep
} -result {build/lib/fugue_ss_r_125.lib 1 1 build/lib/fugue_tt_r_25.lib}

cleanupTests
