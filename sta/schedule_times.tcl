# Arrivals, slews and loads of a case

# Read the design with the settings of the sourcing script: those of
# case_setup.tcl and pins, the instance pins to report
source [file join [file dirname [info script]] case_setup.tcl]

# Update the timing before any arrival is asked for, because OpenSTA 3.1.0
# crashes on an arrival property of a graph that has not been searched.
report_wns -max -digits 6

# Print the arrival and slew of every instance pin
foreach name $pins {
    set pin [get_pins $name]
    puts "pin $name rise [get_property $pin arrival_max_rise] [get_property $pin slew_max_rise] fall [get_property $pin arrival_max_fall] [get_property $pin slew_max_fall]"
}

# Print the load of every instance output from the delay calculation of its arcs
foreach name $pins {
    set pin [get_pins $name]
    if {[get_property $pin direction] ne "output"} { continue }
    set inst [get_cells -of_objects $pin]
    set froms {}
    # OpenSTA 3.1.0 returns the edges as one list element, so they are
    # flattened first.
    foreach edge [concat {*}[get_timing_edges -of_objects $inst]] {
        set to [get_full_name [get_property $edge to_pin]]
        set from [get_property $edge from_pin]
        if {$to eq $name && [get_property $from direction] eq "input"} {
            lappend froms [get_full_name $from]
        }
    }
    foreach from [lsort -unique $froms] {
        puts "dcalc $from $name"
        report_dcalc -from [get_pins $from] -to $pin -max -digits 6
        puts "end dcalc"
    }
}
puts "done"
