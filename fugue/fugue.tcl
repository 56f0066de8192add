# FUGUE package
package require Tcl 8.6

namespace eval fugue {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # Session state
    variable S [dict create]
    namespace export kit cells char_noise char_timing char_effort write_liberty save_session load_session
}

# Source the parts
foreach part {util kit libread catalogue netlist deck cache ngspice interp ringing search noise nldm effort libwrite report pending map session collapse schedule paths} {
    source [file join $fugue::here $part.tcl]
}
unset part

package provide fugue 0.1
