#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# balance.tcl  pool balance and rerun cost of one corner
# ------------------------------------------------------------------
# usage: taskset -c 0,1 tclsh bench/balance.tcl ?CORNER? ?REPORT?
# Runs from an empty cache in a build folder of its own. None of these
# ratios is a timed test; the report names the commit that made it.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require hedrift

set cornerName [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt_025C_1v80"}]
set reportPath [expr {[llength $argv] > 1 ? [lindex $argv 1] : ""}]
set env(HEDRIFT_BUILD) [file join [::hedrift::root build] bench]
file delete -force $env(HEDRIFT_BUILD)

set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
set corner [::hedrift::corner $cornerName]
set workers 2
::hedrift::pool::configure $workers

# wall seconds of a script and the runs it made
proc timed {script} {
    ::hedrift::pool::reset_counts
    set started [clock milliseconds]
    uplevel 1 $script
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set runs [::hedrift::pool::durations]
    set summed 0.0
    set longest {"" 0.0}
    foreach run $runs {
        set summed [expr {$summed + [lindex $run 1]}]
        if {[lindex $run 1] > [lindex $longest 1]} {
            set longest $run
        }
    }
    return [dict create wall $wall summed $summed runs [llength $runs] longest $longest \
                hits [dict get [::hedrift::pool::counts] hits]]
}

proc characterise_cells {cells} {
    foreach key $cells {
        ::hedrift::netlist::write [dict get $::corner name] [dict get [::hedrift::cell $key] name] \
            [dict get $::corner dvth_p] [dict get $::corner dvth_n]
    }
    lassign [::hedrift::characterise::corner $::corner $cells $::header] library results
    ::hedrift::characterise::validation $::corner $cells $library $::header $results
}

set lines {}
proc say {line} {
    lappend ::lines $line
    puts $line
}

set commit [string trim [exec git -C [::hedrift::root] rev-parse --short HEAD]]
say "# pool balance and rerun cost at $cornerName, written by `tclsh bench/balance.tcl $cornerName`"
say "# commit $commit, $workers workers, empty cache, [exec nproc] cores visible"
say ""

# balance of single cells
foreach key {nand3_1 clkinv_8} {
    set figures [timed [list characterise_cells [list $key]]]
    dict with figures {
        say [format "%-10s wall %7.1f s  ngspice summed %7.1f s  wall over half the sum %.2f  (%d runs)" \
                 $key $wall $summed [expr {$wall / ($summed / $workers)}] $runs]
    }
}

# the whole corner, cold and again
file delete -force [::hedrift::build cache]
set cells [dict keys [::hedrift::cells]]
set cold [timed [list characterise_cells $cells]]
set warm [timed [list characterise_cells $cells]]
dict with cold {
    say [format "corner     wall %7.1f s  ngspice summed %7.1f s  wall over half the sum %.2f  (%d runs)" \
             $wall $summed [expr {$wall / ($summed / $workers)}] $runs]
    say [format "longest deck %s: %.1f s, %.3f of the corner's summed ngspice time" \
             [lindex $longest 0] [lindex $longest 1] [expr {[lindex $longest 1] / $summed}]]
}
say [format "rerun      wall %7.1f s, %d ngspice runs, %d cache hits, %.1f%% of the cold wall time" \
         [dict get $warm wall] [dict get $warm runs] [dict get $warm hits] \
         [expr {100.0 * [dict get $warm wall] / [dict get $cold wall]}]]

# deck settings, after the first call has hashed every include
set aged [dict merge $corner {dvth_p 0.05 dvth_n 0.02}]
::hedrift::deck::setting $aged sky130_fd_sc_hd__nand3_1
set micro [lindex [time {::hedrift::deck::setting $aged sky130_fd_sc_hd__nand3_1} 20] 0]
say [format "deck::setting (aged nand3_1) %.4f s a call" [expr {$micro / 1e6}]]

if {$reportPath ne ""} {
    ::hedrift::write_text $reportPath "[join $lines \n]\n"
}
