# ------------------------------------------------------------------
# sense.tcl  sense effect and stress-voltage projection
# ------------------------------------------------------------------

namespace eval ::hedrift::sense {
    # sense supplies of a sweep (V)
    variable supplies {1.2 1.3 1.4 1.5 1.6 1.7 1.8}

    # Expected period at another supply. The tables' period at the
    # corner's own supply is scaled by the alpha-power law, the shift
    # added to the threshold. The exponent is steeper than the ring
    # follows, so the estimate runs long at low supply, which only
    # coarsens the step, whereas an estimate that runs short leaves the
    # period unmeasured. Both values were chosen against ngspice runs of
    # ring_clkinv_8 at tt_025C_1v80 with 0.05 and 0.02 V, where the
    # estimate runs 56% over the fresh period and 34% over the aged one
    # at 1.2 V, and 8% and 2% over them at 1.8 V.
    variable threshold 0.6
    variable exponent  2.5

    # gates
    variable projectionBound 0.05
    variable betaBound       0.10

    # stress voltages of a fit, at least
    variable leastVoltages 3

    variable sweepFields      {supply_v fresh_period_ns aged_period_ns added_delay_ns}
    variable projectionFields {
        kind stress_voltage dvth_p dvth_n sense_supply_v fresh_period_ns aged_period_ns
        added_delay_ns fit_ns residual alpha beta
    }
}

# ------------------------------------------------------------------
# shared parts
# ------------------------------------------------------------------
proc ::hedrift::sense::fresh_corner {corner} {
    set corner [::hedrift::ringsim::corner_of $corner]
    if {[dict get $corner dvth_p] != 0 || [dict get $corner dvth_n] != 0} {
        ::hedrift::fail "sense: [dict get $corner name] is aged; the runs start from a fresh corner"
    }
    return $corner
}

proc ::hedrift::sense::aged_corner {corner dvthP dvthN} {
    return [::hedrift::calculator::state [dict get $corner process] [dict get $corner vdd] \
                [dict get $corner temp] $dvthP $dvthN]
}

proc ::hedrift::sense::expected {base corner supply shift} {
    variable threshold
    variable exponent
    set nominal [dict get $corner vdd]
    set overdrive [expr {$supply - $threshold - $shift}]
    if {$overdrive <= 0} {
        ::hedrift::fail "sense: no period estimate at $supply V with a shift of $shift V (threshold of the estimate $threshold V)"
    }
    return [expr {$base * ($supply / double($nominal))
                  * (($nominal - $threshold) / $overdrive) ** $exponent}]
}

# Every ring deck of this stage gets its supply here, through the
# ring deck's sense_supply option.
proc ::hedrift::sense::ring_job {name description corner expected supply} {
    set options [dict create expected $expected sense_supply $supply]
    return [dict create name $name expect period \
                text [::hedrift::ringsim::ring_deck $description $corner $options]]
}

proc ::hedrift::sense::run_jobs {ringName jobs notes} {
    if {[catch {::hedrift::pool::run $jobs} results]} {
        ::hedrift::fail "ring $ringName: $results\nExpected periods (ns): [join $notes {, }]"
    }
    return $results
}

proc ::hedrift::sense::period_of {results job ringName} {
    if {![dict exists $results $job period]} {
        ::hedrift::fail "ring $ringName: the run $job gave no period"
    }
    set value [::hedrift::number [dict get $results $job period] "ring $ringName: period of $job" above 0]
    return [expr {$value * 1e9}]
}

# apparent added delay per gate (ns)
proc ::hedrift::sense::added {fresh aged stages} {
    return [expr {($aged - $fresh) / (2.0 * $stages)}]
}

proc ::hedrift::sense::check_shift {value what} {
    return [::hedrift::number $value $what atleast 0]
}

# ------------------------------------------------------------------
# sense sweep
# ------------------------------------------------------------------
# Fresh and aged ring at every sense supply, all decks in one pool
# call. Returns one row a supply, lowest first: {supply V fresh P aged
# P added D}, periods and delay in ns.
proc ::hedrift::sense::sweep {description corner dvthP dvthN {supplies ""}} {
    if {$supplies eq ""} {
        set supplies $::hedrift::sense::supplies
    }
    set description [::hedrift::ringsim::description_of $description ring]
    set name [dict get $description name]
    set corner [fresh_corner $corner]
    check_shift $dvthP "sense: dvth_p"
    check_shift $dvthN "sense: dvth_n"
    if {$dvthP == 0 && $dvthN == 0} {
        ::hedrift::fail "sense: both shifts are zero, so there is no added delay to sense"
    }

    # supplies
    if {[catch {llength $supplies}] || [llength $supplies] < 2} {
        ::hedrift::fail "sense: a sweep needs at least two supplies, not '$supplies'"
    }
    foreach supply $supplies {
        ::hedrift::number $supply "sense: supply" above 0
    }
    set supplies [lsort -real $supplies]
    foreach low [lrange $supplies 0 end-1] high [lrange $supplies 1 end] {
        if {$low == $high} {
            ::hedrift::fail "sense: supply $low V is given twice"
        }
    }

    # decks
    set aged [aged_corner $corner $dvthP $dvthN]
    set base [dict get [::hedrift::ring::period $description $corner [::hedrift::kit::header]] period]
    set shift [expr {max($dvthP, $dvthN)}]
    set jobs {}
    set notes {}
    foreach supply $supplies {
        set estimate [expected $base $corner $supply $shift]
        lappend notes [format "%.4g at %s V" $estimate $supply]
        lappend jobs [ring_job fresh/$supply $description $corner $estimate $supply] \
                     [ring_job aged/$supply $description $aged $estimate $supply]
    }
    set results [run_jobs $name $jobs $notes]

    set stages [llength [dict get $description cells]]
    set rows {}
    foreach supply $supplies {
        set fresh [period_of $results fresh/$supply $name]
        set agedPeriod [period_of $results aged/$supply $name]
        lappend rows [dict create supply $supply fresh $fresh aged $agedPeriod \
                          added [added $fresh $agedPeriod $stages]]
    }
    return $rows
}

# The added delay must fall strictly as the supply rises. Rows are
# taken in order of supply; the first pair that does not fall fails.
proc ::hedrift::sense::check_falling {rows} {
    if {[catch {llength $rows}] || [llength $rows] < 2} {
        ::hedrift::fail "sense sweep: at least two rows are needed to judge the fall"
    }
    set keyed {}
    set number 0
    foreach row $rows {
        incr number
        foreach key {supply added} {
            if {[catch {dict get $row $key} value]} {
                ::hedrift::fail "sense sweep: row $number has no $key"
            }
            ::hedrift::number $value "sense sweep: row $number $key"
        }
        lappend keyed [list [dict get $row supply] [dict get $row added]]
    }
    set keyed [lsort -real -index 0 $keyed]
    foreach low [lrange $keyed 0 end-1] high [lrange $keyed 1 end] {
        lassign $low lowSupply lowAdded
        lassign $high highSupply highAdded
        if {$lowSupply == $highSupply} {
            ::hedrift::fail "sense sweep: supply $lowSupply V appears twice"
        }
        if {!($highAdded < $lowAdded)} {
            ::hedrift::fail [format "sense sweep: the added delay does not fall from %s V to %s V (%.6g ns, then %.6g ns)" \
                                 $lowSupply $highSupply $lowAdded $highAdded]
        }
    }
    return $rows
}

# ------------------------------------------------------------------
# power-law fit
# ------------------------------------------------------------------
# points: {voltage value} pairs. Least squares of log(value) against
# log(voltage) gives value = alpha * voltage^beta. Residuals are in
# log units, in the order of the points.
proc ::hedrift::sense::fit {points} {
    variable leastVoltages
    if {[catch {llength $points} count] || $count < $leastVoltages} {
        ::hedrift::fail "fit: at least $leastVoltages points are needed: '$points'"
    }
    set xs {}
    set ys {}
    foreach point $points {
        if {[catch {llength $point} count] || $count != 2} {
            ::hedrift::fail "fit: a point must be {voltage value}: '$point'"
        }
        lassign $point voltage value
        ::hedrift::number $voltage "fit: voltage" above 0
        ::hedrift::number $value "fit: value at $voltage V" above 0
        foreach x $xs {
            if {$x == log($voltage)} {
                ::hedrift::fail "fit: voltage $voltage appears twice"
            }
        }
        lappend xs [expr {log($voltage)}]
        lappend ys [expr {log($value)}]
    }

    set count [llength $xs]
    set meanX [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
    set meanY [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    set beta [expr {$sxy / $sxx}]
    set logAlpha [expr {$meanY - $beta * $meanX}]
    set residuals [lmap x $xs y $ys {expr {$y - ($logAlpha + $beta * $x)}}]
    return [dict create alpha [expr {exp($logAlpha)}] beta $beta residuals $residuals]
}

proc ::hedrift::sense::fit_value {fit voltage} {
    return [expr {[dict get $fit alpha] * double($voltage) ** [dict get $fit beta]}]
}

# ------------------------------------------------------------------
# stress-voltage projection
# ------------------------------------------------------------------
# After the reference thesis on dedicated ageing circuits, chapter 4,
# section IV.2 (impact of breakdown on gate delay). The aged rings run
# at the sense supply, never at the stress voltage, because the added
# delay at a fixed supply is close to linear in the shift, so its log
# slope against the stress voltage follows the law's gamma.

# The schedule at one stress voltage: every word V of the template
# stands for it.
proc ::hedrift::sense::schedule {template volts} {
    if {![regexp {\mV\M} $template]} {
        ::hedrift::fail "projection: the schedule template '$template' has no word V for the stress voltage"
    }
    return [::hedrift::stress::parse_schedule [regsub -all {\mV\M} $template $volts]]
}

# Stress voltages, the law and the schedule, checked before any run
proc ::hedrift::sense::check_stress {law template voltages nominal senseSupply} {
    variable leastVoltages
    ::hedrift::number $nominal "projection: nominal stress voltage" above 0
    ::hedrift::number $senseSupply "projection: sense supply" above 0
    if {[catch {llength $voltages}] || [llength $voltages] < $leastVoltages} {
        ::hedrift::fail "projection: at least $leastVoltages stress voltages are needed, not '$voltages'"
    }
    foreach volts $voltages {
        ::hedrift::number $volts "projection: stress voltage" above $nominal
    }
    set sorted [lsort -real $voltages]
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        if {$low == $high} {
            ::hedrift::fail "projection: stress voltage $low V is given twice"
        }
    }
    foreach type $::hedrift::stress::types {
        foreach parameter $::hedrift::stress::parameters {
            ::hedrift::stress::parameter $law $type $parameter
        }
    }
    schedule $template $nominal
}

# Shifts at every stress voltage, runs at the sense supply, the fit and
# its value at the nominal stress voltage. With direct set, the aged
# ring with the nominal voltage's shifts runs in the same pool call.
proc ::hedrift::sense::stress_runs {description corner law template voltages nominal senseSupply direct} {
    set description [::hedrift::ringsim::description_of $description ring]
    set name [dict get $description name]
    set corner [fresh_corner $corner]
    check_stress $law $template $voltages $nominal $senseSupply

    # shifts
    set stressed $voltages
    if {$direct} {
        lappend stressed $nominal
    }
    set shifts [dict create]
    set largest 0.0
    foreach volts $stressed {
        set shift [::hedrift::stress::uniform $law [schedule $template $volts]]
        set dvthP [dict get $shift pmos]
        set dvthN [dict get $shift nmos]
        if {$dvthP == 0 && $dvthN == 0} {
            ::hedrift::fail "projection: the stress at $volts V gives no shift"
        }
        dict set shifts $volts $shift
        set largest [expr {max($largest, $dvthP, $dvthN)}]
    }

    # One expected period serves every deck, so the fresh and aged runs
    # share their step.
    set base [dict get [::hedrift::ring::period $description $corner [::hedrift::kit::header]] period]
    set estimate [expected $base $corner $senseSupply $largest]
    set jobs [list [ring_job fresh $description $corner $estimate $senseSupply]]
    foreach volts $stressed {
        set job [expr {$volts in $voltages ? "stress/$volts" : "direct"}]
        set state [aged_corner $corner [dict get $shifts $volts pmos] [dict get $shifts $volts nmos]]
        lappend jobs [ring_job $job $description $state $estimate $senseSupply]
    }
    set results [run_jobs $name $jobs [list [format "%.4g at %s V" $estimate $senseSupply]]]

    # added delays and fit
    set stages [llength [dict get $description cells]]
    set fresh [period_of $results fresh $name]
    set points {}
    set periods {}
    foreach volts $voltages {
        set period [period_of $results stress/$volts $name]
        dict set periods $volts $period
        lappend points [list $volts [added $fresh $period $stages]]
    }
    set fit [fit $points]
    set result [dict create \
        alpha        [dict get $fit alpha] \
        beta         [dict get $fit beta] \
        residuals    [dict get $fit residuals] \
        projected    [fit_value $fit $nominal] \
        gamma_p      [::hedrift::stress::parameter $law pmos gamma] \
        gamma_n      [::hedrift::stress::parameter $law nmos gamma] \
        shifts       $shifts \
        points       $points \
        periods      $periods \
        fresh        $fresh \
        ring         $name \
        stages       $stages \
        nominal      $nominal \
        sense_supply $senseSupply \
        schedule     $template]
    if {$direct} {
        set period [period_of $results direct $name]
        dict set periods $nominal $period
        set value [added $fresh $period $stages]
        dict set result periods $periods
        dict set result direct $value
        if {$value <= 0} {
            ::hedrift::fail "projection: the direct run at $nominal V adds no delay ($value ns)"
        }
        dict set result error [expr {[dict get $result projected] / $value - 1.0}]
    }
    return $result
}

# The projection with its direct run: {alpha beta residuals projected
# direct error gamma_p gamma_n shifts points periods fresh ...}, delays
# in ns
proc ::hedrift::sense::project {description corner law template voltages nominal senseSupply} {
    return [stress_runs $description $corner $law $template $voltages $nominal $senseSupply 1]
}

# The same without the direct run, one fresh and one aged run a stress
# voltage
proc ::hedrift::sense::stress_fit {description corner law template voltages nominal senseSupply} {
    return [stress_runs $description $corner $law $template $voltages $nominal $senseSupply 0]
}

# ------------------------------------------------------------------
# gates
# ------------------------------------------------------------------
# Returns the relative error of the projection; a miss fails.
proc ::hedrift::sense::gate_projection {result} {
    variable projectionBound
    foreach key {projected direct} {
        if {![dict exists $result $key]} {
            ::hedrift::fail "projection gate: the result has no $key"
        }
        ::hedrift::number [dict get $result $key] "projection gate: $key" above 0
    }
    set error [expr {[dict get $result projected] / double([dict get $result direct]) - 1.0}]
    if {!(abs($error) <= $projectionBound)} {
        ::hedrift::fail [format "projection gate: projected %.6g ns against %.6g ns direct, %+.2f%% (bound %g%%)" \
                             [dict get $result projected] [dict get $result direct] [expr {100 * $error}] \
                             [expr {100 * $projectionBound}]]
    }
    return $error
}

# Returns the rule that beta met; a beta outside it fails. With two
# different gammas the added delay is a sum of two power laws of the
# stress voltage, so its log slope lies between the two gammas and the
# bound widens that interval by the same 10%.
proc ::hedrift::sense::gate_beta {result} {
    variable betaBound
    foreach key {beta gamma_p gamma_n} {
        if {![dict exists $result $key]} {
            ::hedrift::fail "beta gate: the result has no $key"
        }
    }
    set beta   [::hedrift::number [dict get $result beta] "beta gate: beta"]
    set gammaP [::hedrift::number [dict get $result gamma_p] "beta gate: gamma_p" above 0]
    set gammaN [::hedrift::number [dict get $result gamma_n] "beta gate: gamma_n" above 0]
    if {$gammaP == $gammaN} {
        set good [expr {abs($beta / $gammaP - 1.0) <= $betaBound}]
        set words [format "within %g%% of gamma %g" [expr {100 * $betaBound}] $gammaP]
    } else {
        set low  [expr {(1.0 - $betaBound) * min($gammaP, $gammaN)}]
        set high [expr {(1.0 + $betaBound) * max($gammaP, $gammaN)}]
        set good [expr {$beta >= $low && $beta <= $high}]
        set words [format "within %.6g to %.6g (gammas %g and %g)" $low $high $gammaP $gammaN]
    }
    if {!$good} {
        ::hedrift::fail [format "beta gate: beta %.6g is not %s" $beta $words]
    }
    return $words
}

# ------------------------------------------------------------------
# files
# ------------------------------------------------------------------
proc ::hedrift::sense::csv_number {value} {
    return [format %.9g $value]
}

proc ::hedrift::sense::write_sweep {path rows} {
    variable sweepFields
    package require csv
    if {[catch {llength $rows} count] || !$count} {
        ::hedrift::fail "sweep file $path: no rows to write"
    }
    set number 0
    foreach row $rows {
        incr number
        foreach key {supply fresh aged added} {
            if {[catch {dict get $row $key} value]} {
                ::hedrift::fail "sweep file $path: row $number has no $key"
            }
            ::hedrift::number $value "sweep file $path: row $number $key"
        }
    }
    set lines [list [::csv::join $sweepFields]]
    set keyed [lmap row $rows {list [dict get $row supply] $row}]
    foreach pair [lsort -real -index 0 $keyed] {
        set row [lindex $pair 1]
        lappend lines [::csv::join [list [dict get $row supply] [csv_number [dict get $row fresh]] \
                                        [csv_number [dict get $row aged]] [csv_number [dict get $row added]]]]
    }
    return [::hedrift::write_text $path "[join $lines \n]\n"]
}

# One row a stress voltage and, with a direct run, one for the nominal
# voltage whose fit column is the projection
proc ::hedrift::sense::write_projection {path result} {
    variable projectionFields
    package require csv
    foreach key {alpha beta points shifts periods fresh nominal sense_supply} {
        if {![dict exists $result $key]} {
            ::hedrift::fail "projection file $path: the result has no $key"
        }
    }
    set rows {}
    foreach point [dict get $result points] {
        lassign $point volts value
        lappend rows [list stress $volts $value]
    }
    if {[dict exists $result direct]} {
        lappend rows [list nominal [dict get $result nominal] [dict get $result direct]]
    }
    set lines [list [::csv::join $projectionFields]]
    foreach row $rows {
        lassign $row kind volts value
        set fitted [fit_value $result $volts]
        lappend lines [::csv::join [list $kind $volts \
            [csv_number [dict get $result shifts $volts pmos]] [csv_number [dict get $result shifts $volts nmos]] \
            [dict get $result sense_supply] [csv_number [dict get $result fresh]] \
            [csv_number [dict get $result periods $volts]] [csv_number $value] [csv_number $fitted] \
            [csv_number [expr {log($value / $fitted)}]] \
            [csv_number [dict get $result alpha]] [csv_number [dict get $result beta]]]]
    }
    return [::hedrift::write_text $path "[join $lines \n]\n"]
}
