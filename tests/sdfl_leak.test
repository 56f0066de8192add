# SDFLx1 scan-mux stack and D energy

source [file join [file dirname [info script]] common.tcl]

set CELL SDFLx1_ASAP7_75t_R
set FLOAT CLK0_D1_SE0_SI0_QN0

# suite cache and private run folder, 2 workers
fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 2
::t::shared_cache
fugue::cells [list $CELL]
::t::private_rundir

proc fJ {x} { return [format %.4f [expr {$x * 1e15}]] }

# states and event context of one deck option set
proc session {{extra ""}} {
    global CELL
    set opt [fugue::noise::char_opt $CELL]
    # replace the catalogue's method rather than append a second one
    if {$extra ne ""} {
        dict set opt options [string trim "[regsub {method=\S+} [dict get $opt options] {}] $extra"]
    }
    set ctx [dict create $CELL [dict create states [fugue::noise::states $CELL $opt]]]
    foreach e [fugue::catalogue::events $CELL] { dict set ctx $CELL events [dict get $e name] $e }
    return [list $opt $ctx]
}

# D's rise plus fall energy in !CLK * !SE * !SI * !QN at 5 ps and 0.72 fF
proc d_energy {opt ctx {stretch 1}} {
    global CELL
    set pts {}
    foreach en {D_rise_CLK0_SE0_SI0_QN0 D_fall_CLK0_SE0_SI0_QN0} { lappend pts [list $CELL $en 5e-12 0.72e-15] }
    lassign [fugue::noise::simulate_once $pts [dict create $CELL $opt] $ctx $stretch 0] r
    set out {}
    foreach p $pts {
        lappend out [fugue::nldm::energy [dict get $ctx $CELL events [lindex $p 1]] [dict get $r $p] 0.72e-15]
    }
    return $out
}

# The same figure from the raw rail currents, for a method whose runs the
# ringing check refuses (the trapezoidal rule)
proc d_energy_raw {opt ctx} {
    global CELL
    set states [dict get $ctx $CELL states]
    set out {}
    foreach en {D_rise_CLK0_SE0_SI0_QN0 D_fall_CLK0_SE0_SI0_QN0} {
        set ev [dict get $ctx $CELL events $en]
        set preset [fugue::noise::preset_of $states $CELL $ev]
        lassign [fugue::noise::head noise_tran $CELL $opt [expr {[dict size $preset] > 0}]] head point
        lassign [fugue::noise::event_block $CELL $point $ev 5e-12 0.72e-15 1 1 $preset] block keys tr
        set r [lindex [fugue::ngspice::run [list [dict create head $head points \
            [list [dict create block $block keys $keys wave 1 label "$CELL $en raw"]]]]] 0 0]
        lassign [fugue::noise::leakage $states $CELL $ev] lb la
        set t50 [expr {$fugue::noise::t0 + $tr / 2.0}]
        set wvdd [lindex [fugue::noise::rails [dict get $r wave] $t50 $lb $la] 0]
        lappend out [expr {[fugue::kitinfo vdd] * [fugue::interp::charge $wvdd]}]
    }
    return $out
}

# Run D rising at 30 ps (6.25 ps ramp) from the held state CLK, D, SE, SI and
# QN low to 1.1 ns, and read the VDD current's mean over 0.9-1.0 ns and
# the stack node N_M18_s there.
proc d_rise_run {} {
    global CELL
    set ni [fugue::netlist::of $CELL]
    set opt [fugue::noise::char_opt $CELL]
    lassign [fugue::deck::state_lines $CELL $ni .ic] ic params
    set s {CLK 0 D 0 SE 0 SI 0 IQN 0}
    set lv [fugue::noise::level_params $CELL $s $s]
    set pl {}
    foreach p $params { lappend pl "[lindex $p 0]=[dict get $lv [lindex $p 0]]" }
    set head [join [list "* SDFLx1 D rise, held" [dict get $opt header] ".include [dict get $opt netlist]" \
        ".param [join $pl { }]" "vdd VDD 0 {vdd}" "vss VSS 0 0" "vCLK CLK 0 0" "vSE SE 0 0" "vSI SI 0 0" \
        "vD D 0 pwl(0 0 30p 0 36.25p {vdd})" "xdut [join [dict get $ni ports]] $CELL" "cq QN 0 0.72f" $ic \
        ".option noinit klu [dict get $opt options]" ".control" "{points}" ".endc" ".end"] \n]
    set block [join [list "tran 1p 1.1n 0 0.625p" "let ivdd = -i(vdd)" \
        "meas tran x_i avg ivdd from=0.9n to=1.0n" "meas tran x_v find v(xdut.N_M18_s) at=1.0n" \
        "echo \"@@ID@ i = \$&x_i\"" "echo \"@@ID@ v = \$&x_v\""] \n]
    set r [fugue::ngspice::run [list [dict create head $head points [list [dict create block $block keys {i v} wave 0 label "SDFLx1 D rise held"]]]]]
    return [dict get [lindex $r 0 0] values]
}

# Hold CLK low after a falling edge from the high phase with D high, and
# read the stack node at 100 ns.
proc after_clock_run {} {
    global CELL FLOAT
    lassign [session] opt ctx
    set st [dict get $ctx $CELL states $FLOAT]
    set from [dict get $ctx $CELL states [dict get $st preset_from] state]
    lassign [fugue::noise::head preset $CELL $opt] h point
    set alt [fugue::noise::level_params $CELL $from [dict get $st state]]
    dict set alt tr [fugue::noise::ramp 5e-12]
    dict set alt cl 0.72e-15
    set m "meas tran x_v find v(xdut.N_M18_s) at=100n\necho \"@@ID@ v = \$&x_v\""
    set block [fugue::deck::fill $point [dict create alter [fugue::deck::alter_lines $alt] tstop 101n measures $m]]
    set block [string map {"tran 1p 101n 0 5p" "tran 1n 101n 0 1n"} $block]
    set r [fugue::ngspice::run [list [dict create head $h points [list [dict create block $block keys v wave 0 label "SDFLx1 after the clock edge"]]]]]
    return [list [dict get [lindex $r 0 0] values v] [dict get $st held 14]]
}

# ---- the stack's start level --------------------------------------------

test sdfl-preset-from-clock-phase {in CLK0_D1_SE0_SI0_QN0 the stack starts at the level that the falling clock leaves, under 0.3 V, where the held DC start puts it over 0.6 V} -body {
    lassign [session] opt ctx
    set st [dict get $ctx $CELL states $FLOAT]
    puts [format "    net 14: preset %.4f V (from %s), held start %.4f V" \
        [dict get $st preset 14] [dict get $st preset_from] [dict get $st held 14]]
    list [dict get $st preset_from] [expr {[dict get $st preset 14] < 0.3}] [expr {[dict get $st held 14] > 0.6}]
} -result {CLK1_D1_SE0_SI0_QN0 1 1}

test sdfl-preset-driven-state {in CLK0_D0_SE0_SI0_QN0 (D low, stack driven by M20) nothing is preset and the held level is within 10 mV of VDD} -body {
    lassign [session] opt ctx
    set st [dict get $ctx $CELL states CLK0_D0_SE0_SI0_QN0]
    list [dict get $st preset_from] [dict size [dict get $st preset]] [expr {abs([dict get $st held 14] - [fugue::kitinfo vdd]) < 0.01}]
} -result {CLK0_D0_SE0_SI0_QN0 0 1}

test sdfl-stack-stays-low {100 ns after the falling clock edge with D high, the stack node is still under half the held DC level} -body {
    lassign [after_clock_run] v dc
    puts [format "    N_M18_s %.4f V at 100 ns, held DC start %.4f V" $v $dc]
    expr {$v < 0.5 * $dc}
} -result 1

# After D rises from D low the stack is pumped above VDD, and the VDD
# current at 0.9-1.0 ns is under half the DC leakage of the new state.
test sdfl-leak-pumped-node {after D rises, N_M18_s sits above VDD and the VDD current stays under half the DC leakage of CLK0_D1_SE0_SI0_QN0 at 1 ns} -body {
    set v [d_rise_run]
    set dc [dict get [fugue::noise::states $CELL [fugue::noise::char_opt $CELL]] $FLOAT ivdd]
    puts [format "    N_M18_s %.4f V, VDD current %.4g pA at 0.9-1.0 ns, DC leakage %.4g pA" \
        [dict get $v v] [expr {[dict get $v i] * 1e12}] [expr {$dc * 1e12}]]
    list [expr {[dict get $v v] > [fugue::kitinfo vdd]}] [expr {abs([dict get $v i] - $dc) > 0.5 * abs($dc)}]
} -result {1 1}

# ---- D energy: second simulations --------------------------------------

# The rise plus fall figure of the written table (Gear, the catalogue's
# method), run again with the trapezoidal rule and with the window doubled;
# the kit's figure for its !CLK * !SE * !SI group is printed beside them and
# not compared.
test sdfl-d-energy-second-simulations {D rise plus fall energy at 5 ps, 0.72 fF: Gear, the trapezoidal rule and a doubled window agree within 2 %, and the D fall draws over 0.3 fJ} -body {
    lassign [session] opt ctx
    lassign [d_energy $opt $ctx] er ef
    lassign [d_energy $opt $ctx 2] er2 ef2
    lassign [session method=trap] topt tctx
    lassign [d_energy_raw $topt $tctx] ter tef
    set e [expr {$er + $ef}]
    set e2 [expr {$er2 + $ef2}]
    set te [expr {$ter + $tef}]
    puts "    Gear: rise [fJ $er] fJ, fall [fJ $ef] fJ, sum [fJ $e] fJ; window doubled [fJ $e2] fJ"
    puts "    trapezoidal: rise [fJ $ter] fJ, fall [fJ $tef] fJ, sum [fJ $te] fJ"
    puts "    kit table (VDD, !CLK * !SE * !SI, 5 ps): rise -0.0268 fJ, fall 0.0381 fJ, sum 0.0113 fJ (not compared)"
    list [::t::near $e $e2 0.02] [::t::near $e $te 0.02] [expr {$ef > 0.3e-15}] [expr {$er < 0}] [expr {$te != $e}]
} -result {1 1 1 1 1}

# ---- failures --------------------------------------------------------------

test sdfl-event-without-preset-fails {an SDFLx1 event from a state where its dynamic nets float (D_fall_CLK0_SE0_SI0_QN0), without their start levels, fails naming the net} -body {
    lassign [fugue::noise::head noise_tran $CELL [fugue::noise::char_opt $CELL] 1] head point
    foreach ev [fugue::catalogue::events $CELL] {
        if {[dict get $ev name] eq "D_fall_CLK0_SE0_SI0_QN0"} { break }
    }
    ::t::outcome { fugue::noise::event_block $CELL $point $ev 5e-12 0.72e-15 }
} -match glob -result {1 {*no start level for dynamic net 16*} FUGUE}

test sdfl-preset-both-phases-fails {dynamic nets that float in both clock phases fail} -setup {
    set c [fugue::catalogue::get $CELL]
    fugue::catalogue::define nokit_dyn [dict replace $c dynamic {nets {16 14} floating {CLK + !CLK}}]
} -body {
    set states [dict create CLK0_D1_SE0_SI0_QN0 [dict create state {CLK 0 D 1 SE 0 SI 0 IQN 0} held {}] \
        CLK1_D1_SE0_SI0_QN0 [dict create state {CLK 1 D 1 SE 0 SI 0 IQN 0} held {}]]
    ::t::outcome { fugue::noise::presets nokit_dyn {} $states }
} -match glob -result {1 {*float in both clock phases*} FUGUE}

test sdfl-preset-missing-phase-fails {a floating state whose clock's other phase is not a state fails} -setup {
    set c [fugue::catalogue::get $CELL]
    fugue::catalogue::define nokit_dyn $c
} -body {
    set states [dict create CLK0_D1_SE0_SI0_QN0 [dict create state {CLK 0 D 1 SE 0 SI 0 IQN 0} held {}]]
    ::t::outcome { fugue::noise::presets nokit_dyn {} $states }
} -match glob -result {1 {*CLK1_D1_SE0_SI0_QN0, its clock's other phase, is not a state*} FUGUE}

cleanupTests
