# ABC read of written libraries
package require fugue
if {![llength $argv]} {
    puts stderr "usage: flows/abc_read.tcl LIB ?LIB ...?"
    exit 2
}
set status 0
foreach path $argv {
    if {[catch {fugue::libwrite::abc_read $path} r]} {
        puts stderr "abc read: $r"
        set status 1
        continue
    }
    set sk [lmap {c why} [dict get $r skipped] {string cat "$c ($why)"}]
    puts "abc read: $path: [dict get $r classes] classes, [llength [dict get $r mapped]] cells for mapping\
        ([join [dict get $r mapped] {, }]), skipped [expr {[llength $sk] ? [join $sk {, }] : "none"}]"
}
exit $status
