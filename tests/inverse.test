# ------------------------------------------------------------------
# inverse.test  threshold shifts from ring frequency shifts
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(HEDRIFT_BUILD) [file join $root build tests inverse]
file delete -force $::env(HEDRIFT_BUILD)

set axis {0 40 80 120}

# Rows of relative frequency shift per mV, close to those of the base
# set at 1.4 V
set baseRows {
    ring_a {-1.13e-3 -1.28e-3}
    ring_b {-1.73e-3 -0.77e-3}
    ring_c {-1.09e-3 -1.03e-3}
}

# ------------------------------------------------------------------
# made-up responses
# ------------------------------------------------------------------
# A model is ring -> {p n pp offset_p offset_n}: the relative shift is
# p x + n y + pp x^2, taken at (x + offset_p, y + offset_n).
proc model_of {rows {extra {}}} {
    set model {}
    dict for {name row} $rows {
        lassign $row p n
        dict set model $name [dict merge [dict create p $p n $n pp 0 offset_p 0 offset_n 0 wobble 0] \
                                  [expr {[dict exists $extra $name] ? [dict get $extra $name] : {}}]]
    }
    return $model
}

proc response {terms x y} {
    set x [expr {$x + [dict get $terms offset_p]}]
    set y [expr {$y + [dict get $terms offset_n]}]
    # A wobble of the given size (mV) stands for numerical noise that
    # changes with the point, so that Newton steps never settle.
    set wobble [dict get $terms wobble]
    set x [expr {$x + $wobble * sin(7.3 * $x + 1.1 * $y)}]
    set y [expr {$y + $wobble * cos(5.9 * $y - 0.7 * $x)}]
    return [expr {[dict get $terms p] * $x + [dict get $terms n] * $y + [dict get $terms pp] * $x * $x}]
}

proc made_tables {model {precision 0} {grid {0 40 80 120}}} {
    set tables {}
    dict for {name terms} $model {
        set values [lmap x $grid {lmap y $grid {response $terms $x $y}}]
        dict set tables $name [dict create axis_p $grid axis_n $grid values $values fresh 1.0 \
                                   precision $precision sense_supply 1.4 policy duty]
    }
    return $tables
}

proc made_measurement {model pair {uncertainty 0}} {
    set measured {}
    dict for {name terms} $model {
        dict set measured $name [dict create shift [response $terms {*}$pair] uncertainty $uncertainty]
    }
    return $measured
}

# run prefix: every call is counted with its pairs
set ::calls {}
proc made_run {model pairs} {
    lappend ::calls $pairs
    set shifts {}
    dict for {name terms} $model {
        dict set shifts $name [lmap pair $pairs {response $terms {*}$pair}]
    }
    return $shifts
}

proc solve_made {tables model pair {uncertainty 0}} {
    set ::calls {}
    return [::hedrift::inverse::solve $tables [made_measurement $model $pair $uncertainty] \
                [list made_run $model]]
}

proc near {value expected limit} {
    return [expr {abs($value - $expected) <= $limit}]
}

# stated uncertainty at which dvth_p or dvth_n reaches the limit, with
# no precision in the tables
proc limit_uncertainty {rows pair} {
    set tables [made_tables [model_of $rows]]
    lassign [::hedrift::inverse::table_point $tables [dict keys $rows] $pair] -> jacobian
    lassign [::hedrift::inverse::propagate $jacobian [lrepeat [dict size $rows] 1.0]] unitP unitN
    return [expr {1.5 / max($unitP, $unitN)}]
}

# ------------------------------------------------------------------
# solve on made-up tables
# ------------------------------------------------------------------
test inverse-solve-linear {linear responses: the table estimate is the answer and one step confirms it} -body {
    set model [model_of $baseRows]
    set answer [solve_made [made_tables $model 1e-4] $model {37.3 82.1}]
    list [near [dict get $answer dvth_p] 37.3 1e-3] [near [dict get $answer dvth_n] 82.1 1e-3] \
        [dict get $answer steps] [dict get $answer converged] [llength $::calls] \
        [expr {[dict get $answer residual] < 1e-9}] [expr {[dict get $answer playback] < 1e-8}]
} -result {1 1 1 1 2 1 1}

test inverse-solve-corner {a point near a corner of the table is reached from the centre} -body {
    set model [model_of $baseRows]
    set answer [solve_made [made_tables $model 1e-4] $model {112.5 7.25}]
    list [near [dict get $answer dvth_p] 112.5 1e-3] [near [dict get $answer dvth_n] 7.25 1e-3] \
        [near [lindex [dict get $answer estimate] 0] 112.5 1e-3]
} -result {1 1 1}

test inverse-solve-newton {direct runs unlike the tables: Newton steps with Broyden updates reach the shifts} -body {
    set model [model_of $baseRows]
    set runModel [model_of $baseRows {ring_a {pp -2e-6} ring_b {pp -3e-6} ring_c {pp 1e-6}}]
    set ::calls {}
    set answer [::hedrift::inverse::solve [made_tables $model 1e-4] [made_measurement $runModel {64.0 33.0}] \
                    [list made_run $runModel]]
    list [near [dict get $answer dvth_p] 64.0 0.2] [near [dict get $answer dvth_n] 33.0 0.2] \
        [expr {abs([lindex [dict get $answer estimate] 0] - 64.0) > 1.0}] \
        [expr {[dict get $answer steps] >= 2}] [dict get $answer converged] \
        [expr {[llength $::calls] == [dict get $answer steps] + 1}]
} -result {1 1 1 1 1 1}

test inverse-solve-report {the answer holds both shifts, residual, singular values and uncertainties} -body {
    set model [model_of $baseRows]
    set tables [made_tables $model 1e-4]
    set answer [solve_made $tables $model {50 50}]
    lassign [::hedrift::inverse::table_point $tables [dict keys $baseRows] {50 50}] -> jacobian
    set singular [::hedrift::inverse::singular $jacobian]
    set uncertainty [::hedrift::inverse::propagate $jacobian {1e-4 1e-4 1e-4}]
    list [expr {[dict get $answer singular] eq $singular}] \
        [near [dict get $answer uncertainty_p] [lindex $uncertainty 0] 1e-12] \
        [near [dict get $answer uncertainty_n] [lindex $uncertainty 1] 1e-12] \
        [expr {[dict get $answer playback_bound] == [lindex $singular 1] * 1.0}] \
        [dict exists $answer residual]
} -result {1 1 1 1 1}

test inverse-solve-together {measurements solved together share one call a round, answers in order} -body {
    set model [model_of $baseRows]
    set tables [made_tables $model 1e-4]
    set ::calls {}
    set answers [::hedrift::inverse::solve_all $tables \
                     [lmap pair {{10 20} {90 5} {60 110}} {made_measurement $model $pair}] [list made_run $model]]
    list [lmap answer $answers {format "%.2f %.2f" [dict get $answer dvth_p] [dict get $answer dvth_n]}] \
        [llength $::calls] [llength [lindex $::calls 0]]
} -result {{{10.00 20.00} {90.00 5.00} {60.00 110.00}} 2 3}

# A run offset by d from the tables makes the first Newton step
# exactly -d, so its length is chosen.
test inverse-step-limit {a first step of 0.199 mV ends the polish, one of 0.201 mV does not} -body {
    set model [model_of $baseRows]
    set tables [made_tables $model 1e-4]
    set steps {}
    foreach length {0.199 0.201} {
        set offset [dict create offset_p [expr {$length * 0.6}] offset_n [expr {$length * 0.8}]]
        set runModel [model_of $baseRows [dict create ring_a $offset ring_b $offset ring_c $offset]]
        set ::calls {}
        set answer [::hedrift::inverse::solve $tables [made_measurement $runModel {50 60}] [list made_run $runModel]]
        lappend steps [dict get $answer steps] [format %.3f [lindex [dict get $answer step_lengths] 0]]
    }
    set steps
} -result {1 0.199 2 0.201}

test inverse-step-count {a polish that never settles stops after three steps and says so} -body {
    set model [model_of $baseRows]
    set noisy [model_of $baseRows {ring_a {wobble 2.0} ring_b {wobble 2.0} ring_c {wobble 2.0}}]
    set ::calls {}
    set answer [::hedrift::inverse::solve [made_tables $model 1e-4] [made_measurement $model {50 60}] \
                    [list made_run $noisy]]
    list [dict get $answer steps] [dict get $answer converged] [llength $::calls] \
        [expr {[lindex [dict get $answer step_lengths] end] >= 0.2}]
} -result {3 0 4 1}

# ------------------------------------------------------------------
# gates of a planted case
# ------------------------------------------------------------------
proc made_answer {dvthP dvthN playback} {
    return [dict create dvth_p $dvthP dvth_n $dvthN uncertainty_p 0.5 uncertainty_n 0.6 residual 1e-6 \
                playback $playback playback_bound 5.5e-4 steps 1]
}

test inverse-planted-bound {a miss of 2.999 mV passes and 3.001 mV fails, on either type and side} -body {
    lmap {dvthP dvthN} {27.999 65 28.001 65 22.001 65 21.999 65 25 67.999 25 68.001 25 62.001 25 61.999} {
        dict get [::hedrift::inverse::planted_row {25 65} [made_answer $dvthP $dvthN 1e-6]] pass
    }
} -result {1 0 1 0 1 0 1 0}

test inverse-playback-bound {a playback just inside the bound passes, just past it fails} -body {
    lmap playback {5.49e-4 5.5e-4 5.51e-4} {
        dict get [::hedrift::inverse::planted_row {25 65} [made_answer 25.1 64.9 $playback]] pass
    }
} -result {1 1 0}

test inverse-planted-row {a planted row holds the fields of the report} -body {
    set row [::hedrift::inverse::planted_row {25 65} [made_answer 25.5 64.0 1e-6]]
    list [lrange [dict keys $row] 0 10] [dict get $row error_p] [dict get $row error_n]
} -result {{planted_p planted_n recovered_p recovered_n error_p error_n uncertainty_p uncertainty_n residual playback pass} 0.5 -1.0}

# ------------------------------------------------------------------
# refused ring sets
# ------------------------------------------------------------------
test inverse-two-rings {two rings are refused} -body {
    set model [model_of [dict remove $baseRows ring_c]]
    solve_made [made_tables $model 1e-4] $model {50 50}
} -returnCodes error -result {inverse: 2 ring(s) measured; two shifts and a residual need at least 3}

test inverse-alike {rings that respond alike are refused with their condition number} -body {
    set rows {ring_a {-1.10e-3 -1.00e-3} ring_b {-1.12e-3 -0.99e-3} ring_c {-1.09e-3 -1.01e-3}}
    set model [model_of $rows]
    solve_made [made_tables $model 1e-6] $model {50 50}
} -returnCodes error -match glob -result {inverse: rings ring_a, ring_b, ring_c are ill-conditioned: condition number * exceeds 10.0 (singular values *}

# Rows (a, 0), (0, b) and (0, b) give singular values a and b sqrt(2).
proc condition_rows {condition} {
    set b [expr {1e-3 / ($condition * sqrt(2))}]
    return [dict create ring_a {-1e-3 0} ring_b [list 0 -$b] ring_c [list 0 -$b]]
}

test inverse-condition-limit {a condition number of 10.01 is refused and 9.99 passes} -body {
    set found {}
    foreach condition {10.01 9.99} {
        set model [model_of [condition_rows $condition]]
        lappend found [catch {solve_made [made_tables $model 1e-7] $model {50 50}} message]
        if {[catch {dict get $message condition} value]} {
            lappend found [regexp {condition number 10.01 exceeds} $message]
        } else {
            lappend found [format %.2f $value]
        }
    }
    set found
} -result {1 1 0 9.99}

test inverse-uncertainty-past {a stated uncertainty 1% past the limit is refused with its figure} -body {
    set unit [limit_uncertainty $baseRows {50 60}]
    set model [model_of $baseRows]
    solve_made [made_tables $model] $model {50 60} [expr {$unit * 1.01}]
} -returnCodes error -match glob -result {inverse: rings ring_a, ring_b, ring_c give dvth_* an uncertainty of 1.515 mV, above the limit of 1.5 mV}

test inverse-uncertainty-inside {a stated uncertainty 1% inside the limit passes} -body {
    set unit [limit_uncertainty $baseRows {50 60}]
    set model [model_of $baseRows]
    set answer [solve_made [made_tables $model] $model {50 60} [expr {$unit * 0.99}]]
    format %.3f [expr {max([dict get $answer uncertainty_p], [dict get $answer uncertainty_n])}]
} -result 1.485

# Rows of unlike p and n response; the set that limits dvth_p is the
# one that limits dvth_n with the columns swapped.
test inverse-uncertainty-either {either type alone past the limit is refused} -body {
    set rows {ring_a {-1.5e-3 -0.2e-3} ring_b {-1.2e-3 -0.9e-3} ring_c {-1.0e-3 -1.4e-3}}
    set swapped [dict map {name row} $rows {lreverse $row}]
    set found {}
    foreach set [list $rows $swapped] {
        set model [model_of $set]
        set tables [made_tables $model]
        lassign [::hedrift::inverse::table_point $tables [dict keys $set] {60 60}] -> jacobian
        lassign [::hedrift::inverse::propagate $jacobian {1 1 1}] unitP unitN
        catch {solve_made $tables $model {60 60} [expr {1.505 / max($unitP, $unitN)}]} message
        lappend found [expr {$unitP > $unitN ? "p" : "n"}] [regexp {give (dvth_[pn]) an uncertainty of 1.505 mV} $message -> what] $what
    }
    set found
} -result {n 1 dvth_n p 1 dvth_p}

test inverse-uncertainty-sum {the stated uncertainty and the precision add as a root sum of squares} -body {
    set model [model_of $baseRows]
    set answer [solve_made [made_tables $model 3e-4] $model {50 60} 4e-4]
    set expected [::hedrift::inverse::propagate [dict get $answer jacobian] {5e-4 5e-4 5e-4}]
    list [near [dict get $answer uncertainty_p] [lindex $expected 0] 1e-12] \
        [near [dict get $answer uncertainty_n] [lindex $expected 1] 1e-12]
} -result {1 1}

test inverse-precision-larger {the larger of the table's and the measurement's precision counts, in both orders} -body {
    set model [model_of $baseRows]
    set found {}
    foreach {tablePrecision ownPrecision} {2e-4 1e-4 1e-4 2e-4} {
        set tables [made_tables $model $tablePrecision]
        set measured [dict map {name values} [made_measurement $model {50 60}] {
            dict set values precision $ownPrecision
        }]
        set answer [::hedrift::inverse::solve $tables $measured [list made_run $model]]
        set expected [::hedrift::inverse::propagate [dict get $answer jacobian] {2e-4 2e-4 2e-4}]
        lappend found [near [dict get $answer uncertainty_p] [lindex $expected 0] 1e-12]
    }
    set found
} -result {1 1}

# ------------------------------------------------------------------
# garbled measurements
# ------------------------------------------------------------------
test inverse-no-table {a measured ring without a table is refused} -body {
    set model [model_of $baseRows]
    set measured [made_measurement $model {50 50}]
    dict set measured ring_d {shift -0.05 uncertainty 0}
    ::hedrift::inverse::solve [made_tables $model 1e-4] $measured [list made_run $model]
} -returnCodes error -result {inverse: ring ring_d has no response table}

test inverse-no-uncertainty {a measurement without its stated uncertainty is refused} -body {
    set model [model_of $baseRows]
    set measured [made_measurement $model {50 50}]
    dict set measured ring_b {shift -0.05}
    ::hedrift::inverse::solve [made_tables $model 1e-4] $measured [list made_run $model]
} -returnCodes error -result {inverse: ring ring_b: no uncertainty in the measurement}

test inverse-garbled-shift {a garbled frequency shift is refused} -body {
    set model [model_of $baseRows]
    set measured [made_measurement $model {50 50}]
    dict set measured ring_b {shift -0.05x uncertainty 0}
    ::hedrift::inverse::solve [made_tables $model 1e-4] $measured [list made_run $model]
} -returnCodes error -result {ring ring_b: relative frequency shift is not a decimal number: '-0.05x'}

test inverse-mode {a measurement in the uniform mode is refused by duty tables} -body {
    set model [model_of $baseRows]
    set measured [made_measurement $model {50 50}]
    dict set measured ring_a mode uniform
    ::hedrift::inverse::solve [made_tables $model 1e-4] $measured [list made_run $model]
} -returnCodes error -result {inverse: ring ring_a was aged in mode uniform, its table with the duty policy}

test inverse-run-short {a run that leaves out a ring fails} -body {
    set model [model_of $baseRows]
    ::hedrift::inverse::solve [made_tables $model 1e-4] [made_measurement $model {50 50}] \
        [list made_run [dict remove $model ring_c]]
} -returnCodes error -result {inverse: the runs gave no 1 frequency shifts of ring ring_c}

# ------------------------------------------------------------------
# linear algebra by hand
# ------------------------------------------------------------------
test inverse-broyden {Broyden's update on a known case} -body {
    set updated [::hedrift::inverse::broyden {{1 0} {0 1} {0 0}} {1 0} {2 0 1}]
    # the secant condition B dx = dF and the column off dx unchanged
    list $updated [::hedrift::inverse::broyden {{1 2} {3 4} {5 6}} {0 2} {6 10 14}]
} -result {{{2.0 0.0} {0.0 1.0} {1.0 0.0}} {{1.0 3.0} {3.0 5.0} {5.0 7.0}}}

test inverse-broyden-zero {a zero step cannot update the Jacobian} -body {
    ::hedrift::inverse::broyden {{1 0} {0 1} {0 0}} {0 0} {2 0 1}
} -returnCodes error -result {inverse: Broyden update with a zero step}

# J = 1e-3 {{1 0} {0 1} {1 1}} per mV has the pseudo-inverse
# {{2 -1 1} {-1 2 1}} / 3e-3, so the uncertainties are
# sqrt(4 s1^2 + s2^2 + s3^2) / 3e-3 and sqrt(s1^2 + 4 s2^2 + s3^2) / 3e-3.
test inverse-propagation {pseudo-inverse propagation against the hand value} -body {
    set jacobian {{1e-3 0} {0 1e-3} {1e-3 1e-3}}
    lassign [::hedrift::inverse::propagate $jacobian {1e-4 2e-4 3e-4}] uncertaintyP uncertaintyN
    lassign [::hedrift::inverse::propagate $jacobian {1e-4 1e-4 1e-4}] equalP equalN
    set covariance [::hedrift::inverse::covariance $jacobian {1e-4 1e-4 1e-4}]
    list [near $uncertaintyP [expr {sqrt(17) / 30}] 1e-12] [near $uncertaintyN [expr {sqrt(26) / 30}] 1e-12] \
        [near $equalP [expr {sqrt(6) / 30}] 1e-12] [near $equalN $equalP 1e-15] \
        [near [lindex $covariance 0 1] [expr {-1 / 300.0}] 1e-12]
} -result {1 1 1 1 1}

test inverse-singular {singular values come largest first, in both orders of the rows} -body {
    list [::hedrift::inverse::singular {{3 0} {0 4} {0 0}}] [::hedrift::inverse::singular {{0 4} {3 0} {0 0}}] \
        [::hedrift::inverse::singular {{4 0} {0 3} {0 0}}]
} -result {{4.0 3.0} {4.0 3.0} {4.0 3.0}}

test inverse-singular-refused {a Jacobian of rank one has no pseudo-inverse} -body {
    ::hedrift::inverse::pseudo_inverse {{1 2} {2 4} {3 6}}
} -returnCodes error -result {inverse: the Jacobian is singular}

# ------------------------------------------------------------------
# random planted pairs
# ------------------------------------------------------------------
test inverse-random-seed {a seed gives the same pairs, another seed others} -body {
    set first [::hedrift::inverse::random_planted 6 12345]
    set again [::hedrift::inverse::random_planted 6 12345]
    set other [::hedrift::inverse::random_planted 6 12346]
    list [expr {$first eq $again}] [expr {$first ne $other}] [llength $first]
} -result {1 1 6}

# 48271 and 48271^2 mod 2147483647 = 182605794, times 120 mV over the
# modulus
test inverse-random-hand {the first pair of seed 1 by hand} -body {
    lindex [::hedrift::inverse::random_planted 1 1] 0
} -result {0.00 10.20}

test inverse-random-range {every draw lies inside the table} -body {
    set outside 0
    foreach pair [::hedrift::inverse::random_planted 200 777] {
        foreach value $pair {
            if {$value < 0 || $value > 120} {
                incr outside
            }
        }
    }
    set outside
} -result 0

test inverse-random-global {the draw leaves the global generator alone} -body {
    expr {srand(5)}
    set before [expr {rand()}]
    expr {srand(5)}
    ::hedrift::inverse::random_planted 3 99
    expr {[expr {rand()}] == $before}
} -result 1

test inverse-random-seed-refused {a seed of 0 or a garbled seed is refused} -body {
    list [catch {::hedrift::inverse::random_planted 3 0} message] $message \
        [catch {::hedrift::inverse::random_planted 3 0x10} message] $message
} -result {1 {inverse: seed must be at least 1: 0} 1 {inverse: seed is not a whole decimal number: '0x10'}}

# ------------------------------------------------------------------
# options and frequency rows
# ------------------------------------------------------------------
test inverse-duty-needs-law {the duty policy needs a law} -body {
    ::hedrift::inverse::options_of {policy duty}
} -returnCodes error -result {inverse: the duty policy needs a law (its n values)}

test inverse-duty-law {the duty policy takes n of each type from the law} -body {
    dict get [::hedrift::inverse::options_of [list policy duty law [case_path law_example.txt]]] deck
} -result {sense_supply 1.4 step_share 0.025 policy duty n_p 0.16 n_n 0.2}

test inverse-unknown-policy {an unknown policy is refused} -body {
    ::hedrift::inverse::options_of {policy halfway}
} -returnCodes error -result {inverse: policy must be uniform or duty, not 'halfway'}

proc frequency_row {name supply fresh aged mode} {
    return [dict create name $name cells {clkinv_8 clkinv_8 clkinv_8} stages 3 stress_voltage 1.8 \
                stress_temperature 125 schedule planted mode $mode sense_supply $supply sense_temperature 25 \
                fresh_frequency $fresh aged_frequency $aged precision 1e-4 uncertainty 2e-4]
}

test inverse-measurement {frequency rows give relative shifts, uncertainty, precision and mode} -body {
    lassign [::hedrift::inverse::measurement [list [frequency_row ring_a 1.4 1000 950 duty] \
                                                  [frequency_row ring_b 1.4 500 480 duty]]] supply measured
    list $supply [format %.6f [dict get $measured ring_a shift]] [format %.6f [dict get $measured ring_b shift]] \
        [dict get $measured ring_b uncertainty] [dict get $measured ring_b precision] [dict get $measured ring_a mode]
} -result {1.4 -0.050000 -0.040000 2e-4 1e-4 duty}

test inverse-measurement-supplies {rows at two sense supplies are refused} -body {
    ::hedrift::inverse::measurement [list [frequency_row ring_a 1.4 1000 950 duty] [frequency_row ring_b 1.5 500 480 duty]]
} -returnCodes error -result {inverse: ring ring_b was measured at 1.5 V, the others at 1.4 V}

test inverse-measurement-twice {a ring measured twice is refused} -body {
    ::hedrift::inverse::measurement [list [frequency_row ring_a 1.4 1000 950 duty] [frequency_row ring_a 1.4 1000 940 duty]]
} -returnCodes error -result {inverse: ring ring_a is measured twice}

test inverse-table-options {runs with another policy than the tables are refused} -body {
    set tables [made_tables [model_of $baseRows] 1e-4]
    ::hedrift::inverse::check_options $tables [::hedrift::inverse::options_of {policy uniform}]
} -returnCodes error -result {inverse: the table of ring ring_a was taken with the duty policy at 1.4 V, the runs ask for uniform at 1.4 V}

# ------------------------------------------------------------------
# ring runs in ngspice
# ------------------------------------------------------------------
# A three-stage clkinv_8 ring at 1.4 V: fresh, 60 mV on each type
# alone, uniform and duty. Every gate of the ring switches, so the duty
# policy gives each transistor 0.5^n of the shift and the ring slows
# less than with the uniform policy.
test inverse-frequencies {ngspice: shifts slow the ring, and the duty policy slows it less} -body {
    require_tool ngspice
    set description [::hedrift::ring::read [case_path inverse_three_clkinv_8.tcl]]
    set rings [list [dict create name inverse_three_clkinv_8 description $description expected 0.42 \
                         precision 0 sense_supply 1.4]]
    set pairs {{0 0} {60 0} {0 60}}
    set uniform [dict get [::hedrift::inverse::frequencies $rings tt_025C_1v80 $pairs {policy uniform}] \
                     inverse_three_clkinv_8]
    set duty [dict get [::hedrift::inverse::frequencies $rings tt_025C_1v80 $pairs \
                            [list policy duty law [case_path law_example.txt]]] inverse_three_clkinv_8]
    lassign $uniform fresh uniformP uniformN
    lassign $duty dutyFresh dutyP dutyN
    list [expr {$fresh == $dutyFresh}] [expr {$uniformP < $dutyP && $dutyP < $fresh}] \
        [expr {$uniformN < $dutyN && $dutyN < $fresh}]
} -result {1 1 1}

# The ring period that follows the header is replaced by a stop that
# names the header, so that the rings reach no run.
test inverse-header-low-supply {rings prepared at tt_025C_1v40, which has no kit Liberty, take the tt_025C_1v80 header} -setup {
    rename ::hedrift::ring::period ::hedrift::ring::period_kept
    proc ::hedrift::ring::period {description corner header args} {
        ::hedrift::fail "stopped at the period of [dict get $corner name] with the header of [dict get $header library]"
    }
} -body {
    ::hedrift::inverse::prepare [list [case_path inverse_three_clkinv_8.tcl]] tt_025C_1v40 \
        [list policy duty law [case_path law_example.txt]]
} -cleanup {
    rename ::hedrift::ring::period {}
    rename ::hedrift::ring::period_kept ::hedrift::ring::period
} -returnCodes error -result {stopped at the period of tt_025C_1v40 with the header of sky130_fd_sc_hd__tt_025C_1v80}

test inverse-frequencies-supply {a ring prepared at another sense supply is refused} -body {
    set description [::hedrift::ring::read [case_path inverse_three_clkinv_8.tcl]]
    set rings [list [dict create name inverse_three_clkinv_8 description $description expected 0.42 \
                         precision 0 sense_supply 1.8]]
    ::hedrift::inverse::frequencies $rings tt_025C_1v80 {{0 0}} {policy uniform}
} -returnCodes error -result {inverse: ring inverse_three_clkinv_8 was prepared at 1.8 V, not 1.4 V}

test inverse-frequencies-negative {a negative shift is refused before any run} -body {
    set description [::hedrift::ring::read [case_path inverse_three_clkinv_8.tcl]]
    set rings [list [dict create name inverse_three_clkinv_8 description $description expected 0.42 \
                         precision 0 sense_supply 1.4]]
    ::hedrift::inverse::frequencies $rings tt_025C_1v80 {{0 0} {-5 10}} {policy uniform}
} -returnCodes error -result {inverse: dvth_p (mV) must be at least 0: -5}

# ------------------------------------------------------------------
# projection to the nominal stress voltage
# ------------------------------------------------------------------
# added delay 2e-4 * V^4.5 ns at 2.0, 2.2 and 2.4 V: the fit gives the
# law back and 2e-4 * 1.8^4.5 = 0.0028168 ns at 1.8 V
test inverse-stress-projection {a power law through three files is found and evaluated at nominal} -body {
    set points [lmap volts {2.0 2.2 2.4} {list $volts [expr {2e-4 * $volts ** 4.5}]}]
    set result [::hedrift::inverse::stress_projection $points 1.8]
    list [format %.4f [dict get $result beta]] [format %.5g [dict get $result alpha]] \
        [format %.5g [dict get $result projected]]
} -result {4.5000 0.0002 0.0028168}

test inverse-stress-projection-order {the points in either order give one fit} -body {
    set points [lmap volts {2.0 2.2 2.4} {list $volts [expr {2e-4 * $volts ** 4.5}]}]
    expr {[format %.9g [dict get [::hedrift::inverse::stress_projection $points 1.8] projected]] eq
          [format %.9g [dict get [::hedrift::inverse::stress_projection [lreverse $points] 1.8] projected]]}
} -result 1

test inverse-stress-projection-refused {two files, or a file at the nominal stress voltage, are refused} -body {
    list [catch {::hedrift::inverse::stress_projection {{2.0 0.01} {2.2 0.02}} 1.8}] \
        [catch {::hedrift::inverse::stress_projection {{1.8 0.005} {2.0 0.01} {2.2 0.02}} 1.8} message] $message
} -result {1 1 {inverse: stress voltage 1.8 V is not above the nominal 1.8 V}}

# The command line checks the files' stress voltages so before any run.
test inverse-projection-check {voltages just above the nominal pass; too few, a repeated one or the nominal itself are refused} -body {
    set result [list [::hedrift::inverse::check_projection {1.801 2.0 2.2} 1.8]]
    foreach voltages {{2.0 2.2} {2.0 2.2 2.2 2.4} {1.8 2.0 2.2} {2.0 2,2 2.4}} {
        catch {::hedrift::inverse::check_projection $voltages 1.8} message
        lappend result $message
    }
    set result
} -result {{} {inverse: the projection needs frequency files at 3 or more stress voltages, not 2} {inverse: two frequency files of the projection share a stress voltage (2.0, 2.2, 2.2, 2.4 V)} {inverse: stress voltage 1.8 V is not above the nominal 1.8 V} {inverse: stress voltage is not a decimal number: '2,2'}}

# ------------------------------------------------------------------
# frequency files against the ring set, the corner and the policy
# ------------------------------------------------------------------
set inverseRings {}
foreach path [lsort [glob [file join $root rings inverse *.tcl]]] {
    set description [::hedrift::ring::read $path]
    dict set inverseRings [dict get $description name] $description
}
set goodRows [::hedrift::ringsim::read_frequencies [case_path inverse_frequencies_good.csv]]

# The good rows with FIELD set to VALUE in the row of ring NAME,
# checked as the file good.csv at tt_025C_1v80 with the duty policy.
# Returns the message of a refusal, or ok.
proc checked_file {name args} {
    set rows [lmap row $::goodRows {
        expr {[dict get $row name] eq $name ? [dict replace $row {*}$args] : $row}
    }]
    if {[catch {::hedrift::inverse::check_file good.csv $rows $::inverseRings tt_025C_1v80 duty} message]} {
        return $message
    }
    return ok
}

test inverse-file-good {the committed good file passes and comes back unchanged} -body {
    expr {[::hedrift::inverse::check_file good.csv $goodRows $inverseRings tt_025C_1v80 duty] eq $goodRows}
} -result 1

test inverse-file-faster {a ring whose aged frequency is not below its fresh one is refused, one just below passes} -body {
    list [checked_file inverse_nand3_1 aged_frequency 1499.999] \
         [checked_file inverse_nand3_1 aged_frequency 1500] \
         [checked_file inverse_nand3_1 aged_frequency 1500.001] \
         [checked_file inverse_o211ai_1 fresh_frequency 850]
} -result {ok {good.csv: ring inverse_nand3_1: aged frequency 1500 MHz is not below its fresh frequency 1500 MHz} {good.csv: ring inverse_nand3_1: aged frequency 1500.001 MHz is not below its fresh frequency 1500 MHz} {good.csv: ring inverse_o211ai_1: aged frequency 860 MHz is not below its fresh frequency 850 MHz}}

test inverse-file-sense-temperature {sense temperatures 1 C either side of the corner's pass, 1.001 C either side and 85 C are refused} -body {
    lmap temperature {26 24 26.001 23.999 85} {
        checked_file inverse_clkinv_8 sense_temperature $temperature
    }
} -result {ok ok {good.csv: ring inverse_clkinv_8 was measured at 26.001 C, the corner tt_025C_1v80 runs at 25 C (tolerance 1.0 C)} {good.csv: ring inverse_clkinv_8 was measured at 23.999 C, the corner tt_025C_1v80 runs at 25 C (tolerance 1.0 C)} {good.csv: ring inverse_clkinv_8 was measured at 85 C, the corner tt_025C_1v80 runs at 25 C (tolerance 1.0 C)}}

test inverse-file-cells {a ring with fewer stages or another cell than its description is refused} -body {
    list [checked_file inverse_nand3_1 cells {nand3_1 nand3_1 nand3_1} stages 3] \
         [checked_file inverse_nand3_1 cells {nand3_1 nand3_1 nand3_1 nand3_1 nand3_1 nand3_1 nand3_1} stages 7] \
         [checked_file inverse_nand3_1 cells {nand3_1 nand3_1 clkinv_8 nand3_1 nand3_1}]
} -result {{good.csv: ring inverse_nand3_1 lists 3 stages of {nand3_1 nand3_1 nand3_1}, the ring set's description 5 stages of {nand3_1 nand3_1 nand3_1 nand3_1 nand3_1}} {good.csv: ring inverse_nand3_1 lists 7 stages of {nand3_1 nand3_1 nand3_1 nand3_1 nand3_1 nand3_1 nand3_1}, the ring set's description 5 stages of {nand3_1 nand3_1 nand3_1 nand3_1 nand3_1}} {good.csv: ring inverse_nand3_1 lists 5 stages of {nand3_1 nand3_1 clkinv_8 nand3_1 nand3_1}, the ring set's description 5 stages of {nand3_1 nand3_1 nand3_1 nand3_1 nand3_1}}}

test inverse-file-mode {a ring aged in the uniform mode is refused by the duty policy} -body {
    checked_file inverse_o211ai_1 mode uniform
} -result {good.csv: ring inverse_o211ai_1 was aged in mode uniform, the inverse solves with the duty policy}

test inverse-file-rings {a ring outside the set, a ring twice, two rings or a garbled row are refused} -body {
    set result [list [checked_file inverse_o211ai_1 name ring_other]]
    set twice [lreplace $goodRows 2 2 [lindex $goodRows 1]]
    foreach rows [list $twice [lrange $goodRows 0 1] [lreplace $goodRows 0 0 [dict replace [lindex $goodRows 0] precision -1e-4]]] {
        catch {::hedrift::inverse::check_file good.csv $rows $inverseRings tt_025C_1v80 duty} message
        lappend result $message
    }
    set result
} -result {{good.csv measures ring_other, which is not a ring of the inverse set (inverse_clkinv_8, inverse_nand3_1, inverse_o211ai_1)} {good.csv: ring inverse_nand3_1 is measured twice} {good.csv measures 2 ring(s), and two shifts and a residual need at least 3} {frequency file good.csv: precision must be at least 0: -1e-4}}

cleanupTests
