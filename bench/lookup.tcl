#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# lookup.tcl  cost of one calculator lookup
# ------------------------------------------------------------------
# usage: taskset -c 2-7 tclsh bench/lookup.tcl ?CORNER? ?REPORT?
# Reads the corner's built Liberty, which bin/hedrift characterise
# makes. None of these figures is a timed test; the report names the
# commit that made it.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require hedrift

set cornerName [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt_025C_1v80"}]
set reportPath [expr {[llength $argv] > 1 ? [lindex $argv 1] : ""}]
set libraryPath [::hedrift::build lib hedrift_$cornerName.lib]
if {![file isfile $libraryPath]} {
    ::hedrift::fail "$libraryPath is missing; run bin/hedrift characterise -corner $cornerName"
}

set lines {}
proc say {line} {
    lappend ::lines $line
    puts $line
}

set commit [string trim [exec git -C [::hedrift::root] rev-parse --short HEAD]]
say "# calculator lookup cost at $cornerName, written by `tclsh bench/lookup.tcl $cornerName`"
say "# commit $commit, library [file tail $libraryPath], [exec nproc] cores visible"
say ""

# ------------------------------------------------------------------
# lookup cost
# ------------------------------------------------------------------
# Three slews by three loads an arc, from its own cell_rise axes: off
# the grid between the first two points, in the last interval and past
# the last point.
proc points {axis} {
    set first [expr {([lindex $axis 0] + [lindex $axis 1]) / 2.0}]
    set last  [expr {0.3 * [lindex $axis end-1] + 0.7 * [lindex $axis end]}]
    set past  [expr {1.25 * [lindex $axis end]}]
    return [list $first $last $past]
}

set started [clock microseconds]
set liberty [::hedrift::calculator::library $libraryPath]
set readTime [expr {([clock microseconds] - $started) / 1e6}]

set calls {}
set arcs  0
dict for {cell data} [dict get $liberty cells] {
    foreach arc [dict get $data timing] {
        if {![dict exists $arc cell_rise]} continue
        incr arcs
        set table [dict get $arc cell_rise]
        foreach related [dict get $arc related_pin] {
            foreach edge {rise fall} {
                foreach slew [points [dict get $table index_1]] {
                    foreach load [points [dict get $table index_2]] {
                        lappend calls [list $libraryPath $cell [dict get $arc pin] $related $edge \
                                           $slew $load [dict get $arc when]]
                    }
                }
            }
        }
    }
}
if {![llength $calls]} {
    ::hedrift::fail "$libraryPath holds no timing arc with a cell_rise table"
}

# one pass first, so every point's text is a number before timing
foreach call $calls {
    ::hedrift::calculator::lookup {*}$call
}
set rounds 20
set costs {}
for {set round 0} {$round < $rounds} {incr round} {
    set spent [lindex [time {
        foreach call $calls {
            ::hedrift::calculator::lookup {*}$call
        }
    }] 0]
    lappend costs [expr {double($spent) / [llength $calls]}]
}
set costs [lsort -real $costs]
set mean  [expr {[::tcl::mathop::+ {*}$costs] / $rounds}]

say [format "library read          %8.3f s once" $readTime]
say [format "calculator lookup     %8.1f us a call  (%d arcs, %d calls a round, %d rounds)" \
         $mean $arcs [llength $calls] $rounds]
say [format "rounds                %8.1f us fastest, %.1f us slowest" [lindex $costs 0] [lindex $costs end]]

# ------------------------------------------------------------------
# ring period ratio
# ------------------------------------------------------------------
# The 11-stage clkinv_8 ring of rings/: its period from the tables
# (the calculator walk, libraries already read) against the wall time
# of its transient base run, one ngspice run from an empty cache.
set ringCorner [::hedrift::corner $cornerName]
set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
set ring [::hedrift::ring::read [::hedrift::root rings ring_clkinv_8.tcl]]
set period [dict get [::hedrift::ring::period $ring $ringCorner $header] period]
set walk [lindex [time {::hedrift::ring::period $ring $ringCorner $header} 20] 0]
set deck [::hedrift::ringsim::ring_deck $ring $ringCorner [dict create expected $period]]
set saved [array get env HEDRIFT_BUILD]
set env(HEDRIFT_BUILD) [::hedrift::build bench ringrun]
file delete -force $env(HEDRIFT_BUILD)
set started [clock microseconds]
::hedrift::pool::run [list [dict create name ring expect period text $deck]] 1
set transient [expr {[clock microseconds] - $started}]
unset env(HEDRIFT_BUILD)
array set env $saved
say [format "ring period, tables  %8.1f ms a walk  (ring_clkinv_8, %.5f ns)" [expr {$walk / 1000.0}] $period]
say [format "ring period, ngspice %8.1f ms one run" [expr {$transient / 1000.0}]]
say [format "ratio                %8.0f times faster from the tables" [expr {double($transient) / $walk}]]


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------
if {$reportPath ne ""} {
    ::hedrift::write_text $reportPath "[join $lines \n]\n"
}
