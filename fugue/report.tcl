# report.tcl: markdown reports (architecture, section 2).

namespace eval fugue::report {}

proc fugue::report::noise {path} {
    fugue::fail "report not written yet"
}
