# ------------------------------------------------------------------
# runner.test  the test runner's own failures
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

proc run_runner {args} {
    set status [catch {exec [info nameofexecutable] [file join $::testsDir all.tcl] {*}$args 2>@1} output]
    # exec adds its own line after the output of a failed child
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return [list $status [lindex $lines end]]
}

test runner-no-such-file {a name that matches no test file fails the run} -body {
    run_runner nosuch.test
} -result {1 {0 passed, 1 failed}}

test runner-one-missing {a missing name next to a real file still fails the run} -body {
    lassign [run_runner corner.test nosuch.test] status last
    list $status [regexp {^\d+ passed, 1 failed$} $last]
} -result {1 1}

# ------------------------------------------------------------------
# listed misses
# ------------------------------------------------------------------
# A made-up test folder with its own misses file, one test a file
set madeDir [::hedrift::build tests runner]
file delete -force $madeDir
foreach {file body} {
    result.test {test made-result {a result that differs} -body {expr {1 + 1}} -result 3}
    pass.test   {test made-pass {a result that matches} -body {expr {1 + 1}} -result 2}
    error.test  {test made-error {an error in the body} -body {error "broken on purpose"} -result 2}
} {
    ::hedrift::write_text [file join $madeDir $file] \
        "package require tcltest 2.5\nnamespace import ::tcltest::*\n$body\ncleanupTests\n"
}

# all.tcl on the made-up folder with MISSES as its misses file.
# Returns {STATUS LAST MISSES}, where MISSES are the lines the runner
# prints about the list.
proc run_made {misses args} {
    ::hedrift::write_text [file join $::madeDir misses] $misses
    set ::env(HEDRIFT_TEST_DIR) $::madeDir
    try {
        set status [catch {exec [info nameofexecutable] [file join $::testsDir all.tcl] {*}$args 2>@1} output]
    } finally {
        unset ::env(HEDRIFT_TEST_DIR)
    }
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return [list $status [lindex $lines end] [lsearch -all -inline -regexp $lines {^==== .*(listed miss|misses line)}]]
}

test runner-miss-result {a listed case that fails by its result passes the run, counted as listed} -body {
    run_made "made-result  adds one to one\n" result.test
} -result {0 {0 passed, 0 failed} {{==== listed miss: made-result}}}

test runner-miss-passed {a listed case that passes fails the run} -body {
    run_made "made-pass  adds one to one\n" pass.test
} -result {1 {1 passed, 1 failed} {{==== listed miss made-pass passed, so it must leave runner/misses}}}

test runner-miss-error {a listed case that ends in an error fails the run once} -body {
    run_made "made-error  breaks\n" error.test
} -result {1 {0 passed, 1 failed} {{==== listed miss made-error failed by an error, not by its result}}}

test runner-miss-nowhere {a listed name that no test file defines fails even a partial run} -body {
    run_made "made-nowhere  stands for nothing\n" pass.test
} -result {1 {1 passed, 1 failed} {{==== listed miss made-nowhere is defined in no test file, so it must leave runner/misses}}}

test runner-miss-unjudged {a listed case whose file was not given is left unjudged} -body {
    run_made "made-result  adds one to one\n" pass.test
} -result {0 {1 passed, 0 failed} {{==== listed miss made-result not judged, its file was not run}}}

test runner-miss-garbled {a misses line that names no reason fails the run} -body {
    run_made "# name  reason\nmade-result  adds one to one\nmade-pass\n" result.test
} -result {1 {0 passed, 1 failed} {{==== runner/misses line 3 names no reason: made-pass} {==== listed miss: made-result}}}

test runner-miss-whole {a run of the whole folder judges every listed case} -body {
    run_made "made-result  adds one to one\nmade-pass  adds one to one\n"
} -result {1 {1 passed, 2 failed} {{==== listed miss: made-result} {==== listed miss made-pass passed, so it must leave runner/misses}}}

cleanupTests
