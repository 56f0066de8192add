# Cache key of one noise point

package require fugue

# Build the key as fugue::ngspice::run does, from the deck head and the
# point's block, the run folder's .spiceinit, and the run folder as the base
# of relative include paths.
proc point_key {cell en slew load} {
    set opt [fugue::noise::char_opt $cell]
    lassign [fugue::noise::head noise_tran $cell $opt] head point
    set ev ""
    foreach e [fugue::catalogue::events $cell] {
        if {[dict get $e name] eq $en} { set ev $e }
    }
    if {$ev eq ""} { error "no event $en of $cell" }
    lassign [fugue::noise::event_block $cell $point $ev $slew $load] block
    set base [fugue::ngspice::prepare_slot 0]
    return [fugue::cache::key $head $block [fugue::ngspice::spiceinit] $base]
}

# run as a script, print the project root and the key of one point
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    fugue::kit asap7 -corner TT -flavour R -temp 25
    fugue::cells {DFFHQNx1_ASAP7_75t_R}
    puts "root $fugue::root"
    puts "key [point_key DFFHQNx1_ASAP7_75t_R CLK_rise_D0_QN0 20e-12 1.44e-15]"
}
