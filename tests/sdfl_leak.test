# SDFLx1 scan-mux nodes after a D edge

source [file join [file dirname [info script]] common.tcl]

set CELL SDFLx1_ASAP7_75t_R

# suite cache and private run folder, 1 worker
fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 1
::t::shared_cache
fugue::cells [list $CELL]
::t::private_rundir

# Run D rising at 30 ps (6.25 ps ramp) from the DC state CLK, SE, SI and QN
# low, held to 1.1 ns, and read the VDD current's mean over 0.9-1.0 ns and
# the scan-mux stack node N_M18_s there.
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

# The claim behind the pending row of SDFLx1's D energy: after D rises the
# stack node is pumped above VDD and the VDD current stays far from the DC
# leakage of the new state for a whole nanosecond, so an energy "beyond
# leakage" depends on how long a run waits.
test sdfl-leak-pumped-node {after D rises, N_M18_s sits above VDD and the VDD current stays under half the DC leakage of CLK0_D1_SE0_SI0_QN0 at 1 ns} -body {
    set v [d_rise_run]
    set dc [dict get [fugue::noise::states $CELL [fugue::noise::char_opt $CELL]] CLK0_D1_SE0_SI0_QN0 ivdd]
    puts [format "    N_M18_s %.4f V, VDD current %.4g pA at 0.9-1.0 ns, DC leakage %.4g pA" \
        [dict get $v v] [expr {[dict get $v i] * 1e12}] [expr {$dc * 1e12}]]
    list [expr {[dict get $v v] > [fugue::kitinfo vdd]}] [expr {abs([dict get $v i] - $dc) > 0.5 * abs($dc)}]
} -result {1 1}

cleanupTests
