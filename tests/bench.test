# ------------------------------------------------------------------
# bench.test  the CI step time report
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

require_tool bash

proc steps {log} {
    set script [::hedrift::root bench ci_steps.sh]
    list [catch {exec bash $script $log "test run" 2>@1} output] $output
}

test bench-steps {each closing line of a step gives its name and seconds, the whole run last} -body {
    lassign [steps [case_path ci_log.txt]] status output
    list $status [lrange [split $output \n] 3 end]
} -result [list 0 [list \
    [format {%-66s %8s} install 41] \
    [format {%-66s %8s} {limits copy equals the locked file} 0] \
    [format {%-66s %8s} {make test} 180] \
    [format {%-66s %8s} {hedrift build} 1200] \
    [format {%-66s %8s} {validation gate off the grid} 3] \
    [format {%-66s %8s} {whole run} 1500]]]

test bench-steps-cut {a log without the whole-run line fails} -body {
    lassign [steps [case_path ci_log_cut.txt]] status output
    list $status [string match "*has no whole-run line*" $output]
} -result {1 1}

test bench-steps-missing {a missing log fails} -body {
    lindex [steps [case_path no_such_log.txt]] 0
} -result 1

cleanupTests
