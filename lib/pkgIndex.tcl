# ------------------------------------------------------------------
# pkgIndex.tcl  package index of hedrift
# ------------------------------------------------------------------
package ifneeded hedrift 0.1 [list source [file join $dir hedrift.tcl]]
