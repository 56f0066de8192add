# Saved session and the fault builds

source [file join [file dirname [info script]] common.tcl]

set CELL INVx1_ASAP7_75t_R
set JOBS [expr {[info exists ::env(FUGUE_JOBS)] && [string is integer -strict $::env(FUGUE_JOBS)] ? $::env(FUGUE_JOBS) : 2}]
set CACHE [::t::shared_cache]

# Copy of the project's code in a folder of its own, so that a session or a
# flow run there writes its build/lib there and never into the project's
proc project_copy {tag} {
    set root [file join [::t::tmpdir $tag] fugue]
    file mkdir $root
    foreach d {bin fugue templates flows} { file copy [file join $::t::root $d] [file join $root $d] }
    return $root
}

# Run bin/fugue ARGS in ROOT: {exit output}
proc in_copy {root args} {
    set run [file join [::t::tmpdir run] run]
    set here [pwd]
    cd $root
    try {
        set code [catch {exec env -u TCLLIBPATH -u FUGUE_ROOT FUGUE_CACHEDIR=$::CACHE FUGUE_RUNDIR=$run FUGUE_JOBS=$::JOBS \
            sh [file join $root bin fugue] {*}$args 2>@1} out]
    } finally {
        cd $here
    }
    return [list $code $out]
}

# Apply a planted bug of tests/faults to ROOT
proc plant {root patch} {
    exec patch -p1 --batch --forward -d $root -i [file join $::t::tests faults $patch]
}

proc text {path} { return [fugue::util::read_file $path] }

# ---- saving and reading, in this process ----

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::cells [list $CELL]

# Write PAYLOAD as a state with a digest that matches it
proc restamp {path payload} {
    fugue::util::write_file $path "$fugue::session::title\nsha256 [fugue::cache::text_digest $payload] chars [string length $payload]\n$payload\n"
}

# A saved toy session: the kit, one cell, an empty timing context
proc toy_state {} {
    dict set fugue::S timing {}
    set path [file join [::t::tmpdir state] session.tcl]
    fugue::save_session $path -libraries {toy.lib {}}
    return $path
}

proc payload_of {path} {
    return [join [lrange [split [string trimright [text $path] \n] \n] 2 end] \n]
}

test session-toy-round-trip {a saved toy session reads back with its kit, cells and libraries} -body {
    set s [fugue::session::read [toy_state]]
    list [dict get $s format] [dict get $s cells] [dict get $s libraries] [expr {[dict get $s kit] eq [fugue::kitinfo]}]
} -result [list 1 [list $CELL] {toy.lib {}} 1]

test session-save-library-in-folder {a library given with a folder is refused, because libraries go beside the state} -body {
    dict set fugue::S timing {}
    fugue::save_session [file join [::t::tmpdir state] s.tcl] -libraries {lib/toy.lib {}}
} -returnCodes error -match glob -result {*library 'lib/toy.lib' is not a file name beside the state*}

test session-save-without-timing {a session without a timing context is not saved} -body {
    dict unset fugue::S timing
    fugue::save_session [file join [::t::tmpdir state] s.tcl]
} -returnCodes error -match glob -result {*the session has no timing to save*}

test session-read-missing {a state that is not there fails, naming it} -body {
    fugue::session::read [file join [::t::tmpdir state] none.tcl]
} -returnCodes error -match glob -result {no file */none.tcl}

test session-read-changed-digit {one character of the contents changed: the digest differs} -body {
    set path [toy_state]
    set t [text $path]
    set i [string first "temp 25.0" $t]
    fugue::util::write_file $path [string replace $t [expr {$i + 5}] [expr {$i + 5}] 3]
    fugue::session::read $path
} -returnCodes error -match glob -result {*digest of its contents differs*}

test session-read-cut-short {the last 20 characters cut off: refused} -body {
    set path [toy_state]
    set t [text $path]
    fugue::util::write_file $path [string range $t 0 end-20]
    fugue::session::read $path
} -returnCodes error -match glob -result {*session state *: cut short (no last newline)}

test session-read-cut-at-newline {contents cut to half but ending in a newline: the character count differs} -body {
    set path [toy_state]
    set p [payload_of $path]
    set lines [split [text $path] \n]
    fugue::util::write_file $path "[join [lrange $lines 0 1] \n]\n[string range $p 0 [expr {[string length $p] / 2}]]\n"
    fugue::session::read $path
} -returnCodes error -match glob -result {*characters after the header, not *}

test session-read-no-title {a file without the title line is refused} -body {
    set path [toy_state]
    fugue::util::write_file $path "format 1\n"
    fugue::session::read $path
} -returnCodes error -match glob -result {*not a FUGUE session state*}

test session-read-bad-digest-line {a digest line that is not 64 hex digits is refused} -body {
    set path [toy_state]
    set lines [split [text $path] \n]
    fugue::util::write_file $path [join [lreplace $lines 1 1 "sha256 xyz chars 10"] \n]
    fugue::session::read $path
} -returnCodes error -match glob -result {*line 2 'sha256 xyz chars 10' is not*}

test session-read-not-a-dict {contents that are not a dict, with a matching digest, are refused} -body {
    set path [file join [::t::tmpdir state] s.tcl]
    restamp $path "format 1 kit"
    fugue::session::read $path
} -returnCodes error -match glob -result {*its contents are not a dict}

test session-read-format-2 {a state of format 2 is refused} -body {
    set path [toy_state]
    restamp $path [dict replace [payload_of $path] format 2]
    fugue::session::read $path
} -returnCodes error -match glob -result {*format '2', not 1}

test session-read-no-libraries {a state without its libraries is refused} -body {
    set path [toy_state]
    restamp $path [dict remove [payload_of $path] libraries]
    fugue::session::read $path
} -returnCodes error -match glob -result {*: no libraries}

test session-read-timing-of-other-cell {timing of a cell that the state does not list is refused} -body {
    set path [toy_state]
    restamp $path [dict replace [payload_of $path] timing {BUFx2_ASAP7_75t_R {}}]
    fugue::session::read $path
} -returnCodes error -match glob -result {*timing of BUFx2_ASAP7_75t_R, which is not one of its cells}

test session-load-other-kit {a saved kit whose model card differs from the kit's: refused, naming the model} -body {
    set path [toy_state]
    set p [payload_of $path]
    dict set p kit model /elsewhere/7nm_TT.pm
    restamp $path $p
    fugue::load_session $path
} -returnCodes error -match glob -result {*the kit's model differs from the saved session's}

# ---- a session of INVx1 and the two fault builds ----

# Characterise INVx1 (timing without constraints, noise, effort) in a copy,
# keep what the session wrote, and write both again from the state
set ROOT [project_copy session]
fugue::util::write_file [file join $ROOT session.tcl] [string map [list @CELL@ $CELL] {
    package require fugue
    fugue::kit asap7 -corner TT -flavour R -temp 25
    fugue::cells @CELL@
    fugue::char_timing -constraints 0
    fugue::char_noise -grid kit
    fugue::char_effort -ref @CELL@
    set libraries {fugue_tt_r_25.lib {}}
    fugue::write_liberty build/lib/fugue_tt_r_25.lib
    fugue::save_session build/lib/session_tt_r_25.tcl -libraries $libraries
}]
puts "    session of $CELL in $ROOT"
lassign [in_copy $ROOT session.tcl] SESSION_CODE SESSION_OUT
if {$SESSION_CODE} { puts $SESSION_OUT }
set LIB [file join $ROOT build lib fugue_tt_r_25.lib]
set TSV [file join $ROOT build lib effort_tt_r_25.tsv]
set STATE [file join $ROOT build lib session_tt_r_25.tcl]
set SESSION_LIB [expr {$SESSION_CODE ? "" : [text $LIB]}]
set SESSION_TSV [expr {$SESSION_CODE ? "" : [text $TSV]}]

test session-liberty-from-state {flows/write_liberty.tcl writes the session's Liberty again from the state, equal byte for byte} -body {
    file delete $LIB
    lassign [in_copy $ROOT flows/write_liberty.tcl] code out
    list $SESSION_CODE $code [file exists $LIB] [expr {[file exists $LIB] && [text $LIB] eq $SESSION_LIB}]
} -result {0 0 1 1}

test session-effort-from-state {flows/char_effort.tcl fits again from the cache alone and writes the same table} -body {
    file delete $TSV
    lassign [in_copy $ROOT flows/char_effort.tcl] code out
    set runs [regexp -all -inline -line {^stage effort .* runs +[0-9]+ } $out]
    list $SESSION_CODE $code [llength $runs] [regexp {runs +[1-9]} $runs] [expr {[file exists $TSV] && [text $TSV] eq $SESSION_TSV}]
} -result {0 0 3 0 1}

# Copy of ROOT with its build, and one planted bug
proc planted_copy {patch} {
    set root [file join [::t::tmpdir planted] fugue]
    file copy $::ROOT $root
    plant $root $patch
    return $root
}

test session-liberty-fault-shows {with vss_sign.patch planted, the flow's Liberty differs from the session's in VSS currents only} -body {
    set root [planted_copy vss_sign.patch]
    file delete [file join $root build lib fugue_tt_r_25.lib]
    lassign [in_copy $root flows/write_liberty.tcl] code out
    set a [split $SESSION_LIB \n]
    set b [split [text [file join $root build lib fugue_tt_r_25.lib]] \n]
    set changed 0
    set vss 1
    foreach la $a lb $b {
        if {$la eq $lb} { continue }
        incr changed
        if {![string match "*values*" $la] || [string map {- ""} $la] ne [string map {- ""} $lb]} { set vss 0 }
    }
    list $code [llength $a] [llength $b] [expr {$changed > 0}] $vss
} -result [list 0 [llength [split $SESSION_LIB \n]] [llength [split $SESSION_LIB \n]] 1 1]

test session-effort-fault-shows {with effort_swap_gp.patch planted, the flow's table has g and p swapped} -body {
    set root [planted_copy effort_swap_gp.patch]
    file delete [file join $root build lib effort_tt_r_25.tsv]
    lassign [in_copy $root flows/char_effort.tcl] code out
    set clean [fugue::effort::read_tsv $TSV]
    set bad [fugue::effort::read_tsv [file join $root build lib effort_tt_r_25.tsv]]
    set swapped 1
    dict for {k row} $clean {
        if {[dict get $bad $k g] ne [dict get $row p] || [dict get $bad $k p] ne [dict get $row g]} { set swapped 0 }
    }
    list $code [dict size $clean] [dict size $bad] $swapped
} -result {0 2 2 1}

# Flows on a missing or damaged state: each fails and writes nothing
proc refused {flow state} {
    set root [project_copy refused]
    if {$state ne ""} {
        file mkdir [file join $root build lib]
        fugue::util::write_file [file join $root build lib session_tt_r_25.tcl] $state
    }
    lassign [in_copy $root $flow] code out
    set written [lsearch -all -inline -not [::t::files_under [file join $root build lib]] session_tt_r_25.tcl]
    set said [lsearch -inline [split $out \n] "flows/*.tcl: *"]
    return [list $code $said $written]
}

test session-flows-missing-state {both flows without a saved state: exit 1 naming the file, nothing written} -body {
    lassign [refused flows/write_liberty.tcl ""] c1 m1 w1
    lassign [refused flows/char_effort.tcl ""] c2 m2 w2
    list $c1 [string match "*: no file build/lib/session_tt_r_25.tcl" $m1] $w1 $c2 [string match "*: no file build/lib/session_tt_r_25.tcl" $m2] $w2
} -result {1 1 {} 1 1 {}}

test session-flows-garbled-state {both flows on the session's state with one digit changed: exit 1 on the digest, nothing written} -body {
    set t [text $STATE]
    regexp -indices {tau [0-9.]*?([0-9])} $t -> at
    set i [lindex $at 0]
    set d [string index $t $i]
    set t [string replace $t $i $i [expr {$d eq "9" ? 8 : $d + 1}]]
    lassign [refused flows/write_liberty.tcl $t] c1 m1 w1
    lassign [refused flows/char_effort.tcl $t] c2 m2 w2
    list $c1 [string match "*digest of its contents differs*" $m1] $w1 $c2 [string match "*digest of its contents differs*" $m2] $w2
} -result {1 1 {} 1 1 {}}

test session-flows-cut-state {both flows on the session's state cut to its first half: exit 1, nothing written} -body {
    set t [text $STATE]
    set t [string range $t 0 [expr {[string length $t] / 2}]]
    lassign [refused flows/write_liberty.tcl $t] c1 m1 w1
    lassign [refused flows/char_effort.tcl $t] c2 m2 w2
    list $c1 [string match "*session state*" $m1] $w1 $c2 [string match "*session state*" $m2] $w2
} -result {1 1 {} 1 1 {}}

test session-effort-flow-without-effort {a state whose session ran no char_effort: the effort flow fails and writes no table} -body {
    set p [payload_of $STATE]
    set path [file join [::t::tmpdir state] s.tcl]
    restamp $path [dict remove $p effort]
    lassign [refused flows/char_effort.tcl [text $path]] code msg written
    list $code [string match "*the session ran no fugue::char_effort" $msg] $written
} -result {1 1 {}}

cleanupTests
