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

cleanupTests
