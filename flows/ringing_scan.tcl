# Integration ringing scan
package require fugue

if {[llength $argv] < 2} {
    puts stderr "flows/ringing_scan.tcl: usage: OUT COMMAND..."
    exit 2
}
set command [join [lassign $argv out] " "]
set cells {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFLx1_ASAP7_75t_R INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R}
set share $fugue::noise::ring_share
set floor $fugue::noise::ring_floor
set limit $fugue::noise::ring_samples

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::cells $cells

# Deck options of a variant: the catalogue's own, or the same without a
# method, which leaves ngspice's default trapezoidal rule
proc variant_options {cell variant} {
    set o [fugue::noise::cell_options $cell]
    if {$variant eq "trap"} { set o [string trim [regsub -all {\s*method=\S+} $o ""]] }
    return $o
}

proc method_of {options} {
    return [expr {[regexp {method=(\S+)} $options -> m] ? $m : "trap"}]
}

# Scan points: both slew ends at the least load, and at the greatest load
# for a switching event
proc scan_points {cell ev} {
    lassign [fugue::noise::kit_axes $cell $ev] s l
    set s [lsort -real $s]
    set l [lsort -real $l]
    set pts [list [list [lindex $s 0] [lindex $l 0]] [list [lindex $s end] [lindex $l 0]]]
    if {[dict get $ev switching] && [llength $l] > 1} {
        lappend pts [list [lindex $s 0] [lindex $l end]] [list [lindex $s end] [lindex $l end]]
    }
    return $pts
}

# Run every scan point of a variant, one job per cell
proc scan_variant {cells variant} {
    global share floor
    set jobs {}
    set order {}
    set ctx [dict create]
    foreach cell $cells {
        set opt [fugue::noise::char_opt $cell]
        dict set opt options [variant_options $cell $variant]
        set states [fugue::noise::states $cell $opt]
        dict set ctx $cell states $states

        # one job for each set of preset free nets
        set sets {}
        foreach ev [fugue::catalogue::events $cell] {
            set nets [dict keys [fugue::noise::preset_of $states $cell $ev]]
            if {$nets ni $sets} { lappend sets $nets }
        }
        foreach pinned $sets {
            lassign [fugue::noise::head noise_tran $cell $opt $pinned] head point
            set pts {}
            foreach ev [fugue::catalogue::events $cell] {
                set preset [fugue::noise::preset_of $states $cell $ev]
                if {[dict keys $preset] ne $pinned} { continue }
                foreach p [scan_points $cell $ev] {
                    lassign $p slew load
                    lassign [fugue::noise::event_block $cell $point $ev $slew $load 1 1 $preset] block keys tr ts
                    lappend pts [dict create block $block keys $keys wave 1 \
                        label "$cell [dict get $ev name] slew=[format %.4g [expr {$slew*1e12}]]ps load=[format %.4g [expr {$load*1e15}]]fF"]
                    lappend order [list [llength $jobs] [expr {[llength $pts] - 1}] $cell $ev $slew $load $tr]
                }
            }
            if {[llength $pts]} { lappend jobs [dict create head $head points $pts] }
        }
    }
    puts "scan $variant: [llength $order] points of [llength $cells] cells"
    set res [fugue::ngspice::run $jobs]

    # check both rails of every run at the limits, a tenth of them and ten times them
    set rows {}
    foreach o $order {
        lassign $o j k cell ev slew load tr
        set r [lindex $res $j $k]
        set t50 [expr {$fugue::noise::t0 + $tr / 2.0}]
        lassign [fugue::noise::leakage [dict get $ctx $cell states] $cell $ev] lb la
        foreach rail {vdd vss} w [fugue::noise::rails [dict get $r wave] $t50 $lb $la] {
            set d [fugue::interp::ringing $w $share $floor]
            set tenth [fugue::interp::ringing $w [expr {$share / 10.0}] [expr {$floor / 10.0}]]
            set tenfold [fugue::interp::ringing $w [expr {$share * 10.0}] [expr {$floor * 10.0}]]
            lappend rows [dict merge $d [dict create cell $cell event [dict get $ev name] slew $slew load $load rail $rail \
                tenth [dict get $tenth samples] tenfold [dict get $tenfold samples] count [expr {[llength $w] / 2}]]]
        }
    }
    return $rows
}

proc where {r} {
    format "%s %s, %.4g ps, %.4g fF, %s, %.1f to %.1f ps" [dict get $r cell] [dict get $r event] \
        [expr {[dict get $r slew] * 1e12}] [expr {[dict get $r load] * 1e15}] [string toupper [dict get $r rail]] \
        [expr {[dict get $r from] * 1e12}] [expr {[dict get $r to] * 1e12}]
}

proc magnitudes {r} {
    format "%.3g..%.3g" [expr {[dict get $r least] * 1e9}] [expr {[dict get $r greatest] * 1e9}]
}

# Longest run of ROWS, the first of equals
proc longest {rows {key samples}} {
    set best ""
    foreach r $rows {
        if {$best eq "" || [dict get $r $key] > [dict get $best $key]} { set best $r }
    }
    return $best
}

# Scan both variants
set found [dict create]
foreach variant {trap catalogue} {
    dict set found $variant [scan_variant $cells $variant]
}

# Write the full listing
set tsv [list "# Generated by flows/ringing_scan.tcl; do not edit." \
    [join {variant cell event slew_s load_F rail samples from_s to_s least_A greatest_A peak_A threshold_A samples_tenth samples_tenfold} \t]]
dict for {variant rows} $found {
    foreach r $rows {
        set f [list $variant]
        foreach k {cell event slew load rail samples from to least greatest peak threshold tenth tenfold} { lappend f [dict get $r $k] }
        lappend tsv [join $f \t]
    }
}
file mkdir [fugue::build_dir]
fugue::util::write_file [fugue::build_dir ringing_scan.tsv] "[join $tsv \n]\n"

# Write the report
set L [list "# Integration ringing scan" "" \
    "Generated by flows/ringing_scan.tcl from its own ngspice runs of the kit netlist; do not edit." \
    "Run: [fugue::report::run_line $command]." ""]
lappend L "Each event of the nine cells is run as the characterisation runs it (the noise transient, its deck and time step), at the smallest and the largest slew of its kit grid at the smallest load, and for a switching event at the largest load too." \
    "Each rail current less leakage is checked at ngspice's own time points, before any reduction." \
    "A run rings where more than $limit consecutive samples alternate in sign with a magnitude above max([fugue::util::num $share] of the waveform's peak, [fugue::util::num [expr {$floor * 1e9}]] nA), which is the limit that fugue::noise::process applies to every characterisation run." \
    "Every event is run twice: with the cell's deck options from the catalogue, and with the same options without a method, which is ngspice's default trapezoidal rule." \
    "The magnitudes of a run are its least and its greatest sample; the greatest is often the pulse's own tail where the run starts on it." ""

# per cell
lappend L "## Cells" "" \
    "| cell | catalogue options | runs | trapezoidal: rails that ring | events that ring | longest run, samples | its magnitudes nA | catalogue's method: rails that ring | longest run, samples |" \
    "|---|---|---|---|---|---|---|---|---|"
set bad 0
foreach cell $cells {
    set line {}
    foreach variant {trap catalogue} {
        set rows [lmap r [dict get $found $variant] { expr {[dict get $r cell] eq $cell ? $r : [continue]} }]
        set ring [lmap r $rows { expr {[dict get $r samples] > $limit ? $r : [continue]} }]
        set evs [lsort -unique [lmap r $ring { dict get $r event }]]
        set all [lsort -unique [lmap r $rows { dict get $r event }]]
        set top [longest $rows]
        dict set line $variant [dict create rows $rows ring $ring evs $evs all $all top $top]
    }
    set t [dict get $line trap]
    set c [dict get $line catalogue]
    set opts [variant_options $cell catalogue]
    lappend L [format "| %s | %s | %d | %d | %d of %d | %d | %s | %d | %d |" $cell [expr {$opts eq "" ? "none" : "`$opts`"}] \
        [expr {[llength [dict get $t rows]] / 2}] [llength [dict get $t ring]] [llength [dict get $t evs]] [llength [dict get $t all]] \
        [dict get $t top samples] [magnitudes [dict get $t top]] [llength [dict get $c ring]] [dict get $c top samples]]
    incr bad [llength [dict get $c ring]]
    dict set percell $cell $line
}
lappend L "" "A run is one event at one point; each run has two rails." ""

# margins
lappend L "## Margins" "" \
    "The longest run over every rail of every run, at the limits' share and floor, at a tenth of both and at ten times both:" "" \
    "| method | rails | a tenth | the limits | ten times |" "|---|---|---|---|---|"
foreach variant {trap catalogue} name {"trapezoidal" "the catalogue's"} {
    set rows [dict get $found $variant]
    lappend L [format "| %s | %d | %d | %d | %d |" $name [llength $rows] \
        [dict get [longest $rows tenth] tenth] [dict get [longest $rows] samples] [dict get [longest $rows tenfold] tenfold]]
}
set over [llength [lmap r [dict get $found trap] { expr {[dict get $r tenfold] > $limit ? 1 : [continue]} }]]
lappend L "" "With the trapezoidal rule $over rails still ring at ten times the share and the floor." ""

# catalogue ringing
lappend L "## Runs that ring with the catalogue's method" ""
set ring [lmap r [dict get $found catalogue] { expr {[dict get $r samples] > $limit ? $r : [continue]} }]
if {![llength $ring]} {
    lappend L "None: no rail of any run has more than $limit alternating samples." ""
} else {
    set ranked [lsort -integer -decreasing -index 1 [lmap r $ring { list $r [dict get $r samples] }]]
    lappend L "[llength $ring] rails ring; the 20 longest runs:" "" \
        "| where | samples | magnitudes nA | peak uA |" "|---|---|---|---|"
    foreach pair [lrange $ranked 0 19] {
        set r [lindex $pair 0]
        lappend L [format "| %s | %d | %s | %.3g |" [where $r] [dict get $r samples] [magnitudes $r] [expr {[dict get $r peak] * 1e6}]]
    }
    lappend L "" "Every run is listed in build/ringing_scan.tsv, which is not committed." ""
}

# trapezoidal ringing, three longest per cell
lappend L "## Longest runs with the trapezoidal rule" "" \
    "The three longest runs of each cell, the first of equals; the times are from the start of the transient, whose input ramp starts at [format %.0f [expr {$fugue::noise::t0 * 1e12}]] ps." "" \
    "| where | samples | magnitudes nA | peak uA |" "|---|---|---|---|"
foreach cell $cells {
    set rows [dict get $percell $cell trap rows]
    set ranked [lsort -integer -decreasing -stride 2 -index 0 [concat {*}[lmap r $rows { list [dict get $r samples] $r }]]]
    foreach {n r} [lrange $ranked 0 5] {
        if {$n <= $limit} { break }
        lappend L [format "| %s | %d | %s | %.3g |" [where $r] $n [magnitudes $r] [expr {[dict get $r peak] * 1e6}]]
    }
}
lappend L ""
fugue::util::write_file $out [join $L \n]
puts "wrote $out and [fugue::build_dir ringing_scan.tsv]"
puts "rails that ring with the catalogue's method: $bad"
exit [expr {$bad ? 1 : 0}]
