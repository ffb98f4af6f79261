package ifneeded copump::engine 0.1 [list source [file join $dir engine.tcl]]
