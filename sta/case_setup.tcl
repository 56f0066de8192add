# Timing set-up of a case

# The sourcing script sets every variable used here, with times and
# capacitances in the Liberty's own units.

# Read the design
read_liberty $liberty
read_verilog $verilog
link_design $top
report_units

# Set the clock and the inputs
create_clock -name $clock -period $period -waveform $waveform [get_ports $clock]
set_propagated_clock [all_clocks]
foreach {port t} $transitions {
    set_input_transition $t [get_ports $port]
}
foreach {port delay} $delays {
    set_input_delay $delay -clock $clock [get_ports $port]
}
foreach {port level} $constants {
    set_case_analysis $level [get_ports $port]
}

# Set the off-die loads
foreach {port cap} $port_loads {
    set_load -pin_load $cap [get_ports $port]
}
foreach {net cap} $net_loads {
    set_load $cap [get_nets $net]
}
