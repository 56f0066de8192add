# Yosys map of the test designs
package require fugue

if {[llength $argv] < 3} {
    puts stderr "flows/yosys_map.tcl: usage: LIB REPORT RUN_WORDS..."
    exit 2
}
set command [lassign $argv lib out]
file delete -force $out

# map, count, simulate
if {[catch {fugue::map::run $lib} r]} {
    puts stderr "flows/yosys_map.tcl: $r"
    exit 1
}
fugue::map::report $r $out [join $command " "]
foreach w [dict get $r abc] {
    puts "yosys_map: ABC warning at log line [dict get $w line]: [dict get $w text]"
}
dict for {d s} [dict get $r sim designs] {
    puts "yosys_map: $d: [dict get $s cycles] cycles compared, [dict get $s mismatches] mismatches, [dict get $s unknown] unknown outputs"
}
puts "wrote $out"
