package ifneeded skaldo_meas 1.0 [list source [file join $dir measure.tcl]]
