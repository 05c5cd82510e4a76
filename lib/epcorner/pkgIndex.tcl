# Package index of epcorner
package ifneeded epcorner 0.1 [list source [file join $dir epcorner.tcl]]
