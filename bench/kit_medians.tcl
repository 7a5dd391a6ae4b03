#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# kit_medians.tcl  kit median errors from a signoff report
# ------------------------------------------------------------------
# tclsh bench/kit_medians.tcl REPORT.json RUN > reports/kit_medians.txt
# RUN names the run that wrote the report, for the header.
package require Tcl 8.6
package require json

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh bench/kit_medians.tcl REPORT.json RUN"
    exit 2
}
lassign $argv path run

set channel [open $path r]
set report [::json::json2dict [read $channel]]
close $channel

# the reference check and its items
if {![dict exists $report checks reference items]} {
    puts stderr "$path holds no reference check with items"
    exit 1
}
set reference [dict get $report checks reference]
set items [dict get $reference items]
if {![llength $items]} {
    puts stderr "$path: the reference check has no items"
    exit 1
}

puts "# kit median errors of the plain libraries against the kit's Liberty tables, the"
puts "# reference check of `signoff run signoff/hedrift.toml` in $run,"
puts "# written by `tclsh bench/kit_medians.tcl build/signoff/hedrift/report.json`"
puts "# check status: [dict get $reference status]"
puts ""
puts [format "%-22s %-6s %s" corner status result]
foreach item $items {
    foreach key {name status text} {
        if {![dict exists $item $key]} {
            puts stderr "$path: a reference item has no $key"
            exit 1
        }
    }
    puts [format "%-22s %-6s %s" [dict get $item name] [dict get $item status] [dict get $item text]]
}
if {[dict exists $reference notes]} {
    puts ""
    foreach note [dict get $reference notes] {
        puts "note: $note"
    }
}
