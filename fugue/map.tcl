# Yosys map and Icarus check

namespace eval fugue::map {
    # Mapped designs and their RTL, from the project root
    variable designs {
        shreg8 tests/cases/shreg8_rtl.v
        map_logic tests/cases/map_logic.v
    }
    variable script synth/map.ys
    variable testbench tests/cases/map_tb.v

    # ABC warnings with a known reason: text, the log line before it, reason
    variable abc_known {
        {The network is combinational (run "fraig" or "fraig_sweep").}
        {ABC: + scorr}
        {Yosys keeps the flops and hands ABC only the logic between them, so the network has no latch and scorr (sequential signal correspondence) has nothing to merge.}
    }

    # Icarus messages about the kit's models with a known reason
    variable icarus_known {
        {sorry: ifnone with an edge-sensitive path is not supported.}
        {The kit's set-reset flop models put ifnone on edge-sensitive specify paths, which Icarus cannot parse. The simulation runs without -gspecify, so every specify path is ignored and the function is unchanged.}
    }
}

# Run a command in DIR with stderr merged and ENV set, as {code output errorcode}
proc fugue::map::run_in {dir env cmd} {
    set saved {}
    foreach {k v} $env {
        lappend saved $k [expr {[info exists ::env($k)] ? [list $::env($k)] : {}}]
        set ::env($k) $v
    }
    set here [pwd]
    try {
        cd $dir
        set code [catch {exec {*}$cmd 2>@1} out opts]
    } finally {
        cd $here
        foreach {k v} $saved {
            if {[llength $v]} { set ::env($k) [lindex $v 0] } else { unset ::env($k) }
        }
    }
    return [list $code $out [expr {$code ? [dict get $opts -errorcode] : ""}]]
}

# Raise the failure of a command run by run_in
proc fugue::map::exec_failure {tool out ec {where ""}} {
    set lines [split [string trimright $out] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} { set lines [lrange $lines 0 end-1] }
    set last [lrange $lines end-4 end]
    switch -- [lindex $ec 0] {
        CHILDSTATUS { set how "exited with status [lindex $ec 2]" }
        CHILDKILLED { set how "crashed ([lindex $ec 2])" }
        default { set how "did not run" }
    }
    fugue::fail "$tool $how$where[expr {[llength $last] ? ": [join $last { | }]" : ""}]"
}

# Cells of Liberty file LIB, as cell -> pin names
proc fugue::map::library_cells {lib} {
    set g [fugue::libread::parse $lib 0]
    set cells [dict create]
    foreach c [fugue::libread::subgroups $g cell] {
        set pins {}
        foreach p [fugue::libread::subgroups $c pin] {
            lappend pins {*}[lmap a [dict get $p args] {fugue::libread::unquote $a}]
        }
        dict set cells [fugue::libread::unquote [lindex [dict get $c args] 0]] $pins
    }
    if {![dict size $cells]} { fugue::fail "$lib: the library holds no cell" }
    return $cells
}

# Check a Yosys log and console output; return the ABC warnings
# Each warning is a dict of line, text and reason.
proc fugue::map::check_log {log {console ""}} {
    variable abc_known
    if {![file exists $log]} { fugue::fail "Yosys log $log: missing" }
    set text [fugue::util::read_file $log]
    if {[string trim $text] eq ""} { fugue::fail "Yosys log $log: empty" }

    set warnings {}
    set ended 0
    set prev ""
    set n 0
    foreach l [split $text \n] {
        incr n
        if {[regexp {^ABC: Warning: (.*?)\s*$} $l -> msg]} {
            set reason ""
            foreach {known before why} $abc_known {
                if {$msg eq $known && [string trimright $prev] eq $before} { set reason $why }
            }
            if {$reason eq ""} {
                fugue::fail "$log:$n: ABC warning with no known reason: $msg (after '[string trimright $prev]')"
            }
            lappend warnings [dict create line $n text $msg reason $reason]
        } elseif {[string first ERROR $l] >= 0 || [regexp -nocase {\merror\M} $l]} {
            fugue::fail "$log:$n: $l"
        } elseif {[regexp -nocase {\mwarning} $l]} {
            fugue::fail "$log:$n: Yosys warning: $l"
        } elseif {[regexp {^End of script\.} $l]} {
            set ended 1
        }
        set prev $l
    }
    if {!$ended} { fugue::fail "Yosys log $log: no 'End of script.' line, so Yosys stopped before the script's end" }

    # With -q Yosys prints only warnings and errors on the console.
    foreach l [split $console \n] {
        if {[string trim $l] ne ""} { fugue::fail "yosys printed on the console: $l" }
    }
    return $warnings
}

# Run synth/map.ys in ROOT, which holds build/map/lib.lib and tests/cases
proc fugue::map::run_yosys {root} {
    variable script
    variable designs
    fugue::util::need_tool yosys
    set dir [file join $root build map]
    set log [file join $dir yosys.log]
    set tmp [file join $dir tmp]
    file delete -force $log $tmp {*}[lmap d [dict keys $designs] {file join $dir ${d}_mapped.v}]
    file mkdir $tmp

    # Hand Yosys an ABC command that is not yosys-abc itself.  Yosys keeps one
    # yosys-abc process for several runs and waits for its prompt, which this
    # ABC build does not flush, so the pass can hang; with another command it
    # starts ABC afresh for each run.
    fugue::util::need_tool yosys-abc
    set exe [file join $dir abc]
    fugue::util::write_file $exe "#!/bin/sh\nexec yosys-abc \"\$@\"\n"
    file attributes $exe -permissions 0755

    # Give Yosys a TMPDIR of its own.  Its SCL copy of the Liberty is keyed on
    # the path and the file's time in seconds, and a stale copy would map a
    # library rewritten at the same path within the same second.
    lassign [run_in $root [list TMPDIR $tmp] [list yosys -q -l $log -s [file join $fugue::root $script]]] code out ec
    if {$code} { exec_failure yosys $out $ec " (log $log)" }
    return [check_log $log $out]
}

# Parse a structural netlist as written by write_verilog -noattr
# Return module -> dict of ports (name -> direction) and instances
# ({type name pins line} each).
proc fugue::map::read_netlist {path} {
    if {![file exists $path]} { fugue::fail "mapped netlist $path: missing" }
    set text [fugue::util::read_file $path]

    # Blank the comments, keeping the line breaks
    foreach re {{/\*.*?\*/} {//[^\n]*}} {
        foreach m [lreverse [regexp -all -indices -inline $re $text]] {
            lassign $m a b
            set blank [regsub -all {[^\n]} [string range $text $a $b] " "]
            set text [string replace $text $a $b $blank]
        }
    }
    if {[string trim $text] eq ""} { fugue::fail "mapped netlist $path: empty" }

    set id {(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)}
    set range {(?:\[\s*\d+\s*:\s*\d+\s*\]\s*)?}
    set modules [dict create]
    set current ""
    set pos 0
    set len [string length $text]
    while {1} {
        regexp -start $pos -indices {\S|$} $text m
        set pos [lindex $m 0]
        if {$pos >= $len} { break }
        set line [expr {[regexp -all \n [string range $text 0 $pos]] + 1}]

        # Take one statement: endmodule, or text up to its semicolon
        if {[regexp {\Aendmodule(?![A-Za-z0-9_$])} [string range $text $pos [expr {$pos + 9}]]]} {
            if {$current eq ""} { fugue::fail "$path:$line: endmodule outside a module" }
            set current ""
            incr pos 9
            continue
        }
        set end [string first ";" $text $pos]
        if {$end < 0} { fugue::fail "$path:$line: statement without its ';' (truncated file?)" }
        set st [regsub -all {\s+} [string trim [string range $text $pos [expr {$end - 1}]]] " "]
        set pos [expr {$end + 1}]

        if {[regexp "^module ($id) ?\\((.*)\\)$" $st -> name ports]} {
            if {$current ne ""} { fugue::fail "$path:$line: module $name inside module $current" }
            if {[dict exists $modules $name]} { fugue::fail "$path:$line: module $name written twice" }
            set current $name
            dict set modules $name [dict create ports [dict create] instances {}]
            continue
        }
        if {$current eq ""} { fugue::fail "$path:$line: '$st' outside a module" }
        if {[regexp "^(input|output|inout|wire|reg) (?:signed )?${range}(${id}(?: ?, ?$id)*)$" $st -> kind names]} {
            if {$kind in {input output inout}} {
                foreach n [split [string map {" " ""} $names] ,] { dict set modules $current ports $n $kind }
            }
            continue
        }
        if {[regexp {^assign (.+?) ?= ?(.+)$} $st -> lhs rhs]} {
            foreach side [list $lhs $rhs] {
                if {![regexp {^[][A-Za-z0-9_$\\{}:,' .]+$} $side]} {
                    fugue::fail "$path:$line: not a net or constant in '$st'"
                }
            }
            continue
        }
        if {[regexp "^($id) ($id) ?\\((.*)\\)$" $st -> type name body] && $type ni {module input output inout wire reg assign}} {
            set pins {}
            set rest $body
            foreach {all pin net} [regexp -all -inline "\\.($id) ?\\(( ?\[^()\]*?) ?\\)" $body] {
                lappend pins $pin
                set rest [string map [list $all ""] $rest]
            }
            if {[string trim [string map {, ""} $rest]] ne "" || ![llength $pins]} {
                fugue::fail "$path:$line: instance $name of $type: pins are not named connections: ($body)"
            }
            set instances [dict get $modules $current instances]
            lappend instances [list $type $name $pins $line]
            dict set modules $current instances $instances
            continue
        }
        fugue::fail "$path:$line: not a statement of a mapped netlist: '$st'"
    }
    if {$current ne ""} { fugue::fail "mapped netlist $path: module $current has no endmodule (truncated file?)" }
    if {![dict size $modules]} { fugue::fail "mapped netlist $path: no module" }
    return $modules
}

# Count the cells of MODULE in netlist PATH; fail on any cell or pin that
# library CELLS (cell -> pins) does not hold
proc fugue::map::mapped_cells {path module cells} {
    set modules [read_netlist $path]
    if {[dict keys $modules] ne [list $module]} {
        fugue::fail "mapped netlist $path: holds module(s) [join [dict keys $modules] {, }], not $module alone"
    }
    set counts [dict create]
    set bad {}
    foreach inst [dict get $modules $module instances] {
        lassign $inst type name pins line
        if {![dict exists $cells $type]} {
            lappend bad "$path:$line: instance $name is a $type, which is not a cell of the library"
            continue
        }
        foreach p $pins {
            if {$p ni [dict get $cells $type]} { lappend bad "$path:$line: instance $name connects pin $p, which $type does not have" }
        }
        dict incr counts $type
    }
    if {[llength $bad]} { fugue::fail [join $bad \n] }
    if {![dict size $counts]} { fugue::fail "mapped netlist $path: module $module holds no cell" }
    return [lsort -stride 2 -index 0 $counts]
}

# Kit Verilog models of the RVT TT cells, read where they lie
proc fugue::map::model_files {} {
    set dir [file join [fugue::kitdb::env_path FLOW_HOME /opt/orfs/flow] platforms asap7 verilog stdcell]
    set files [lsort [glob -nocomplain -directory $dir *_RVT_TT_*.v]]
    if {![llength $files]} { fugue::fail "kit Verilog models: no *_RVT_TT_*.v under $dir" }
    return $files
}

# Known messages of an iverilog run OUT about the kit's MODELS, each
# {file line text reason}; any other line fails
proc fugue::map::compile_notes {out models} {
    variable icarus_known
    set notes {}
    set model_dir [file dirname [lindex $models 0]]
    foreach l [split $out \n] {
        if {[string trim $l] eq ""} { continue }
        set reason ""
        if {[regexp {^(.+):(\d+): (.*)$} $l -> file n msg] && [file dirname $file] eq $model_dir} {
            foreach {known why} $icarus_known {
                if {$msg eq $known} { set reason $why }
            }
        }
        if {$reason eq ""} { fugue::fail "iverilog: $l" }
        lappend notes [dict create file [file tail $file] line $n text $msg reason $reason]
    }
    return $notes
}

# Compile and run the testbench on the mapped netlists NETLISTS (design ->
# path) in folder DIR; fail on any Icarus message without a known reason,
# on a mismatch and on an unknown output
proc fugue::map::simulate {netlists dir} {
    variable designs
    variable testbench
    variable icarus_known
    fugue::util::need_tool iverilog
    fugue::util::need_tool vvp
    set models [model_files]
    set sources [list [file join $fugue::root $testbench]]
    dict for {d rtl} $designs {
        if {![dict exists $netlists $d]} { fugue::fail "Icarus comparison: no mapped netlist of $d" }
        set nl [dict get $netlists $d]
        if {![file exists $nl]} { fugue::fail "Icarus comparison: mapped netlist $nl: missing" }
        lappend sources [file join $fugue::root $rtl] $nl
    }
    file mkdir $dir
    set image [file join $dir map_tb.vvp]
    file delete -force $image

    # Compile, listing the known messages about the kit's models
    lassign [run_in $dir {} [list iverilog -o $image {*}$sources {*}$models]] code out ec
    if {$code} { exec_failure iverilog $out $ec }
    set notes [compile_notes $out $models]

    # Run, reading every line the testbench prints
    lassign [run_in $dir {} [list vvp -n $image]] code out ec
    if {$code} { exec_failure vvp $out $ec }
    set result [dict create notes $notes models $models designs [dict create] details {}]
    set done 0
    foreach l [split $out \n] {
        if {[string trim $l] eq ""} { continue }
        if {[regexp {^map_tb: seed (\d+) preamble (\d+)$} $l -> seed pre]} {
            dict set result seed $seed
            dict set result preamble $pre
        } elseif {[regexp {^map_tb: (\S+) cycles (\d+)((?: [a-z]+ \d+)+)$} $l -> d n counts]} {
            if {![dict exists $designs $d]} { fugue::fail "vvp: summary of unknown design $d: $l" }
            dict set result designs $d [dict create cycles $n {*}$counts]
        } elseif {[regexp {^map_tb: (mismatch|unknown) } $l]} {
            dict lappend result details [string range $l 8 end]
        } elseif {$l eq "map_tb: done"} {
            set done 1
        } elseif {![regexp {: \$finish called at \d+ } $l]} {
            fugue::fail "vvp: $l"
        }
    }
    if {!$done || ![dict exists $result seed]} { fugue::fail "vvp: the testbench stopped before its end" }
    set bad {}
    foreach d [dict keys $designs] {
        if {![dict exists $result designs $d]} { fugue::fail "vvp: no summary of $d" }
        set s [dict get $result designs $d]
        foreach k {mismatches unknown} {
            if {![dict exists $s $k]} { fugue::fail "vvp: the summary of $d has no $k count" }
        }
        if {[dict get $s cycles] < 1} { fugue::fail "vvp: no cycle of $d compared" }
        if {[dict get $s mismatches] || [dict get $s unknown]} {
            lappend bad "$d: [dict get $s mismatches] mismatches and [dict get $s unknown] unknown outputs in [dict get $s cycles] cycles"
        }
    }
    if {[llength $bad]} {
        fugue::fail "Icarus comparison: [join $bad {; }]; first: [join [lrange [dict get $result details] 0 4] { | }]"
    }
    return $result
}

# Map both designs onto library LIB in ROOT and check the result
proc fugue::map::run {lib {root ""}} {
    variable designs
    if {$root eq ""} { set root $fugue::root }
    if {![file readable $lib]} { fugue::fail "library $lib: missing or unreadable" }
    set dir [file join $root build map]
    file mkdir $dir
    set copy [file join $dir lib.lib]
    set in [open $lib rb]
    set data [read $in]
    close $in
    set f [open $copy wb]
    puts -nonewline $f $data
    close $f

    puts "yosys_map: reading the cells of $lib"
    set cells [library_cells $copy]
    puts "yosys_map: yosys -s synth/map.ys on [dict size $cells] cells"
    flush stdout
    set r [dict create lib $lib cells $cells abc [run_yosys $root] counts [dict create] netlists [dict create]]
    dict for {d rtl} $designs {
        set nl [file join $dir ${d}_mapped.v]
        dict set r counts $d [mapped_cells $nl ${d}_mapped $cells]
        dict set r netlists $d $nl
        puts "yosys_map: $d: [dict get $r counts $d]"
    }
    puts "yosys_map: Icarus on the mapped netlists against their RTL"
    flush stdout
    dict set r sim [simulate [dict get $r netlists] [file join $dir sim]]
    dict set r yosys [lindex [split [exec yosys -V] \n] 0]
    dict set r icarus [lindex [split [exec iverilog -V 2>@1] \n] 0]
    return $r
}

# Write the report of run R to OUT
proc fugue::map::report {r out command} {
    variable designs
    variable script
    variable testbench
    set names [dict keys $designs]
    set L {}
    lappend L "# Yosys map onto the written library"
    lappend L ""
    lappend L "Generated by fugue::map::report (fugue/map.tcl) from flows/yosys_map.tcl; do not edit."
    lappend L "Run: [fugue::report::run_line $command]."
    lappend L "Library: [dict get $r lib], [dict size [dict get $r cells]] cells ([join [dict keys [dict get $r cells]] {, }])."
    lappend L "Tools: [dict get $r yosys]; [dict get $r icarus]."
    lappend L ""
    lappend L "$script maps [join [lmap d $names {dict get $designs $d}] { and }] with synth, clockgate -liberty (shreg8 only), dfflibmap -liberty and abc -liberty."
    lappend L "The run ended without an error or a Yosys warning, and every instance of the result is a cell of the library with that cell's pins."
    lappend L ""
    lappend L "## Mapped cells"
    lappend L ""
    lappend L "| cell | [join $names { | }] |"
    lappend L "|---[string repeat |--- [llength $names]]|"
    set all [lsort -unique [concat {*}[lmap d $names {dict keys [dict get $r counts $d]}]]]
    foreach c $all {
        set row [lmap d $names {expr {[dict exists $r counts $d $c] ? [dict get $r counts $d $c] : 0}}]
        lappend L "| $c | [join $row { | }] |"
    }
    set totals [lmap d $names {tcl::mathop::+ {*}[dict values [dict get $r counts $d]]}]
    lappend L "| total | [join $totals { | }] |"
    lappend L ""
    lappend L "## ABC warnings"
    lappend L ""
    if {[llength [dict get $r abc]]} {
        lappend L "Every ABC warning of the log has a known reason."
        lappend L ""
        lappend L "| log lines | warning | reason |"
        lappend L "|---|---|---|"
        foreach {key lines} [group [dict get $r abc] line text reason] {
            lassign $key text reason
            lappend L "| [join $lines {, }] | [string map {| \\|} $text] | $reason |"
        }
    } else {
        lappend L "The log holds no ABC warning."
    }
    lappend L ""
    lappend L "## Icarus comparison"
    lappend L ""
    set s [dict get $r sim]
    lappend L "$testbench runs each mapped netlist beside its RTL on the kit's own Verilog models ([join [lmap f [dict get $s models] {file tail $f}] {, }]), zero delay and without specify paths."
    lappend L "The inputs come from \$random with seed [dict get $s seed]. After [dict get $s preamble] enabled cycles, which clear the counter and fill the eight stages, every output is compared 1 ns before each rising CLK edge."
    lappend L "A mismatch or an x or z on a compared output fails the step."
    lappend L "Of the compared cycles, gated counts those with ENA low, cleared those with CLR high and held those with CLR and EN low."
    lappend L ""
    lappend L "| design | cycles compared | stimulus counts | mismatches | unknown outputs |"
    lappend L "|---|---|---|---|---|"
    foreach d $names {
        set c [dict get $s designs $d]
        set other [lmap {k v} [dict remove $c cycles mismatches unknown] {list $k $v}]
        lappend L "| $d | [dict get $c cycles] | [join [lmap o $other {join $o " "}] {, }] | [dict get $c mismatches] | [dict get $c unknown] |"
    }
    if {[llength [dict get $s notes]]} {
        lappend L ""
        lappend L "Icarus printed these messages about the kit's models, each with a known reason:"
        lappend L ""
        lappend L "| file | lines | message | reason |"
        lappend L "|---|---|---|---|"
        foreach {key lines} [group [dict get $s notes] line file text reason] {
            lassign $key file text reason
            lappend L "| $file | [join $lines {, }] | $text | $reason |"
        }
    }
    fugue::util::write_file $out "[join $L \n]\n"
}

# Group dicts ITEMS by the values of KEYS, as {values} -> values of FIELD
proc fugue::map::group {items field args} {
    set out [dict create]
    foreach it $items {
        dict lappend out [lmap k $args {dict get $it $k}] [dict get $it $field]
    }
    return $out
}
