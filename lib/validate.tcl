# ------------------------------------------------------------------
# validate.tcl  off-grid validation points, error rows and gate
# ------------------------------------------------------------------

namespace eval ::hedrift::validate {
    variable count  8
    variable seed   17
    variable draws  10000
    # points keep this share of the log interval from each grid line
    variable margin 0.1

    # a value passes within 5% of the simulation or 2 ps (in ns)
    variable share  0.05
    variable floor  0.002

    variable columns {
        corner cell group related when class point edge kind table
        slew load table_value simulated_value error_ns error_pct bound_ns pass
    }
    variable numeric {slew load table_value simulated_value error_ns error_pct bound_ns pass}
    variable classes {unate side_state non_unate}
}

# ------------------------------------------------------------------
# points off the grid
# ------------------------------------------------------------------
proc ::hedrift::validate::halton {index base} {
    ::hedrift::count $index "validate: halton index" 1
    ::hedrift::count $base "validate: halton base" 2
    set result 0.0
    set factor [expr {1.0 / $base}]
    while {$index > 0} {
        set result [expr {$result + $factor * ($index % $base)}]
        set index  [expr {$index / $base}]
        set factor [expr {$factor / $base}]
    }
    return $result
}

proc ::hedrift::validate::log_axis {axis name} {
    if {[catch {llength $axis} length] || $length < 2} {
        ::hedrift::fail "validate: $name needs at least 2 points, got '$axis'"
    }
    set logs {}
    foreach value $axis {
        if {![::hedrift::is_number $value] || $value <= 0} {
            ::hedrift::fail "validate: $name point '$value' is not a positive number"
        }
        set log [expr {log($value)}]
        if {[llength $logs] && $log <= [lindex $logs end]} {
            ::hedrift::fail "validate: $name is not strictly increasing at $value"
        }
        lappend logs $log
    }
    return $logs
}

# Interval and log fraction of VALUE on an axis of logs
proc ::hedrift::validate::place {logs value} {
    set log [expr {log($value)}]
    set interval 0
    while {$interval < [llength $logs] - 2 && [lindex $logs $interval+1] <= $log} {
        incr interval
    }
    set low  [lindex $logs $interval]
    set high [lindex $logs $interval+1]
    return [list $interval [expr {($log - $low) / ($high - $low)}]]
}

# One sequence entry as {slew load slewInterval loadInterval}, or an
# empty list when it lies too close to a grid line. Values are rounded
# to the 6 digits a deck prints, so that deck and lookup agree.
proc ::hedrift::validate::draw {slewLogs loadLogs index} {
    variable margin
    set point {}
    foreach logs [list $slewLogs $loadLogs] base {2 3} {
        set first [lindex $logs 0]
        set log [expr {$first + [halton $index $base] * ([lindex $logs end] - $first)}]
        set value [format %.6g [expr {exp($log)}]]
        lassign [place $logs $value] interval fraction
        if {$fraction <= $margin || $fraction >= 1.0 - $margin} {
            return {}
        }
        lappend point $value $interval
    }
    lassign $point slew slewInterval load loadInterval
    return [list $slew $load $slewInterval $loadInterval]
}

# Next accepted entry of the sequence, moving the index held in
# INDEXNAME past it
proc ::hedrift::validate::next_point {slewLogs loadLogs indexName seed} {
    variable draws
    upvar 1 $indexName index
    while {$index - $seed < $draws} {
        set found [draw $slewLogs $loadLogs $index]
        incr index
        if {[llength $found]} {
            return $found
        }
    }
    ::hedrift::fail "validate: no fitting point in $draws draws of the sequence"
}

# Positions of the entries that lie in slew interval LASTSLEW above
# the slew UPPER
proc ::hedrift::validate::upper_hits {entries lastSlew upper} {
    set hits {}
    set position 0
    foreach entry $entries {
        lassign $entry slew load slewInterval
        if {$slewInterval == $lastSlew && $slew > $upper} {
            lappend hits $position
        }
        incr position
    }
    return $hits
}

proc ::hedrift::validate::points {index1 index2 {count ""} {seed ""}} {
    if {$count eq ""} {
        set count $::hedrift::validate::count
    }
    if {$seed eq ""} {
        set seed $::hedrift::validate::seed
    }
    ::hedrift::count $count "validate: point count" 2
    ::hedrift::count $seed "validate: seed" 1
    set slewLogs [log_axis $index1 index_1]
    set loadLogs [log_axis $index2 index_2]
    set lastSlew [expr {[llength $index1] - 2}]
    set lastLoad [expr {[llength $index2] - 2}]

    set index $seed
    set accepted {}
    while {[llength $accepted] < $count} {
        lappend accepted [next_point $slewLogs $loadLogs index $seed]
    }

    # last interval of each axis; on the slew axis a point above the
    # interval's midpoint, where an aged table bends most
    set upperSlew [expr {([lindex $index1 end-1] + [lindex $index1 end]) / 2.0}]
    set slewHits [upper_hits $accepted $lastSlew $upperSlew]
    if {![llength $slewHits]} {
        set found [next_point $slewLogs $loadLogs index $seed]
        while {![llength [upper_hits [list $found] $lastSlew $upperSlew]]} {
            set found [next_point $slewLogs $loadLogs index $seed]
        }
        lset accepted end $found
        set slewHits [list [expr {$count - 1}]]
    }
    if {[lsearch -exact -index 3 $accepted $lastLoad] < 0} {
        set replaced [expr {$count - 2}]
        # the replacement keeps the upper last slew interval when it
        # would otherwise lose its only point there
        set keepSlew [expr {$slewHits eq [list $replaced]}]
        set found [next_point $slewLogs $loadLogs index $seed]
        while {[lindex $found 3] != $lastLoad || ($keepSlew && ![llength [upper_hits [list $found] $lastSlew $upperSlew]])} {
            set found [next_point $slewLogs $loadLogs index $seed]
        }
        lset accepted $replaced $found
    }

    return [lmap point $accepted {lrange $point 0 1}]
}

# ------------------------------------------------------------------
# jobs and simulated values
# ------------------------------------------------------------------
# Deck points of a grid entry in seconds and farads; index_slew and
# index_load keep the point in library units. The expected delay sets
# the stop time and is given only when the grid file holds delays. An
# entry with a limit {SLEW LOAD} (the output's max_transition and
# max_capacitance) is also validated there, the corner of the legal
# region, which a table may reach only by extrapolation.
proc ::hedrift::validate::deck_points {entry header} {
    set time [dict get $header time_scale]
    set cap  [dict get $header cap_scale]
    set index1 [dict get $entry index_1]
    set index2 [dict get $entry index_2]
    set found [lmap point [points $index1 $index2] {linsert $point 0 v}]
    foreach point [centre_points $entry] {
        lappend found [linsert $point 0 c]
    }
    if {[dict exists $entry limit]} {
        lassign [dict get $entry limit] slew load
        ::hedrift::number $slew "validate: limit slew" above 0
        ::hedrift::number $load "validate: limit load" above 0
        lappend found [list l $slew $load]
    }
    set result {}
    foreach edge {rise fall} {
        set slews [dict create index_1 $index1 index_2 $index2 values [dict get $entry expected $edge]]
        set number 0
        foreach point $found {
            lassign $point source slew load
            set expected [::hedrift::nldm::lookup $slews $slew $load]
            set deckPoint [dict create id ${source}_[string index $edge 0]_$number edge $edge \
                slew [expr {$slew * $time}] load [expr {$load * $cap}] \
                expected [expr {$expected * $time}] index_slew $slew index_load $load]
            if {[dict exists $entry delay $edge]} {
                set delays [dict replace $slews values [dict get $entry delay $edge]]
                dict set deckPoint delay [expr {max(0.0, [::hedrift::nldm::lookup $delays $slew $load]) * $time}]
            }
            lappend result $deckPoint
            incr number
        }
    }
    return $result
}

# Centres of the grid cells next to the worst midpoint that the grid
# refinement recorded (worst_at), because eight Halton points can miss
# a local bend there. A coordinate on a grid line touches the cells on
# both sides of it.
proc ::hedrift::validate::centre_points {entry} {
    lassign [dict get $entry worst_at] edge kind slew load
    set centres {}
    foreach i [touching [dict get $entry index_1] $slew] {
        foreach j [touching [dict get $entry index_2] $load] {
            lappend centres [list [centre [dict get $entry index_1] $i] [centre [dict get $entry index_2] $j]]
        }
    }
    return $centres
}

proc ::hedrift::validate::centre {axis index} {
    return [expr {([lindex $axis $index] + [lindex $axis $index+1]) / 2.0}]
}

# intervals of an axis that touch a value
proc ::hedrift::validate::touching {axis value} {
    set last [expr {[llength $axis] - 2}]
    set found {}
    for {set index 0} {$index <= $last} {incr index} {
        set low [lindex $axis $index]
        set high [lindex $axis $index+1]
        set near [expr {1e-6 * ($high - $low)}]
        if {$value >= $low - $near && $value <= $high + $near} {
            lappend found $index
        }
    }
    if {![llength $found]} {
        ::hedrift::fail "validate: worst_at value $value lies outside the axis $axis"
    }
    return $found
}

proc ::hedrift::validate::job_name {cellKey group} {
    return validate/$cellKey/[dict get $group id]
}

proc ::hedrift::validate::jobs {corner cellKey group entry header} {
    set cellDef [::hedrift::cell $cellKey]
    set points [deck_points $entry $header]
    return [list [::hedrift::characterise::arc_job [job_name $cellKey $group] \
                      $corner $cellDef $group [dict get $group state] $points $header]]
}

# Per point: {edge out_edge input_slew load delay slew} of the group's
# side state, in library units.
proc ::hedrift::validate::simulated {results corner cellKey group entry header} {
    set points [deck_points $entry $header]
    set name [job_name $cellKey $group]
    if {![dict exists $results $name]} {
        ::hedrift::fail "validate: no results for job $name"
    }
    set found [::hedrift::characterise::point_values [dict get $results $name] $points $corner $group $header]
    set result {}
    foreach point $points {
        set id [dict get $point id]
        set values [dict get $found $id]
        dict set result $id [dict create edge [dict get $point edge] \
            out_edge [dict get $values out_edge] input_slew [dict get $point index_slew] \
            load [dict get $point index_load] \
            delay [dict get $values delay] slew [dict get $values slew]]
    }
    return $result
}

# ------------------------------------------------------------------
# error rows
# ------------------------------------------------------------------
proc ::hedrift::validate::corner_name {corner} {
    if {[llength $corner] > 1 && ![catch {dict get $corner name} name]} {
        return $name
    }
    return $corner
}

# unate, side_state (one of several groups of a unate pin) or
# non_unate (a pin whose groups differ in sense)
proc ::hedrift::validate::arc_class {cellDef group} {
    if {![dict exists $group when] || [dict get $group when] eq ""} {
        return unate
    }
    set senses {}
    foreach other [dict get $cellDef groups] {
        if {[dict get $other related] eq [dict get $group related]} {
            lappend senses [dict get $other sense]
        }
    }
    if {[llength [lsort -unique $senses]] > 1} {
        return non_unate
    }
    return side_state
}

proc ::hedrift::validate::bound {simulated} {
    variable share
    variable floor
    return [expr {max($share * abs($simulated), $floor)}]
}

proc ::hedrift::validate::compare {corner cellKey group tables simulated} {
    set cellName [dict get [::hedrift::cell $cellKey] name]
    set when [expr {[dict exists $group when] ? [dict get $group when] : ""}]
    set common [dict create corner [corner_name $corner] cell $cellName group [dict get $group id] \
                    related [dict get $group related] when $when class [arc_class [::hedrift::cell $cellKey] $group]]
    set rows {}
    foreach id [lsort -dictionary [dict keys $simulated]] {
        set point [dict get $simulated $id]
        set outEdge [::hedrift::deck::output_edge [dict get $point edge] [dict get $group sense]]
        set slew [dict get $point input_slew]
        set load [dict get $point load]
        foreach {kind table} [list delay cell_$outEdge slew ${outEdge}_transition] {
            set lookup [dict create index_1 [dict get $tables index_1] index_2 [dict get $tables index_2] \
                            values [dict get $tables $table]]
            set tableValue [::hedrift::nldm::lookup $lookup $slew $load]
            set simulatedValue [dict get $point $kind]
            if {$simulatedValue == 0} {
                ::hedrift::fail "validate: $cellName group [dict get $group id] point $id: simulated $kind is zero"
            }
            set error [expr {$tableValue - $simulatedValue}]
            set bound [bound $simulatedValue]
            lappend rows [dict merge $common [dict create \
                point $id edge $outEdge kind $kind table $table slew $slew load $load \
                table_value $tableValue simulated_value $simulatedValue error_ns $error \
                error_pct [expr {100.0 * $error / abs($simulatedValue)}] bound_ns $bound \
                pass [expr {abs($error) <= $bound}]]]
        }
    }
    return $rows
}

# ------------------------------------------------------------------
# CSV files
# ------------------------------------------------------------------
proc ::hedrift::validate::write_csv {path rows} {
    variable columns
    package require csv
    set lines [list [::csv::join $columns]]
    foreach row $rows {
        set fields {}
        foreach column $columns {
            if {![dict exists $row $column]} {
                ::hedrift::fail "validate: row has no $column: $row"
            }
            lappend fields [dict get $row $column]
        }
        lappend lines [::csv::join $fields]
    }
    return [::hedrift::write_text $path "[join $lines \n]\n"]
}

# Problems of one row as text, empty when the row is sound
proc ::hedrift::validate::row_problems {row} {
    variable numeric
    variable classes
    set problems {}
    foreach column $numeric {
        if {![::hedrift::is_number [dict get $row $column]]} {
            lappend problems "$column '[dict get $row $column]' is not a number"
        }
    }
    foreach column {corner cell group related class point table} {
        if {[dict get $row $column] eq ""} {
            lappend problems "$column is empty"
        }
    }
    foreach {column allowed} [list edge {rise fall} kind {delay slew} class $classes pass {0 1}] {
        if {[dict get $row $column] ni $allowed} {
            lappend problems "$column '[dict get $row $column]' is not one of [join $allowed {, }]"
        }
    }
    if {[llength $problems]} {
        return $problems
    }

    set edge [dict get $row edge]
    set table [expr {[dict get $row kind] eq "delay" ? "cell_$edge" : "${edge}_transition"}]
    if {[dict get $row table] ne $table} {
        lappend problems "table '[dict get $row table]' does not match a $edge [dict get $row kind]"
    }
    set simulated [dict get $row simulated_value]
    if {$simulated == 0} {
        return [lappend problems "simulated_value is zero"]
    }

    # error and bound columns against the two values; the worst group
    # and the gate message are read from them
    set error [expr {[dict get $row table_value] - $simulated}]
    foreach {column expected} [list error_ns $error error_pct [expr {100.0 * $error / abs($simulated)}] \
                                   bound_ns [bound $simulated]] {
        if {![same_value [dict get $row $column] $expected]} {
            lappend problems "$column [dict get $row $column] disagrees with its table and simulated values"
        }
    }
    set passes [expr {abs($error) <= [bound $simulated]}]
    if {$passes != [dict get $row pass]} {
        lappend problems "pass [dict get $row pass] disagrees with its table and simulated values"
    }
    return $problems
}

# Written values read back equal within the last few digits
proc ::hedrift::validate::same_value {written expected} {
    return [expr {abs($written - $expected) <= 1e-9 * max(abs($written), abs($expected)) + 1e-15}]
}

proc ::hedrift::validate::read_csv {path} {
    variable columns
    lassign [::hedrift::csv_rows $path $columns validate:] numbered problems
    set problems [lmap problem $problems {lindex $problem 1}]
    set rows {}
    foreach item $numbered {
        lassign $item number row
        foreach problem [row_problems $row] {
            lappend problems "line $number: $problem"
        }
        lappend rows $row
    }
    if {[llength $problems]} {
        set shown [lrange $problems 0 19]
        if {[llength $problems] > 20} {
            lappend shown "... and [expr {[llength $problems] - 20}] more"
        }
        ::hedrift::fail "validate: $path is garbled:\n  [join $shown "\n  "]"
    }
    return $rows
}

# ------------------------------------------------------------------
# summaries
# ------------------------------------------------------------------
proc ::hedrift::validate::share_of {row} {
    return [expr {abs([dict get $row error_ns]) / [dict get $row bound_ns]}]
}

# Row with the largest share of its bound; the first of equals
proc ::hedrift::validate::largest {rows} {
    if {![llength $rows]} {
        ::hedrift::fail "validate: no rows to pick the worst from"
    }
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[share_of $row] > [share_of $worst]} {
            set worst $row
        }
    }
    return $worst
}

# Worst row of each corner, cell and group, in order of appearance
proc ::hedrift::validate::worst {rows} {
    set groups {}
    foreach row $rows {
        dict lappend groups [list [dict get $row corner] [dict get $row cell] [dict get $row group]] $row
    }
    return [lmap members [dict values $groups] {largest $members}]
}

proc ::hedrift::validate::describe {row} {
    return [format "%.2f%% (%.2f ps) in %s at slew %s ns, load %s pF, bound %.2f ps" \
        [dict get $row error_pct] [expr {1000.0 * [dict get $row error_ns]}] [dict get $row table] \
        [dict get $row slew] [dict get $row load] [expr {1000.0 * [dict get $row bound_ns]}]]
}

# Pending lines for the groups that miss the bound
proc ::hedrift::validate::pending_lines {rows} {
    set lines {}
    foreach row [worst $rows] {
        if {![dict get $row pass]} {
            set key arc:[dict get $row cell]/[dict get $row group]/[dict get $row corner]
            lappend lines [format "%-74s validation error %s" $key [describe $row]]
        }
    }
    return $lines
}

proc ::hedrift::validate::median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc ::hedrift::validate::report {rows} {
    set groups {}
    foreach row $rows {
        dict lappend groups [list [dict get $row cell] [dict get $row corner]] $row
    }
    set format "%-28s %-28s %6s %8s %9s %8s %9s %9s %10s"
    set lines [list [format $format cell corner points "worst %" "worst ps" "median %" "median ps" \
                         "centre %" "centre ps"]]
    dict for {key members} $groups {
        set percents [lmap row $members {expr {abs([dict get $row error_pct])}}]
        set picos    [lmap row $members {expr {1000.0 * abs([dict get $row error_ns])}}]
        set points   [lsort -unique [lmap row $members {list [dict get $row group] [dict get $row point]}]]
        set centres  [lsearch -all -inline -glob -index 1 [lmap row $members {list $row [dict get $row point]}] c_*]
        set centrePercents [lmap item $centres {expr {abs([dict get [lindex $item 0] error_pct])}}]
        set centrePicos    [lmap item $centres {expr {1000.0 * abs([dict get [lindex $item 0] error_ns])}}]
        set centreWorst {- -}
        if {[llength $centres]} {
            set centreWorst [list [format %.2f [tcl::mathfunc::max {*}$centrePercents]] \
                                 [format %.2f [tcl::mathfunc::max {*}$centrePicos]]]
        }
        lappend lines [format $format {*}$key [llength $points] \
            [format %.2f [tcl::mathfunc::max {*}$percents]] [format %.2f [tcl::mathfunc::max {*}$picos]] \
            [format %.2f [median $percents]] [format %.2f [median $picos]] {*}$centreWorst]
    }
    return $lines
}

# ------------------------------------------------------------------
# gate
# ------------------------------------------------------------------
# First word of every line of the pending list
proc ::hedrift::validate::pending_keys {path} {
    set keys {}
    foreach line [split [::hedrift::read_text $path] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend keys [lindex [split $line] 0]
        }
    }
    return $keys
}

# The built list, corners/built.tcl unless HEDRIFT_BUILT names
# another file
proc ::hedrift::validate::built_path {} {
    if {[info exists ::env(HEDRIFT_BUILT)]} {
        return [file normalize $::env(HEDRIFT_BUILT)]
    }
    return [::hedrift::root corners built.tcl]
}

# Cell keys that the built list gives a corner
proc ::hedrift::validate::built_cells {cornerName {path ""}} {
    if {$path eq ""} {
        set path [built_path]
    }
    set built [::hedrift::read_dict $path]
    if {![dict exists $built $cornerName]} {
        ::hedrift::fail "validate: [file tail $path] lists no cells for $cornerName"
    }
    set keys [dict get $built $cornerName]
    if {[catch {llength $keys} count] || $count == 0} {
        ::hedrift::fail "validate: [file tail $path] lists no cells for $cornerName"
    }
    foreach key $keys {
        ::hedrift::cell $key
    }
    return $keys
}

# Groups of the built cells that are neither in the library nor on
# the pending list. A group counts as in the library only with the
# four tables the writer gives it: rise and fall, delay and slew.
proc ::hedrift::validate::missing_groups {library cellKeys pending cornerName libraryName pendingName} {
    set tables {cell_rise cell_fall rise_transition fall_transition}
    set problems {}
    foreach key $cellKeys {
        set cellDef  [::hedrift::cell $key]
        set cellName [dict get $cellDef name]
        set output   [dict get $cellDef output]
        set present  [dict exists $library cells $cellName]
        set arcs     [expr {$present ? [dict get $library cells $cellName timing] : {}}]

        set unlisted {}
        foreach group [dict get $cellDef groups] {
            set id      [dict get $group id]
            set related [dict get $group related]
            set when    [expr {[dict exists $group when] ? [dict get $group when] : ""}]
            set pendingKey arc:$cellName/$id/$cornerName
            if {$pendingKey in $pending} {
                continue
            }
            if {!$present} {
                lappend unlisted $pendingKey
                continue
            }

            set found {}
            foreach arc $arcs {
                if {[dict get $arc pin] eq $output && [dict get $arc related_pin] eq $related
                        && [dict get $arc when] eq $when} {
                    set found $arc
                }
            }
            set name "$cellName group $id (pin $output related_pin $related[expr {$when eq "" ? "" : " when \"$when\""}])"
            if {$found eq ""} {
                lappend problems "$name is not in $libraryName, and $pendingName has no $pendingKey row"
                continue
            }
            set absent {}
            foreach table $tables {
                if {![dict exists $found $table]} {
                    lappend absent $table
                }
            }
            if {[llength $absent]} {
                lappend problems "$name in $libraryName lacks [join $absent {, }], and $pendingName has no $pendingKey row"
            }
        }
        if {[llength $unlisted]} {
            set noun [expr {[llength $unlisted] == 1 ? "row" : "rows"}]
            lappend problems "$cellName is not in $libraryName, and $pendingName has no [join $unlisted {, }] $noun"
        }
    }
    return $problems
}

# Every group of the built cells CELLKEYS must be in the library or on
# the pending list, and every timing group of the library must pass.
proc ::hedrift::validate::gate {libraryPath csvPath pendingPath corner cellKeys} {
    set cornerName [corner_name $corner]
    if {![llength $cellKeys]} {
        ::hedrift::fail "validation gate $cornerName: no built cells given, so nothing would be checked"
    }
    set rows    [read_csv $csvPath]
    set library [::hedrift::nldm::read_liberty $libraryPath]
    set pending [pending_keys $pendingPath]

    # rows of this corner by cell, related pin and when
    set byGroup {}
    foreach row $rows {
        if {[dict get $row corner] eq $cornerName} {
            dict lappend byGroup [list [dict get $row cell] [dict get $row related] [dict get $row when]] $row
        }
    }

    # groups of the built cells
    set problems [missing_groups $library $cellKeys $pending $cornerName \
                      [file tail $libraryPath] [file tail $pendingPath]]

    # every timing group of the library
    set checked {}
    dict for {cellName cell} [dict get $library cells] {
        foreach arc [dict get $cell timing] {
            set key [list $cellName [dict get $arc related_pin] [dict get $arc when]]
            set name "$cellName pin [dict get $arc pin] related_pin [dict get $arc related_pin]"
            if {[dict get $arc when] ne ""} {
                append name " when \"[dict get $arc when]\""
            }
            if {![dict exists $byGroup $key]} {
                lappend problems "$name has no validation rows"
                continue
            }
            set groupRows [dict get $byGroup $key]
            set row [largest $groupRows]
            lappend checked $row
            if {![dict get $row pass]} {
                set failed [llength [lsearch -all -exact [lmap item $groupRows {dict get $item pass}] 0]]
                lappend problems "$name misses the bound at $failed of [llength $groupRows] values, worst [describe $row]"
            }
        }
    }

    if {[llength $problems]} {
        set count [llength $problems]
        ::hedrift::fail "validation gate $cornerName: $count [expr {$count == 1 ? "problem" : "problems"}]\n  [join $problems "\n  "]"
    }
    if {![llength $checked]} {
        ::hedrift::fail "validation gate $cornerName: [file tail $libraryPath] holds no timing group, so nothing was checked"
    }
    set worstRow [largest $checked]
    set count [llength $checked]
    return [format "validation %s: %d timing %s checked, worst error %.2f%% (%.2f ps) in %s group %s" \
        $cornerName $count [expr {$count == 1 ? "group" : "groups"}] [dict get $worstRow error_pct] \
        [expr {1000.0 * [dict get $worstRow error_ns]}] [dict get $worstRow cell] [dict get $worstRow group]]
}
