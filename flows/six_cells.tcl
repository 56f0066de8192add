# Six-cell session
package require fugue

set cells {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFLx1_ASAP7_75t_R INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R}
set skip {}
set corner TT
set temp 25
set seed ""
set dir build/lib
set only ""

# Read the arguments: none for the whole library at TT 25, ci for the CI
# sample, or -corner C -temp T and -seed LIB for the whole library at another
# corner, its constraint searches seeded from LIB; -cells and -dir give a
# sample of cells written to a folder of its own, and -only timing leaves
# out the noise models and the effort fits
if {$argv eq "ci"} {
    set cells {DFFHQNx1_ASAP7_75t_R DLLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFLx1_ASAP7_75t_R INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R}
    set skip {SDFLx1_ASAP7_75t_R}
} else {
    foreach {k v} $argv {
        switch -- $k {
            -corner { set corner $v }
            -temp { set temp $v }
            -seed { set seed $v }
            -cells { set cells $v }
            -dir { set dir $v }
            -only { set only $v }
            default {
                puts stderr "flows/six_cells.tcl: unknown argument '$k' (none, ci, or -corner C -temp T ?-seed LIB? ?-cells LIST? ?-dir DIR? ?-only timing?)"
                exit 2
            }
        }
    }
}

# Characterise
fugue::kit asap7 -corner $corner -flavour R -temp $temp
set name [fugue::kitinfo corner_name]
fugue::cells $cells
if {$seed ne ""} {
    fugue::char_timing -skip_constraints $skip -seed $seed
} else {
    fugue::char_timing -skip_constraints $skip
}
if {$only ni {"" timing}} {
    puts stderr "flows/six_cells.tcl: -only '$only' (timing, or none)"
    exit 2
}
if {$only eq ""} {
    fugue::char_noise -grid kit
    fugue::char_effort -ref INVx1_ASAP7_75t_R
}

# Write the libraries and save the session beside them
# The sample library is the committed one's twin, so only TT 25 writes it.
set libraries [dict create fugue_$name.lib [expr {$only eq "timing" ? {-noise 0} : {}}]]
if {$name eq "tt_r_25" && $dir eq "build/lib"} {
    dict set libraries fugue_tt_r_25.sample.lib {-cells {INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R} -noise 0}
}
dict for {lib options} $libraries {
    fugue::write_liberty [file join $dir $lib] {*}$options
}
fugue::save_session [file join $dir session_$name.tcl] -libraries $libraries

# fugue::collapse tests/cases/shreg8.sp -out shreg8_noise.sp   ;# unbuilt:collapse/shreg8
# fugue::baseline save tt_r                  ;# unbuilt:baseline
# fugue::compare tt_r -change {option reltol 1e-4}             ;# unbuilt:compare

# Save the left-out set and the report summaries, named by corner away from TT 25
set tag [expr {$name eq "tt_r_25" ? "" : "_$name"}]
fugue::pending::write_left_out [file join $dir left_out$tag.txt]
fugue::report::save_timing_summary [dict get $fugue::S timing] [file join $dir timing_summary$tag.tcl]
if {$only eq ""} {
    fugue::report::save_summary [dict get $fugue::S noise] [file join $dir noise_summary$tag.tcl]
    fugue::report::save_effort_summary [dict get $fugue::S effort] [file join $dir effort_summary$tag.tcl]
}
fugue::report::save_stages [file join $dir stages$tag.tsv]
