# Pending list check tests
source [file join [file dirname [info script]] common.tcl]
namespace import -force ::tcltest::*

# write TEXT to file NAME of the case folder
set dir [makeDirectory pending_cases]
proc pf {name text} {
    set p [file join $::dir $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}

# pending list and left-out sets
set good [pf good "# comment\n\nunbuilt:char_timing  not built\nleft_out:noise/C/E1  error 1.2 of the bound\nfugue:liberty:C/tt_r_25/present  left out\n"]
set left1 [pf left1 "left_out:noise/C/E1\nfugue:liberty:C/tt_r_25/present\n"]
set left0 [pf left0 ""]
set left2 [pf left2 "left_out:noise/C/E1\nleft_out:noise/C/E2\nfugue:liberty:C/tt_r_25/present\n"]

test pending-equal {equal sets and no gate: no problem} -body {
    fugue::pending::problems $good $left1
} -result {}

test pending-build-left-more {the build left out an event that pending does not list} -body {
    fugue::pending::problems $good $left2
} -match glob -result {*left out left_out:noise/C/E2*}

test pending-lists-more {pending lists an event that the build did not leave out} -body {
    fugue::pending::problems $good $left0
} -match glob -result {*lists left_out:noise/C/E1*}

test pending-gate-noise {an accuracy row of the noise configuration is refused} -body {
    fugue::pending::problems [pf g1 "noise:spec:event_charge  too far\n"] $left0
} -match glob -result {*accuracy gate*}

test pending-gate-reference {the kit median row is refused} -body {
    fugue::pending::problems [pf g2 "fugue:reference:tt_r_25  median 30 %\n"] $left0
} -match glob -result {*accuracy gate*}

test pending-gate-arc-delay {a delay item of the whole library's arcs check is refused} -body {
    fugue::pending::problems [pf g6 "fugue-full:arcs:INVx1_ASAP7_75t_R/tt_r_25/delay/A-Y  6 % off\n"] $left0
} -match glob -result {*accuracy gate*}

test pending-arc-energy-allowed {an energy item of the arcs check is not an accuracy gate} -body {
    fugue::pending::problems [pf g7 "fugue:arcs:SDFLx1_ASAP7_75t_R/tt_r_25/energy/D  tool: window\n"] $left0
} -result {}

test pending-gate-wildcard {a wildcard configuration name is refused} -body {
    fugue::pending::problems [pf g3 "*:spec  anything\n"] $left0
} -match glob -result {*wildcard*}

test pending-cell-left-out-allowed {a cell left out under signoff's key is allowed where the build left it out} -body {
    fugue::pending::problems [pf g4 "fugue:liberty:DFFHQNx1_ASAP7_75t_R/tt_r_25/present  delay 7 % off\n"] \
        [pf l4 "fugue:liberty:DFFHQNx1_ASAP7_75t_R/tt_r_25/present\n"]
} -result {}

test pending-cell-left-out-not-built {a cell listed as left out that the build wrote: a problem} -body {
    fugue::pending::problems [pf g5 "fugue:liberty:DFFHQNx1_ASAP7_75t_R/tt_r_25/present  delay 7 % off\n"] $left0
} -match glob -result {*lists fugue:liberty:DFFHQNx1_ASAP7_75t_R/tt_r_25/present, which the build did not leave out*}

test pending-miss-row-allowed {a miss: row of the project's own figure is not a gate} -body {
    fugue::pending::problems [pf miss "miss:noise/peak_current  2.30 of the bound\n"] $left0
} -result {}

test pending-garbled-row {a row without a reason fails naming its line} -body {
    fugue::pending::problems [pf bad "unbuilt:x  ok\nlonely_key\n"] $left0
} -returnCodes error -match glob -result {*:2: a row needs a key and a reason*}

test pending-missing {a missing pending file fails} -body {
    fugue::pending::problems [file join $dir nothere] $left0
} -returnCodes error -match glob -result {*missing*}

test pending-left-garbled {a garbled left-out file fails} -body {
    fugue::pending::problems $good [pf lbad "not a key\n"]
} -returnCodes error -match glob -result {*not a left-out key*}

test pending-left-missing {a missing left-out file fails} -body {
    fugue::pending::problems $good [file join $dir nothere]
} -returnCodes error -match glob -result {*missing*}

test pending-committed {the committed signoff/pending reads, a row for each line that is not blank or a comment, and holds no accuracy gate} -body {
    set path [file join $fugue::root signoff pending]
    set rows [fugue::pending::rows $path]
    set lines 0
    foreach l [split [fugue::util::read_file $path] \n] {
        if {[string trim $l] ne "" && ![string match #* [string trim $l]]} { incr lines }
    }
    set bad [fugue::pending::problems $path $left0]
    list [expr {$lines > 0 && [llength $rows] == $lines}] [lsearch -all -glob $bad *gate*]
} -result {1 {}}

test pending-two-builds {the left-out sets of two builds together equal the list; either alone does not} -body {
    set la [pf left_tt "left_out:noise/C/E1\n"]
    set lb [pf left_ss "fugue:liberty:C/tt_r_25/present\n"]
    list [fugue::pending::problems $good [list $la $lb]] [llength [fugue::pending::problems $good [list $la]]] \
        [llength [fugue::pending::problems $good [list $lb]]]
} -result {{} 1 1}

test pending-two-builds-missing {a second left-out set that is missing fails, naming it} -body {
    fugue::pending::problems $good [list $left1 [file join $::dir nofile.txt]]
} -returnCodes error -match glob -result {*nofile.txt: missing*}

cleanupTests
