# Tcl package index for eslice (one line per package).
package ifneeded eslice 0.1 [list source [file join $dir eslice.tcl]]
