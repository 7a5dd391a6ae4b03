# ------------------------------------------------------------------
# write_killed.tcl  write_text ended by SIGTERM before its rename
# ------------------------------------------------------------------
# The text goes to the temporary file 8192 bytes at most, and then
# the process sends itself SIGTERM, which Tcl cannot catch. An ngspice
# run folder of the process, as the pool makes one, is left as well.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require hedrift

file mkdir [::hedrift::build runs process[pid] worker0]

rename puts puts_kept
proc puts {args} {
    if {[llength $args] == 3 && [lindex $args 0] eq "-nonewline"} {
        lassign $args option channel text
        puts_kept -nonewline $channel [string range $text 0 8191]
        flush $channel
        exec kill -TERM [pid]
        exit 3
    }
    puts_kept {*}$args
}

::hedrift::write_text [lindex $argv 0] [string repeat "0123456789abcdef" 4096]
