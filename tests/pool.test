# ------------------------------------------------------------------
# pool.test  cache and failure handling of the ngspice pool
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

require_tool ngspice
require_tool sha256sum

# The cache starts empty on every run, so that the first run of a deck
# is a real ngspice run and not a hit left by an earlier run.
set env(HEDRIFT_BUILD) [::hedrift::root build tests pool]
set env(HEDRIFT_CACHE) [::hedrift::root build tests pool cache]
file delete -force $env(HEDRIFT_BUILD)

set header   [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
set fresh    [::hedrift::corner tt_025C_1v80]
set aged     [dict merge $fresh {dvth_p 0.05 dvth_n 0.02}]
set inverter [::hedrift::cell clkinv_8]
set group    [lindex [dict get $inverter groups] 0]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------
# one rising and one falling input edge of clkinv_8 at LOAD (F)
proc edge_points {load} {
    return [list \
        [dict create id r0 edge rise slew 50e-12 load $load expected 30e-12] \
        [dict create id f0 edge fall slew 50e-12 load $load expected 30e-12]]
}

proc inverter_job {name corner load} {
    return [::hedrift::characterise::arc_job $name $corner $::inverter $::group {} \
                [edge_points $load] $::header]
}

proc count_change {before} {
    set after [::hedrift::pool::counts]
    return [list [expr {[dict get $after runs] - [dict get $before runs]}] \
                 [expr {[dict get $after hits] - [dict get $before hits]}]]
}

proc inputs_line {text} {
    return [lsearch -inline [split $text \n] {[*] inputs *}]
}

proc cache_file {text} {
    return [::hedrift::pool::cache_path [::hedrift::models::sha256_text $text]]
}

# Runs JOBS, which must fail. Returns {message deck}, deck being the
# kept deck path the message gives for job NAME.
proc failed_run {jobs name} {
    if {![catch {::hedrift::pool::run $jobs} message]} {
        error "pool::run did not fail"
    }
    if {![regexp -line "^$name: .*; deck (\\S+)\$" $message -> deck]} {
        error "no line for $name in: $message"
    }
    return [list $message $deck]
}

proc under_failed {path} {
    set folder [::hedrift::build runs failed]
    return [expr {[file dirname $path] eq $folder && [file isfile $path]}]
}

# ------------------------------------------------------------------
# cache hits
# ------------------------------------------------------------------
test pool-repeat-hits-cache {the same deck twice runs ngspice once} -body {
    set job [inverter_job repeat $fresh 10e-15]
    set before [::hedrift::pool::counts]
    set first [dict get [::hedrift::pool::run [list $job]] repeat]
    set afterFirst [count_change $before]
    set middle [::hedrift::pool::counts]
    set second [dict get [::hedrift::pool::run [list $job]] repeat]
    list $afterFirst [count_change $middle] [expr {$first eq $second}] \
        [file isfile [cache_file [dict get $job text]]]
} -result {{1 0} {0 1} 1 1}

test pool-repeat-values {a hit gives every expected value} -body {
    set job [inverter_job repeat $fresh 10e-15]
    set values [dict get [::hedrift::pool::run [list $job]] repeat]
    ::hedrift::pool::missing $values [dict get $job expect]
} -result {}

# ------------------------------------------------------------------
# included files
# ------------------------------------------------------------------
test pool-sha256-file-change {an appended line changes the file hash} -body {
    set path [::hedrift::write_text [::hedrift::build probe.spice] "* probe\n"]
    set first [::hedrift::models::sha256_file $path]
    set channel [open $path a]
    puts $channel "* one more line"
    close $channel
    set second [::hedrift::models::sha256_file $path]
    list [expr {$first ne $second}] \
        [expr {$second eq [::hedrift::models::sha256_text [::hedrift::read_text $path]]}]
} -result {1 1}

# deck::setting takes the wrapper file through models::wrapper_path,
# which writes the generated text back, so a hand edit cannot reach a deck
test pool-wrapper-edit-undone {a hand edit of the wrapper file is written over} -body {
    set before [dict get [inverter_job aged $aged 10e-15] text]
    set path [::hedrift::models::wrapper_path]
    set channel [open $path a]
    puts $channel "* hand edit"
    close $channel
    set after [dict get [inverter_job aged $aged 10e-15] text]
    list [expr {$before eq $after}] \
        [expr {[::hedrift::read_text $path] eq [::hedrift::models::wrapper_text]}]
} -result {1 1}

# The wrapper text itself is changed for this test, so that the file the
# aged deck includes really differs; its hash then reaches the deck.
test pool-include-change-misses {a changed wrapper file changes the deck and runs again} -setup {
    set job [inverter_job aged $aged 10e-15]
    ::hedrift::pool::run [list $job]
    rename ::hedrift::models::wrapper_text ::hedrift::models::saved_wrapper_text
    proc ::hedrift::models::wrapper_text {} {
        return "[::hedrift::models::saved_wrapper_text]* changed by pool.test\n"
    }
} -body {
    set changed [inverter_job aged $aged 10e-15]
    set oldLines [split [dict get $job text] \n]
    set newLines [split [dict get $changed text] \n]
    set differ {}
    foreach old $oldLines new $newLines {
        if {$old ne $new} {
            lappend differ [lindex $new 1]
        }
    }
    set oldHashes [lrange [inputs_line [dict get $job text]] 2 end]
    set newHashes [lrange [inputs_line [dict get $changed text]] 2 end]
    set moved {}
    foreach old $oldHashes new $newHashes {
        if {$old ne $new} {
            lappend moved [lindex [split $new =] 0]
        }
    }
    set before [::hedrift::pool::counts]
    ::hedrift::pool::run [list $changed]
    list $differ $moved [count_change $before]
} -cleanup {
    rename ::hedrift::models::wrapper_text {}
    rename ::hedrift::models::saved_wrapper_text ::hedrift::models::wrapper_text
    ::hedrift::models::wrapper_path
} -result {inputs hedrift_wrappers.spice {1 0}}

# ------------------------------------------------------------------
# failed runs
# ------------------------------------------------------------------
test pool-missing-measurement {an unprinted name fails, keeps the deck, stores nothing} -body {
    set job [inverter_job unprinted $fresh 12e-15]
    dict lappend job expect x_r0
    lassign [failed_run [list $job] unprinted] message deck
    list [string match "*unprinted: 1 measurement(s) missing, first x_r0;*" $message] \
        [under_failed $deck] [file exists [cache_file [dict get $job text]]] \
        [expr {[::hedrift::read_text $deck] eq [dict get $job text]}]
} -result {1 1 0 1}

test pool-syntax-error {a deck with a bad card fails, keeps the deck, stores nothing} -body {
    set job [inverter_job syntax $fresh 13e-15]
    dict set job text [string map {"tran " "trann "} [dict get $job text]]
    lassign [failed_run [list $job] syntax] message deck
    list [string match "*syntax: *no such command*" $message] \
        [under_failed $deck] [file exists [cache_file [dict get $job text]]]
} -result {1 1 0}

test pool-exit-code {text that is not a deck fails on the exit code} -body {
    set job [dict create name notdeck text "this is not a deck\n" expect {d_r0}]
    lassign [failed_run [list $job] notdeck] message deck
    list [string match "*notdeck: exit code 1*" $message] \
        [under_failed $deck] [file exists [cache_file [dict get $job text]]]
} -result {1 1 0}

test pool-failure-keeps-others {a good job of a failing call is still stored} -body {
    set good [inverter_job good $fresh 14e-15]
    set bad [dict create name bad text "this is not a deck either\n" expect {d_r0}]
    lassign [failed_run [list $bad $good] bad] message deck
    list [regexp -all -line {^\S+: } $message] [file isfile [cache_file [dict get $good text]]]
} -result {1 1}

# ------------------------------------------------------------------
# output parsing
# ------------------------------------------------------------------
test pool-parse-numbers {name = value lines with numbers, names in lower case} -body {
    ::hedrift::pool::parse "d_r0 = 1.5e-11\n  S_R0=-2e-12  \nq_r0 = -3.25e-13\nw_r0 = 4"
} -result {d_r0 1.5e-11 s_r0 -2e-12 q_r0 -3.25e-13 w_r0 4}

test pool-parse-skips-text {lines that are not name = number are left out} -body {
    ::hedrift::pool::parse [join {
        "Circuit: * hedrift arc"
        "d_r0 = failed"
        "s_r0 = 1.2.3e-11"
        "q_r0 = 3e-13 4e-13"
        "qi_r0 = nan"
        "ia_r0 ="
        "ib_r0 = 1e-9"
    } \n]
} -result {ib_r0 1e-9}

test pool-parse-garbled-missing {a garbled value is reported missing} -body {
    set values [::hedrift::pool::parse "d_r0 = 1.5e-11\ns_r0 = 2.0e-1x\n"]
    ::hedrift::pool::missing $values {d_r0 s_r0}
} -result {s_r0}

test pool-log-errors {error lines and step failures are found} -body {
    ::hedrift::pool::log_errors [join {
        "Circuit: * hedrift arc"
        "Error: unknown subckt: xdut in vpwr 0 out"
        "  doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node out"
        "d_r0 = 1.5e-11"
        "No. of Data Rows : 1201"
    } \n]
} -result {{Error: unknown subckt: xdut in vpwr 0 out} {doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node out}}

test pool-log-clean {a clean log gives nothing} -body {
    ::hedrift::pool::log_errors [join {
        "Circuit: * hedrift arc"
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"
        "d_r0 = 1.5e-11"
        "ngspice-45 done"
    } \n]
} -result {}

# ------------------------------------------------------------------
# a failing machine
# ------------------------------------------------------------------
# The stand-in ngspice of tests/cases/standin comes first on PATH for
# these tests only; each deck text is new, so nothing is a cache hit.
proc standin_run {mode name} {
    set saved $::env(PATH)
    set ::env(PATH) [case_path standin]:$saved
    set ::env(STANDIN_MODE) $mode
    set job [dict create name $name text "* stand-in $mode [clock microseconds]\n" expect {w_a}]
    set status [catch {::hedrift::pool::run [list $job]} message]
    set ::env(PATH) $saved
    unset ::env(STANDIN_MODE)
    return [list $status $message [file exists [cache_file [dict get $job text]]]]
}

test pool-standin-clean {the stand-in's clean run is taken, so the cases below test only their ending} -body {
    lassign [standin_run clean clean] status message stored
    list $status $message $stored
} -result {0 {clean {w_a 2.1106e-08}} 1}

test pool-killed-after-close {a run ended by SIGTERM after its whole output fails and is not cached} -body {
    lassign [standin_run killed-after-close killed] status message stored
    list $status [string match "*killed: ended by signal SIGTERM*" $message] $stored
} -result {1 1 0}

test pool-cut-value {a run killed inside its last value fails and is not cached} -body {
    lassign [standin_run cut-value cut] status message stored
    list $status [string match "*cut: ended by signal SIGKILL; no closing line from ngspice*" $message] $stored
} -result {1 1 0}

test pool-no-closing-line {exit status 0 without ngspice's closing line fails} -body {
    lassign [standin_run no-close unclosed] status message stored
    list $status [string match "*unclosed: no closing line from ngspice*" $message] $stored
} -result {1 1 0}

test pool-progress-lines {a call of 12 decks prints its start and five progress lines} -setup {
    rename ::hedrift::pool::say ::hedrift::pool::saved_say
    set ::said {}
    proc ::hedrift::pool::say {line} {
        lappend ::said $line
    }
} -body {
    set saved $::env(PATH)
    set ::env(PATH) [case_path standin]:$saved
    set ::env(STANDIN_MODE) clean
    set jobs {}
    for {set index 0} {$index < 12} {incr index} {
        lappend jobs [dict create name p$index text "* progress $index [clock microseconds]\n" expect {w_a}]
    }
    ::hedrift::pool::run $jobs
    set ::env(PATH) $saved
    set ::said
} -cleanup {
    rename ::hedrift::pool::say {}
    rename ::hedrift::pool::saved_say ::hedrift::pool::say
    unset -nocomplain ::env(STANDIN_MODE)
} -result {{ngspice: 12 decks to run, 0 cache hits} {ngspice: 3 of 12 decks done} {ngspice: 5 of 12 decks done} {ngspice: 8 of 12 decks done} {ngspice: 10 of 12 decks done} {ngspice: 12 of 12 decks done}}

test pool-progress-quiet {a call of 9 decks prints nothing} -setup {
    rename ::hedrift::pool::say ::hedrift::pool::saved_say
    set ::said {}
    proc ::hedrift::pool::say {line} {
        lappend ::said $line
    }
} -body {
    set saved $::env(PATH)
    set ::env(PATH) [case_path standin]:$saved
    set ::env(STANDIN_MODE) clean
    set jobs {}
    for {set index 0} {$index < 9} {incr index} {
        lappend jobs [dict create name q$index text "* quiet $index [clock microseconds]\n" expect {w_a}]
    }
    ::hedrift::pool::run $jobs
    set ::env(PATH) $saved
    llength $::said
} -cleanup {
    rename ::hedrift::pool::say {}
    rename ::hedrift::pool::saved_say ::hedrift::pool::say
    unset -nocomplain ::env(STANDIN_MODE)
} -result 0

test pool-closing-line {only ngspice's own last line counts as closing} -body {
    list [::hedrift::pool::closed "w_a = 1\nngspice-45 done\n\n"] \
        [::hedrift::pool::closed "w_a = 1\n"] \
        [::hedrift::pool::closed "ngspice-45 done\nw_a = 1\n"] \
        [::hedrift::pool::closed ""]
} -result {1 0 0 0}

# ------------------------------------------------------------------
# a run that stops answering
# ------------------------------------------------------------------
# Runs one stand-in deck in MODE with the watchdog's silence set to
# SECONDS and the stand-in's variables VALUES (names without STANDIN_).
# Returns {status message stored runFolder elapsed}, elapsed in s.
proc watched_run {mode seconds name {values {}}} {
    set saved [::hedrift::pool::silence]
    set path $::env(PATH)
    set ::env(PATH) [case_path standin]:$path
    set ::env(STANDIN_MODE) $mode
    dict for {key value} $values {
        set ::env(STANDIN_$key) $value
    }
    set job [dict create name $name text "* stand-in $mode [clock microseconds]\n" expect {w_a}]
    set started [clock milliseconds]
    try {
        ::hedrift::pool::silence $seconds
        set status [catch {::hedrift::pool::run [list $job]} message]
    } finally {
        ::hedrift::pool::silence $saved
        set ::env(PATH) $path
        unset ::env(STANDIN_MODE)
        dict for {key value} $values {
            unset ::env(STANDIN_$key)
        }
    }
    list $status $message [file exists [cache_file [dict get $job text]]] \
        [file exists [::hedrift::build runs process[pid]]] \
        [expr {([clock milliseconds] - $started) / 1000.0}]
}

# the kept deck of a watchdog failure of job NAME, or an error
proc watchdog_deck {message name seconds} {
    set pattern "^$name: no output from ngspice for $seconds s, ended by the watchdog; deck (\\S+)\$"
    if {![regexp -line $pattern $message -> deck]} {
        error "no watchdog line for $name in: $message"
    }
    return $deck
}

test pool-watchdog-silent {a run silent past the watchdog's limit fails naming its deck and keeps nothing else} -body {
    lassign [watched_run silent 1.5 hung] status message stored folder elapsed
    set deck [watchdog_deck $message hung 1.5]
    list $status [under_failed $deck] [file isfile [file rootname $deck].log] $stored $folder \
        [expr {$elapsed < 10}]
} -result {1 1 1 0 0 1}

test pool-watchdog-inside {gaps of output just inside the limit, longer together, are left to finish} -body {
    lassign [watched_run gaps 2.0 talking {GAP 1.0 GAPS 3}] status message stored folder elapsed
    list $status $message $stored $folder [expr {$elapsed > 2.0}]
} -result {0 {talking {w_a 2.1106e-08}} 1 0 1}

test pool-watchdog-past {one silence just past the limit ends a run that would have finished cleanly} -body {
    lassign [watched_run gaps 2.0 late {GAP 3.0 GAPS 1}] status message stored folder elapsed
    set deck [watchdog_deck $message late 2.0]
    list $status [under_failed $deck] $stored $folder
} -result {1 1 0 0}

test pool-watchdog-setting {a silence of zero, below zero or not a decimal number is refused and the old one kept} -body {
    set before [::hedrift::pool::silence]
    set refused [lmap value {0 -1 1s 0x10} {
        list [catch {::hedrift::pool::silence $value} message] $message
    }]
    list $refused [expr {[::hedrift::pool::silence] == $before}]
} -result {{{1 {watchdog silence (s) must be above 0: 0}} {1 {watchdog silence (s) must be above 0: -1}} {1 {watchdog silence (s) is not a decimal number: '1s'}} {1 {watchdog silence (s) is not a decimal number: '0x10'}}} 1}

# bin/hedrift run by a script that sets the silence first, with the
# silent stand-in first on PATH and a cache of its own
test pool-watchdog-command {at the command line a silent run is error 007 naming the deck} -body {
    set build [::hedrift::build watchdog_command]
    file delete -force $build
    set script [::hedrift::write_text [::hedrift::build watchdog_command.tcl] [string map \
        [list @LIB@ [::hedrift::root lib] @BIN@ [::hedrift::root bin hedrift]] {
            lappend auto_path @LIB@
            package require hedrift
            ::hedrift::pool::silence 1
            set argv {characterise -corner tt_025C_1v80 -cells clkinv_8 -workers 2}
            source @BIN@
        }]]
    set saved [list $::env(PATH) $::env(HEDRIFT_BUILD) $::env(HEDRIFT_CACHE)]
    set ::env(PATH) [case_path standin]:$::env(PATH)
    set ::env(STANDIN_MODE) silent
    set ::env(HEDRIFT_BUILD) $build
    set ::env(HEDRIFT_CACHE) [file join $build cache]
    set status [catch {exec [info nameofexecutable] $script 2>@1} output options]
    lassign $saved ::env(PATH) ::env(HEDRIFT_BUILD) ::env(HEDRIFT_CACHE)
    unset ::env(STANDIN_MODE)
    set lines [split $output \n]
    set first [lsearch -inline $lines hedrift-*]
    set decks [regexp -all -line {^\S+: no output from ngspice for 1 s, ended by the watchdog; deck \S+/runs/failed/[0-9a-f]+\.sp$} $output]
    list $status [lindex [dict get $options -errorcode] end] [string match "hedrift-007: *" $first] \
        [expr {$decks > 0}] [llength [glob -nocomplain -directory [file join $build cache] *]]
} -result {1 1 1 1 0}

# ------------------------------------------------------------------
# cache entries with a checksum
# ------------------------------------------------------------------
# Returns {runs rejected value} of a second run of JOB after EDIT has
# been applied to its cache entry's text.
proc edited_entry_run {job edit} {
    ::hedrift::pool::run [list $job]
    set path [cache_file [dict get $job text]]
    ::hedrift::write_text $path [{*}$edit [::hedrift::read_text $path]]
    set before [::hedrift::pool::counts]
    set values [dict get [::hedrift::pool::run [list $job]] [dict get $job name]]
    set after [::hedrift::pool::counts]
    list [expr {[dict get $after runs] - [dict get $before runs]}] \
        [expr {[dict get $after rejected] - [dict get $before rejected]}] \
        [expr {[::hedrift::pool::cache_values $path] eq $values}]
}

proc change_first_value {text} {
    regsub {(\n[a-z_0-9]+ = )([-0-9.eE+]+)} $text {\1\29} text
    return $text
}

proc times_hundred {text} {
    regsub {(\n[a-z_0-9]+ = )([-0-9.]+)([eE][-+]?[0-9]+)} $text {\1\2\3} text
    set lines [split $text \n]
    regexp {^([a-z_0-9]+) = (\S+)$} [lindex $lines 1] -> name value
    lset lines 1 "$name = [expr {$value * 100}]"
    return [join $lines \n]
}

proc cut_last_value {text} {
    return [string range [string trimright $text \n] 0 end-3]
}

test pool-cache-changed-value {a cache entry with one value changed is rejected and simulated again} -body {
    edited_entry_run [inverter_job changed $fresh 15e-15] change_first_value
} -result {1 1 1}

test pool-cache-hundredfold {a value made 100 times larger is rejected} -body {
    edited_entry_run [inverter_job hundred $fresh 16e-15] times_hundred
} -result {1 1 1}

test pool-cache-cut {an entry cut inside its last value is rejected} -body {
    edited_entry_run [inverter_job cutentry $fresh 17e-15] cut_last_value
} -result {1 1 1}

test pool-cache-no-header {an entry without its checksum line is rejected} -body {
    set path [::hedrift::write_text [::hedrift::build probe.out] "d_r0 = 1e-11\n"]
    list [catch {::hedrift::pool::cache_values $path} message] [string match "*no checksum line*" $message]
} -result {1 1}

test pool-cache-round-trip {an entry reads back as written} -body {
    set path [::hedrift::write_text [::hedrift::build probe.out] \
                  [::hedrift::pool::cache_text {d_r0 8.95975E-11 s_r0 2e-11}]]
    ::hedrift::pool::cache_values $path
} -result {d_r0 8.95975E-11 s_r0 2e-11}

# ------------------------------------------------------------------
# two runs in one build folder, and errors in the handler
# ------------------------------------------------------------------
# Two processes run the same two decks at once on one build folder;
# before run folders were unique to a process one deleted the other's
# deck. The guard of 600 s only turns a hang into a failure.
test pool-two-processes {two runs at once in one build folder both finish} -body {
    set script [::hedrift::write_text [::hedrift::build twin.tcl] [string map [list @LIB@ [::hedrift::root lib]] {
        lappend auto_path @LIB@
        package require hedrift
        set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
        set corner [::hedrift::corner tt_025C_1v80]
        set cell [::hedrift::cell clkinv_8]
        set jobs {}
        foreach load {21e-15 22e-15} {
            set points [list [dict create id r0 edge rise slew 50e-12 load $load expected 30e-12]]
            lappend jobs [::hedrift::characterise::arc_job twin$load $corner $cell \
                              [lindex [dict get $cell groups] 0] {} $points $header]
        }
        puts [dict size [::hedrift::pool::run $jobs 1]]
    }]]
    set first [open "|timeout 600 [info nameofexecutable] $script 2>@1" r]
    set second [open "|timeout 600 [info nameofexecutable] $script 2>@1" r]
    set outputs {}
    foreach channel [list $first $second] {
        set text [read $channel]
        lappend outputs [catch {close $channel}] [string trim $text]
    }
    set outputs
} -result {0 2 0 2}

test pool-handler-error {an error in the event handler ends the run with that error} -body {
    set job [inverter_job handler $fresh 18e-15]
    set key [::hedrift::models::sha256_text [dict get $job text]]
    set folder [file dirname [::hedrift::pool::cache_path $key]]
    file delete -force $folder
    # a plain file where the cache folder must be makes the write fail
    ::hedrift::write_text $folder "not a folder\n"
    set status [catch {::hedrift::pool::run [list $job]} message]
    file delete -force $folder
    list $status [string match "ngspice pool stopped: *" $message]
} -result {1 1}

test pool-worker-count {a worker count below 1 or not a whole number is refused} -body {
    list [catch {::hedrift::pool::configure 0} first] $first \
        [catch {::hedrift::pool::configure 0x2} second] $second \
        [catch {::hedrift::pool::configure 1}]
} -cleanup {
    ::hedrift::pool::configure 2
} -result {1 {workers must be at least 1: 0} 1 {workers is not a whole decimal number: '0x2'} 0}

# ------------------------------------------------------------------
# a changed deck offered by the job
# ------------------------------------------------------------------
proc second_try {job problems} {
    if {![string match "*Timestep too small*" [lindex $problems 0]]} {
        return ""
    }
    return [dict create name [dict get $job name] text "* second try [clock microseconds]\n" expect {w_a}]
}

test pool-retry-changed-deck {a job that offers a changed deck for its failure takes the changed deck's values} -body {
    set saved $::env(PATH)
    set ::env(PATH) [case_path standin]:$saved
    set ::env(STANDIN_MODE) step-error-first
    set job [dict create name retried text "* first try [clock microseconds]\n" expect {w_a} retry second_try]
    set before [::hedrift::pool::counts]
    set status [catch {::hedrift::pool::run [list $job]} message]
    set ::env(PATH) $saved
    unset ::env(STANDIN_MODE)
    list $status $message [expr {[dict get [::hedrift::pool::counts] runs] - [dict get $before runs]}] \
        [file exists [cache_file [dict get $job text]]]
} -result {0 {retried {w_a 2.1106e-08}} 2 0}

test pool-retry-refused {a job whose retry gives nothing fails as before} -body {
    set saved $::env(PATH)
    set ::env(PATH) [case_path standin]:$saved
    set ::env(STANDIN_MODE) step-error-first
    set job [dict create name refused text "* first try [clock microseconds]\n" expect {w_a} retry {apply {{job problems} {return ""}}}]
    set status [catch {::hedrift::pool::run [list $job]} message]
    set ::env(PATH) $saved
    unset ::env(STANDIN_MODE)
    list $status [string match "*refused: *Timestep too small*" $message]
} -result {1 1}

cleanupTests
