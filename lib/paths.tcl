# ------------------------------------------------------------------
# paths.tcl  timed-path gate of rings and chains
# ------------------------------------------------------------------

namespace eval ::hedrift::paths {
    # period, path delay or ageing shift from the tables against the
    # transient run
    variable bound 0.10
    # 20-80% time of the declared edge that drives the chains (ns)
    variable slew  0.05
    # corners of the CI set, every one built
    variable corners {tt_025C_1v80 tt_025C_1v80_aged_p50_n20 tt_025C_1v40 tt_025C_1v40_aged_p50_n20}
    # the held-out set also runs at ss and ff, and the fan-out set at
    # every built corner
    variable heldout_corners [concat $corners {ss_100C_1v60 ss_100C_1v60_aged_p50_n20 ff_n40C_1v95}]
    # set      folder under rings/   title
    variable sets {
        ci       {}                   "CI set"
        heldout  heldout              "held-out set"
        fanout   fanout               "fan-out set"
    }
}

# ------------------------------------------------------------------
# sets and corners
# ------------------------------------------------------------------
proc ::hedrift::paths::set_names {} {
    variable sets
    return [lmap {name folder title} $sets {string cat $name}]
}

proc ::hedrift::paths::set_field {set index} {
    variable sets
    foreach {name folder title} $sets {
        if {$name eq $set} {
            return [lindex [list $folder $title] $index]
        }
    }
    ::hedrift::fail "timed paths: no ring set '$set'"
}

proc ::hedrift::paths::title {set} {
    return [set_field $set 1]
}

# Descriptions of one set, from its own folder
proc ::hedrift::paths::descriptions {{set ci}} {
    set folder [::hedrift::root rings {*}[set_field $set 0]]
    set found {}
    foreach path [lsort [glob -nocomplain [file join $folder *.tcl]]] {
        lappend found [::hedrift::ring::read $path]
    }
    if {![llength $found]} {
        ::hedrift::fail "timed paths: no ring or chain description of the [title $set] in $folder"
    }
    return $found
}

# Every set as set -> descriptions
proc ::hedrift::paths::sets {} {
    set found [dict create]
    foreach set [set_names] {
        dict set found $set [descriptions $set]
    }
    return [unique_names $found]
}

# Rows and shifts pair by name, so a name used twice, in one set or
# across two, fails.
proc ::hedrift::paths::unique_names {sets} {
    set owners [dict create]
    dict for {set descriptions} $sets {
        foreach description $descriptions {
            set name [dict get $description name]
            if {[dict exists $owners $name]} {
                ::hedrift::fail "timed paths: $name is described in the [title [dict get $owners $name]]\
                                 and again in the [title $set]"
            }
            dict set owners $name $set
        }
    }
    return $sets
}

# The corners of a set in their own order. A corner of the set missing
# from the built list fails, so that the gate never runs on fewer.
proc ::hedrift::paths::set_corners {set built} {
    variable corners
    variable heldout_corners
    if {![string is list $built] || ![llength $built]} {
        ::hedrift::fail "timed paths: no list of built corners: '$built'"
    }
    foreach name $built {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            ::hedrift::fail "timed paths: '$name' in the built list is not a corner name"
        }
    }
    switch -- $set {
        ci      { set wanted $corners }
        heldout { set wanted $heldout_corners }
        fanout  { return $built }
        default { ::hedrift::fail "timed paths: no ring set '$set'" }
    }
    set missing [lmap name $wanted {expr {$name in $built ? [continue] : $name}}]
    if {[llength $missing]} {
        ::hedrift::fail "timed paths: corner(s) [join $missing {, }] of the [title $set] not in corners/built.tcl"
    }
    return $wanted
}

# Each set's corners as set -> corners: the corners named for every
# set, or else each set's own, checked against the built list.
proc ::hedrift::paths::plan {sets built {named {}}} {
    set plan [dict create]
    foreach set [dict keys $sets] {
        dict set plan $set [expr {[llength $named] ? $named : [set_corners $set $built]}]
    }
    return $plan
}

# Corners of a plan, each once, in the order first named
proc ::hedrift::paths::plan_corners {plan} {
    set found {}
    dict for {set corners} $plan {
        foreach corner $corners {
            if {$corner ni $found} {
                lappend found $corner
            }
        }
    }
    return $found
}

# The gate times every ring from the library that hedrift build wrote.
# Without this check the ring walk would build a missing library on
# demand and the gate would judge tables that no build holds.
proc ::hedrift::paths::built_libraries {plan sets} {
    dict for {set corners} $plan {
        foreach corner $corners {
            set path [::hedrift::build lib hedrift_$corner.lib]
            if {![file isfile $path]} {
                ::hedrift::fail "timed paths: no built library of $corner ($path); run hedrift build"
            }
            set cells [dict get [::hedrift::calculator::library $path] cells]
            foreach description [dict get $sets $set] {
                foreach key [lsort -unique [dict get $description cells]] {
                    if {![dict exists $cells [dict get [::hedrift::cell $key] name]]} {
                        ::hedrift::fail "timed paths: $path holds no $key, which [dict get $description name] of the\
                                         [title $set] needs"
                    }
                }
            }
        }
    }
}

# ------------------------------------------------------------------
# rows of one corner
# ------------------------------------------------------------------
# Every ring and chain of the sets at one corner (sets: set ->
# descriptions): the tables' figure through the calculator (rings) or
# OpenSTA (chains), the OpenSTA read-back of the views, and the
# transient runs, all decks of the corner in one pool call. One row a
# ring, and for each chain edge a row of OpenSTA with the walk's SDF
# and a row of OpenSTA with the Liberty alone, which is the delay a
# user of the Liberty gets. Every row is gated.
proc ::hedrift::paths::corner_rows {sets corner header} {
    variable slew
    set checks {}
    set jobs {}
    dict for {set descriptions} $sets {
        foreach description $descriptions {
            set name [dict get $description name]
            set check [::hedrift::ring::sta_check $description $corner $header -slew $slew]
            dict set checks $name $check
            if {[dict get $description kind] eq "ring"} {
                # the base run of ringsim, whose precision ringsim measures
                set options [dict create expected [dict get $check result period]]
                lappend jobs [dict create name $name expect period \
                                  text [::hedrift::ringsim::ring_deck $description $corner $options]]
            } else {
                set expected [expr {max([dict get $check paths rise sta], [dict get $check paths fall sta])}]
                lappend jobs [::hedrift::ringsim::chain_job $description $corner $slew \
                                  [dict create expected $expected] $name]
            }
        }
    }
    set results [::hedrift::pool::run $jobs]

    set rows {}
    dict for {set descriptions} $sets {
        foreach description $descriptions {
            set name [dict get $description name]
            set check [dict get $checks $name]
            set common [dict create set $set corner [dict get $corner name] name $name \
                            kind [dict get $description kind] readback_ps [dict get $check largest_ps]]
            if {[dict get $description kind] eq "ring"} {
                if {![dict exists $results $name period]} {
                    ::hedrift::fail "ring $name at [dict get $corner name]: the run gave no period"
                }
                set period [::hedrift::number [dict get $results $name period] "ring $name period" above 0]
                lappend rows [row $common period [dict get $check result period] [expr {$period * 1e9}]]
            } else {
                set delays [::hedrift::ringsim::chain_result $description $results $name]

                # a driven chain is timed again at the slews its run measured at net in
                if {[dict exists $description driver]} {
                    set slews [::hedrift::ringsim::chain_slews $description $results $name $header]
                    set check [::hedrift::ring::sta_check $description $corner $header \
                                   -slew [dict get $slews rise] -fall_slew [dict get $slews fall]]
                    dict set common readback_ps [dict get $check largest_ps]
                }
                foreach edge {rise fall} {
                    lappend rows [row $common ${edge}_input [dict get $check paths $edge sta_sdf] [dict get $delays $edge]]
                }
                foreach edge {rise fall} {
                    lappend rows [row $common ${edge}_nosdf [dict get $check paths $edge sta] [dict get $delays $edge]]
                }
            }
        }
    }
    return $rows
}

# gated 0: a row that is reported and never judged
proc ::hedrift::paths::row {common figure tables transient {gated 1}} {
    variable bound
    set error [expr {$tables / $transient - 1.0}]
    return [dict merge $common [dict create figure $figure tables $tables transient $transient \
                error $error pass [expr {abs($error) <= $bound}] gated $gated]]
}

# ------------------------------------------------------------------
# ageing shift
# ------------------------------------------------------------------
# The fresh corner of an aged one: its name without _aged_pP_nN, or
# "" for a fresh corner.
proc ::hedrift::paths::fresh_corner {name} {
    if {![regexp {^(.+)_aged_p[0-9]+_n[0-9]+$} $name -> fresh]} {
        return ""
    }
    return $fresh
}

# Aged less fresh of every aged row and its fresh row of the same name
# and figure. The error is the tables' shift over the transient shift,
# less one, judged against the same bound as the rows. An aged row
# without its fresh row, or a transient shift of zero, fails.
proc ::hedrift::paths::shifts {rows} {
    variable bound
    set found [dict create]
    foreach row $rows {
        set key [list [dict get $row corner] [dict get $row name] [dict get $row figure]]
        if {[dict exists $found $key]} {
            ::hedrift::fail "ageing shift: two rows of [join $key { }]"
        }
        dict set found $key $row
    }

    set shifted {}
    foreach row $rows {
        set aged  [dict get $row corner]
        set fresh [fresh_corner $aged]
        if {$fresh eq ""} continue
        set name   [dict get $row name]
        set figure [dict get $row figure]
        set key [list $fresh $name $figure]
        if {![dict exists $found $key]} {
            ::hedrift::fail "ageing shift: $aged $name $figure has no row at $fresh"
        }
        set base [dict get $found $key]
        set tables    [expr {[dict get $row tables]    - [dict get $base tables]}]
        set transient [expr {[dict get $row transient] - [dict get $base transient]}]
        if {$transient == 0} {
            ::hedrift::fail "ageing shift: $aged $name $figure: no transient shift from $fresh\
                             ([dict get $base transient] ns at both), so no shift error"
        }
        set error [expr {$tables / $transient - 1.0}]
        set gated [expr {[gated $row] && [gated $base]}]
        lappend shifted [dict create set [row_set $row] fresh $fresh aged $aged name $name figure $figure \
                             tables_shift $tables transient_shift $transient error $error \
                             pass [expr {abs($error) <= $bound}] gated $gated]
    }
    return $shifted
}

proc ::hedrift::paths::gated {entry} {
    return [expr {![dict exists $entry gated] || [dict get $entry gated]}]
}

proc ::hedrift::paths::row_set {entry} {
    return [expr {[dict exists $entry set] ? [dict get $entry set] : "ci"}]
}

# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------
# The entry furthest from its run, the first of equals
proc ::hedrift::paths::worst {entries} {
    set found ""
    foreach entry $entries {
        if {$found eq "" || abs([dict get $entry error]) > abs([dict get $found error])} {
            set found $entry
        }
    }
    return $found
}

proc ::hedrift::paths::describe {row} {
    return [format "%s %s %s: tables %.5g ns, transient %.5g ns, %+.2f%%" [dict get $row corner] \
                [dict get $row name] [dict get $row figure] [dict get $row tables] [dict get $row transient] \
                [expr {100.0 * [dict get $row error]}]]
}

proc ::hedrift::paths::describe_shift {shift} {
    return [format "%s %s %s shift from %s: tables %+.5g ns, transient %+.5g ns, %+.2f%%" [dict get $shift aged] \
                [dict get $shift name] [dict get $shift figure] [dict get $shift fresh] \
                [dict get $shift tables_shift] [dict get $shift transient_shift] \
                [expr {100.0 * [dict get $shift error]}]]
}

proc ::hedrift::paths::yes_no {value} {
    return [expr {$value ? "yes" : "no"}]
}

proc ::hedrift::paths::report {rows} {
    set format "%-8s %-26s %-16s %-11s %11s %11s %8s %9s %5s"
    set lines [list [format $format set corner name figure "tables ns" "transient" "error %" "SDF ps" gated]]
    foreach row $rows {
        lappend lines [format $format [row_set $row] [dict get $row corner] [dict get $row name] \
            [dict get $row figure] [format %.5f [dict get $row tables]] [format %.5f [dict get $row transient]] \
            [format %+.2f [expr {100.0 * [dict get $row error]}]] [format %.2g [dict get $row readback_ps]] \
            [yes_no [gated $row]]]
    }
    return $lines
}

proc ::hedrift::paths::shift_report {shifts} {
    set format "%-8s %-26s %-26s %-16s %-11s %11s %11s %8s %5s"
    set lines [list [format $format set fresh aged name figure "tables ns" "transient" "error %" gated]]
    foreach shift $shifts {
        lappend lines [format $format [row_set $shift] [dict get $shift fresh] [dict get $shift aged] \
            [dict get $shift name] [dict get $shift figure] [format %+.5f [dict get $shift tables_shift]] \
            [format %+.5f [dict get $shift transient_shift]] [format %+.2f [expr {100.0 * [dict get $shift error]}]] \
            [yes_no [gated $shift]]]
    }
    return $lines
}

# Worst figure and worst shift of each set, the CI set first
proc ::hedrift::paths::worst_report {rows shifts} {
    set lines {}
    foreach set [set_names] {
        set members [lmap row $rows {expr {[row_set $row] eq $set ? $row : [continue]}}]
        if {![llength $members]} continue
        set moved [lmap shift $shifts {expr {[row_set $shift] eq $set ? $shift : [continue]}}]
        lappend lines "[title $set], worst figure: [describe [worst $members]]"
        if {[llength $moved]} {
            lappend lines "[title $set], worst shift: [describe_shift [worst $moved]]"
        } else {
            lappend lines "[title $set], worst shift: no aged corner run"
        }
    }
    return $lines
}

# rows: dicts holding at least the columns, written in their order
proc ::hedrift::paths::write_csv {path rows {columns {set corner name kind figure tables transient error readback_ps pass gated}}} {
    package require csv
    set lines [list [::csv::join $columns]]
    foreach row $rows {
        lappend lines [::csv::join [lmap column $columns {dict get $row $column}]]
    }
    return [::hedrift::write_text $path "[join $lines \n]\n"]
}

# ------------------------------------------------------------------
# gate
# ------------------------------------------------------------------
# Every gated row and every gated ageing shift outside the bound fails
# the gate, each named with its figures. Returns the counts {rows N
# reported N shifts N shifts_reported N}. Every aged row must have its
# shift, so that a shift list left short fails.
proc ::hedrift::paths::judge {rows shifts} {
    variable bound
    if {![llength $rows]} {
        ::hedrift::fail "timed paths: no rows to judge"
    }
    set counts [dict create rows 0 reported 0 shifts 0 shifts_reported 0]

    set misses {}
    set aged 0
    foreach row $rows {
        if {[fresh_corner [dict get $row corner]] ne ""} {
            incr aged
        }
        if {![gated $row]} {
            dict incr counts reported
            continue
        }
        dict incr counts rows
        set error [::hedrift::number [dict get $row error] "timed paths: error of [dict get $row name]"]
        if {!(abs($error) <= $bound)} {
            lappend misses [describe $row]
        }
    }
    if {![dict get $counts rows]} {
        ::hedrift::fail "timed paths: no gated row among [llength $rows]"
    }
    if {[llength $shifts] != $aged} {
        ::hedrift::fail "timed paths: $aged row(s) at aged corners but [llength $shifts] ageing shift(s)"
    }

    set moved {}
    foreach shift $shifts {
        if {![gated $shift]} {
            dict incr counts shifts_reported
            continue
        }
        dict incr counts shifts
        set error [::hedrift::number [dict get $shift error] "timed paths: shift error of [dict get $shift name]"]
        if {!(abs($error) <= $bound)} {
            lappend moved [describe_shift $shift]
        }
    }

    if {[llength $misses] || [llength $moved]} {
        set percent [format %g [expr {100 * $bound}]]
        ::hedrift::fail "timed paths: [llength $misses] of [dict get $counts rows] row(s) outside $percent%\
                         and [llength $moved] of [dict get $counts shifts] ageing shift(s) outside $percent%\
                         of the transient shift:\n[join [concat $misses $moved] \n]"
    }
    return $counts
}

proc ::hedrift::paths::summary {counts} {
    variable bound
    set percent [format %g [expr {100 * $bound}]]
    return [format "timed paths: %d gated row(s) within %s%% and %d gated ageing shift(s) within %s%% of the\
                    transient shift; %d row(s) and %d shift(s) reported only" \
                [dict get $counts rows] $percent [dict get $counts shifts] $percent \
                [dict get $counts reported] [dict get $counts shifts_reported]]
}
