package ifneeded fugue 0.1 [list source [file join $dir fugue.tcl]]
