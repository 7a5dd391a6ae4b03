# ------------------------------------------------------------------
# sense.test  sense sweep, power-law fit and projection gates
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(HEDRIFT_BUILD) [file join $root build tests sense]
file delete -force $::env(HEDRIFT_BUILD)
set build $::env(HEDRIFT_BUILD)

set ring [::hedrift::ring::read [case_path ring_three.tcl]]
set law  [::hedrift::stress::read_law [case_path law_projection.txt]]
set plot [file join $root plots sense.py]

# The period estimate reads the built tt_025C_1v80 library, copied
# into this test's build folder.
proc library_in_build {} {
    lassign [built_corner_library tt_025C_1v80] library rows
    file mkdir [::hedrift::build lib] [::hedrift::build reports]
    file copy -force $library [::hedrift::build lib]
    file copy -force $rows [::hedrift::build reports]
}

proc sweep_rows {pairs} {
    return [lmap {supply added} $pairs {dict create supply $supply fresh 1.0 aged 1.1 added $added}]
}

# exit status and messages of the plot script
proc run_plot {args} {
    require_tool python3
    set status [catch {exec python3 $::plot {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error $output
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

# ------------------------------------------------------------------
# fit
# ------------------------------------------------------------------
# 2e-3 * V^3.5 at four voltages
proc made_points {alpha beta voltages} {
    return [lmap volts $voltages {list $volts [expr {$alpha * $volts ** $beta}]}]
}

test sense-fit-exact {alpha and beta of exact power-law points come back} -body {
    set fit [::hedrift::sense::fit [made_points 2e-3 3.5 {2.0 2.1 2.2 2.3}]]
    list [expr {abs([dict get $fit alpha] / 2e-3 - 1) < 1e-9}] [expr {abs([dict get $fit beta] - 3.5) < 1e-9}] \
        [lmap residual [dict get $fit residuals] {expr {abs($residual) < 1e-12}}]
} -result {1 1 {1 1 1 1}}

# One point off the line by 2%, at the start of the list and at its
# end: the same alpha and beta, the residuals in the order given.
test sense-fit-order {the fit does not depend on the order of the points} -body {
    set points [made_points 2e-3 3.5 {2.0 2.1 2.2}]
    lset points 0 1 [expr {[lindex $points 0 1] * 1.02}]
    set forward [::hedrift::sense::fit $points]
    set backward [::hedrift::sense::fit [lreverse $points]]
    list [expr {abs([dict get $forward beta] / [dict get $backward beta] - 1) < 1e-12}] \
        [expr {abs([dict get $forward alpha] / [dict get $backward alpha] - 1) < 1e-12}] \
        [expr {abs([dict get $forward beta] - 3.5) > 0.01}] \
        [expr {[lindex [dict get $forward residuals] 0] > 0}] \
        [expr {abs([lindex [dict get $forward residuals] 0] - [lindex [dict get $backward residuals] end]) < 1e-12}]
} -result {1 1 1 1 1}

test sense-fit-two-points {two points are refused} -body {
    ::hedrift::sense::fit [made_points 2e-3 3.5 {2.0 2.1}]
} -returnCodes error -match glob -result {fit: at least 3 points are needed*}

test sense-fit-not-positive {a value of zero is refused, as its log is not defined} -body {
    ::hedrift::sense::fit {{2.0 0.001} {2.1 0} {2.2 0.002}}
} -returnCodes error -result {fit: value at 2.1 V must be above 0: 0}

test sense-fit-repeated {a voltage given twice is refused} -body {
    ::hedrift::sense::fit {{2.0 0.001} {2.1 0.0015} {2.0 0.0011}}
} -returnCodes error -result {fit: voltage 2.0 appears twice}

test sense-fit-garbled {a garbled value is refused} -body {
    ::hedrift::sense::fit {{2.0 0.001} {2.1 1.5e-3x} {2.2 0.002}}
} -returnCodes error -result {fit: value at 2.1 V is not a decimal number: '1.5e-3x'}

# ------------------------------------------------------------------
# falling sweep
# ------------------------------------------------------------------
test sense-falling-good {a strictly falling sweep passes, in either order of the rows} -body {
    set rows [sweep_rows {1.2 0.014 1.5 0.0033 1.8 0.0016}]
    list [llength [::hedrift::sense::check_falling $rows]] [llength [::hedrift::sense::check_falling [lreverse $rows]]]
} -result {3 3}

test sense-falling-flat-first {a flat first pair fails and is named} -body {
    ::hedrift::sense::check_falling [sweep_rows {1.2 0.004 1.5 0.004 1.8 0.0016}]
} -returnCodes error -result {sense sweep: the added delay does not fall from 1.2 V to 1.5 V (0.004 ns, then 0.004 ns)}

test sense-falling-flat-last {a flat last pair fails and is named} -body {
    ::hedrift::sense::check_falling [sweep_rows {1.2 0.014 1.5 0.0016 1.8 0.0016}]
} -returnCodes error -result {sense sweep: the added delay does not fall from 1.5 V to 1.8 V (0.0016 ns, then 0.0016 ns)}

test sense-falling-rising-first {a rising first pair fails and is named} -body {
    ::hedrift::sense::check_falling [sweep_rows {1.2 0.003 1.5 0.0033 1.8 0.0016}]
} -returnCodes error -result {sense sweep: the added delay does not fall from 1.2 V to 1.5 V (0.003 ns, then 0.0033 ns)}

test sense-falling-rising-last {a rising last pair fails and is named} -body {
    ::hedrift::sense::check_falling [sweep_rows {1.2 0.014 1.5 0.0033 1.8 0.0034}]
} -returnCodes error -result {sense sweep: the added delay does not fall from 1.5 V to 1.8 V (0.0033 ns, then 0.0034 ns)}

test sense-falling-one-row {a single row cannot show a fall} -body {
    ::hedrift::sense::check_falling [sweep_rows {1.2 0.014}]
} -returnCodes error -result {sense sweep: at least two rows are needed to judge the fall}

test sense-falling-garbled {a row without its added delay fails} -body {
    ::hedrift::sense::check_falling [list {supply 1.2 added 0.014} {supply 1.5}]
} -returnCodes error -result {sense sweep: row 2 has no added}

# ------------------------------------------------------------------
# gates
# ------------------------------------------------------------------
proc projection_gate {projected} {
    return [expr {![catch {::hedrift::sense::gate_projection [dict create projected $projected direct 1.0]}]}]
}

proc beta_gate {beta gammaP gammaN} {
    return [expr {![catch {::hedrift::sense::gate_beta [dict create beta $beta gamma_p $gammaP gamma_n $gammaN]}]}]
}

test sense-gate-projection {4.99% passes and 5.01% fails, on either side} -body {
    lmap projected {1.0499 1.0501 0.9501 0.9499} {projection_gate $projected}
} -result {1 0 1 0}

test sense-gate-projection-message {a missed projection names both delays} -body {
    ::hedrift::sense::gate_projection {projected 0.00106 direct 0.001}
} -returnCodes error -result {projection gate: projected 0.00106 ns against 0.001 ns direct, +6.00% (bound 5%)}

test sense-gate-projection-missing {a result without the direct run fails} -body {
    ::hedrift::sense::gate_projection {projected 0.00106}
} -returnCodes error -result {projection gate: the result has no direct}

test sense-gate-beta-equal {one gamma of 4: 9.9% passes and 10.1% fails, on either side} -body {
    lmap beta {4.396 4.404 3.604 3.596} {beta_gate $beta 4.0 4.0}
} -result {1 0 1 0}

# Gammas 3 and 5 allow 2.7 to 5.5, in both orders of the types.
test sense-gate-beta-different {two gammas: 0.9 of the lower to 1.1 of the higher} -body {
    list [lmap beta {2.71 2.69 5.49 5.51 4.0} {beta_gate $beta 3.0 5.0}] \
         [lmap beta {2.71 2.69 5.49 5.51 4.0} {beta_gate $beta 5.0 3.0}]
} -result {{1 0 1 0 1} {1 0 1 0 1}}

test sense-gate-beta-message {a missed beta names the gamma} -body {
    ::hedrift::sense::gate_beta {beta 2.1 gamma_p 4.0 gamma_n 4.0}
} -returnCodes error -result {beta gate: beta 2.1 is not within 10% of gamma 4}

# ------------------------------------------------------------------
# refused inputs
# ------------------------------------------------------------------
proc project_call {voltages {template {constant V 125 10000}} {projectionLaw ""}} {
    if {$projectionLaw eq ""} {
        set projectionLaw $::law
    }
    ::hedrift::sense::project $::ring tt_025C_1v80 $projectionLaw $template $voltages 1.8 1.8
}

test sense-project-two-voltages {two stress voltages are refused} -body {
    project_call {2.0 2.1}
} -returnCodes error -result {projection: at least 3 stress voltages are needed, not '2.0 2.1'}

test sense-project-at-nominal {a stress voltage at the nominal one is refused} -body {
    project_call {1.8 2.0 2.1}
} -returnCodes error -result {projection: stress voltage must be above 1.8: 1.8}

test sense-project-below-nominal {a stress voltage below the nominal one is refused} -body {
    project_call {2.0 2.1 1.7}
} -returnCodes error -result {projection: stress voltage must be above 1.8: 1.7}

test sense-project-no-word-v {a schedule template without V is refused} -body {
    project_call {2.0 2.1 2.2} {constant 2.0 125 10000}
} -returnCodes error -result {projection: the schedule template 'constant 2.0 125 10000' has no word V for the stress voltage}

test sense-project-garbled-template {a garbled schedule template is refused} -body {
    project_call {2.0 2.1 2.2} {constant V 125}
} -returnCodes error -match glob -result {stress: garbled schedule 'constant 1.8 125'*}

test sense-project-law-field {a law without the NMOS gamma is refused} -body {
    project_call {2.0 2.1 2.2} {constant V 125 10000} [dict remove $law nmos]
} -returnCodes error -result {stress law: nmos A missing}

test sense-project-law-gamma {a law without the PMOS gamma alone is refused} -body {
    project_call {2.0 2.1 2.2} {constant V 125 10000} [dict replace $law pmos [dict remove [dict get $law pmos] gamma]]
} -returnCodes error -result {stress law: pmos gamma missing}

test sense-project-aged-corner {an aged corner is refused as the fresh one} -body {
    ::hedrift::sense::project $ring tt_025C_1v80_aged_p50_n20 $law {constant V 125 10000} {2.0 2.1 2.2} 1.8 1.8
} -returnCodes error -result {sense: tt_025C_1v80_aged_p50_n20 is aged; the runs start from a fresh corner}

test sense-sweep-no-shift {a sweep without a shift is refused} -body {
    ::hedrift::sense::sweep $ring tt_025C_1v80 0 0
} -returnCodes error -result {sense: both shifts are zero, so there is no added delay to sense}

test sense-sweep-one-supply {a sweep of one supply is refused} -body {
    ::hedrift::sense::sweep $ring tt_025C_1v80 0.05 0.02 {1.2}
} -returnCodes error -result {sense: a sweep needs at least two supplies, not '1.2'}

test sense-sweep-repeated-supply {a supply given twice is refused} -body {
    ::hedrift::sense::sweep $ring tt_025C_1v80 0.05 0.02 {1.2 1.5 1.2}
} -returnCodes error -result {sense: supply 1.2 V is given twice}

# ------------------------------------------------------------------
# runs on ring_three
# ------------------------------------------------------------------
test sense-sweep-ring-three {3-stage clkinv_8 ring at 1.2, 1.5 and 1.8 V: added delay falls} -body {
    require_tool ngspice
    library_in_build
    set started [clock milliseconds]
    set ::sweepRows [::hedrift::sense::sweep $ring tt_025C_1v80 0.05 0.02 {1.8 1.2 1.5}]
    foreach row $::sweepRows {
        puts [format "sweep %s V: fresh %.6f ns, aged %.6f ns, added %.4f ps" [dict get $row supply] \
                  [dict get $row fresh] [dict get $row aged] [expr {1e3 * [dict get $row added]}]]
    }
    puts [format "sweep: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    ::hedrift::sense::check_falling $::sweepRows
    list [lmap row $::sweepRows {dict get $row supply}] [lmap row $::sweepRows {expr {[dict get $row added] > 0}}]
} -result {{1.2 1.5 1.8} {1 1 1}}

test sense-project-ring-three {projection of ring_three over 2.0, 2.1 and 2.2 V passes both gates} -body {
    require_tool ngspice
    library_in_build
    set started [clock milliseconds]
    set ::projection [::hedrift::sense::project $ring tt_025C_1v80 $law {constant V 125 10000} {2.0 2.1 2.2} 1.8 1.8]
    foreach point [dict get $::projection points] {
        lassign $point volts value
        puts [format "projection %s V: shifts %s, added %.4f ps" $volts [dict get $::projection shifts $volts] [expr {1e3 * $value}]]
    }
    puts [format "projection: alpha %.4g, beta %.4f, projected %.4f ps, direct %.4f ps, error %+.2f%%, %.1f s" \
              [dict get $::projection alpha] [dict get $::projection beta] \
              [expr {1e3 * [dict get $::projection projected]}] [expr {1e3 * [dict get $::projection direct]}] \
              [expr {100 * [dict get $::projection error]}] [expr {([clock milliseconds] - $started) / 1000.0}]]
    ::hedrift::sense::gate_beta $::projection
    ::hedrift::sense::gate_projection $::projection
    list [llength [dict get $::projection residuals]] [dict get $::projection gamma_p] [dict get $::projection gamma_n]
} -result {3 4.0 4.0}

# ------------------------------------------------------------------
# files and plots
# ------------------------------------------------------------------
test sense-write-read {the sweep and projection files are drawn} -body {
    require_tool ngspice
    set sweep [::hedrift::sense::write_sweep [file join $build sense_sweep.csv] $::sweepRows]
    set projection [::hedrift::sense::write_projection [file join $build sense_projection.csv] $::projection]
    lassign [run_plot --sweep $sweep --projection $projection --out [file join $build plots]] status output
    list $status [lmap path [split [string trim $output] \n] {file tail $path}] \
        [file size [file join $build plots sense_sweep.png]] [lindex [split [::hedrift::read_text $projection] \n] 4]
} -match glob -result {0 {sense_sweep.png sense_projection.png} [1-9]* nominal,1.8,*}

test sense-write-sweep-empty {an empty sweep is not written} -body {
    ::hedrift::sense::write_sweep [file join $build empty.csv] {}
} -returnCodes error -match glob -result {sweep file *empty.csv: no rows to write}

test sense-plot-good {a committed sweep file is drawn} -body {
    lassign [run_plot --sweep [case_path sense_sweep_good.csv] --out [file join $build plots]] status output
    list $status [file tail [string trim $output]]
} -result {0 sense_sweep_good.png}

test sense-plot-garbled {a garbled number ends the plot with a message} -body {
    run_plot --sweep [case_path sense_sweep_garbled.csv] --out [file join $build plots]
} -match glob -result {1 {sense.py: *sense_sweep_garbled.csv line 3: added_delay_ns '0.0033.1' is not a decimal number}}

test sense-plot-missing-column {a projection file without residuals ends the plot} -body {
    run_plot --projection [case_path sense_projection_no_residual.csv] --out [file join $build plots]
} -match glob -result {1 {sense.py: *sense_projection_no_residual.csv: missing columns residual}}

test sense-plot-missing-file {a missing file ends the plot} -body {
    run_plot --sweep [case_path sense_no_such_file.csv] --out [file join $build plots]
} -match glob -result {1 {sense.py: *sense_no_such_file.csv: cannot open*}}

cleanupTests
