# Timed paths of a case

# Read the design with the settings of the sourcing script: those of
# case_setup.tcl, the path-end pins ends, the SDF to read (sdf_in) or write
# (sdf_out), and the instance whose CLK to QN delay calculation is reported
# (iopath), each "" where unused
source [file join [file dirname [info script]] case_setup.tcl]
if {$sdf_in ne ""} {
    read_sdf $sdf_in
}

# Update the timing before any arrival is asked for, because OpenSTA 3.1.0
# crashes on an arrival property of a graph that has not been searched.
report_wns -max -digits 6

# Print the max and min arrival of each path end, both edges
foreach name $ends {
    set pin [get_pins $name]
    set line "end $name"
    foreach p {arrival_max_rise arrival_min_rise arrival_max_fall arrival_min_fall} {
        append line " $p [get_property $pin $p]"
    }
    puts $line
}

# Write the SDF of this session
if {$sdf_out ne ""} {
    write_sdf -no_timestamp -no_version $sdf_out
    puts "sdf written"
}

# Report the delay calculation of one instance's CLK to QN, max and min
if {$iopath ne ""} {
    foreach m {max min} {
        puts "dcalc $iopath/CLK $iopath/QN $m"
        report_dcalc -from [get_pins $iopath/CLK] -to [get_pins $iopath/QN] -$m -digits 6
        puts "end dcalc"
    }
}
puts "done"
