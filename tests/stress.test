# ------------------------------------------------------------------
# stress.test  stress law, schedules and accumulation
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set law [::hedrift::stress::read_law [case_path law_example.txt]]

# numbers agree to 1e-9 relative, element by element
proc relative_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![::hedrift::is_number $a] || abs($a - $e) > 1e-9 * abs($e)} {
            return 0
        }
    }
    return 1
}
customMatch relative relative_match

# ok and the result, or error, its code and its message
proc outcome {script} {
    if {[catch {uplevel 1 $script} result options]} {
        return [list error [dict get $options -errorcode] $result]
    }
    return [list ok $result]
}

# a copy of a law with one value changed
proc law_with {law type name value} {
    dict set law $type $name $value
    return $law
}

# ------------------------------------------------------------------
# law file
# ------------------------------------------------------------------
test stress-law-read {example file gives both types} -body {
    list [dict get $law pmos] [dict get $law nmos]
} -result {{A 0.003 gamma 4.0 Ea 0.12 n 0.16 vref 1.8 tref 125} {A 0.0015 gamma 5.0 Ea 0.14 n 0.2 vref 1.8 tref 125}}

test stress-law-missing-parameter {missing nmos Ea is named} -body {
    ::hedrift::stress::read_law [case_path law_missing_ea.txt]
} -returnCodes error -match glob -result {*law_missing_ea.txt: nmos Ea missing}

test stress-law-not-number {word for a value names its line} -body {
    ::hedrift::stress::read_law [case_path law_not_number.txt]
} -returnCodes error -match glob -result {*law_not_number.txt line 8: pmos n is not a number*}

test stress-law-word-count {extra word names its line} -body {
    ::hedrift::stress::read_law [case_path law_word_count.txt]
} -returnCodes error -match glob -result {*law_word_count.txt line 13: expected 'TYPE PARAM VALUE'*}

test stress-law-missing-file {absent file fails} -body {
    ::hedrift::stress::read_law [case_path law_absent.txt]
} -returnCodes error -match glob -result {*not found*law_absent.txt}

test stress-law-cut {file cut inside nmos tref 125 is refused} -body {
    ::hedrift::stress::read_law [case_path law_cut.txt]
} -returnCodes error -match glob -result {*law_cut.txt: no closing 'end' line*}

test stress-law-no-end {complete file without the closing line is refused} -body {
    ::hedrift::stress::read_law [case_path law_no_end.txt]
} -returnCodes error -match glob -result {*law_no_end.txt: no closing 'end' line*}

test stress-law-after-end {value after the closing line is refused} -body {
    ::hedrift::stress::read_law [case_path law_after_end.txt]
} -returnCodes error -match glob -result {*law_after_end.txt line 19: text after the closing 'end' line: 'nmos tref   125'}

test stress-law-hex {pmos A 0x10 is refused} -body {
    ::hedrift::stress::read_law [case_path law_hex.txt]
} -returnCodes error -match glob -result {*law_hex.txt line 5: pmos A is not a number: '0x10'}

test stress-law-octal {pmos tref 0125 is refused} -body {
    ::hedrift::stress::read_law [case_path law_octal.txt]
} -returnCodes error -match glob -result {*law_octal.txt line 10: pmos tref is not a number: '0125'}

# ------------------------------------------------------------------
# law limits
# ------------------------------------------------------------------
test stress-law-inside-limits {A 0, n 0.001, vref 0.001, tref -273.149 are read and used} -body {
    set inside [::hedrift::stress::read_law [case_path law_inside_limits.txt]]
    list [dict get $inside pmos A] [dict get $inside nmos n] [dict get $inside nmos vref] \
        [dict get $inside nmos tref] [::hedrift::stress::shift $inside pmos 1.8 125 1 1e6] \
        [::hedrift::stress::shift $inside nmos 0.001 -273.149 1 1e6]
} -match relative -result [list 0 0.001 0.001 -273.149 0.0 [expr {0.0015 * 1e6 ** 0.001}]]

test stress-law-n-limit {nmos n 0 is refused} -body {
    ::hedrift::stress::read_law [case_path law_n_zero.txt]
} -returnCodes error -match glob -result {*law_n_zero.txt line 15: nmos n must be above 0: 0}

test stress-law-a-limit {pmos A -0.001 is refused} -body {
    ::hedrift::stress::read_law [case_path law_a_negative.txt]
} -returnCodes error -match glob -result {*law_a_negative.txt line 5: pmos A must be at least 0: -0.001}

test stress-law-vref-limit {pmos vref 0 is refused} -body {
    ::hedrift::stress::read_law [case_path law_vref_zero.txt]
} -returnCodes error -match glob -result {*law_vref_zero.txt line 9: pmos vref must be above 0: 0}

test stress-law-tref-limit {nmos tref -273.15 is refused} -body {
    ::hedrift::stress::read_law [case_path law_tref_absolute_zero.txt]
} -returnCodes error -match glob -result {*law_tref_absolute_zero.txt line 17: nmos tref must be above -273.15: -273.15}

test stress-caller-n-limit {caller law: n 0.001 accepted, n 0 refused} -body {
    list [lindex [outcome {::hedrift::stress::accumulate [law_with $law pmos n 0.001] pmos {{1.8 125 10}} 1}] 0] \
        [outcome {::hedrift::stress::accumulate [law_with $law pmos n 0] pmos {{1.8 125 10}} 1}]
} -result {ok {error HEDRIFT {stress law: pmos n must be above 0: 0}}}

test stress-caller-gamma-limit {caller law: gamma 0.001 accepted, gamma 0 refused} -body {
    list [lindex [outcome {::hedrift::stress::shift [law_with $law pmos gamma 0.001] pmos 1.8 125 1 10}] 0] \
        [outcome {::hedrift::stress::shift [law_with $law pmos gamma 0] pmos 1.8 125 1 10}]
} -result {ok {error HEDRIFT {stress law: pmos gamma must be above 0: 0}}}

test stress-caller-ea-limit {caller law: Ea 0 accepted, Ea -0.001 refused} -body {
    list [lindex [outcome {::hedrift::stress::shift [law_with $law nmos Ea 0] nmos 1.8 125 1 10}] 0] \
        [outcome {::hedrift::stress::shift [law_with $law nmos Ea -0.001] nmos 1.8 125 1 10}]
} -result {ok {error HEDRIFT {stress law: nmos Ea must be at least 0: -0.001}}}

test stress-caller-a-limit {caller law: A 0 accepted, A -0.001 refused} -body {
    list [outcome {::hedrift::stress::shift [law_with $law nmos A 0] nmos 1.8 125 1 10}] \
        [outcome {::hedrift::stress::shift [law_with $law nmos A -0.001] nmos 1.8 125 1 10}]
} -result {{ok 0.0} {error HEDRIFT {stress law: nmos A must be at least 0: -0.001}}}

test stress-caller-vref-limit {caller law: vref 0.001 accepted, vref 0 refused} -body {
    list [lindex [outcome {::hedrift::stress::prefactor [law_with $law pmos vref 0.001] pmos 1.8 125}] 0] \
        [outcome {::hedrift::stress::prefactor [law_with $law pmos vref 0] pmos 1.8 125}]
} -result {ok {error HEDRIFT {stress law: pmos vref must be above 0: 0}}}

test stress-caller-tref-limit {caller law: tref -273.149 accepted, tref -273.15 refused} -body {
    list [lindex [outcome {::hedrift::stress::prefactor [law_with $law nmos tref -273.149] nmos 1.8 -273.149}] 0] \
        [outcome {::hedrift::stress::prefactor [law_with $law nmos tref -273.15] nmos 1.8 125}]
} -result {ok {error HEDRIFT {stress law: nmos tref must be above -273.15: -273.15}}}

test stress-caller-integer-ratio {1 V over an integer vref of 2 gives half, not 0} -body {
    ::hedrift::stress::prefactor [law_with $law pmos vref 2] pmos 1 125
} -match relative -result [expr {0.003 * 0.5 ** 4.0}]

# ------------------------------------------------------------------
# constant stress
# ------------------------------------------------------------------
test stress-shift-hand {pmos at 2.0 V, 100 C, duty 0.5, 1e5 s} -body {
    ::hedrift::stress::shift $law pmos 2.0 100 0.5 1e5
} -match relative -result [expr {
    0.003 * (2.0 / 1.8) ** 4.0
    * exp(-0.12 / 8.617333262e-5 * (1.0 / 373.15 - 1.0 / 398.15))
    * (0.5 * 1e5) ** 0.16
}]

test stress-prefactor-hand {nmos at 2.2 V, 150 C} -body {
    ::hedrift::stress::prefactor $law nmos 2.2 150
} -match relative -result [expr {
    0.0015 * (2.2 / 1.8) ** 5.0
    * exp(-0.14 / 8.617333262e-5 * (1.0 / 423.15 - 1.0 / 398.15))
}]

test stress-shift-not-number {non-numeric VOLTS is named} -body {
    ::hedrift::stress::shift $law pmos high 125 1 10
} -returnCodes error -match glob -result {*VOLTS is not a number*}

test stress-shift-duty-range {duty above 1 is refused} -body {
    ::hedrift::stress::shift $law pmos 1.8 125 1.5 10
} -returnCodes error -match glob -result {*DUTY must be within*}

test stress-shift-hex-octal {0x2 V and 0125 C are refused} -body {
    list [outcome {::hedrift::stress::shift $law pmos 0x2 125 1 10}] \
        [outcome {::hedrift::stress::shift $law pmos 1.8 0125 1 10}]
} -result {{error HEDRIFT {stress: VOLTS is not a number: '0x2'}} {error HEDRIFT {stress: TEMPC is not a number: '0125'}}}

test stress-shift-overflow {gamma 1000 at 10 V overflows and is refused, not Inf} -body {
    ::hedrift::stress::shift [law_with $law pmos gamma 1000] pmos 10 125 1 10
} -returnCodes error -match glob -result {stress: pmos prefactor at 10 V, 125 C is not a finite number: Inf}

# ------------------------------------------------------------------
# schedule limits
# ------------------------------------------------------------------
test stress-volts-limit {0.001 V and 10 V accepted, 0 V and 10.001 V refused} -body {
    list [lindex [outcome {::hedrift::stress::shift $law pmos 0.001 125 1 10}] 0] \
        [outcome {::hedrift::stress::shift $law pmos 0 125 1 10}] \
        [lindex [outcome {::hedrift::stress::shift $law pmos 10 125 1 10}] 0] \
        [outcome {::hedrift::stress::shift $law pmos 10.001 125 1 10}]
} -result {ok {error HEDRIFT {stress: step {0 125 10}: stress voltage must be above 0: 0}} ok {error HEDRIFT {stress: step {10.001 125 10}: stress voltage must be at most 10: 10.001}}}

test stress-duration-limit {0.001 s and 1e10 s accepted, 0 s and 1.0001e10 s refused} -body {
    list [lindex [outcome {::hedrift::stress::shift $law pmos 1.8 125 1 0.001}] 0] \
        [outcome {::hedrift::stress::shift $law pmos 1.8 125 1 0}] \
        [lindex [outcome {::hedrift::stress::shift $law pmos 1.8 125 1 1e10}] 0] \
        [outcome {::hedrift::stress::shift $law pmos 1.8 125 1 1.0001e10}]
} -result {ok {error HEDRIFT {stress: step {1.8 125 0}: duration (s) must be above 0: 0}} ok {error HEDRIFT {stress: step {1.8 125 1.0001e10}: duration (s) must be at most 1e10: 1.0001e10}}}

test stress-temperature-limit {-273.149 C and 400 C accepted, -273.15 C and 400.001 C refused} -body {
    list [outcome {::hedrift::stress::shift $law pmos 1.8 -273.149 1 10}] \
        [outcome {::hedrift::stress::shift $law pmos 1.8 -273.15 1 10}] \
        [lindex [outcome {::hedrift::stress::shift $law pmos 1.8 400 1 10}] 0] \
        [outcome {::hedrift::stress::shift $law pmos 1.8 400.001 1 10}]
} -result {{ok 0.0} {error HEDRIFT {stress: step {1.8 -273.15 10}: temperature (C) must be above -273.15: -273.15}} ok {error HEDRIFT {stress: step {1.8 400.001 10}: temperature (C) must be at most 400: 400.001}}}

test stress-prefactor-limits {the prefactor takes the supply and temperature limits of a step} -body {
    list [lindex [outcome {::hedrift::stress::prefactor $law nmos 10 400}] 0] \
        [outcome {::hedrift::stress::prefactor $law nmos 10.001 125}] \
        [outcome {::hedrift::stress::prefactor $law nmos 1.8 400.001}]
} -result {ok {error HEDRIFT {stress: step at {10.001 125}: stress voltage must be at most 10: 10.001}} {error HEDRIFT {stress: step at {1.8 400.001}: temperature (C) must be at most 400: 400.001}}}

test stress-dv0-limit {starting shift 0 accepted, -0.001 refused} -body {
    list [outcome {::hedrift::stress::accumulate $law pmos {{1.8 125 10}} 0 0}] \
        [outcome {::hedrift::stress::accumulate $law pmos {{1.8 125 10}} 0 -0.001}]
} -result {{ok 0.0} {error HEDRIFT {stress: DV0 must be >= 0: -0.001}}}

# ------------------------------------------------------------------
# accumulation
# ------------------------------------------------------------------
set twoSteps [::hedrift::stress::ramp 1.8 1.82 0.02 10 125]

test stress-ramp-hand-duty1 {two ramp steps at duty 1} -body {
    ::hedrift::stress::accumulate $law pmos $twoSteps 1
} -match relative -result [apply {{} {
    # step 1 at the reference point, so K1 = A
    set dv1 [expr {0.003 * (1.0 * 10) ** 0.16}]
    # step 2: shift so far as effective time at 1.82 V, then 10 s more
    set K2 [expr {0.003 * (1.82 / 1.8) ** 4.0}]
    set equivalent [expr {($dv1 / $K2) ** (1.0 / 0.16)}]
    expr {$K2 * ($equivalent + 1.0 * 10) ** 0.16}
}}]

test stress-ramp-hand-duty-half {two ramp steps at duty 0.5} -body {
    ::hedrift::stress::accumulate $law pmos $twoSteps 0.5
} -match relative -result [apply {{} {
    set dv1 [expr {0.003 * (0.5 * 10) ** 0.16}]
    set K2 [expr {0.003 * (1.82 / 1.8) ** 4.0}]
    set equivalent [expr {($dv1 / $K2) ** (1.0 / 0.16)}]
    expr {$K2 * ($equivalent + 0.5 * 10) ** 0.16}
}}]

test stress-ramp-duty0-from-zero {duty 0 from no shift stays 0} -body {
    set dv [::hedrift::stress::accumulate $law pmos $twoSteps 0]
    list $dv [expr {$dv == $dv}]
} -result {0.0 1}

test stress-ramp-duty0-from-shift {duty 0 keeps DV0} -body {
    ::hedrift::stress::accumulate $law pmos $twoSteps 0 0.025
} -result 0.025

test stress-zero-prefactor {A of 0 keeps DV0} -body {
    set flat $law
    dict set flat pmos A 0
    list [::hedrift::stress::accumulate $flat pmos $twoSteps 1] \
        [::hedrift::stress::accumulate $flat pmos $twoSteps 1 0.01]
} -result {0.0 0.01}

test stress-one-step-is-shift {duty 1 over one step equals shift} -body {
    ::hedrift::stress::accumulate $law nmos [::hedrift::stress::constant 2.1 110 3e6] 1
} -match relative -result [::hedrift::stress::shift $law nmos 2.1 110 1 3e6]

test stress-split-step {two equal steps equal one of the summed time} -body {
    ::hedrift::stress::accumulate $law pmos {{2.1 110 5e5} {2.1 110 5e5}} 0.7
} -match relative -result [::hedrift::stress::accumulate $law pmos {{2.1 110 1e6}} 0.7]

test stress-duty-range {duty below 0 is refused} -body {
    ::hedrift::stress::accumulate $law pmos $twoSteps -0.1
} -returnCodes error -match glob -result {*DUTY must be within*}

test stress-uniform {both types at duty 1} -body {
    set both [::hedrift::stress::uniform $law $twoSteps]
    list [dict keys $both] [expr {[dict get $both pmos] == [::hedrift::stress::accumulate $law pmos $twoSteps 1]}] \
        [expr {[dict get $both nmos] == [::hedrift::stress::accumulate $law nmos $twoSteps 1]}]
} -result {{pmos nmos} 1 1}

# ------------------------------------------------------------------
# schedules
# ------------------------------------------------------------------
test stress-ramp-count {1.8 to 1.9 in 0.02 gives 6 steps ending on 1.9} -body {
    set steps [::hedrift::stress::ramp 1.8 1.9 0.02 10 125]
    list [llength $steps] [lindex $steps end]
} -result {6 {1.9 125 10}}

test stress-ramp-short-end {end between steps stops below it} -body {
    lindex [::hedrift::stress::ramp 1.8 1.915 0.02 10 125] end 0
} -result 1.9

test stress-ramp-step-limit {step 0.001 accepted, step 0 refused} -body {
    list [outcome {::hedrift::stress::ramp 1.8 1.802 0.001 10 125}] \
        [outcome {::hedrift::stress::ramp 1.8 1.802 0 10 125}]
} -result {{ok {{1.8 125 10} {1.801 125 10} {1.802 125 10}}} {error HEDRIFT {stress: ramp STEP must be above 0: 0}}}

test stress-ramp-step-zero {step 0 is refused} -body {
    ::hedrift::stress::ramp 1.8 1.9 0 10 125
} -returnCodes error -match glob -result {*STEP must be above 0*}

test stress-ramp-dwell-limit {dwell 0.001 s and 1e10 s accepted, dwell 0 and 1.0001e10 s refused} -body {
    list [outcome {::hedrift::stress::ramp 1.8 1.8 0.02 0.001 125}] \
        [outcome {::hedrift::stress::ramp 1.8 1.8 0.02 0 125}] \
        [outcome {::hedrift::stress::ramp 1.8 1.8 0.02 1e10 125}] \
        [outcome {::hedrift::stress::ramp 1.8 1.8 0.02 1.0001e10 125}]
} -result {{ok {{1.8 125 0.001}}} {error HEDRIFT {stress: ramp DWELL must be above 0: 0}} {ok {{1.8 125 1e10}}} {error HEDRIFT {stress: ramp DWELL must be at most 1e10: 1.0001e10}}}

test stress-ramp-end-limit {end equal to start accepted, 1 mV below refused} -body {
    list [outcome {::hedrift::stress::ramp 1.8 1.8 0.02 10 125}] \
        [outcome {::hedrift::stress::ramp 1.8 1.799 0.02 10 125}]
} -result {{ok {{1.8 125 10}}} {error HEDRIFT {stress: ramp END below START: 1.799 < 1.8}}}

test stress-ramp-start-limit {start 0.001 V accepted, 0 V refused} -body {
    list [outcome {::hedrift::stress::ramp 0.001 0.021 0.02 10 125}] \
        [outcome {::hedrift::stress::ramp 0 0.02 0.02 10 125}]
} -result {{ok {{0.001 125 10} {0.021 125 10}}} {error HEDRIFT {stress: ramp START must be above 0: 0}}}

test stress-ramp-end-limit-supply {end 10 V accepted, 10.001 V refused} -body {
    list [outcome {::hedrift::stress::ramp 9.98 10 0.02 10 125}] \
        [outcome {::hedrift::stress::ramp 9.98 10.001 0.02 10 125}]
} -result {{ok {{9.98 125 10} {10.0 125 10}}} {error HEDRIFT {stress: ramp END must be at most 10: 10.001}}}

test stress-ramp-temperature-limit {-273.149 C and 400 C accepted, -273.15 C and 400.001 C refused} -body {
    list [outcome {::hedrift::stress::ramp 1.8 1.8 0.02 10 -273.149}] \
        [outcome {::hedrift::stress::ramp 1.8 1.8 0.02 10 -273.15}] \
        [outcome {::hedrift::stress::ramp 1.8 1.8 0.02 10 400}] \
        [outcome {::hedrift::stress::ramp 1.8 1.8 0.02 10 400.001}]
} -result {{ok {{1.8 -273.149 10}}} {error HEDRIFT {stress: ramp TEMPC must be above -273.15: -273.15}} {ok {{1.8 400 10}}} {error HEDRIFT {stress: ramp TEMPC must be at most 400: 400.001}}}

test stress-parse-constant {constant form} -body {
    ::hedrift::stress::parse_schedule {constant 2.0 125 1e4}
} -result {{2.0 125 1e4}}

test stress-parse-ramp-defaults {ramp form with the standard defaults} -body {
    ::hedrift::stress::parse_schedule {ramp 1.8 1.86}
} -result {{1.8 125 10} {1.82 125 10} {1.84 125 10} {1.86 125 10}}

test stress-parse-ramp-full {ramp form with every value} -body {
    ::hedrift::stress::parse_schedule {ramp 2.0 2.1 0.05 20 85}
} -result {{2.0 85 20} {2.05 85 20} {2.1 85 20}}

test stress-parse-steps {steps form} -body {
    ::hedrift::stress::parse_schedule {steps {{1.8 125 10} {2.0 100 20}}}
} -result {{1.8 125 10} {2.0 100 20}}

test stress-parse-limits {the supply, temperature and duration limits hold in every form} -body {
    lmap spec {{constant 1e9 25 100} {constant 1.8 25 1e300} {constant 1.8 401 100}
               {steps {{1.8 125 10} {11 125 10}}} {ramp 1.8 12}} {
        lindex [outcome {::hedrift::stress::parse_schedule $spec}] 2
    }
} -result {{stress: garbled schedule 'constant 1e9 25 100': stress: step {1e9 25 100}: stress voltage must be at most 10: 1e9} {stress: garbled schedule 'constant 1.8 25 1e300': stress: step {1.8 25 1e300}: duration (s) must be at most 1e10: 1e300} {stress: garbled schedule 'constant 1.8 401 100': stress: step {1.8 401 100}: temperature (C) must be at most 400: 401} {stress: garbled schedule 'steps {{1.8 125 10} {11 125 10}}': stress: step {11 125 10}: stress voltage must be at most 10: 11} {stress: garbled schedule 'ramp 1.8 12': stress: ramp END must be at most 10: 12}}

test stress-parse-steps-empty {an empty steps list is refused, named} -body {
    ::hedrift::stress::parse_schedule {steps {}}
} -returnCodes error -result {stress: garbled schedule 'steps {}': stress: the steps list is empty, a schedule needs at least one step {volts tempC seconds}}

test stress-parse-garbled {garbled specs are named} -body {
    set messages {}
    foreach spec {{ramp 1.8} {pulse 1 2 3} {constant 1.8 hot 10} {steps {{1.8 125}}}} {
        catch {::hedrift::stress::parse_schedule $spec} message
        lappend messages [string match "*garbled schedule '$spec'*" $message]
    }
    set messages
} -result {1 1 1 1}

# ------------------------------------------------------------------
# step count
# ------------------------------------------------------------------
test stress-step-limit-value {a schedule holds at most 100000 steps} -body {
    set ::hedrift::stress::step_limit
} -result 100000

test stress-ramp-count-limit {a ramp of 100000 steps accepted, one of 100001 refused} -body {
    set inside [::hedrift::stress::parse_schedule {ramp 0.00001 1.0 0.00001}]
    list [llength $inside] [lindex $inside end] \
        [outcome {::hedrift::stress::parse_schedule {ramp 0.00001 1.00001 0.00001}}]
} -result {100000 {1.0 125 10} {error HEDRIFT {stress: garbled schedule 'ramp 0.00001 1.00001 0.00001': stress: ramp of 100001 steps, more than the 100000 a schedule can hold}}}

test stress-steps-count-limit {a steps list of 100000 accepted, one of 100001 refused} -body {
    set inside [lrepeat 100000 {1.8 125 10}]
    list [llength [::hedrift::stress::check_steps $inside]] \
        [outcome {::hedrift::stress::check_steps [lappend inside {1.8 125 10}]}]
} -result {100000 {error HEDRIFT {stress: steps list of 100001 steps, more than the 100000 a schedule can hold}}}

# 1.8 V to 2.4 V in 1e-7 V is six million steps
test stress-ramp-long-refused {the six-million-step ramp is refused before stepping} -body {
    set start [clock milliseconds]
    set result [outcome {::hedrift::stress::parse_schedule {ramp 1.8 2.4 1e-7}}]
    list [expr {[clock milliseconds] - $start < 200}] $result
} -result {1 {error HEDRIFT {stress: garbled schedule 'ramp 1.8 2.4 1e-7': stress: ramp of 6000001 steps, more than the 100000 a schedule can hold}}}

test stress-ramp-tiny-step {a step so small that the count is Inf is refused} -body {
    ::hedrift::stress::ramp 0.001 10 1e-320 10 125
} -returnCodes error -result {stress: ramp of inf steps, more than the 100000 a schedule can hold}

cleanupTests
