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
        lassign [fugue::noise::head noise_tran $CELL $opt [dict keys $preset]] head point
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

# Net 14 (N_M18_s) at AT from the held state S with CLK falling at 30 ps
# where S has it high (6.25 ps ramp)
proc net14_run {s at} {
    global CELL
    set ni [fugue::netlist::of $CELL]
    set opt [fugue::noise::char_opt $CELL]
    lassign [fugue::deck::state_lines $CELL $ni .ic] ic params
    set lv [fugue::noise::level_params $CELL $s $s]
    set pl {}
    foreach p $params { lappend pl "[lindex $p 0]=[dict get $lv [lindex $p 0]]" }
    set clk [expr {[dict get $s CLK] ? "vCLK CLK 0 pwl(0 {vdd} 30p {vdd} 36.25p 0)" : "vCLK CLK 0 0"}]
    set src [list $clk]
    foreach p {D SE SI} { lappend src "v$p $p 0 [expr {[dict get $s $p] ? {{vdd}} : 0}]" }
    set head [join [list "* SDFLx1 net 14" [dict get $opt header] ".include [dict get $opt netlist]" \
        ".param [join $pl { }]" "vdd VDD 0 {vdd}" "vss VSS 0 0" {*}$src \
        "xdut [join [dict get $ni ports]] $CELL" "cq QN 0 0.72f" $ic \
        ".option noinit klu [dict get $opt options]" ".control" "{points}" ".endc" ".end"] \n]
    set step [expr {$at > 1e-9 ? "1n" : "1p"}]
    set block [join [list "tran 1p [fugue::util::num [expr {$at + 1e-12}]] 0 $step" \
        "meas tran x_v find v(xdut.N_M18_s) at=[fugue::util::num $at]" "echo \"@@ID@ v = \$&x_v\""] \n]
    set r [fugue::ngspice::run [list [dict create head $head points [list [dict create block $block keys v wave 0 label "SDFLx1 net 14"]]]]]
    return [dict get [lindex $r 0 0] values v]
}

# ---- the stack's start level --------------------------------------------

test sdfl-preset-history {in CLK0_D1_SE0_SI0_QN0 CLK's fall from the held high phase with the state's inputs leaves the stack under 0.3 V, where the held DC start puts it over 0.6 V; in CLK0_D1_SE0_SI0_QN1 the fall stores QN high with D low and D rises after it} -body {
    lassign [session] opt ctx
    set st [dict get $ctx $CELL states $FLOAT]
    set other [dict get $ctx $CELL states CLK0_D1_SE0_SI0_QN1]
    set dc [net14_run {CLK 0 D 1 SE 0 SI 0 IQN 0} 1e-12]
    puts [format "    net 14: preset %.4f V (history %s), held start %.4f V" [dict get $st preset 14] [dict get $st preset_from] $dc]
    list [dict get $st preset_from] [dict get $other preset_from] [expr {[dict get $st preset 14] < 0.3}] [expr {$dc > 0.6}]
} -result {CLK1_D1_SE0_SI0_QN0 {CLK1_D0_SE0_SI0_QN1 D} 1 1}

test sdfl-preset-driven-state {in CLK0_D0_SE0_SI0_QN0 (D low, the stack driven by M20) net 14 is held within 10 mV of VDD and not preset, because the history leaves it within 10 mV of that} -body {
    lassign [session] opt ctx
    set st [dict get $ctx $CELL states CLK0_D0_SE0_SI0_QN0]
    list [expr {abs([dict get $st held 14] - [fugue::kitinfo vdd]) < 0.01}] [dict exists $st preset 14]
} -result {1 0}

test sdfl-stack-stays-low {100 ns after the falling clock edge with D high, the stack node is still under half the held DC level} -body {
    set v [net14_run {CLK 1 D 1 SE 0 SI 0 IQN 0} 100e-9]
    set dc [net14_run {CLK 0 D 1 SE 0 SI 0 IQN 0} 1e-12]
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

test noise-preset-held-cell {DFFHQNx1, whose catalogue gives no event_start, starts every event held: each of its 8 states has an empty preset, so its event decks carry no .ic on a free net} -setup {
    fugue::cells [list DFFHQNx1_ASAP7_75t_R $CELL]
} -body {
    set states [fugue::noise::states DFFHQNx1_ASAP7_75t_R [fugue::noise::char_opt DFFHQNx1_ASAP7_75t_R]]
    list [dict size $states] [lsort -unique [lmap {name st} $states { dict size [dict get $st preset] }]]
} -result {8 0}

test sdfl-preset-not-free-fails {a start level for a catalogued net (4) in an SDFLx1 event fails naming it, and so does a head that pins it} -body {
    lassign [fugue::noise::head noise_tran $CELL [fugue::noise::char_opt $CELL] {14}] head point
    foreach ev [fugue::catalogue::events $CELL] {
        if {[dict get $ev name] eq "D_fall_CLK0_SE0_SI0_QN0"} { break }
    }
    list [lrange [::t::outcome { fugue::noise::event_block $CELL $point $ev 5e-12 0.72e-15 1 1 {14 0.2 4 0.7} }] 0 1] \
        [lrange [::t::outcome { fugue::noise::head noise_tran $CELL [fugue::noise::char_opt $CELL] {14 4} }] 0 1]
} -result {{1 {SDFLx1_ASAP7_75t_R D_fall_CLK0_SE0_SI0_QN0: start level for '4', which is not a free net}} {1 {cell SDFLx1_ASAP7_75t_R: '4' is not a free net of the kit netlist}}}

test sdfl-event-start-unknown-fails {an event_start other than history or held fails naming it} -setup {
    fugue::catalogue::define nokit_start [dict replace [fugue::catalogue::get $CELL] event_start clocked]
} -body {
    ::t::outcome { fugue::noise::dynamic nokit_start }
} -result {1 {cell nokit_start: event_start 'clocked' is not known (history or held)} FUGUE}

cleanupTests
