# ------------------------------------------------------------------
# step.test  deck templates, time step and tolerance of arc decks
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

# ------------------------------------------------------------------
# deck templates
# ------------------------------------------------------------------
# Copies of the templates folder with one file edited or removed; the
# deck reader is pointed at the copy for one test.
proc template_copy {name edits} {
    set folder [::hedrift::build tests templates_$name]
    file delete -force $folder
    foreach path [glob -directory [::hedrift::root templates] *] {
        ::hedrift::write_text [file join $folder [file tail $path]] [::hedrift::read_text $path]
    }
    dict for {file map} $edits {
        set path [file join $folder $file]
        if {$map eq "remove"} {
            file delete $path
        } else {
            ::hedrift::write_text $path [string map $map [::hedrift::read_text $path]]
        }
    }
    return $folder
}

proc template_arc {folder} {
    set saved $::hedrift::deck::templates
    set ::hedrift::deck::templates $folder
    set point [dict create id r_0 edge rise slew 5e-12 load 1e-15 expected 20e-12]
    try {
        return [::hedrift::deck::arc $::corner [dict get $::inverter name] [dict get $::group related] \
                    [dict get $::inverter output] {} [dict get $::group sense] [list $point] $::header]
    } finally {
        set ::hedrift::deck::templates $saved
    }
}

proc template_leakage {folder} {
    set saved $::hedrift::deck::templates
    set ::hedrift::deck::templates $folder
    try {
        return [::hedrift::deck::leakage $::corner [dict get $::inverter name] \
                    [dict get $::inverter inputs] [dict get $::inverter output]]
    } finally {
        set ::hedrift::deck::templates $saved
    }
}

test step-template-copy {an unedited copy gives the same arc deck} -body {
    set deck [template_arc [template_copy same {}]]
    list [expr {$deck eq [template_arc [::hedrift::root templates]]}] [regexp {@[A-Za-z0-9_]+@} $deck]
} -result {1 0}

test step-template-missing {a missing point template is named} -body {
    template_arc [template_copy missing {arc_point.sp remove}]
} -returnCodes error -match glob -result {deck template arc_point.sp not found: */templates_missing/arc_point.sp}

test step-template-unknown-field {a field the deck does not fill is named with its template} -body {
    template_arc [template_copy unknown {arc.sp {{* bench} {* bench @LOST@}}}]
} -returnCodes error -match glob -result {*/templates_unknown/arc.sp: unknown field @LOST@}

# A point template without @LOAD@ gave every point the 1 fF of the
# bench card.
test step-template-no-field {a point template without its load field fails} -body {
    template_arc [template_copy noload {arc_point.sp {@LOAD@ 1f}}]
} -returnCodes error -match glob -result {*/templates_noload/arc_point.sp: no field @LOAD@}

test step-template-garbled-field {a field in lower case is refused, not passed to ngspice} -body {
    template_arc [template_copy lower {arc_point.sp {@TSTOP@ @tstop@}}]
} -returnCodes error -match glob -result {*/templates_lower/arc_point.sp: unknown field @tstop@}

test step-template-leakage-no-field {a leakage template without its sources fails} -body {
    template_leakage [template_copy nosources {leakage.sp {@SOURCES@ {}}}]
} -returnCodes error -match glob -result {*/templates_nosources/leakage.sp: no field @SOURCES@}

test step-template-unfilled {a value that carries a field leaves it unfilled} -body {
    ::hedrift::deck::fill "* @CELL@ at @CORNER@\n" {@CELL@ {inv @ID@} @CORNER@ tt} case.sp
} -returnCodes error -result {case.sp: field @ID@ left unfilled}

foreach folder [glob -nocomplain -directory [::hedrift::build tests] templates_*] {
    file delete -force $folder
}

cleanupTests
