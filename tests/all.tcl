#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# all.tcl  runs every test file and sums the results
# ------------------------------------------------------------------
# Each file runs in its own tclsh so that a crash in one file is
# counted as a failure of that file instead of ending the run.

# HEDRIFT_TEST_DIR names another folder of test files with its own
# misses, so that the runner's tests never touch tests/misses
set testsDir [file normalize [file dirname [info script]]]
if {[info exists ::env(HEDRIFT_TEST_DIR)]} {
    set testsDir [file normalize $::env(HEDRIFT_TEST_DIR)]
}
set patterns [expr {[llength $argv] ? $argv : {*.test}}]

set passed 0
set failed 0
set listedMisses 0
set failedNames {}

# ------------------------------------------------------------------
# listed misses
# ------------------------------------------------------------------
# Tests that fail by their result today and stay in, by name with a
# reason. A line without its reason fails the run.
set missFile [file join $testsDir misses]
set missLabel [file join [file tail $testsDir] misses]
set misses {}
if {[file exists $missFile]} {
    set channel [open $missFile]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+\S} $line -> name]} {
            puts "==== $missLabel line $number names no reason: $line"
            incr failed
            lappend failedNames "$missLabel:$number"
            continue
        }
        lappend misses $name
    }
    close $channel
}

# ------------------------------------------------------------------
# test files
# ------------------------------------------------------------------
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

# Outcome of each test by name: passed, result (failed by its result
# alone) or error (any other failure report of tcltest)
set outcomes {}
foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    set begun [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $file -verbose pe 2>@1} output]
    puts [format "==== %s ran in %.1f s" $name [expr {([clock milliseconds] - $begun) / 1000.0}]]
    puts [join [lsearch -all -inline -not -regexp [split $output \n] {^\+\+\+\+ \S+ PASSED$}] \n]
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
    # tcltest opens the report of a failed test with its name and
    # description and closes it with its name alone
    set fileMissed 0
    set testName ""
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> passedName]} {
            dict set outcomes $passedName passed
        } elseif {$testName ne "" && $line eq "==== $testName FAILED"} {
            set others [lsearch -all -inline -not -regexp $reports {^---- Result (was:|should have been)}]
            if {"---- Result was:" in $reports && ![llength $others]} {
                dict set outcomes $testName result
            } else {
                dict set outcomes $testName error
            }
            if {$testName in $misses && [dict get $outcomes $testName] eq "result"} {
                incr fileMissed
            } elseif {$testName ni $failedNames} {
                lappend failedNames $testName
            }
            set testName ""
        } elseif {$testName eq "" && [regexp {^==== (\S+) .*FAILED$} $line -> testName]} {
            set reports {}
        } elseif {$testName ne "" && [string match "---- *" $line]} {
            lappend reports $line
        }
    }
    incr passed $filePassed
    incr failed [expr {$fileFailed - $fileMissed + $fileSkipped}]
}

# ------------------------------------------------------------------
# listed misses judged
# ------------------------------------------------------------------
# A listed test must fail by its result. One that passes, fails any
# other way, or is defined in no test file fails the run; one whose
# file was not given to this run is left unjudged.
set holders {}
foreach file [lsort -unique [concat [glob -nocomplain -directory $testsDir *.test] $files]] {
    set channel [open $file]
    set text [read $channel]
    close $channel
    foreach {match testName} [regexp -all -inline -line {^\s*test\s+(\S+)} $text] {
        dict lappend holders $testName $file
    }
}
foreach testName $misses {
    if {[dict exists $outcomes $testName]} {
        set outcome [dict get $outcomes $testName]
    } elseif {![dict exists $holders $testName]} {
        set outcome nowhere
    } elseif {![llength [lmap file [dict get $holders $testName] {expr {$file in $files ? $file : [continue]}}]]} {
        puts "==== listed miss $testName not judged, its file was not run"
        continue
    } else {
        set outcome missing
    }
    switch -- $outcome {
        result {
            puts "==== listed miss: $testName"
            incr listedMisses
            continue
        }
        error {
            # counted already with the failures of its file
            puts "==== listed miss $testName failed by an error, not by its result"
            continue
        }
        passed  { puts "==== listed miss $testName passed, so it must leave $missLabel" }
        nowhere { puts "==== listed miss $testName is defined in no test file, so it must leave $missLabel" }
        missing { puts "==== listed miss $testName did not run, although its file was given" }
    }
    incr failed
    if {$testName ni $failedNames} {
        lappend failedNames $testName
    }
}

# ------------------------------------------------------------------
# summary
# ------------------------------------------------------------------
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
