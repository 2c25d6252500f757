package ifneeded modmatch 0.1 [list source [file join $dir modmatch.tcl]]
