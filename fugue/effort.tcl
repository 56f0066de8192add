# Logical effort

namespace eval fugue::effort {
    # electrical efforts of the fit, and the fit's own check points
    variable fit_h {1 2 4 8 16}
    variable check_h {5 10}
    # FO4 slew search
    variable slew_start 20e-12
    variable slew_tol 0.05e-12
    variable slew_limit 10
    # second simulations
    variable tau_h {2 8}
    variable tau_tol 0.05
    variable ref_tol 0.05
    variable slope_tol 0.10
}

# ---- fits and checks ----------------------------------------------------

# Least-squares line through {x y} pairs
# Returns {slope intercept rms_residual}.
proc fugue::effort::line {xs ys what} {
    if {[llength $xs] != [llength $ys]} { fugue::fail "$what: [llength $xs] efforts against [llength $ys] delays" }
    set n [llength $xs]
    foreach x $xs { fugue::util::number $x "$what: effort" }
    if {[llength [lsort -real -unique $xs]] < 2} { fugue::fail "$what: a fit needs two efforts or more, not {$xs}" }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        fugue::util::number $y "$what: delay"
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    set a [expr {$sxy / $sxx}]
    set b [expr {$my - $a * $mx}]
    set ss 0.0
    foreach x $xs y $ys { set ss [expr {$ss + ($y - $a * $x - $b) ** 2}] }
    return [list $a $b [expr {sqrt($ss / $n)}]]
}

# Fit d / tau = g h + p
# Returns {g p rms_residual_s}.
proc fugue::effort::fit {hs ds tau what} {
    if {![string is double -strict $tau] || !($tau > 0)} { fugue::fail "$what: tau '$tau' is not a positive time" }
    lassign [line $hs $ds $what] a b res
    return [list [expr {$a / $tau}] [expr {$b / $tau}] $res]
}

# Error of a fitted delay in shares of the bound (5 % or 2 ps)
proc fugue::effort::error_ratio {dfit d} {
    return [expr {abs($dfit - $d) / [fugue::nldm::bound $d]}]
}

# Input slew equal to the output slew that it gives, by fixed point
# STEP is a command prefix that takes an input slew and returns the output
# slew.  The search settles on an input whose output lies within TOL of it,
# and one that has not settled after LIMIT steps fails.
proc fugue::effort::fo4_slew {step {start ""} {limit ""} {tol ""}} {
    variable slew_start
    variable slew_limit
    variable slew_tol
    if {$start eq ""} { set start $slew_start }
    if {$limit eq ""} { set limit $slew_limit }
    if {$tol eq ""} { set tol $slew_tol }
    set s $start
    set trail {}
    for {set k 0} {$k < $limit} {incr k} {
        set o [fugue::util::number [{*}$step $s] "FO4 slew search: output slew at input [fugue::util::num $s]"]
        lappend trail [list $s $o]
        if {abs($o - $s) <= $tol} { return [list $s $trail] }
        set s $o
    }
    set last [lindex $trail end]
    fugue::fail "FO4 slew search: not settled within $limit steps (last input [format %.3f [expr {[lindex $last 0]*1e12}]] ps, output [format %.3f [expr {[lindex $last 1]*1e12}]] ps)"
}

# Check tau against the slope of two direct runs
# Returns the ratio tau / ((d_hi - d_lo) / (h_hi - h_lo)); a ratio more than
# TOL away from 1 fails.
proc fugue::effort::tau_check {tau h_lo d_lo h_hi d_hi {tol ""}} {
    variable tau_tol
    if {$tol eq ""} { set tol $tau_tol }
    foreach v [list $tau $h_lo $d_lo $h_hi $d_hi] { fugue::util::number $v "tau check" }
    if {$h_hi <= $h_lo} { fugue::fail "tau check: efforts $h_lo and $h_hi do not rise" }
    set slope [expr {($d_hi - $d_lo) / double($h_hi - $h_lo)}]
    if {!($slope > 0)} { fugue::fail "tau check: the direct runs give a slope of [format %.4g [expr {$slope*1e12}]] ps per unit effort" }
    set ratio [expr {$tau / $slope}]
    if {abs($ratio - 1.0) > $tol} {
        fugue::fail [format "tau check: tau %.3f ps against %.3f ps from the direct runs at h = %s and %s (ratio %.3f, limit %.0f %%)" \
            [expr {$tau*1e12}] [expr {$slope*1e12}] $h_lo $h_hi $ratio [expr {$tol*100}]]
    }
    return $ratio
}

# Slope of a delay table at one input slew between two loads
# The table is interpolated linearly in slew; LOAD picks the grid interval
# of loads that holds it.
proc fugue::effort::table_slope {slews loads table slew load what} {
    if {$load < [lindex $loads 0] || $load > [lindex $loads end]} {
        fugue::fail "$what: load [format %.4g [expr {$load*1e15}]] fF lies outside the table's loads"
    }
    if {$slew < [lindex $slews 0] || $slew > [lindex $slews end]} {
        fugue::fail "$what: slew [format %.4g [expr {$slew*1e12}]] ps lies outside the table's slews"
    }
    lassign [fugue::interp::locate $loads $load] j
    set l0 [lindex $loads $j]
    set l1 [lindex $loads [expr {$j + 1}]]
    set d0 [lindex [fugue::interp::bilinear $slews $loads $table $slew $l0] 0]
    set d1 [lindex [fugue::interp::bilinear $slews $loads $table $slew $l1] 0]
    return [list [expr {($d1 - $d0) / ($l1 - $l0)}] $l0 $l1]
}

# Ratio of the fitted slope g tau / C_in to the table's slope
# Returns {ratio ok}; ok is 0 when the ratio lies more than TOL from 1.
proc fugue::effort::slope_check {fit_slope table_slope what {tol ""}} {
    variable slope_tol
    if {$tol eq ""} { set tol $slope_tol }
    fugue::util::number $fit_slope "$what: fitted slope"
    fugue::util::number $table_slope "$what: table slope"
    if {!($table_slope > 0)} { fugue::fail "$what: the table's slope is not positive" }
    set ratio [expr {$fit_slope / $table_slope}]
    return [list $ratio [expr {abs($ratio - 1.0) <= $tol}]]
}

# Compare a reported figure of the reference with its second simulation
proc fugue::effort::ref_check {what value second {tol ""}} {
    variable ref_tol
    if {$tol eq ""} { set tol $ref_tol }
    fugue::util::number $value $what
    fugue::util::number $second "$what, second simulation"
    set ratio [expr {$value / double($second)}]
    if {abs($ratio - 1.0) > $tol} {
        fugue::fail [format "%s: %.4g against %.4g from the second simulation (ratio %.3f, limit %.0f %%)" \
            $what $value $second $ratio [expr {$tol*100}]]
    }
    return $ratio
}

# ---- fugue::char_effort ---------------------------------------------------

proc fugue::char_effort {args} {
    set o [dict create -ref ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} { fugue::fail "fugue::char_effort: unknown option '$k'" }
        dict set o $k $v
    }
    if {![dict exists $fugue::S timing]} { fugue::fail "fugue::char_effort: no timing model: call fugue::char_timing first" }
    set ref [dict get $o -ref]
    set ctx [dict get $fugue::S timing]
    if {![dict exists $ctx $ref]} { fugue::fail "fugue::char_effort: -ref '$ref' is not a characterised cell of the session" }
    set res [fugue::effort::characterise $ctx $ref]
    dict set fugue::S effort $res
    set path [fugue::build_dir lib effort_[fugue::kitinfo corner_name].tsv]
    file mkdir [file dirname $path]
    fugue::util::write_file $path [fugue::effort::tsv $res]
    set left [fugue::effort::left_out_rows $res]
    puts "effort: tau [format %.3f [expr {[dict get $res tau]*1e12}]] ps, p_inv [format %.3f [dict get $res p_inv]],\
        FO4 slew [format %.2f [expr {[dict get $res slew]*1e12}]] ps; left out: [expr {[llength $left] ? "" : "none"}]"
    foreach l $left { puts "  $l" }
    return $res
}

# Kind of an arc for the slope checks
proc fugue::effort::arc_kind {cell pin} {
    set c [fugue::catalogue::get $cell]
    set kind [dict get $c kind]
    if {$kind eq "comb"} { return comb }
    return "$kind/[expr {$pin eq [dict get $c clock] ? "clock" : "data"}]"
}

# Simulate points {cell event slew load} and return their delays
# OPTS gives each cell's deck options; by default the session's own.
proc fugue::effort::delays {pts ctx {opts ""}} {
    if {$opts eq ""} {
        set opts [dict create]
        foreach p $pts {
            set cell [lindex $p 0]
            if {![dict exists $opts $cell]} { dict set opts $cell [fugue::noise::char_opt $cell] }
        }
    }
    set res [fugue::noise::simulate $pts $opts $ctx]
    set out [dict create]
    foreach p $pts {
        set r [dict get $res $p]
        foreach k {delay transition} {
            if {![dict exists $r $k]} { fugue::fail "[join $p { }]: no $k measured" }
            fugue::util::number [dict get $r $k] "[join $p { }]: $k"
        }
        dict set out $p [list [dict get $r delay] [dict get $r transition]]
    }
    return $out
}

# Slowest side state's delay among EVENTS at one slew and load
proc fugue::effort::slowest {events cell slew load got} {
    set d ""
    foreach en $events {
        set x [lindex [dict get $got [list $cell $en $slew $load]] 0]
        if {$d eq "" || $x > $d} { set d $x }
    }
    return $d
}

proc fugue::effort::characterise {ctx ref} {
    variable fit_h
    variable check_h
    variable tau_h
    set cin [dict create]
    dict for {cell c} $ctx {
        foreach pin [fugue::catalogue::get $cell inputs] {
            set cap [dict get $c tables capacitance $pin]
            dict set cin $cell $pin [expr {max([dict get $cap rise], [dict get $cap fall])}]
        }
    }

    # Reference inverter: its two edges at one load
    set rarcs [dict get $ctx $ref arcs]
    if {[fugue::catalogue::get $ref kind] ne "comb" || [llength [fugue::catalogue::get $ref inputs]] != 1
            || [dict size $rarcs] != 2} {
        fugue::fail "fugue::char_effort: -ref $ref is not an inverter of one input and two arc edges"
    }
    set rpin [lindex [fugue::catalogue::get $ref inputs] 0]
    set rcin [dict get $cin $ref $rpin]
    set ref_at [list apply {{ref rarcs ctx slew load} {
        set pts {}
        dict for {ak a} $rarcs {
            foreach en [dict get $a events] { lappend pts [list $ref $en $slew $load] }
        }
        set got [fugue::effort::delays $pts $ctx]
        set d {}
        set t {}
        foreach p $pts {
            lappend d [lindex [dict get $got $p] 0]
            lappend t [lindex [dict get $got $p] 1]
        }
        return [list [expr {([lindex $d 0] + [lindex $d 1]) / 2.0}] [expr {([lindex $t 0] + [lindex $t 1]) / 2.0}]]
    }} $ref $rarcs $ctx]

    # FO4 slew
    fugue::stage "effort FO4 slew" {
        lassign [fugue::effort::fo4_slew [list apply {{at load slew} {
            return [lindex [{*}$at $slew $load] 1]
        }} $ref_at [expr {4.0 * $rcin}]]] slew trail
    }

    # tau and p_inv
    fugue::stage "effort reference" {
        set ds {}
        foreach h $fit_h { lappend ds [lindex [{*}$ref_at $slew [expr {$h * $rcin}]] 0] }
        lassign [line $fit_h $ds "$ref effort fit"] tau b rres
        set p_inv [expr {$b / $tau}]
        set fo1 [lindex $ds [lsearch -exact $fit_h 1]]
        set fo4 [lindex $ds [lsearch -exact $fit_h 4]]

        # Second simulation of tau, the FO4 delay and slew and p_inv: runs at
        # a quarter of the time step, so their decks, time steps and cache
        # entries are their own
        set shs [lsort -real -unique [concat $tau_h 4]]
        set tpts {}
        foreach h $shs {
            dict for {ak a} $rarcs {
                foreach en [dict get $a events] { lappend tpts [list $ref $en $slew [expr {$h * $rcin}]] }
            }
        }
        set opts [dict create $ref [fugue::noise::char_opt $ref]]
        lassign [fugue::noise::simulate_once $tpts $opts $ctx 1 0 4] tgot
        set second [dict create]
        foreach h $shs {
            set d 0.0
            set t 0.0
            foreach p $tpts {
                if {[lindex $p 3] != $h * $rcin} { continue }
                set d [expr {$d + [dict get $tgot $p delay] / 2.0}]
                set t [expr {$t + [dict get $tgot $p transition] / 2.0}]
            }
            dict set second $h [list $d $t]
        }
        lassign $tau_h h_lo h_hi
        set d_lo [lindex [dict get $second $h_lo] 0]
        set d_hi [lindex [dict get $second $h_hi] 0]
        set tau_ratio [tau_check $tau $h_lo $d_lo $h_hi $d_hi]
        set tau2 [expr {($d_hi - $d_lo) / double($h_hi - $h_lo)}]
        set checks [dict create \
            fo4 [ref_check "$ref FO4 delay" $fo4 [lindex [dict get $second 4] 0]] \
            slew [ref_check "$ref FO4 slew" $slew [lindex [dict get $second 4] 1]] \
            p_inv [ref_check "$ref p_inv" $p_inv [expr {$d_lo / $tau2 - $h_lo}]]]
    }

    # Arc edges at every effort
    set hs [lsort -real [concat $fit_h $check_h]]
    set pts {}
    set todo {}
    dict for {cell c} $ctx {
        if {$cell ne $ref && [fugue::catalogue::get $cell kind] eq "comb"} { continue }
        dict for {ak a} [dict get $c arcs] {
            if {[dict get $a status] ne "ok"} { continue }
            set pin [dict get $a pin]
            lappend todo [list $cell $ak]
            foreach h $hs {
                foreach en [dict get $a events] {
                    lappend pts [list $cell $en $slew [expr {$h * [dict get $cin $cell $pin]}]]
                }
            }
        }
    }
    set pts [lsort -unique $pts]
    fugue::stage "effort arcs ([llength $pts] points)" {
        set got [delays $pts $ctx]
    }

    # Fit each arc edge and check it at its own efforts
    set fits {}
    foreach t $todo {
        lassign $t cell ak
        set a [dict get $ctx $cell arcs $ak]
        set pin [dict get $a pin]
        set c_in [dict get $cin $cell $pin]
        set dh [dict create]
        foreach h $hs { dict set dh $h [slowest [dict get $a events] $cell $slew [expr {$h * $c_in}] $got] }
        set fd {}
        foreach h $fit_h { lappend fd [dict get $dh $h] }
        lassign [fit $fit_h $fd $tau "$cell $ak"] g p res
        set worst {}
        foreach h $hs {
            set dfit [expr {($g * $h + $p) * $tau}]
            lappend worst [list [error_ratio $dfit [dict get $dh $h]] $h]
        }
        lassign [fugue::util::worst $worst] err err_h
        lappend fits [dict create cell $cell arc $ak pin $pin out [dict get $a out] edge [dict get $a out_edge] \
            kind [arc_kind $cell $pin] g $g p $p residual $res c_in $c_in delays $dh \
            error $err error_h $err_h status [expr {$err <= 1.0 ? "ok" : "left_out"}]]
    }

    # Second simulation of the slopes: one arc edge of each kind against
    # its own delay table between the loads that hold h = 4
    set slopes {}
    set kinds [dict create]
    foreach f $fits {
        if {[dict get $f status] ne "ok" || [dict exists $kinds [dict get $f kind]]} { continue }
        set cell [dict get $f cell]
        set ak [dict get $f arc]
        dict set kinds [dict get $f kind] 1
        set tab [dict get $ctx $cell tables arcs $ak]
        set what "$cell [dict get $f pin] -> [dict get $f out] [dict get $f edge] slope"
        lassign [table_slope [dict get $tab slews] [dict get $tab loads] [dict get $tab delay] \
            $slew [expr {4.0 * [dict get $f c_in]}] $what] tslope l0 l1
        set fslope [expr {[dict get $f g] * $tau / [dict get $f c_in]}]
        lassign [slope_check $fslope $tslope $what] r ok
        lappend slopes [dict create cell $cell arc $ak pin [dict get $f pin] out [dict get $f out] \
            edge [dict get $f edge] kind [dict get $f kind] fit $fslope table $tslope \
            load_lo $l0 load_hi $l1 ratio $r ok $ok]
    }

    return [dict create ref $ref ref_pin $rpin ref_cin $rcin slew $slew slew_trail $trail tau $tau p_inv $p_inv \
        fo1 $fo1 fo4 $fo4 ref_residual $rres tau_h $tau_h second $second tau_ratio $tau_ratio checks $checks \
        fit_h $fit_h check_h $check_h fits $fits slopes $slopes]
}

# ---- outputs --------------------------------------------------------------

# Arc name in keys and tables: PIN_OUT
proc fugue::effort::arc_name {f} {
    return "[dict get $f pin]_[dict get $f out]"
}

# Table of the written fits
proc fugue::effort::tsv {res} {
    set L [list "# generated by fugue::char_effort; do not edit"]
    lappend L [join {cell arc related_pin output_edge g p tau_ps c_in_fF slew_ps h_min h_max fit_residual_ps} \t]
    set tau [dict get $res tau]
    foreach f [dict get $res fits] {
        if {[dict get $f status] ne "ok"} { continue }
        lappend L [format "%s\t%s\t%s\t%s\t%.6f\t%.6f\t%.6f\t%.6f\t%.6f\t%s\t%s\t%.6f" [dict get $f cell] [arc_name $f] \
            [dict get $f pin] [dict get $f edge] [dict get $f g] [dict get $f p] [expr {$tau*1e12}] \
            [expr {[dict get $f c_in]*1e15}] [expr {[dict get $res slew]*1e12}] \
            [lindex [dict get $res fit_h] 0] [lindex [dict get $res fit_h] end] [expr {[dict get $f residual]*1e12}]]
    }
    return "[join $L \n]\n"
}

# Read an effort table
# Returns a dict by {cell arc edge} of dicts with the columns' values.
proc fugue::effort::read_tsv {path} {
    if {![file readable $path]} { fugue::fail "effort table $path: missing" }
    set cols {cell arc related_pin output_edge g p tau_ps c_in_fF slew_ps h_min h_max fit_residual_ps}
    set out [dict create]
    set head 0
    set n 0
    foreach l [split [fugue::util::read_file $path] \n] {
        incr n
        if {$l eq "" || [string index $l 0] eq "#"} { continue }
        set f [split $l \t]
        if {!$head} {
            if {$f ne $cols} { fugue::fail "$path:$n: not the effort table's header" }
            set head 1
            continue
        }
        if {[llength $f] != [llength $cols]} { fugue::fail "$path:$n: [llength $f] fields, not [llength $cols]" }
        set row [dict create]
        foreach k $cols v $f {
            if {$k ni {cell arc related_pin output_edge}} { fugue::util::number $v "$path:$n: $k" }
            dict set row $k $v
        }
        if {[dict get $row output_edge] ni {rise fall}} { fugue::fail "$path:$n: output edge '[dict get $row output_edge]'" }
        set key [list [dict get $row cell] [dict get $row arc] [dict get $row output_edge]]
        if {[dict exists $out $key]} { fugue::fail "$path:$n: a second row of {$key}" }
        dict set out $key $row
    }
    if {!$head} { fugue::fail "$path: no header" }
    return $out
}

# Left-out keys with their measured errors, and the slope checks missed
proc fugue::effort::left_out_rows {res} {
    set out {}
    foreach f [dict get $res fits] {
        if {[dict get $f status] eq "ok"} { continue }
        lappend out [list "left_out:effort/[dict get $f cell]/[arc_name $f]/[dict get $f edge]" \
            [format "fit error %.3f of the bound at h = %s" [dict get $f error] [dict get $f error_h]]]
    }
    foreach s [dict get $res slopes] {
        if {[dict get $s ok]} { continue }
        lappend out [list "miss:effort/slope/[dict get $s cell]/[arc_name $s]/[dict get $s edge]" \
            [format "fitted slope %.3f ps/fF against the delay table's %.3f ps/fF between %.3f and %.3f fF (ratio %.3f)" \
                [expr {[dict get $s fit]*1e-3}] [expr {[dict get $s table]*1e-3}] \
                [expr {[dict get $s load_lo]*1e15}] [expr {[dict get $s load_hi]*1e15}] [dict get $s ratio]]]
    }
    return $out
}
