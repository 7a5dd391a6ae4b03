# ------------------------------------------------------------------
# shift.test  shifts of a stress history on the command line
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set root [file dirname $testsDir]
set bin  [file join $root bin hedrift]
set env(HEDRIFT_BUILD) [file join $root build tests shift]
file delete -force $env(HEDRIFT_BUILD)

# bin/hedrift without its last line, for its procs
set text [::hedrift::read_text $bin]
set saved [info script]
info script $bin
eval [string range $text 0 [string last "\nexit \[::hedrift::cli::main \$argv\]" $text]]
info script $saved

proc run_shift {args} {
    set status [catch {exec [info nameofexecutable] $::bin shift {*}$args 2>@1} output]
    return [list $status $output]
}

proc printed {output type} {
    regexp -line "^$type\\s+(\\S+) V$" $output -> value
    return $value
}

# ------------------------------------------------------------------
# hand calculations
# ------------------------------------------------------------------
# law_example.txt, pmos: A 0.003, gamma 4, n 0.16, vref 1.8, tref 125;
# at 2.0 V and 125 C for 3600 s the shift is
# 0.003 * (2/1.8)^4 * 3600^0.16 = 0.003 * 1.52416 * 3.70681 = 16.950 mV
test shift-constant-hand {a constant stress gives the shift of the power law} -body {
    lassign [run_shift -law [case_path law_example.txt] -schedule {constant 2.0 125 3600}] status output
    list $status [format %.4f [expr {1000.0 * [printed $output pmos]}]]
} -result {0 16.9496}

# nmos: A 0.0015, gamma 5, n 0.2: 0.0015 * (2/1.8)^5 * 3600^0.2
test shift-constant-nmos {the NMOS shift follows its own parameters} -body {
    lassign [run_shift -law [case_path law_example.txt] -schedule {constant 2.0 125 3600}] status output
    set hand [expr {0.0015 * pow(2.0 / 1.8, 5) * pow(3600.0, 0.2)}]
    expr {abs([printed $output nmos] / $hand - 1.0) < 1e-5}
} -result 1

test shift-ramp {the ramp of 20 mV steps of 10 s at 125 C from 1.8 V to 2.4 V has 31 steps} -body {
    lassign [run_shift -law [case_path law_example.txt] -schedule {ramp 1.8 2.4}] status output
    list $status [lindex [split $output \n] 0]
} -result {0 {schedule 31 steps, 310 s, 1.8 V to 2.4 V}}

test shift-garbled-schedule {a garbled schedule is refused before any work} -body {
    lassign [run_shift -law [case_path law_example.txt] -schedule {constant 2.0 125}] status output
    list $status [string match "hedrift-006:*constant V TEMPC SECONDS*" $output]
} -result {1 1}

# The run is ended after 60 s, so that a ramp that steps fails the
# test instead of holding the suite for most of an hour.
test shift-long-ramp {a ramp of six million steps is refused in well under a second} -body {
    require_tool timeout
    set start [clock milliseconds]
    set status [catch {exec timeout 60 [info nameofexecutable] $::bin shift -law [case_path law_example.txt] \
                           -schedule {ramp 1.8 2.4 1e-7} 2>@1} output]
    list $status [expr {[clock milliseconds] - $start < 1000}] [lindex [split $output \n] 0]
} -result {1 1 {hedrift-006: stress: garbled schedule 'ramp 1.8 2.4 1e-7': stress: ramp of 6000001 steps, more than the 100000 a schedule can hold}}

test shift-empty-steps {an empty steps list is refused, not an internal error} -body {
    lassign [run_shift -law [case_path law_example.txt] -schedule {steps {}}] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {hedrift-006: stress: garbled schedule 'steps {}': stress: the steps list is empty, a schedule needs at least one step {volts tempC seconds}}}

test shift-limits {a supply of 1e9 V and a duration of 1e300 s are refused} -body {
    lmap schedule {{constant 1e9 25 100} {constant 1.8 25 1e300}} {
        lassign [run_shift -law [case_path law_example.txt] -schedule $schedule] status output
        list $status [lindex [split $output \n] 0]
    }
} -result {{1 {hedrift-006: stress: garbled schedule 'constant 1e9 25 100': stress: step {1e9 25 100}: stress voltage must be at most 10: 1e9}} {1 {hedrift-006: stress: garbled schedule 'constant 1.8 25 1e300': stress: step {1.8 25 1e300}: duration (s) must be at most 1e10: 1e300}}}

test shift-missing-law {a missing law file fails} -body {
    lassign [run_shift -law [case_path no_such_law.txt] -schedule {constant 2.0 125 3600}] status output
    list $status [string match "hedrift-007:*no_such_law.txt*" $output]
} -result {1 1}

# ------------------------------------------------------------------
# shifts or a stress
# ------------------------------------------------------------------
test shift-state-from-law {a law and a schedule give the shifts the shift command prints} -body {
    lassign [::hedrift::cli::shifts "" "" [case_path law_example.txt] {constant 2.0 125 3600}] pmos nmos
    format %.4f [expr {1000.0 * $pmos}]
} -result 16.9496

test shift-state-planted {planted shifts pass through} -body {
    ::hedrift::cli::shifts 0.05 0.02 "" ""
} -result {0.05 0.02}

test shift-state-both {shifts and a stress together are refused} -body {
    list [catch {::hedrift::cli::shifts 0.05 0.02 [case_path law_example.txt] {constant 2.0 125 3600}} message] $message
} -result {1 {give the shifts (-dvth_p, -dvth_n) or a stress (-law, -schedule), not both}}

test shift-state-half {a law without a schedule, or one shift alone, is refused} -body {
    list [catch {::hedrift::cli::shifts "" "" [case_path law_example.txt] ""}] \
        [catch {::hedrift::cli::shifts 0.05 "" "" ""}] [catch {::hedrift::cli::shifts "" "" "" ""}]
} -result {1 1 1}

cleanupTests
