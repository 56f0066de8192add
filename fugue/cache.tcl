# Result cache

namespace eval fugue::cache {
    variable digests   ;# "path size mtime" -> sha256
    array set digests {}
    variable version ""
    variable hits 0
}

# Hash an included file, once per session
# The digest is kept by path, size and mtime, so a file rewritten within the
# same second at the same size keeps its old digest until the session ends.
proc fugue::cache::file_digest {path} {
    variable digests
    if {![file readable $path]} { fugue::fail "cache: included file $path is missing" }
    file stat $path st
    set k [list [file normalize $path] $st(size) $st(mtime)]
    if {[info exists digests($k)]} { return $digests($k) }
    if {[catch {exec sha256sum $path} out]} { fugue::fail "cache: sha256sum $path failed: $out" }
    set d [lindex $out 0]
    set digests($k) $d
    return $d
}

# Hash TEXT
proc fugue::cache::text_digest {text} {
    if {[catch {exec sha256sum << $text} out]} { fugue::fail "cache: sha256sum failed: $out" }
    return [lindex $out 0]
}

# Read the version line of ngspice -v, once per session
# Output on stderr or a non-zero exit is accepted when it names ngspice.
proc fugue::cache::ngspice_version {} {
    variable version
    if {$version ne ""} { return $version }
    if {[catch {exec ngspice -v} out] && ![string match *ngspice* $out]} {
        fugue::fail "ngspice -v failed: $out"
    }
    foreach l [split $out \n] {
        if {[string match -nocase "*ngspice-*" $l]} { set version [string trim $l]; break }
    }
    if {$version eq ""} { fugue::fail "ngspice -v printed no version line: $out" }
    return $version
}

# Replace each include and osdi line of TEXT by the digest of its file
# A relative path is taken from the run folder BASE.
proc fugue::cache::digest_lines {text base} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*(\.include|\.inc|\.lib|osdi)\s+"?([^"\s]+)"?} $l -> kw path]} {
            if {[file pathtype $path] ne "absolute"} { set path [file join $base $path] }
            lappend out "$kw sha256:[file_digest $path]"
        } else {
            lappend out $l
        }
    }
    return [join $out \n]
}

# Build the key of one point from its deck, SPICEINIT and ngspice -v
# BLOCK must still hold the placeholder @ID@, so that the id a point gets in a
# run does not change its key.
proc fugue::cache::key {head block spiceinit base} {
    set t [digest_lines [string map [list "{points}" $block] $head] $base]
    append t "--- .spiceinit\n[digest_lines $spiceinit $base]\n--- [ngspice_version]\n"
    return [text_digest $t]
}

# Return KEY's file in build/cache, or in FUGUE_CACHEDIR when set
proc fugue::cache::path {key} {
    if {[info exists ::env(FUGUE_CACHEDIR)] && $::env(FUGUE_CACHEDIR) ne ""} {
        return [file join $::env(FUGUE_CACHEDIR) $key.tsv]
    }
    return [fugue::build_dir cache $key.tsv]
}

# Read the stored values and waveform rows of KEY, or {} on a miss
proc fugue::cache::get {key} {
    variable hits
    set p [path $key]
    if {![file exists $p]} { return {} }
    set vals [dict create]
    set wave {}
    foreach l [split [fugue::util::read_file $p] \n] {
        if {$l eq ""} { continue }
        set f [split $l \t]
        if {[lindex $f 0] eq "~"} {
            lappend wave [lrange $f 1 end]
        } elseif {[llength $f] == 2} {
            dict set vals [lindex $f 0] [lindex $f 1]
        } else {
            # Treat a damaged entry as a miss, so the point is simulated again
            return {}
        }
    }
    incr hits
    return [dict create values $vals wave $wave]
}

# Store the values and waveform rows of KEY
proc fugue::cache::put {key result} {
    set lines {}
    dict for {k v} [dict get $result values] { lappend lines "$k\t$v" }
    foreach row [dict get $result wave] { lappend lines "~\t[join $row \t]" }
    fugue::util::write_file [path $key] "[join $lines \n]\n"
}
