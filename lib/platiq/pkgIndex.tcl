package ifneeded platiq 0.1 [list source [file join $dir platiq.tcl]]
