# ------------------------------------------------------------------
# stress.tcl  threshold shift from a stress law and schedule
# ------------------------------------------------------------------

namespace eval ::hedrift::stress {
    variable boltzmann  8.617333262e-5
    variable kelvin     273.15
    variable types      {pmos nmos}
    variable parameters {A gamma Ea n vref tref}

    # standard ramp
    variable ramp_step  0.02
    variable ramp_dwell 10
    variable ramp_temp  125
}

# ------------------------------------------------------------------
# argument checks
# ------------------------------------------------------------------
proc ::hedrift::stress::number {name value} {
    if {![::hedrift::is_number $value]} {
        ::hedrift::fail "stress: $name is not a number: '$value'"
    }
    return $value
}

proc ::hedrift::stress::check_type {type} {
    variable types
    if {$type ni $types} {
        ::hedrift::fail "stress: unknown device type '$type', expected one of: $types"
    }
    return $type
}

proc ::hedrift::stress::check_duty {duty} {
    number DUTY $duty
    if {$duty < 0 || $duty > 1} {
        ::hedrift::fail "stress: DUTY must be within \[0,1\]: $duty"
    }
    return $duty
}

proc ::hedrift::stress::check_step {step} {
    variable kelvin
    if {[catch {llength $step} count] || $count != 3} {
        ::hedrift::fail "stress: a step must be {volts tempC seconds}: '$step'"
    }
    lassign $step volts temp seconds
    foreach name {volts tempC seconds} value $step {
        if {![::hedrift::is_number $value]} {
            ::hedrift::fail "stress: step {$step}: $name is not a number: '$value'"
        }
    }
    if {$volts < 0} {
        ::hedrift::fail "stress: stress voltage must be a magnitude >= 0: $volts"
    }
    if {$temp <= -$kelvin} {
        ::hedrift::fail "stress: temperature below absolute zero: $temp C"
    }
    if {$seconds < 0} {
        ::hedrift::fail "stress: negative step duration: $seconds s"
    }
    return $step
}

proc ::hedrift::stress::check_steps {steps} {
    if {[catch {llength $steps}]} {
        ::hedrift::fail "stress: steps are not a list: '$steps'"
    }
    foreach step $steps {
        check_step $step
    }
    return $steps
}

# one parameter of a law dict, which can also come from a caller
proc ::hedrift::stress::parameter {law type name} {
    check_type $type
    if {[catch {dict get $law $type $name} value]} {
        ::hedrift::fail "stress law: $type $name missing"
    }
    if {![::hedrift::is_number $value]} {
        ::hedrift::fail "stress law: $type $name is not a number: '$value'"
    }
    return $value
}

# ------------------------------------------------------------------
# law file
# ------------------------------------------------------------------
proc ::hedrift::stress::read_law {path} {
    variable types
    variable parameters
    variable kelvin

    set text [::hedrift::read_text $path]
    set law [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        # split on blanks, so braces and quotes stay plain text
        set words [regexp -all -inline {\S+} $line]
        set where "stress law $path line $number"
        if {[llength $words] != 3} {
            ::hedrift::fail "$where: expected 'TYPE PARAM VALUE', got '$line'"
        }
        lassign $words type name value
        if {$type ni $types} {
            ::hedrift::fail "$where: unknown device type '$type'"
        }
        if {$name ni $parameters} {
            ::hedrift::fail "$where: unknown parameter '$name'"
        }
        if {[dict exists $law $type $name]} {
            ::hedrift::fail "$where: duplicate $type $name"
        }
        if {![::hedrift::is_number $value]} {
            ::hedrift::fail "$where: $type $name is not a number: '$value'"
        }
        dict set law $type $name $value
    }

    # completeness and ranges
    foreach type $types {
        foreach name $parameters {
            if {![dict exists $law $type $name]} {
                ::hedrift::fail "stress law $path: $type $name missing"
            }
        }
        set values [dict get $law $type]
        if {[dict get $values n] <= 0} {
            ::hedrift::fail "stress law $path: $type n must be > 0: [dict get $values n]"
        }
        if {[dict get $values A] < 0} {
            ::hedrift::fail "stress law $path: $type A must be >= 0: [dict get $values A]"
        }
        if {[dict get $values vref] <= 0} {
            ::hedrift::fail "stress law $path: $type vref must be > 0: [dict get $values vref]"
        }
        if {[dict get $values tref] <= -$kelvin} {
            ::hedrift::fail "stress law $path: $type tref below absolute zero: [dict get $values tref]"
        }
    }
    return $law
}

# ------------------------------------------------------------------
# law
# ------------------------------------------------------------------
proc ::hedrift::stress::prefactor {law type volts tempC} {
    variable boltzmann
    variable kelvin

    number VOLTS $volts
    number TEMPC $tempC
    check_step [list $volts $tempC 0]
    set A     [parameter $law $type A]
    set gamma [parameter $law $type gamma]
    set Ea    [parameter $law $type Ea]
    set vref  [parameter $law $type vref]
    set tref  [parameter $law $type tref]

    set T    [expr {$tempC + $kelvin}]
    set Tref [expr {$tref + $kelvin}]
    return [expr {$A * ($volts / $vref) ** $gamma
                  * exp(-$Ea / $boltzmann * (1.0 / $T - 1.0 / $Tref))}]
}

proc ::hedrift::stress::shift {law type volts tempC duty seconds} {
    check_duty $duty
    number VOLTS $volts
    number TEMPC $tempC
    number SECONDS $seconds
    check_step [list $volts $tempC $seconds]
    set K [prefactor $law $type $volts $tempC]
    set n [parameter $law $type n]
    return [expr {$K * (double($duty) * $seconds) ** $n}]
}

# ------------------------------------------------------------------
# schedules
# ------------------------------------------------------------------
proc ::hedrift::stress::constant {volts tempC seconds} {
    number VOLTS $volts
    number TEMPC $tempC
    number SECONDS $seconds
    return [list [check_step [list $volts $tempC $seconds]]]
}

proc ::hedrift::stress::ramp {start end step dwell tempC} {
    number START $start
    number END   $end
    number STEP  $step
    number DWELL $dwell
    number TEMPC $tempC
    if {$step <= 0} {
        ::hedrift::fail "stress: ramp STEP must be > 0: $step"
    }
    if {$dwell <= 0} {
        ::hedrift::fail "stress: ramp DWELL must be > 0: $dwell"
    }
    if {$end < $start} {
        ::hedrift::fail "stress: ramp END below START: $end < $start"
    }

    # count steps as integers, so 1.8 to 1.9 in 0.02 ends on 1.9
    set ratio [expr {($end - $start) / double($step)}]
    set count [expr {round($ratio)}]
    if {$count > $ratio + 1e-9} {
        incr count -1
    }

    # voltages are snapped to 1 nV to avoid printing 1.8599999999999999
    set steps {}
    for {set i 0} {$i <= $count} {incr i} {
        set volts [expr {round(($start + $i * $step) * 1e9) / 1e9}]
        lappend steps [check_step [list $volts $tempC $dwell]]
    }
    return $steps
}

proc ::hedrift::stress::parse_schedule {spec} {
    variable ramp_step
    variable ramp_dwell
    variable ramp_temp

    if {[catch {llength $spec} count] || $count == 0} {
        ::hedrift::fail "stress: garbled schedule '$spec'"
    }
    set words [lrange $spec 1 end]
    switch -- [lindex $spec 0] {
        constant {
            if {[llength $words] != 3} {
                ::hedrift::fail "stress: garbled schedule '$spec', expected 'constant V TEMPC SECONDS'"
            }
            set command [list constant {*}$words]
        }
        ramp {
            if {[llength $words] < 2 || [llength $words] > 5} {
                ::hedrift::fail "stress: garbled schedule '$spec', expected 'ramp START END ?STEP? ?DWELL? ?TEMPC?'"
            }
            set defaults [list $ramp_step $ramp_dwell $ramp_temp]
            set full [concat $words [lrange $defaults [expr {[llength $words] - 2}] end]]
            set command [list ramp {*}$full]
        }
        steps {
            if {[llength $words] != 1} {
                ::hedrift::fail "stress: garbled schedule '$spec', expected 'steps {{V T dt} ...}'"
            }
            set command [list check_steps [lindex $words 0]]
        }
        default {
            ::hedrift::fail "stress: garbled schedule '$spec', unknown kind '[lindex $spec 0]'"
        }
    }
    if {[catch {{*}$command} steps]} {
        ::hedrift::fail "stress: garbled schedule '$spec': $steps"
    }
    return $steps
}

# ------------------------------------------------------------------
# accumulation
# ------------------------------------------------------------------
# The state between steps is the effective stress time (duty times
# time). Each step converts the shift reached so far into the
# effective time its own conditions need for it, then adds its own.
proc ::hedrift::stress::accumulate {law type steps duty {dv0 0}} {
    check_type $type
    check_duty $duty
    number DV0 $dv0
    if {$dv0 < 0} {
        ::hedrift::fail "stress: DV0 must be >= 0: $dv0"
    }
    check_steps $steps
    set n [parameter $law $type n]

    set dv [expr {double($dv0)}]
    foreach step $steps {
        lassign $step volts tempC seconds
        set K [prefactor $law $type $volts $tempC]
        set added [expr {double($duty) * $seconds}]

        # no stress keeps the shift, and avoids 0/0 when dv and K are 0
        if {$K == 0 || $added == 0} continue

        set equivalent [expr {($dv / $K) ** (1.0 / $n)}]
        set dv [expr {$K * ($equivalent + $added) ** $n}]
    }
    return $dv
}

# same schedule on both types at duty 1, as aged corners use
proc ::hedrift::stress::uniform {law steps} {
    variable types
    set result [dict create]
    foreach type $types {
        dict set result $type [accumulate $law $type $steps 1]
    }
    return $result
}
