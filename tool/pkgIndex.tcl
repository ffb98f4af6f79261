package ifneeded copump 0.1 [list source [file join $dir copump.tcl]]
