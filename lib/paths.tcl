# ------------------------------------------------------------------
# paths.tcl  timed-path gate of rings and chains
# ------------------------------------------------------------------

namespace eval ::hedrift::paths {
    # period or path delay from the tables against the transient run
    variable bound 0.10
    # slew of the declared edge at each chain input (ns)
    variable slew  0.05
    # corners of the CI set, every one built
    variable corners {tt_025C_1v80 tt_025C_1v80_aged_p50_n20 tt_025C_1v40 tt_025C_1v40_aged_p50_n20}
}

proc ::hedrift::paths::descriptions {} {
    set found {}
    foreach path [lsort [glob -nocomplain [::hedrift::root rings *.tcl]]] {
        lappend found [::hedrift::ring::read $path]
    }
    if {![llength $found]} {
        ::hedrift::fail "no ring or chain description in rings/"
    }
    return $found
}

# The CI corners in their own order. A CI corner missing from the
# built list fails, so that the gate never runs on fewer corners.
proc ::hedrift::paths::ci_corners {built} {
    variable corners
    if {![string is list $built] || ![llength $built]} {
        ::hedrift::fail "timed paths: no list of built corners: '$built'"
    }
    foreach name $built {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            ::hedrift::fail "timed paths: '$name' in the built list is not a corner name"
        }
    }
    set missing [lmap name $corners {expr {$name in $built ? [continue] : $name}}]
    if {[llength $missing]} {
        ::hedrift::fail "timed paths: CI corner(s) [join $missing {, }] not in corners/built.tcl"
    }
    return $corners
}

# ------------------------------------------------------------------
# rows of one corner
# ------------------------------------------------------------------
# Every ring and chain of the set at one corner: the tables' figure
# through the calculator (rings) or OpenSTA with the walk's SDF
# (chains), the OpenSTA read-back of the views, and the transient runs,
# all decks of the corner in one pool call. One row a ring and one a
# chain edge, and for each chain edge a reported row of OpenSTA's own
# delay calculation without the SDF, which uses the pin capacitance and
# not the receiver capacitance.
proc ::hedrift::paths::corner_rows {descriptions corner header} {
    variable slew
    set checks {}
    set jobs {}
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
    set results [::hedrift::pool::run $jobs]

    set rows {}
    foreach description $descriptions {
        set name [dict get $description name]
        set check [dict get $checks $name]
        set common [dict create corner [dict get $corner name] name $name kind [dict get $description kind] \
                        readback_ps [dict get $check largest_ps]]
        if {[dict get $description kind] eq "ring"} {
            if {![dict exists $results $name period]} {
                ::hedrift::fail "ring $name at [dict get $corner name]: the run gave no period"
            }
            set period [::hedrift::number [dict get $results $name period] "ring $name period" above 0]
            lappend rows [row $common period [dict get $check result period] [expr {$period * 1e9}]]
        } else {
            set delays [::hedrift::ringsim::chain_result $description $results $name]
            foreach edge {rise fall} {
                lappend rows [row $common ${edge}_input [dict get $check paths $edge sta_sdf] [dict get $delays $edge]]
            }
            foreach edge {rise fall} {
                lappend rows [row $common ${edge}_nosdf [dict get $check paths $edge sta] [dict get $delays $edge] 0]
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
# gate and report
# ------------------------------------------------------------------
# The row furthest from its transient run, the first of equals
proc ::hedrift::paths::worst {rows} {
    set found ""
    foreach row $rows {
        if {$found eq "" || abs([dict get $row error]) > abs([dict get $found error])} {
            set found $row
        }
    }
    return $found
}

proc ::hedrift::paths::describe {row} {
    return [format "%s %s %s: tables %.5g ns, transient %.5g ns, %+.2f%%" [dict get $row corner] \
                [dict get $row name] [dict get $row figure] [dict get $row tables] [dict get $row transient] \
                [expr {100.0 * [dict get $row error]}]]
}

proc ::hedrift::paths::report {rows} {
    set format "%-26s %-14s %-11s %11s %11s %8s %9s %5s"
    set lines [list [format $format corner name figure "tables ns" "transient" "error %" "SDF ps" gated]]
    foreach row $rows {
        lappend lines [format $format [dict get $row corner] [dict get $row name] [dict get $row figure] \
            [format %.5f [dict get $row tables]] [format %.5f [dict get $row transient]] \
            [format %+.2f [expr {100.0 * [dict get $row error]}]] [format %.2g [dict get $row readback_ps]] \
            [expr {[dict get $row gated] ? "yes" : "no"}]]
    }
    return $lines
}

# Returns the number of rows passed; every row outside the bound fails
# the gate, named with its figures.
proc ::hedrift::paths::judge {rows} {
    variable bound
    if {![llength $rows]} {
        ::hedrift::fail "timed paths: no rows to judge"
    }
    set misses {}
    set judged 0
    foreach row $rows {
        if {[dict exists $row gated] && ![dict get $row gated]} continue
        incr judged
        set error [::hedrift::number [dict get $row error] "timed paths: error of [dict get $row name]"]
        if {!(abs($error) <= $bound)} {
            lappend misses [describe $row]
        }
    }
    if {!$judged} {
        ::hedrift::fail "timed paths: no gated row among [llength $rows]"
    }
    if {[llength $misses]} {
        ::hedrift::fail "timed paths: [llength $misses] of $judged row(s) outside [format %g [expr {100 * $bound}]]%:\n[join $misses \n]"
    }
    return $judged
}

# rows: dicts holding at least the columns, written in their order
proc ::hedrift::paths::write_csv {path rows {columns {corner name kind figure tables transient error readback_ps pass gated}}} {
    package require csv
    set lines [list [::csv::join $columns]]
    foreach row $rows {
        lappend lines [::csv::join [lmap column $columns {dict get $row $column}]]
    }
    return [::hedrift::write_text $path "[join $lines \n]\n"]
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
# and figure, paired by name. The error is the tables' shift over the
# transient shift, less one. An aged row without its fresh row, or a
# transient shift of zero, fails.
proc ::hedrift::paths::shifts {rows} {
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
        lappend shifted [dict create fresh $fresh aged $aged name $name figure $figure \
                             tables_shift $tables transient_shift $transient \
                             error [expr {$tables / $transient - 1.0}]]
    }
    return $shifted
}

proc ::hedrift::paths::shift_report {shifts} {
    set format "%-26s %-26s %-14s %-11s %11s %11s %8s"
    set lines [list [format $format fresh aged name figure "tables ns" "transient" "error %"]]
    foreach shift $shifts {
        lappend lines [format $format [dict get $shift fresh] [dict get $shift aged] [dict get $shift name] \
            [dict get $shift figure] [format %+.5f [dict get $shift tables_shift]] \
            [format %+.5f [dict get $shift transient_shift]] [format %+.2f [expr {100.0 * [dict get $shift error]}]]]
    }
    return $lines
}

