#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# all.tcl  runs every test file and sums the results
# ------------------------------------------------------------------
# Each file runs in its own tclsh so that a crash in one file is
# counted as a failure of that file instead of ending the run.

set testsDir [file normalize [file dirname [info script]]]
set patterns [expr {[llength $argv] ? $argv : {*.test}}]

# listed misses: tests that fail today and stay in, printed but not gating
set missFile [file join $testsDir misses]
set misses {}
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set listedMisses 0
set failedNames {}
# a name that matches no file, or a run of no test, is a failure
set files {}
foreach pattern $patterns {
    set matched [lsort [glob -nocomplain -directory $testsDir $pattern]]
    if {![llength $matched]} {
        puts "==== no test file matches $pattern, counted as one failure"
        incr failed
        lappend failedNames $pattern
    }
    lappend files {*}$matched
}
foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
    puts $output
    set total ""
    foreach line [split $output \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total filePassed fileSkipped fileFailed]} {
            break
        }
    }
    if {$total eq ""} {
        puts "==== $name: no tcltest summary (crash or error), counted as one failure"
        incr failed
        lappend failedNames $name
        continue
    }
    if {$fileSkipped > 0} {
        puts "==== $name: $fileSkipped skipped tests count as failures"
    }
    # tcltest prints two FAILED lines for each failed test
    set fileMissed 0
    set seen {}
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) .*FAILED} $line -> testName] && $testName ni $seen} {
            lappend seen $testName
            if {$testName in $misses} {
                incr fileMissed
                puts "==== listed miss: $testName"
            } else {
                lappend failedNames $testName
            }
        }
    }
    incr passed $filePassed
    incr listedMisses $fileMissed
    incr failed [expr {$fileFailed - $fileMissed + $fileSkipped}]
}

if {$passed + $failed + $listedMisses == 0} {
    puts "==== no test ran, counted as one failure"
    incr failed
}
if {[llength $failedNames]} {
    puts "failed: [join $failedNames {, }]"
}
if {$listedMisses} {
    puts "listed misses (not gating): $listedMisses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
