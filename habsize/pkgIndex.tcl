# packages of habsize
package ifneeded habsize::sizes 0.1 [list source [file join $dir sizes.tcl]]
package ifneeded habsize::first 0.1 [list source [file join $dir first.tcl]]
