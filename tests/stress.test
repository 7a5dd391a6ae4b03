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

test stress-ramp-step-zero {step 0 is refused} -body {
    ::hedrift::stress::ramp 1.8 1.9 0 10 125
} -returnCodes error -match glob -result {*STEP must be > 0*}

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

test stress-parse-garbled {garbled specs are named} -body {
    set messages {}
    foreach spec {{ramp 1.8} {pulse 1 2 3} {constant 1.8 hot 10} {steps {{1.8 125}}}} {
        catch {::hedrift::stress::parse_schedule $spec} message
        lappend messages [string match "*garbled schedule '$spec'*" $message]
    }
    set messages
} -result {1 1 1 1}

cleanupTests
