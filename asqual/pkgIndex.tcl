package ifneeded asqual 0.1 [list source [file join $dir asqual.tcl]]
