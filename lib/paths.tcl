# ------------------------------------------------------------------
# paths.tcl  timed-path gate of rings and chains
# ------------------------------------------------------------------

namespace eval ::hedrift::paths {
    # period or path delay from the tables against the transient run
    variable bound 0.10
    # input ramp of the chains (ns)
    variable slew  0.05
    # corners of the CI set, taken where built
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

# ------------------------------------------------------------------
# rows of one corner
# ------------------------------------------------------------------
# Every ring and chain of the set at one corner: the tables' figure
# through the calculator (rings) or OpenSTA (chains), the OpenSTA
# read-back of the views, and the transient runs, all decks of the
# corner in one pool call. One row a ring and one a chain edge.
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
                lappend rows [row $common ${edge}_input [dict get $check paths $edge sta] [dict get $delays $edge]]
            }
        }
    }
    return $rows
}

proc ::hedrift::paths::row {common figure tables transient} {
    variable bound
    set error [expr {$tables / $transient - 1.0}]
    return [dict merge $common [dict create figure $figure tables $tables transient $transient \
                error $error pass [expr {abs($error) <= $bound}]]]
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
    set format "%-26s %-14s %-11s %11s %11s %8s %9s"
    set lines [list [format $format corner name figure "tables ns" "transient" "error %" "SDF ps"]]
    foreach row $rows {
        lappend lines [format $format [dict get $row corner] [dict get $row name] [dict get $row figure] \
            [format %.5f [dict get $row tables]] [format %.5f [dict get $row transient]] \
            [format %+.2f [expr {100.0 * [dict get $row error]}]] [format %.2g [dict get $row readback_ps]]]
    }
    return $lines
}

# ------------------------------------------------------------------
# listed misses
# ------------------------------------------------------------------
# rings/misses: NAME CORNER FIGURE then the measured error and the
# reason. A listed row is printed and does not fail the gate; a listed
# row that now passes fails it, so that the list stays true.
proc ::hedrift::paths::read_misses {path} {
    set misses {}
    set number 0
    foreach line [split [::hedrift::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S.*)$} $line -> name corner figure measured reason]} {
            ::hedrift::fail "$path line $number: not NAME CORNER FIGURE ERROR REASON: $line"
        }
        if {![regexp {^[+-][0-9]+\.[0-9]+%$} $measured]} {
            ::hedrift::fail "$path line $number: measured error must read like +10.08%, not '$measured'"
        }
        dict set misses [list $name $corner $figure] [dict create measured $measured reason $reason]
    }
    return $misses
}

# Returns {passed listed}; fails on a miss that is not listed and on a
# listed row that passes.
proc ::hedrift::paths::judge {rows misses} {
    variable bound
    if {![llength $rows]} {
        ::hedrift::fail "timed paths: no rows to judge"
    }
    set unlisted {}
    set stale {}
    set listed {}
    foreach row $rows {
        set key [list [dict get $row name] [dict get $row corner] [dict get $row figure]]
        set known [dict exists $misses $key]
        if {![dict get $row pass] && !$known} {
            lappend unlisted [describe $row]
        } elseif {[dict get $row pass] && $known} {
            lappend stale "[describe $row] passes but stands on the list of misses"
        } elseif {$known} {
            set measured [format %+.2f%% [expr {100.0 * [dict get $row error]}]]
            if {$measured ne [dict get $misses $key measured]} {
                lappend stale "[describe $row] stands on the list of misses at [dict get $misses $key measured]"
            } else {
                lappend listed "[describe $row] (listed: [dict get $misses $key reason])"
            }
        }
    }
    if {[llength $unlisted] || [llength $stale]} {
        ::hedrift::fail "timed paths: [llength $unlisted] row(s) outside [expr {100 * $bound}]% and not listed, [llength $stale] listed row(s) not as listed:\n[join [concat $unlisted $stale] \n]"
    }
    return [list [expr {[llength $rows] - [llength $listed]}] $listed]
}

proc ::hedrift::paths::write_csv {path rows} {
    package require csv
    set columns {corner name kind figure tables transient error readback_ps pass}
    set lines [list [::csv::join $columns]]
    foreach row $rows {
        lappend lines [::csv::join [lmap column $columns {dict get $row $column}]]
    }
    return [::hedrift::write_text $path "[join $lines \n]\n"]
}
