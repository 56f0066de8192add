# Saved session

namespace eval fugue::session {
    variable title "# FUGUE session state, format 1"
}

# Save the characterised session to PATH
# LIBRARIES maps each library that the session wrote, a file name beside
# PATH, to its write_liberty options, so that a later process can write the
# same files from the state alone.
proc fugue::save_session {path args} {
    variable session::title
    set o [dict create -libraries {}]
    foreach {k v} $args {
        if {![dict exists $o $k]} { fugue::fail "fugue::save_session: unknown option '$k' (known: [dict keys $o])" }
        dict set o $k $v
    }
    foreach key {kit cells timing} {
        if {![dict exists $fugue::S $key]} { fugue::fail "fugue::save_session: the session has no $key to save" }
    }
    set libraries [dict get $o -libraries]
    if {[catch {dict size $libraries}]} { fugue::fail "fugue::save_session: -libraries is not a dict of file names and options" }
    foreach name [dict keys $libraries] {
        if {[file tail $name] ne $name} { fugue::fail "fugue::save_session: library '$name' is not a file name beside the state" }
    }

    # Collect the contexts
    set state [dict create format 1 kit [dict get $fugue::S kit] cells [dict get $fugue::S cells] libraries $libraries]
    foreach key {timing noise effort seed} {
        if {[dict exists $fugue::S $key]} { dict set state $key [dict get $fugue::S $key] }
    }

    # Write with a digest of the payload, so that a cut or changed file is refused
    set payload [string cat $state]
    set text "$title\nsha256 [fugue::cache::text_digest $payload] chars [string length $payload]\n$payload\n"
    fugue::util::write_file $path $text
    puts "session: saved [llength [dict get $state cells]] cells ([join [dict keys $state] {, }]) to $path"
    return $path
}

# Read a saved session and check it whole
proc fugue::session::read {path} {
    variable title
    set text [fugue::util::read_file $path]
    set first [string first \n $text]
    set second [string first \n $text [expr {$first + 1}]]
    if {$first < 0 || $second < 0 || [string range $text 0 [expr {$first - 1}]] ne $title} {
        fugue::fail "session state $path: not a FUGUE session state (its first line is not '$title')"
    }
    set line [string range $text [expr {$first + 1}] [expr {$second - 1}]]
    if {![regexp {^sha256 ([0-9a-f]{64}) chars ([0-9]+)$} $line -> digest chars]} {
        fugue::fail "session state $path: line 2 '$line' is not 'sha256 DIGEST chars N'"
    }
    set payload [string range $text [expr {$second + 1}] end]
    if {[string index $payload end] ne "\n"} { fugue::fail "session state $path: cut short (no last newline)" }
    set payload [string range $payload 0 end-1]
    if {[string length $payload] != $chars} {
        fugue::fail "session state $path: [string length $payload] characters after the header, not $chars"
    }
    if {[fugue::cache::text_digest $payload] ne $digest} {
        fugue::fail "session state $path: the digest of its contents differs from line 2 (changed since it was saved)"
    }

    # Check the keys
    if {[catch {dict size $payload}]} { fugue::fail "session state $path: its contents are not a dict" }
    if {![dict exists $payload format] || [dict get $payload format] ne "1"} {
        fugue::fail "session state $path: format '[expr {[dict exists $payload format] ? [dict get $payload format] : ""}]', not 1"
    }
    foreach key {kit cells libraries timing} {
        if {![dict exists $payload $key]} { fugue::fail "session state $path: no $key" }
    }
    foreach key {name corner flavour temp vdd} {
        if {![dict exists $payload kit $key]} { fugue::fail "session state $path: its kit has no $key" }
    }
    foreach cell [dict keys [dict get $payload timing]] {
        if {$cell ni [dict get $payload cells]} { fugue::fail "session state $path: timing of $cell, which is not one of its cells" }
    }
    return $payload
}

# Load a saved session into this process
# The kit is resolved afresh and must equal the saved one, because the state
# holds figures of those model files and that kit Liberty only.  Returns the
# state.
proc fugue::load_session {path} {
    set state [fugue::session::read $path]
    set saved [dict get $state kit]
    fugue::kit [dict get $saved name] -corner [dict get $saved corner] -flavour [dict get $saved flavour] \
        -temp [dict get $saved temp] -vdd [dict get $saved vdd]
    set kit [fugue::kitinfo]
    foreach key [lsort -unique [concat [dict keys $kit] [dict keys $saved]]] {
        if {![dict exists $kit $key] || ![dict exists $saved $key] || [dict get $kit $key] ne [dict get $saved $key]} {
            fugue::fail "session state $path: the kit's $key differs from the saved session's"
        }
    }
    fugue::cells [dict get $state cells]

    # Restore the contexts
    foreach key {timing noise effort seed} {
        if {[dict exists $state $key]} { dict set fugue::S $key [dict get $state $key] }
    }
    puts "session: loaded [llength [dict get $state cells]] cells from $path"
    return $state
}
