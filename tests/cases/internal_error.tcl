# ------------------------------------------------------------------
# internal_error.tcl  runs bin/hedrift with a query that breaks
# ------------------------------------------------------------------
# The query raises a plain Tcl error, as a fault inside hedrift
# would; the arguments are those of a sound delay query.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require hedrift

proc ::hedrift::calculator::query {options header} {
    error "query broke on purpose"
}

set argv {delay -cell clkinv_8 -arc A-Y -edge rise -dvth_p 0.04 -dvth_n 0.01 -vdd 1.8 -temp 25
          -slew 0.1 -load 0.01}
set argc [llength $argv]
source [file join $root bin hedrift]
