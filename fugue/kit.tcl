# Kit registry

namespace eval fugue::kitdb {
    # Kits installed on this machine
    variable kits {asap7}
}

# Read environment variable VAR, or DEFAULT when unset or empty
proc fugue::kitdb::env_path {var default} {
    if {[info exists ::env($var)] && $::env($var) ne ""} { return $::env($var) }
    return $default
}

proc fugue::kit {name args} {
    if {$name ni $fugue::kitdb::kits} {
        fugue::fail "fugue::kit: no kit '$name' (known: [join $fugue::kitdb::kits {, }])"
    }
    # Check the options
    set o [dict create -corner TT -flavour R -temp 25 -vdd ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} { fugue::fail "fugue::kit: unknown option '$k' (known: [dict keys $o])" }
        dict set o $k $v
    }
    set corner [dict get $o -corner]
    set flavour [dict get $o -flavour]
    set temp [dict get $o -temp]
    if {$corner ni {TT FF SS}} { fugue::fail "fugue::kit $name: no corner '$corner' (TT FF SS)" }
    if {$flavour ni {R L SL}} { fugue::fail "fugue::kit $name: no flavour '$flavour' (R L SL)" }
    set vt [dict get {R RVT L LVT SL SLVT} $flavour]
    if {![string is double -strict $temp]} { fugue::fail "fugue::kit $name: -temp '$temp' is not a number" }

    # Resolve the kit files
    set pdk [fugue::kitdb::env_path PDK_ROOT /opt/pdk]
    set flow [fugue::kitdb::env_path FLOW_HOME /opt/orfs/flow]
    set k [dict create name $name corner $corner flavour $flavour vt $vt temp [expr {double($temp)}] \
        suffix _ASAP7_75t_$flavour]
    dict set k model [file join $pdk asap7 models ngspice 7nm_$corner.pm]
    dict set k osdi [file join $pdk asap7 models osdi bsimcmg.osdi]
    dict set k netlist [file join $pdk asap7 netlist asap7sc7p5t_28_$flavour.sp]
    dict set k lef [file join $flow platforms asap7 lef asap7sc7p5t_28_${flavour}_1x_220121a.lef]
    foreach f {model osdi netlist lef} {
        if {![file readable [dict get $k $f]]} {
            fugue::fail "fugue::kit $name -corner $corner -flavour $flavour: missing $f file [dict get $k $f]"
        }
    }

    # Pick the newest NLDM Liberty of each group
    set dir [file join $flow platforms asap7 lib NLDM]
    set libs [dict create]
    foreach f [lsort [glob -nocomplain -directory $dir asap7sc7p5t_*_${vt}_${corner}_nldm_*.lib*]] {
        if {![regexp "asap7sc7p5t_(\[A-Z0-9\]+)_${vt}_${corner}_nldm_(\[0-9\]+)\\.lib(\\.gz)?\$" [file tail $f] -> grp date]} {
            continue
        }
        if {![dict exists $libs $grp] || [lindex [dict get $libs $grp] 0] < $date} {
            dict set libs $grp [list $date $f]
        }
    }
    if {[dict size $libs] == 0} {
        fugue::fail "fugue::kit $name -corner $corner -flavour $flavour: no kit Liberty asap7sc7p5t_*_${vt}_${corner}_nldm_*.lib under $dir"
    }
    set files {}
    dict for {grp v} $libs { lappend files [lindex $v 1] }
    dict set k libs $files

    # Read the header from the first file only. The other groups are assumed
    # to share it and are not checked against it.
    set h [fugue::libread::header [lindex $files 0]]
    dict set k header $h

    # Take VDD from -vdd or the header's nom_voltage
    set vdd [dict get $o -vdd]
    if {$vdd eq ""} {
        set vdd [dict get $h nom_voltage]
    } elseif {![string is double -strict $vdd] || $vdd <= 0} {
        fugue::fail "fugue::kit $name: -vdd '$vdd' is not a voltage"
    }
    dict set k vdd [expr {double($vdd)}]
    dict set k corner_name [string tolower "${corner}_${flavour}_[fugue::kitdb::temp_word $temp]"]

    # Set the session's kit and drop its cells and noise model
    dict set fugue::S kit $k
    dict unset fugue::S cells
    dict unset fugue::S noise
    dict unset fugue::S kitcells
    dict unset fugue::S points
    dict unset fugue::S timing
    dict unset fugue::S seed
    return $k
}

# A temperature as a word of a corner's name: a whole number as it is, a
# negative one with m for its sign (m40), a fraction with p for its point
# (25p5), so that no two temperatures share a name
proc fugue::kitdb::temp_word {temp} {
    if {![string is double -strict $temp]} { fugue::fail "temperature '$temp' is not a number" }
    set t [expr {double($temp)}]
    set sign [expr {$t < 0 ? "m" : ""}]
    set a [expr {abs($t)}]
    if {$a == floor($a)} { return "$sign[expr {wide($a)}]" }
    # the shortest decimal that reads back as the same number
    set text [string trimright [format %.12f $a] 0]
    if {double($text) != $a} { set text [format %.17g $a] }
    if {[string match *e* $text]} { fugue::fail "temperature '$temp' has no short decimal name" }
    return "$sign[string map {. p} $text]"
}

# Return the session's kit, or one KEY of it
proc fugue::kitinfo {{key ""}} {
    if {![dict exists $fugue::S kit]} { fugue::fail "no kit: call fugue::kit first" }
    if {$key eq ""} { return [dict get $fugue::S kit] }
    return [dict get $fugue::S kit $key]
}

# Find the kit Liberty that holds CELL
proc fugue::kitdb::lib_of {cell} {
    foreach f [fugue::kitinfo libs] {
        set t [fugue::libread::text_of $f]
        if {[regexp "\n\\s*cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $t]} { return $f }
    }
    fugue::fail "cell $cell: not in the kit Liberty of corner [fugue::kitinfo corner] flavour [fugue::kitinfo flavour]"
}

# Read CELL from the kit Liberty, once per session
proc fugue::kitdb::cell {cell} {
    if {[dict exists $fugue::S kitcells $cell]} { return [dict get $fugue::S kitcells $cell] }
    set f [lib_of $cell]
    set h [fugue::libread::header $f]
    set c [fugue::libread::cell $f $cell $h]
    dict set fugue::S kitcells $cell $c
    return $c
}

# Read CELL's width and height (um) from the LEF
proc fugue::kitdb::lef_size {cell} {
    set t [fugue::util::read_file [fugue::kitinfo lef]]
    set a [string first "MACRO $cell\n" $t]
    set e [string first "END $cell" $t $a]
    set s [string first "SIZE " $t $a]
    if {$a < 0 || $s < 0 || $s > $e
        || [scan [string range $t $s [expr {$s + 60}]] "SIZE %f BY %f" w h] != 2} {
        fugue::fail "cell $cell: no MACRO with SIZE in [fugue::kitinfo lef]"
    }
    return [list $w $h]
}
