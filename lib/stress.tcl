# ------------------------------------------------------------------
# stress.tcl  threshold shift from a stress law and schedule
# ------------------------------------------------------------------

namespace eval ::hedrift::stress {
    variable boltzmann  8.617333262e-5
    variable kelvin     273.15
    variable types      {pmos nmos}
    variable parameters {A gamma Ea n vref tref}
    variable closing    end

    # bounds of each law value
    variable bounds {
        A      {atleast 0}
        gamma  {above 0}
        Ea     {atleast 0}
        n      {above 0}
        vref   {above 0}
        tref   {above -273.15}
    }

    # the stress model's own limits on a step (V, C, s), the longest
    # step about 300 years
    variable limits {
        volts    {above 0        atmost 10}
        tempC    {above -273.15  atmost 400}
        seconds  {above 0        atmost 1e10}
    }

    # Hourly steps over ten years are 87,600, so a mission profile of
    # that grain still fits. A schedule of more steps is refused before
    # stepping, because a mistyped ramp step of 1e-7 V gives millions
    # of steps and most of an hour of work.
    variable step_limit 100000

    # standard ramp
    variable ramp_step  0.02
    variable ramp_dwell 10
    variable ramp_temp  125
}

# ------------------------------------------------------------------
# argument checks
# ------------------------------------------------------------------
# decimal number with optional bounds, as ::hedrift::number takes them
proc ::hedrift::stress::number {what value args} {
    if {![::hedrift::is_number $value]} {
        ::hedrift::fail "$what is not a number: '$value'"
    }
    return [::hedrift::number $value $what {*}$args]
}

# A computed shift or prefactor must be a finite number. Extreme but
# legal inputs can overflow to Inf, which is refused instead of written.
proc ::hedrift::stress::finite {what script} {
    if {[catch {uplevel 1 [list expr $script]} value] || ![::hedrift::is_number $value]} {
        ::hedrift::fail "stress: $what is not a finite number: $value"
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
    number "stress: DUTY" $duty
    if {$duty < 0 || $duty > 1} {
        ::hedrift::fail "stress: DUTY must be within \[0,1\]: $duty"
    }
    return $duty
}

# stress voltage and temperature within the model's limits
proc ::hedrift::stress::check_conditions {where volts tempC} {
    variable limits
    number "$where: stress voltage"  $volts {*}[dict get $limits volts]
    number "$where: temperature (C)" $tempC {*}[dict get $limits tempC]
}

proc ::hedrift::stress::check_step {step} {
    variable limits
    if {[catch {llength $step} count] || $count != 3} {
        ::hedrift::fail "stress: a step must be {volts tempC seconds}: '$step'"
    }
    lassign $step volts temp seconds
    set where "stress: step {$step}"
    foreach name {volts tempC seconds} value $step {
        number "$where: $name" $value
    }
    check_conditions $where $volts $temp
    number "$where: duration (s)" $seconds {*}[dict get $limits seconds]
    return $step
}

# the step count is checked before any step
proc ::hedrift::stress::check_count {count what} {
    variable step_limit
    if {$count > $step_limit} {
        ::hedrift::fail "stress: $what of [format %.15g $count] steps, more than the $step_limit a schedule can hold"
    }
    return $count
}

proc ::hedrift::stress::check_steps {steps} {
    if {[catch {llength $steps} count]} {
        ::hedrift::fail "stress: steps are not a list: '$steps'"
    }
    if {$count == 0} {
        ::hedrift::fail "stress: the steps list is empty, a schedule needs at least one step {volts tempC seconds}"
    }
    check_count $count "steps list"
    foreach step $steps {
        check_step $step
    }
    return $steps
}

# one parameter of a law dict, which can also come from a caller
proc ::hedrift::stress::parameter {law type name} {
    variable bounds
    check_type $type
    if {[catch {dict get $law $type $name} value]} {
        ::hedrift::fail "stress law: $type $name missing"
    }
    return [number "stress law: $type $name" $value {*}[dict get $bounds $name]]
}

# ------------------------------------------------------------------
# law file
# ------------------------------------------------------------------
# A law file ends with a line holding only the closing word. Without
# it a file cut inside its last value (tref 12 for 125) would read as
# a complete law, so a missing closing line is refused.
proc ::hedrift::stress::read_law {path} {
    variable types
    variable parameters
    variable bounds
    variable closing

    set text [::hedrift::read_text $path]
    set law [dict create]
    set closed 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set where "stress law $path line $number"

        # nothing but blank lines after the closing line
        if {$closed} {
            ::hedrift::fail "$where: text after the closing '$closing' line: '$line'"
        }
        if {[string index $line 0] eq "#"} continue
        if {$line eq $closing} {
            set closed 1
            continue
        }

        # split on blanks, so braces and quotes stay plain text
        set words [regexp -all -inline {\S+} $line]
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
        number "$where: $type $name" $value {*}[dict get $bounds $name]
        dict set law $type $name $value
    }
    if {!$closed} {
        ::hedrift::fail "stress law $path: no closing '$closing' line, the file may be cut short"
    }

    # completeness
    foreach type $types {
        foreach name $parameters {
            if {![dict exists $law $type $name]} {
                ::hedrift::fail "stress law $path: $type $name missing"
            }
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

    number "stress: VOLTS" $volts
    number "stress: TEMPC" $tempC
    check_conditions "stress: step at {$volts $tempC}" $volts $tempC
    set A     [parameter $law $type A]
    set gamma [parameter $law $type gamma]
    set Ea    [parameter $law $type Ea]
    set vref  [parameter $law $type vref]
    set tref  [parameter $law $type tref]

    # double() keeps 1 V over a vref of 2 from integer division to 0
    set T    [expr {$tempC + $kelvin}]
    set Tref [expr {$tref + $kelvin}]
    return [finite "$type prefactor at $volts V, $tempC C" {
        $A * (double($volts) / $vref) ** $gamma
        * exp(-$Ea / $boltzmann * (1.0 / $T - 1.0 / $Tref))
    }]
}

proc ::hedrift::stress::shift {law type volts tempC duty seconds} {
    check_duty $duty
    number "stress: VOLTS" $volts
    number "stress: TEMPC" $tempC
    number "stress: SECONDS" $seconds
    check_step [list $volts $tempC $seconds]
    set K [prefactor $law $type $volts $tempC]
    set n [parameter $law $type n]
    return [finite "$type shift" {$K * (double($duty) * $seconds) ** $n}]
}

# ------------------------------------------------------------------
# schedules
# ------------------------------------------------------------------
proc ::hedrift::stress::constant {volts tempC seconds} {
    number "stress: VOLTS" $volts
    number "stress: TEMPC" $tempC
    number "stress: SECONDS" $seconds
    return [list [check_step [list $volts $tempC $seconds]]]
}

proc ::hedrift::stress::ramp {start end step dwell tempC} {
    variable limits
    number "stress: START" $start
    number "stress: END"   $end
    number "stress: STEP"  $step
    number "stress: DWELL" $dwell
    number "stress: TEMPC" $tempC
    number "stress: ramp START" $start {*}[dict get $limits volts]
    number "stress: ramp END"   $end   {*}[dict get $limits volts]
    number "stress: ramp STEP"  $step  above 0
    number "stress: ramp DWELL" $dwell {*}[dict get $limits seconds]
    if {$end < $start} {
        ::hedrift::fail "stress: ramp END below START: $end < $start"
    }
    number "stress: ramp TEMPC" $tempC {*}[dict get $limits tempC]

    # The count is checked as a double before rounding, because a step
    # of 1e-320 V makes the ratio Inf, which round() refuses.
    set ratio [expr {($end - $start) / double($step)}]
    check_count [expr {floor($ratio + 1e-9) + 1}] ramp

    # count steps as integers, so 1.8 to 1.9 in 0.02 ends on 1.9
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
    number "stress: DV0" $dv0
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

        set equivalent [finite "$type equivalent stress time" {($dv / $K) ** (1.0 / $n)}]
        set dv [finite "$type shift" {$K * ($equivalent + $added) ** $n}]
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
