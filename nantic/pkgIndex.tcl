package ifneeded nantic 0.1 [list source [file join $dir nantic.tcl]]
