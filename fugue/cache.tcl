# cache.tcl: build/cache/KEY.tsv (architecture, section 4; finding B4).
# KEY = sha256 of the filled deck text of one point, in which each .include
# line and the .spiceinit's osdi line are replaced by the digest of the file
# they name, plus the .spiceinit and the `ngspice -v` line.  Each file is
# hashed once per session by sha256sum, memoised by path, size and mtime.
# A hit returns the values that ngspice printed for that point (and its
# waveform rows); nothing else is stored.

namespace eval fugue::cache {
    variable digests   ;# "path size mtime" -> sha256
    array set digests {}
    variable version ""
    variable hits 0
}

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

proc fugue::cache::text_digest {text} {
    if {[catch {exec sha256sum << $text} out]} { fugue::fail "cache: sha256sum failed: $out" }
    return [lindex $out 0]
}

# The `ngspice -v` line that names the version (once per session).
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

# Replace each .include / osdi line of TEXT by the digest of the file it
# names; relative paths are taken from folder BASE (the run folder).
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

# The cache key of one point: the deck for that point alone (HEAD with its
# {points} field filled by BLOCK, whose id is still the constant @ID@), with
# include lines replaced by digests, plus SPICEINIT and `ngspice -v`.
proc fugue::cache::key {head block spiceinit base} {
    set t [digest_lines [string map [list "{points}" $block] $head] $base]
    append t "--- .spiceinit\n[digest_lines $spiceinit $base]\n--- [ngspice_version]\n"
    return [text_digest $t]
}

# Cache folder: build/cache, or FUGUE_CACHEDIR (a bench keeps its own,
# inside the folder that signoff empties before each run).
proc fugue::cache::path {key} {
    if {[info exists ::env(FUGUE_CACHEDIR)] && $::env(FUGUE_CACHEDIR) ne ""} {
        return [file join $::env(FUGUE_CACHEDIR) $key.tsv]
    }
    return [fugue::build_dir cache $key.tsv]
}

# Stored result of KEY: dict {values VALS wave ROWS}, or {} when absent.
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
            # a damaged entry is a miss, and is simulated again
            return {}
        }
    }
    incr hits
    return [dict create values $vals wave $wave]
}

proc fugue::cache::put {key result} {
    set lines {}
    dict for {k v} [dict get $result values] { lappend lines "$k\t$v" }
    foreach row [dict get $result wave] { lappend lines "~\t[join $row \t]" }
    fugue::util::write_file [path $key] "[join $lines \n]\n"
}
