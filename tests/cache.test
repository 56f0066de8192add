# Result cache key tests

source [file join [file dirname [info script]] common.tcl]

set CELL DFFHQNx1_ASAP7_75t_R
set SCRIPT [file join $::t::cases cache_key_point.tcl]

# kit, cell and a private run folder
fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::jobs 2
fugue::cells [list $CELL]
::t::private_rundir

# load point_key
source $SCRIPT

# Run the key script with ROOT's own launcher and return {root key}.  The
# environment that names this tree's folders is removed so that the copy
# uses its own, and each run takes a private run folder, because the
# project's build/run belongs to the characterisation that make check runs
# beside the tests.
proc key_in {root} {
    set out [exec env -u TCLLIBPATH -u FUGUE_CACHEDIR -u FUGUE_ROOT FUGUE_RUNDIR=[file join [::t::tmpdir keyrun] run] \
        sh [file join $root bin fugue] $::SCRIPT]
    if {![regexp -line {^root (.*)$} $out -> r] || ![regexp -line {^key ([0-9a-f]{64})$} $out -> k]} {
        error "key script in $root printed no root and key:\n$out"
    }
    return [list $r $k]
}

proc key_here {} {
    return [point_key $::CELL CLK_rise_D0_QN0 20e-12 1.44e-15]
}

# Include lines are keyed by the digest of the file they include, not by its
# path, so that a project copy elsewhere keeps its keys.
test cache-key-same-in-project-copy {a copy of fugue/, templates/, bin/ in another folder gives the same key for the same point} -body {
    set copy [file join [::t::tmpdir copy] fugue-copy]
    file mkdir $copy
    foreach d {fugue templates bin} { file copy [file join $::t::root $d] [file join $copy $d] }
    lassign [key_in $::t::root] r1 k1
    lassign [key_in $copy] r2 k2
    list [expr {$r1 eq [file normalize $::t::root]}] [expr {$r2 eq [file normalize $copy]}] \
        [expr {$k1 eq $k2}] [expr {$k1 eq [key_here]}] \
        [file exists [file join $copy build netlists R $CELL.sp]]
} -result {1 1 1 1 1}

test cache-key-differs-by-point {another load of the same event is another key} -body {
    expr {[key_here] ne [point_key $CELL CLK_rise_D0_QN0 20e-12 2.88e-15]}
} -result 1

test cache-key-model-card-moved-same-key {the kit model card copied unchanged to another folder keeps the key} -setup {
    set model [fugue::kitinfo model]
} -body {
    set k0 [key_here]
    set m [file join [::t::tmpdir model] [file tail $model]]
    file copy $model $m
    dict set fugue::S kit model $m
    set k1 [key_here]
    list [expr {$k0 eq $k1}] [expr {[string first $m [fugue::deck::header]] >= 0}]
} -cleanup {
    dict set fugue::S kit model $model
} -result {1 1}

test cache-key-model-card-changed {the model card with one comment line added gives another key} -setup {
    set model [fugue::kitinfo model]
} -body {
    set k0 [key_here]
    set m [file join [::t::tmpdir model] [file tail $model]]
    set f [open $model r]
    set text [read $f]
    close $f
    set f [open $m w]
    puts -nonewline $f "* FUGUE test: one comment line added\n$text"
    close $f
    dict set fugue::S kit model $m
    set k1 [key_here]
    dict set fugue::S kit model $model
    set k2 [key_here]
    list [expr {$k0 ne $k1}] [expr {$k0 eq $k2}]
} -cleanup {
    dict set fugue::S kit model $model
} -result {1 1}

test cache-key-corner {INVx1 at TT 25 and SS 125 in one session: each deck holds its corner's model card, .temp and supply, so one point has two keys and two delays} -body {
    set keys {}
    set delays {}
    set heads {}
    ::t::fresh_cache
    foreach {c t} {TT 25 SS 125} {
        fugue::kit asap7 -corner $c -flavour R -temp $t
        fugue::cells {INVx1_ASAP7_75t_R}
        set cell INVx1_ASAP7_75t_R
        lassign [fugue::noise::head noise_tran $cell [fugue::noise::char_opt $cell]] head point
        set ev [lsearch -inline -index 1 [lmap e [fugue::catalogue::events $cell] { list $e [dict get $e name] }] A_rise_Y1]
        lassign [fugue::noise::event_block $cell $point [lindex $ev 0] 20e-12 1.44e-15] block bkeys
        lappend keys [fugue::cache::key $head $block [fugue::ngspice::spiceinit] [fugue::ngspice::prepare_slot 0]]
        set r [lindex [fugue::ngspice::run [list [dict create head $head points \
            [list [dict create block $block keys $bkeys wave 0 label "INVx1 A rise at $c $t"]]]]] 0 0]
        lappend delays [dict get $r values delay]
        lappend heads [list [string match "*7nm_$c.pm*" $head] [regexp "\n\\.temp $t\\.0\n" $head] \
            [regexp "\n\\.param vdd=[fugue::kitinfo vdd]\n" $head]]
    }
    puts "  INVx1 A rise at 20 ps and 1.44 fF: [format %.3f [expr {[lindex $delays 0] * 1e12}]] ps at TT 25 C, [format %.3f [expr {[lindex $delays 1] * 1e12}]] ps at SS 125 C"
    list [expr {[lindex $keys 0] ne [lindex $keys 1]}] [expr {[lindex $delays 1] > 1.1 * [lindex $delays 0]}] $heads
} -cleanup {
    fugue::kit asap7 -corner TT -flavour R -temp 25
    fugue::cells [list $CELL]
} -result {1 1 {{1 1 1} {1 1 1}}}

cleanupTests
