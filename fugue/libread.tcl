# Liberty reader

namespace eval fugue::libread {
    variable files   ;# path -> dict {text lines starts}
    array set files {}
}

# Read a Liberty file, through zcat when gzipped
proc fugue::libread::text_of {path} {
    variable files
    if {[info exists files($path)]} { return [dict get $files($path) text] }
    if {![file readable $path]} { fugue::fail "Liberty file $path: missing or unreadable" }
    if {[string match *.gz $path]} {
        if {[catch {exec zcat $path} text]} { fugue::fail "Liberty file $path: zcat failed: $text" }
    } else {
        set text [fugue::util::read_file $path]
    }

    # Index the line starts
    set starts [list 0]
    foreach {m} [regexp -all -indices -inline {\n} $text] {
        lappend starts [expr {[lindex $m 0] + 1}]
    }
    set files($path) [dict create text $text starts $starts]
    return $text
}

# Return the line number of OFFSET in PATH
proc fugue::libread::line_of {path offset} {
    variable files
    set starts [dict get $files($path) starts]
    # Search for the last line start at or before OFFSET
    set lo 0
    set hi [expr {[llength $starts] - 1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi + 1) / 2}]
        if {[lindex $starts $mid] <= $offset} { set lo $mid } else { set hi [expr {$mid - 1}] }
    }
    return [expr {$lo + 1}]
}

# Split TEXT into {token offset} pairs, offsets counted from BASE
proc fugue::libread::tokens {text base} {
    set re {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|\\\n|[{}();:,]|[^\s{}();:,"\\]+}
    set out {}
    foreach m [regexp -all -indices -inline $re $text] {
        lassign $m a b
        set tok [string range $text $a $b]
        set c [string index $tok 0]
        # Drop comments and line continuations
        if {$c eq "/" && ([string index $tok 1] eq "*" || [string index $tok 1] eq "/")} { continue }
        if {$c eq "\\"} { continue }
        lappend out [list $tok [expr {$base + $a}]]
    }
    return $out
}

# Parse one group body into {group next_index}
# A group is a dict of type, args, line, attrs ({name value line} each) and
# groups. KEEPVALUES 0 drops every values attribute, so that no table value of
# a kit Liberty is read. PARTIAL 1 accepts a body cut short, as the header is.
proc fugue::libread::parse_body {path toks i type args line keepvalues {partial 0}} {
    set attrs {}
    set groups {}
    set n [llength $toks]
    while {1} {
        if {$i >= $n} {
            if {$partial || $type eq "file"} { break }
            fugue::fail "$path:$line: group $type ([join $args ,]) is not closed (truncated group)"
        }
        lassign [lindex $toks $i] tok off
        if {$tok eq "\}"} { incr i; break }
        set name $tok
        set nline [line_of $path $off]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
            fugue::fail "$path:$nline: unexpected '$name' where an attribute or group name should be"
        }
        incr i
        if {$i >= $n} {
            if {$partial} { break }
            fugue::fail "$path:$nline: file ends after '$name' (truncated group)"
        }
        set sep [lindex $toks $i 0]
        if {$sep eq ":"} {
            # Simple attribute
            # A line end may close it in place of ';', as in the kit's
            # INVBUF Liberty, where 'area : 0.04374' has none.
            incr i
            set val {}
            while {$i < $n && [lindex $toks $i 0] ni {; \}}} {
                if {[llength $val] == 1 && [line_of $path [lindex $toks $i 1]] > [line_of $path [lindex $toks $i-1 1]]} {
                    break
                }
                lappend val [lindex $toks $i 0]
                incr i
            }
            if {$i >= $n} {
                if {$partial} { break }
                fugue::fail "$path:$nline: attribute '$name' is not ended by ';' (truncated group)"
            }
            if {[lindex $toks $i 0] eq ";"} { incr i }
            if {[llength $val] != 1} {
                fugue::fail "$path:$nline: attribute '$name' has no single value"
            }
            lappend attrs [list $name [unquote [lindex $val 0]] $nline]
        } elseif {$sep eq "("} {
            # Complex attribute or group
            incr i
            set gargs {}
            set cur {}
            while {$i < $n && [lindex $toks $i 0] ne ")"} {
                set t [lindex $toks $i 0]
                if {$t eq ","} {
                    lappend gargs [join $cur " "]
                    set cur {}
                } else {
                    lappend cur [unquote $t]
                }
                incr i
            }
            if {$i >= $n} {
                if {$partial} { break }
                fugue::fail "$path:$nline: '$name (' is not closed (truncated group)"
            }
            if {[llength $cur] || [llength $gargs]} { lappend gargs [join $cur " "] }
            incr i
            if {$i < $n && [lindex $toks $i 0] eq "\{"} {
                incr i
                lassign [parse_body $path $toks $i $name $gargs $nline $keepvalues $partial] g i
                lappend groups $g
            } else {
                if {$i < $n && [lindex $toks $i 0] eq ";"} { incr i }
                if {$name eq "values" && !$keepvalues} { continue }
                lappend attrs [list $name $gargs $nline]
            }
        } else {
            fugue::fail "$path:$nline: '$name' is followed by '$sep', not ':' or '('"
        }
    }
    return [list [dict create type $type args $args line $line attrs $attrs groups $groups] $i]
}

# Strip one pair of double quotes
proc fugue::libread::unquote {t} {
    if {[string index $t 0] eq "\"" && [string index $t end] eq "\""} {
        return [string range $t 1 end-1]
    }
    return $t
}

# Parse a whole Liberty file into its library group
proc fugue::libread::parse {path {keepvalues 1}} {
    set text [text_of $path]
    set toks [tokens $text 0]
    if {[llength $toks] < 4 || [lindex $toks 0 0] ne "library"} {
        fugue::fail "$path:1: not a Liberty library (no 'library (' group)"
    }
    lassign [parse_body $path $toks 0 file {} 1 $keepvalues] top i
    set libs [dict get $top groups]
    if {[llength $libs] != 1} { fugue::fail "$path: expected one library group" }
    return [lindex $libs 0]
}

# Return the first attribute NAME of group G, or the default when one is given
proc fugue::libread::attr {g name args} {
    foreach a [dict get $g attrs] {
        if {[lindex $a 0] eq $name} { return [lindex $a 1] }
    }
    if {[llength $args]} { return [lindex $args 0] }
    fugue::fail "no attribute $name in $g"
}

# Return the line of attribute NAME, or of group G
proc fugue::libread::attr_line {g name} {
    foreach a [dict get $g attrs] {
        if {[lindex $a 0] eq $name} { return [lindex $a 2] }
    }
    return [dict get $g line]
}

# List the child groups of G of TYPE
proc fugue::libread::subgroups {g type} {
    set out {}
    foreach c [dict get $g groups] {
        if {[dict get $c type] eq $type} { lappend out $c }
    }
    return $out
}

# Split a Liberty list string ("1, 2, 3") into numbers
proc fugue::libread::numbers {s where} {
    set out {}
    foreach x [split [string map {"\"" "" "\\" ""} $s] ", \t\n"] {
        if {$x eq ""} { continue }
        lappend out [fugue::util::number $x $where]
    }
    return $out
}

# Kit Liberty header and cells

# Read the header of a kit Liberty
# Each unit is kept as read and in SI (time_si, voltage_si, current_si,
# power_si, res_si, cap_si).
proc fugue::libread::header {path} {
    set text [text_of $path]
    # Count the braces of the whole file, because the header alone would not
    # show a truncated group further down.
    set open [regexp -all {\{} $text]
    set close [regexp -all {\}} $text]
    if {$open != $close} {
        set last [llength [dict get $fugue::libread::files($path) starts]]
        fugue::fail "$path:$last: $open '\{' against $close '\}' (truncated group)"
    }

    # Cut the text at the first cell group
    if {[regexp -indices {\n\s*cell\s*\(} $text m]} {
        set stop [lindex $m 0]
    } else {
        set stop [string length $text]
    }
    set toks [tokens [string range $text 0 $stop] 0]
    if {[lindex $toks 0 0] ne "library"} {
        fugue::fail "$path:1: not a Liberty library (no 'library (' group)"
    }

    # Parse the library group up to its first cell
    set i 0
    while {$i < [llength $toks] && [lindex $toks $i 0] ne "\{"} { incr i }
    incr i
    lassign [parse_body $path $toks $i library {} 1 0 1] lib
    set h [dict create file $path]
    set libline [dict get $lib line]

    # Read the units
    foreach {key unit} {time_unit time voltage_unit voltage current_unit current
                        leakage_power_unit power pulling_resistance_unit res} {
        set raw [attr $lib $key ""]
        if {$raw eq ""} {
            fugue::fail "$path:[expr {[line_of $path $stop]}]: header has no $key"
        }
        dict set h $key $raw
        dict set h ${unit}_si [unit_si $raw $path [attr_line $lib $key]]
    }

    # Read capacitive_load_unit (1,ff)
    set cl [attr $lib capacitive_load_unit ""]
    if {[llength $cl] != 2} {
        fugue::fail "$path:[line_of $path $stop]: header has no capacitive_load_unit (value, unit)"
    }
    dict set h capacitive_load_unit $cl
    dict set h cap_si [unit_si "[lindex $cl 0][lindex $cl 1]" $path [attr_line $lib capacitive_load_unit]]

    # Read the thresholds and nominal conditions
    foreach key {input_threshold_pct_rise input_threshold_pct_fall
                 output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                 slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                 slew_derate_from_library nom_voltage nom_temperature nom_process} {
        set raw [attr $lib $key ""]
        set ln [attr_line $lib $key]
        if {$raw eq ""} { fugue::fail "$path:[line_of $path $stop]: header has no $key" }
        if {![string is double -strict $raw]} {
            fugue::fail "$path:$ln: $key '$raw' is not a number"
        }
        dict set h $key [expr {double($raw)}]
    }

    # Check the thresholds are percentages
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
                 output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                 slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        set v [dict get $h $key]
        if {$v <= 0 || $v >= 100} {
            fugue::fail "$path:[attr_line $lib $key]: $key $v is not a percentage between 0 and 100"
        }
    }

    # Keep the k_* derating factors as read
    set k {}
    foreach a [dict get $lib attrs] {
        if {[string match k_* [lindex $a 0]]} { lappend k [lindex $a 0] [lindex $a 1] }
    }
    dict set h derate $k

    # Keep every library attribute and voltage_map as read
    set copy {}
    foreach a [dict get $lib attrs] {
        lappend copy [lindex $a 0] [lindex $a 1]
    }
    dict set h attrs $copy
    set vmaps {}
    foreach a [dict get $lib attrs] {
        if {[lindex $a 0] eq "voltage_map"} { lappend vmaps [lindex $a 1] }
    }
    dict set h voltage_map $vmaps

    # Read the first operating_conditions and the table templates
    set oc [subgroups $lib operating_conditions]
    if {[llength $oc]} {
        set g [lindex $oc 0]
        dict set h operating_conditions [dict create name [lindex [dict get $g args] 0] \
            process [attr $g process 1] temperature [attr $g temperature 25] voltage [attr $g voltage 0]]
    }
    dict set h templates {}
    foreach g [concat [subgroups $lib lu_table_template] [subgroups $lib power_lut_template]] {
        set t [dict create]
        foreach a [dict get $g attrs] { dict set t [lindex $a 0] [lindex $a 1] }
        dict set h templates [lindex [dict get $g args] 0] $t
    }
    return $h
}

# Convert a unit (1ps) to its SI value
proc fugue::libread::unit_si {raw path line} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 "" 1}
    if {![regexp {^([0-9.eE+-]+)\s*([fpnumkM]?)(s|F|f|ff|pf|V|A|W|ohm)$} $raw -> n pre base]} {
        # Capacitance in other letter cases (1FF)
        if {[regexp -nocase {^([0-9.eE+-]+)\s*(f|p)f$} $raw -> n pre]} {
            return [expr {$n * [dict get $scale [string tolower $pre]]}]
        }
        if {[regexp {^([0-9.eE+-]+)\s*([fpnumkM]?)ohm$} $raw -> n pre]} {
            return [expr {$n * [dict get $scale $pre]}]
        }
        fugue::fail "$path:$line: unit '$raw' is not understood"
    }
    if {$base in {ff pf}} { return [expr {$n * [dict get $scale [string index $base 0]]}] }
    if {![string is double -strict $n]} { fugue::fail "$path:$line: unit '$raw' is not understood" }
    return [expr {$n * [dict get $scale $pre]}]
}

# Return the text of CELL's group in PATH and its offset, or {}
proc fugue::libread::cell_text {path cell} {
    set text [text_of $path]
    set re "\n\\s*cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices $re $text m]} { return {} }
    set a [expr {[lindex $m 0] + 1}]

    # Find the matching close brace
    set depth 0
    set n [string length $text]
    set i [string first "\{" $text $a]
    set j $i
    while {$j < $n} {
        set nb [string first "\{" $text [expr {$j + 1}]]
        set cb [string first "\}" $text [expr {$j + 1}]]
        if {$cb < 0} { fugue::fail "$path:[line_of $path $a]: cell ($cell) is not closed (truncated group)" }
        if {$nb >= 0 && $nb < $cb} { incr depth; set j $nb } else {
            if {$depth == 0} { set j $cb; break }
            incr depth -1; set j $cb
        }
    }
    return [list [string range $text $a $j] $a]
}

# CELL's group of Liberty PATH, its table values kept
proc fugue::libread::cell_group {path cell} {
    lassign [cell_text $path $cell] text base
    if {$text eq ""} { fugue::fail "$path: no cell $cell" }
    lassign [parse_body $path [tokens $text $base] 0 file {} 1 1 0] top
    return [lindex [dict get $top groups] 0]
}

# Two-axis table TB of Liberty PATH in SI, checked against its index:
# {slews S loads C values {{...} ...}}; WHERE names it in a failure
proc fugue::libread::table_si {path tb header where} {
    set ix [table_index $path $tb $header {}]
    foreach k {index_1 index_2} {
        if {![dict exists $ix $k]} { fugue::fail "$where: no $k" }
    }
    set rows [lmap r [attr $tb values] { numbers $r $where }]
    if {[llength $rows] != [llength [dict get $ix index_1]]} {
        fugue::fail "$where: [llength $rows] rows of values for [llength [dict get $ix index_1]] slews"
    }
    foreach r $rows {
        if {[llength $r] != [llength [dict get $ix index_2]]} {
            fugue::fail "$where: a row of [llength $r] values for [llength [dict get $ix index_2]] loads"
        }
    }
    set ts [dict get $header time_si]
    return [dict create slews [lmap x [dict get $ix index_1] { expr {$x * $ts} }] \
        loads [lmap x [dict get $ix index_2] { expr {$x * [dict get $header cap_si]} }] \
        values [lmap r $rows { lmap x $r { expr {$x * $ts} } }]]
}

# Read CELL of a kit Liberty without its table values
proc fugue::libread::cell {path cell header} {
    lassign [cell_text $path $cell] ctext base
    if {$ctext eq ""} { return {} }
    set toks [tokens $ctext $base]
    lassign [parse_body $path $toks 0 file {} 1 0] top
    set g [lindex [dict get $top groups] 0]
    set out [dict create name $cell file $path line [dict get $g line] area [attr $g area 0]]
    set pins [dict create]
    set tables {}
    foreach p [subgroups $g pin] {
        set pn [lindex [dict get $p args] 0]
        set pd [dict create direction [attr $p direction ""]]
        foreach k {function clock capacitance state_function clock_gate_clock_pin clock_gate_enable_pin
                   clock_gate_test_pin clock_gate_out_pin} {
            set v [attr $p $k ""]
            if {$v ne ""} { dict set pd $k $v }
        }
        dict set pins $pn $pd

        # Index grids of the timing and internal_power tables
        foreach t [subgroups $p timing] {
            set rel [attr $t related_pin ""]
            set tt [attr $t timing_type combinational]
            set when [attr $t when ""]
            foreach tb [dict get $t groups] {
                lappend tables [table_index $path $tb $header [dict create pin $pn related $rel \
                    timing_type $tt when $when kind [dict get $tb type] group timing]]
            }
        }
        foreach ip [subgroups $p internal_power] {
            set rel [attr $ip related_pin ""]
            set when [attr $ip when ""]
            set pg [attr $ip related_pg_pin ""]
            foreach tb [dict get $ip groups] {
                lappend tables [table_index $path $tb $header [dict create pin $pn related $rel \
                    timing_type "" when $when kind [dict get $tb type] group internal_power pg $pg]]
            }
        }
    }
    dict set out pins $pins
    dict set out tables $tables

    # Sequential groups
    foreach kind {ff latch statetable} {
        set gs [subgroups $g $kind]
        if {[llength $gs]} {
            set sg [lindex $gs 0]
            set d [dict create vars [dict get $sg args]]
            foreach a [dict get $sg attrs] { dict set d [lindex $a 0] [lindex $a 1] }
            dict set out $kind $d
        }
    }
    return $out
}

# Take a table's index_1 and index_2, from the table or its template
proc fugue::libread::table_index {path tb header info} {
    set tmpl [lindex [dict get $tb args] 0]
    set t [dict merge $info [dict create template $tmpl line [dict get $tb line]]]
    set tdef [expr {[dict exists $header templates $tmpl] ? [dict get $header templates $tmpl] : {}}]
    foreach ix {index_1 index_2} {
        set v ""
        foreach a [dict get $tb attrs] {
            if {[lindex $a 0] eq $ix} { set v [lindex $a 1 0] }
        }
        if {$v eq "" && [dict exists $tdef $ix]} { set v [lindex [dict get $tdef $ix] 0] }
        if {$v ne ""} {
            dict set t $ix [numbers $v "$path:[dict get $tb line]: $ix"]
        }
    }
    return $t
}
