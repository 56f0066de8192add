# Six-cell session
package require fugue

fugue::kit asap7 -corner TT -flavour R -temp 25
fugue::cells {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R}
# Not built yet, each on signoff/pending (unbuilt:cell/...):
#   DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFLx1_ASAP7_75t_R
#   INVx1_ASAP7_75t_R NAND2xp33_ASAP7_75t_R
# fugue::char_timing                         ;# unbuilt:char_timing
fugue::char_noise -grid kit
fugue::write_noise build/lib/fugue_noise_tt_r_25.lib
# fugue::char_effort -ref INVx1_ASAP7_75t_R  ;# unbuilt:char_effort
# fugue::write_liberty build/lib/fugue_tt_r_25.lib
# fugue::collapse tests/cases/shreg8.sp -out shreg8_noise.sp   ;# unbuilt:collapse/shreg8
# fugue::baseline save tt_r                  ;# unbuilt:baseline
# fugue::compare tt_r -change {option reltol 1e-4}             ;# unbuilt:compare

# left-out set and report summary
fugue::noise::write_left_out [dict get $fugue::S noise] build/lib/left_out.txt
fugue::report::save_summary [dict get $fugue::S noise] build/lib/noise_summary.tcl
