package ifneeded gilds 0.1 [list source [file join $dir gilds.tcl]]
