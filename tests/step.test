# ------------------------------------------------------------------
# step.test  time step and tolerance of the arc decks
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

require_tool ngspice

set env(HEDRIFT_BUILD) [::hedrift::root build tests step]

set header   [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
set corner   [::hedrift::corner tt_025C_1v80]
set inverter [::hedrift::cell clkinv_8]
set group    [lindex [dict get $inverter groups] 0]
set entry    [dict get [::hedrift::characterise::read_grid tt_025C_1v80 clkinv_8] A]
set fine     {reltol 1e-5 scale 10}
set limit    0.005

# ------------------------------------------------------------------
# points
# ------------------------------------------------------------------
# The four corners of the committed grid and the point at 5 ps and the
# largest load, for both edges. On this grid 5 ps is the first slew, so
# that point is a corner already and is not simulated twice.
proc step_points {} {
    set lastRow    [expr {[llength [dict get $::entry index_1]] - 1}]
    set lastColumn [expr {[llength [dict get $::entry index_2]] - 1}]
    set time [dict get $::header time_scale]
    set cap  [dict get $::header cap_scale]
    set largest [expr {[lindex [dict get $::entry index_2] end] * $cap}]

    set points {}
    set seen {}
    foreach point [::hedrift::characterise::grid_points $::entry $::header] {
        if {[dict get $point row] in [list 0 $lastRow]
                && [dict get $point column] in [list 0 $lastColumn]} {
            lappend points $point
            dict set seen [place [dict get $point edge] [dict get $point slew] [dict get $point load]] 1
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $seen [place $edge 5e-12 $largest]]} {
            set expected [lindex [dict get $::entry expected $edge] 0 end]
            lappend points [dict create id [string index $edge 0]_fast edge $edge \
                slew 5e-12 load $largest expected [expr {$expected * $time}]]
        }
    }
    return $points
}

proc place {edge slew load} {
    return [list $edge [format %.4g $slew] [format %.4g $load]]
}

# Both runs go to the pool in one call; the values are kept for the
# tests that follow.
proc step_values {} {
    global stepValues
    if {![info exists stepValues]} {
        set points [step_points]
        set jobs [list \
            [::hedrift::characterise::arc_job normal $::corner $::inverter $::group {} $points $::header] \
            [::hedrift::characterise::arc_job fine $::corner $::inverter $::group {} $points $::header $::fine]]
        set results [::hedrift::pool::run $jobs]
        foreach name {normal fine} {
            dict set stepValues $name [::hedrift::characterise::point_values \
                [dict get $results $name] $points $::corner $::group $::header]
        }
    }
    return $stepValues
}

# Points of EDGE whose KIND differs by more than the limit between the
# two runs, each as {id normal fine percent}.
proc step_faults {edge kind} {
    set values [step_values]
    set faults {}
    dict for {id normal} [dict get $values normal] {
        if {[string index $id 0] ne [string index $edge 0]} continue
        set coarse [dict get $normal $kind]
        set precise [dict get $values fine $id $kind]
        set difference [expr {abs($coarse - $precise) / abs($precise)}]
        if {$difference > $::limit} {
            lappend faults [list $id [format %.6g $coarse] [format %.6g $precise] \
                                [format %.3f%% [expr {100 * $difference}]]]
        }
    }
    return $faults
}

# tmax of every tran card of a deck
proc tran_steps {text} {
    set steps {}
    foreach {line step} [regexp -all -inline -line {^tran (\S+) } $text] {
        lappend steps $step
    }
    return $steps
}

# ------------------------------------------------------------------
# set-up of the two runs
# ------------------------------------------------------------------
test step-points {four corners per edge, the 5 ps largest-load point among them} -body {
    set points [step_points]
    set largest [expr {[lindex [dict get $entry index_2] end] * [dict get $header cap_scale]}]
    set fast {}
    foreach point $points {
        if {abs([dict get $point slew] - 5e-12) < 1e-18 && [dict get $point load] == $largest} {
            lappend fast [dict get $point edge]
        }
    }
    list [llength $points] $fast
} -result {8 {rise fall}}

test step-fine-deck {the fine deck has reltol 1e-5 and ten times smaller steps} -body {
    set points [step_points]
    set normal [dict get [::hedrift::characterise::arc_job normal $corner $inverter $group {} $points $header] text]
    set precise [dict get [::hedrift::characterise::arc_job fine $corner $inverter $group {} $points $header $fine] text]
    set faults {}
    foreach coarse [tran_steps $normal] small [tran_steps $precise] {
        if {abs($coarse / $small - 10.0) > 1e-4} {
            lappend faults $coarse $small
        }
    }
    regexp -line {^\.options .*reltol=(\S+)$} $normal -> coarseTolerance
    regexp -line {^\.options .*reltol=(\S+)$} $precise -> fineTolerance
    list [llength [tran_steps $precise]] $faults \
        [expr {$coarseTolerance == 1e-4}] [expr {$fineTolerance == 1e-5}]
} -result {8 {} 1 1}

# ------------------------------------------------------------------
# agreement within 0.5%
# ------------------------------------------------------------------
test step-rise-delay {input rise: delay agrees with the fine run} -body {
    step_faults rise delay
} -result {}

test step-rise-slew {input rise: output slew agrees with the fine run} -body {
    step_faults rise slew
} -result {}

test step-fall-delay {input fall: delay agrees with the fine run} -body {
    step_faults fall delay
} -result {}

test step-fall-slew {input fall: output slew agrees with the fine run} -body {
    step_faults fall slew
} -result {}

cleanupTests
