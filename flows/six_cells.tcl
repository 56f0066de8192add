# Six-cell session
package require fugue

set cells {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFLx1_ASAP7_75t_R INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R}
set skip {}
# The CI sample is one cell of each kind without SDFLx1's constraint tables,
# because CI must end within its time on 2 cores (reports/bench_timing.md).
if {$argv eq "ci"} {
    set cells {DFFHQNx1_ASAP7_75t_R DLLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFLx1_ASAP7_75t_R INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R}
    set skip {SDFLx1_ASAP7_75t_R}
} elseif {$argv ne ""} {
    puts stderr "flows/six_cells.tcl: unknown argument '$argv' (none, or ci)"
    exit 2
}

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::cells $cells
fugue::char_timing -skip_constraints $skip
fugue::char_noise -grid kit
fugue::char_effort -ref INVx1_ASAP7_75t_R

# Write the libraries and save the session beside them
set libraries {
    fugue_tt_r_25.lib {}
    fugue_tt_r_25.sample.lib {-cells {INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R} -noise 0}
}
dict for {name options} $libraries {
    fugue::write_liberty [file join build lib $name] {*}$options
}
fugue::save_session build/lib/session_tt_r_25.tcl -libraries $libraries

# fugue::collapse tests/cases/shreg8.sp -out shreg8_noise.sp   ;# unbuilt:collapse/shreg8
# fugue::baseline save tt_r                  ;# unbuilt:baseline
# fugue::compare tt_r -change {option reltol 1e-4}             ;# unbuilt:compare

# Save the left-out set and the report summaries
fugue::pending::write_left_out build/lib/left_out.txt
fugue::report::save_summary [dict get $fugue::S noise] build/lib/noise_summary.tcl
fugue::report::save_timing_summary [dict get $fugue::S timing] build/lib/timing_summary.tcl
fugue::report::save_effort_summary [dict get $fugue::S effort] build/lib/effort_summary.tcl
fugue::report::save_stages build/lib/stages.tsv
