# ------------------------------------------------------------------
# jobs.test  deck cutting, order and the step check of arc jobs
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

require_tool ngspice

set env(HEDRIFT_BUILD) [::hedrift::root build tests jobs]
file delete -force $env(HEDRIFT_BUILD)

set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
set corner [::hedrift::corner tt_025C_1v80]
set xnor   [::hedrift::cell xnor2_1]

proc points {count {expected 30e-12}} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [dict create id r$index edge rise slew 0.1e-9 load [expr {($index + 1) * 1e-15}] \
                            expected $expected delay 60e-12]
    }
    return $points
}

proc xnor_job {name count {expected 30e-12}} {
    set group [lindex [dict get $::xnor groups] 1]
    return [::hedrift::characterise::arc_job $name $::corner $::xnor $group [dict get $group state] \
                [points $count $expected] $::header]
}

# The pool is replaced: every point measures slew SLEW(round) in the
# round-th call, and the calls and their deck names are recorded.
proc with_fake_pool {slews script} {
    set ::calls {}
    rename ::hedrift::pool::run ::hedrift::pool::run_saved
    proc ::hedrift::pool::run {jobs args} [string map [list SLEWS [list $slews]] {
        set slew [lindex SLEWS [llength $::calls]]
        lappend ::calls [lmap job $jobs {dict get $job name}]
        set results {}
        foreach job $jobs {
            set found {}
            foreach name [dict get $job expect] {
                dict set found $name [expr {[string match s_* $name] ? $slew : 1e-12}]
            }
            dict set results [dict get $job name] $found
        }
        return $results
    }]
    try {
        uplevel 1 $script
    } finally {
        rename ::hedrift::pool::run {}
        rename ::hedrift::pool::run_saved ::hedrift::pool::run
    }
}

# ------------------------------------------------------------------
# cutting and order
# ------------------------------------------------------------------
test jobs-cut-sizes {a job of 130 points is cut into decks of 60, 60 and 10} -body {
    lmap piece [::hedrift::characterise::cut_job [xnor_job big 130]] {
        list [dict get $piece name] [llength [dict get $piece points]]
    }
} -result {{big#0 60} {big#1 60} {big#2 10}}

test jobs-cut-limit {60 points stay one deck, 61 make two} -body {
    list [llength [::hedrift::characterise::cut_job [xnor_job sixty 60]]] \
        [llength [::hedrift::characterise::cut_job [xnor_job sixtyone 61]]]
} -result {1 2}

test jobs-merge {the pieces' values are merged under the job's name} -body {
    ::hedrift::characterise::merge_results {a#0 {d_r0 1} a#1 {d_r1 2} b {d_r0 3}}
} -result {a {d_r0 1 d_r1 2} b {d_r0 3}}

test jobs-longest-first {decks go to the pool longest first, in both orders of the jobs} -body {
    set orders {}
    foreach jobs [list [list [xnor_job small 5] [xnor_job large 70]] [list [xnor_job large 70] [xnor_job small 5]]] {
        with_fake_pool {30e-12} {
            set results [::hedrift::characterise::run_jobs $jobs]
        }
        lappend orders [lindex $::calls 0] [lsort [dict keys $results]]
    }
    set orders
} -result {{large#0 large#1 small} {large small} {large#0 large#1 small} {large small}}

# ------------------------------------------------------------------
# step check
# ------------------------------------------------------------------
test jobs-slack-limit {a step 1.249 times too long stands, 1.26 times is run again} -body {
    set values {}
    foreach index {0 1 2} {
        dict set values s_r$index 20e-12
        dict set values d_r$index 50e-12
    }
    set points [list [dict create id r0 expected 24.98e-12] [dict create id r1 expected 25.2e-12] \
                    [dict create id r2 expected 20e-12]]
    lmap point [::hedrift::characterise::coarse_points $points $values {}] {
        list [dict get $point id] [dict get $point expected] [dict get $point delay]
    }
} -result {{r1 2e-11 5e-11}}

test jobs-step-again {points measured with too long a step run again once and take the new values} -body {
    with_fake_pool {10e-12 10e-12} {
        set results [::hedrift::characterise::run_jobs [list [xnor_job guess 3 100e-12]]]
    }
    list $::calls [dict get $results guess s_r2]
} -result {{guess guess@step} 1e-11}

test jobs-step-unsettled {a slew that keeps shrinking fails after three new runs} -body {
    with_fake_pool {40e-12 20e-12 10e-12 5e-12 2e-12} {
        catch {::hedrift::characterise::run_jobs [list [xnor_job shrinking 2 100e-12]]} message
    }
    list [llength $::calls] $message
} -result {4 {shrinking@step: 2 point(s) still measure an output slew too short for their step after 3 new runs}}

# The expected slew that grid_requests guesses for a new point at a
# 0.72 ns input (0.36 ns) gave a 20 ps step and a slew 12% high on the
# grid of commit e0416b5. With the declared input edge the runs at 2, 4
# and 10 times finer steps gave 31.44, 30.15 and 29.71 ps, and the last
# is the reference.
test jobs-step-xnor {xnor2_1 A with B=1 at a slow input and a tiny load, guessed slew 0.36 ns} -body {
    set group [lindex [dict get $xnor groups] 1]
    set point [dict create id r0 edge rise slew 0.71632e-9 load 0.577555e-15 expected 0.358e-9 delay 0.6e-9]
    set job [::hedrift::characterise::arc_job xnor $corner $xnor $group [dict get $group state] \
                 [list $point] $header]
    set slew [dict get [::hedrift::characterise::run_jobs [list $job]] xnor s_r0]
    expr {abs($slew / 29.71e-12 - 1.0) < 0.005}
} -result 1

# ------------------------------------------------------------------
# stop-time nudge
# ------------------------------------------------------------------
set stepError {doAnalyses: TRAN:  Timestep too small; time = 1.5e-09, timestep = 0}

proc stop_times {job} {
    lmap line [regexp -all -inline -line {^tran .*$} [dict get $job text]] {lindex $line 2}
}

test jobs-nudge-retry {a step error gives the deck back with stop times moved by 1e-5, then 2e-5, then not again} -body {
    set job [xnor_job nudged 2]
    dict set job key [::hedrift::models::sha256_text [dict get $job text]]
    set first [::hedrift::characterise::nudge_retry $job [list $stepError {tran simulation(s) aborted}]]
    dict set first key [::hedrift::models::sha256_text [dict get $first text]]
    set second [::hedrift::characterise::nudge_retry $first [list $stepError]]
    dict set second key [::hedrift::models::sha256_text [dict get $second text]]
    set third [::hedrift::characterise::nudge_retry $second [list $stepError]]
    set ratios {}
    foreach retried [list $first $second] {
        lappend ratios [lmap old [stop_times $job] new [stop_times $retried] {format %.5f [expr {$new / $old}]}]
    }
    list $ratios $third [::hedrift::read_text [::hedrift::characterise::note_path [dict get $job key]]]
} -result {{{1.00001 1.00001} {1.00002 1.00002}} {} {nudge 2
}}

test jobs-nudge-other {a deck that fails for another reason is not given back} -body {
    set job [xnor_job other 1]
    dict set job key [::hedrift::models::sha256_text [dict get $job text]]
    ::hedrift::characterise::nudge_retry $job [list $stepError {1 measurement(s) missing, first d_r0}]
} -result {}

# The pool is replaced, and keeps the stop times of each deck it gets.
proc with_recording_pool {script} {
    set ::trans {}
    rename ::hedrift::pool::run ::hedrift::pool::run_saved
    proc ::hedrift::pool::run {jobs args} {
        set results {}
        foreach job $jobs {
            lappend ::trans [stop_times $job]
            set found {}
            foreach name [dict get $job expect] {
                dict set found $name [expr {[string match s_* $name] ? 30e-12 : 1e-12}]
            }
            dict set results [dict get $job name] $found
        }
        return $results
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::hedrift::pool::run {}
        rename ::hedrift::pool::run_saved ::hedrift::pool::run
    }
}

test jobs-nudge-note {a deck that needed a nudge goes nudged to the pool on the next run} -body {
    set job [xnor_job noted 3]
    dict set job key [::hedrift::models::sha256_text [dict get $job text]]
    ::hedrift::characterise::nudge_retry $job [list $stepError]
    with_recording_pool {
        ::hedrift::characterise::run_jobs [list $job]
    }
    list [llength $::trans] [lmap old [stop_times $job] new [lindex $::trans 0] {format %.5f [expr {$new / $old}]}]
} -result {1 {1.00001 1.00001 1.00001}}

test jobs-nudge-note-garbled {a garbled note fails} -body {
    set job [xnor_job garbled 1]
    set key [::hedrift::models::sha256_text [dict get $job text]]
    ::hedrift::write_text [::hedrift::characterise::note_path $key] "nudge 7\n"
    with_recording_pool {
        set status [catch {::hedrift::characterise::run_jobs [list $job]} message]
    }
    list $status [string match "garbled nudge note *" $message]
} -result {1 1}

cleanupTests
