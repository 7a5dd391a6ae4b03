# ------------------------------------------------------------------
# grid.tcl  index vectors chosen by midpoint refinement
# ------------------------------------------------------------------

namespace eval ::hedrift::grid {
    # start grid (library units: ns and pF)
    variable slewFirst   0.005
    variable slewLast    1.5
    variable loadFirst   0.0005
    variable startPoints 8
    # refinement: 60% of the 5% or 2 ps accuracy bound
    variable targetRatio 0.03
    variable targetFloor 0.0012
    variable passes      4
    variable mostPoints  20
    # bisection for the largest load
    variable bisections  12
    variable loadCeiling 10.0
    variable values      {}
    # worst midpoint of the last pass, per group: input edge, kind,
    # slew, load, measured and interpolated value
    variable worstAt     {}
}

proc ::hedrift::grid::round {value} {
    return [format %.6g $value]
}

proc ::hedrift::grid::geometric {first last count} {
    set axis {}
    for {set k 0} {$k < $count} {incr k} {
        lappend axis [round [expr {$first * pow($last / $first, double($k) / ($count - 1))}]]
    }
    return $axis
}

# ------------------------------------------------------------------
# measured points
# ------------------------------------------------------------------
# Every simulated point of a group is kept under its edge, slew and
# load, so that a refinement pass simulates only what is new.
proc ::hedrift::grid::key {group edge slew load} {
    return [list $group $edge [round $slew] [round $load]]
}

proc ::hedrift::grid::known {group edge slew load} {
    variable values
    return [dict exists $values [key $group $edge $slew $load]]
}

proc ::hedrift::grid::value {group edge slew load} {
    variable values
    return [dict get $values [key $group $edge $slew $load]]
}

# requests: dict group -> list of {edge slew load expected}, all in
# library units. One deck a group goes to the pool.
proc ::hedrift::grid::simulate {corner requests header workers} {
    variable values
    set time [dict get $header time_scale]
    set cap  [dict get $header cap_scale]
    set jobs {}
    set pointSets {}
    dict for {name request} $requests {
        lassign $name cellKey groupId
        set cellDef [::hedrift::cell $cellKey]
        set group [group_of $cellDef $groupId]
        set points {}
        set seen {}
        foreach item $request {
            lassign $item edge slew load expected delay
            set id p[llength $points]
            set itemKey [key $name $edge $slew $load]
            if {[known $name $edge $slew $load] || [dict exists $seen $itemKey]} continue
            dict set seen $itemKey 1
            lappend points [dict create id $id edge $edge slew [expr {$slew * $time}] \
                load [expr {$load * $cap}] expected [expr {$expected * $time}] \
                delay [expr {$delay * $time}] grid [list $edge [round $slew] [round $load]]]
        }
        if {![llength $points]} continue

        set jobName "$cellKey/$groupId"
        lappend jobs [::hedrift::characterise::arc_job $jobName $corner $cellDef $group [dict get $group state] \
                          $points $header]
        dict set pointSets $jobName [list $name $group $points]
    }
    if {![llength $jobs]} {
        return
    }
    set results [::hedrift::characterise::run_jobs $jobs $workers]
    dict for {jobName set} $pointSets {
        lassign $set name group points
        set found [::hedrift::characterise::point_values [dict get $results $jobName] $points $corner $group $header]
        foreach point $points {
            lassign [dict get $point grid] edge slew load
            dict set values [key $name $edge $slew $load] [dict get $found [dict get $point id]]
        }
    }
}

proc ::hedrift::grid::group_of {cellDef groupId} {
    foreach group [dict get $cellDef groups] {
        if {[dict get $group id] eq $groupId} {
            return $group
        }
    }
    ::hedrift::fail "[dict get $cellDef name] has no group $groupId"
}

# ------------------------------------------------------------------
# largest load
# ------------------------------------------------------------------
# Bisection in log load for the load at which the slower output edge
# reaches the last slew, at the first slew. All groups step together.
proc ::hedrift::grid::largest_loads {corner names header workers} {
    variable slewFirst
    variable slewLast
    variable loadFirst
    variable loadCeiling
    variable bisections
    set bounds {}
    set ratio {}
    set delays {}
    foreach name $names {
        dict set bounds $name [list $loadFirst $loadCeiling]
        # first guesses: output slew per load (ns/pF) and delay (ns)
        dict set ratio $name 10.0
        dict set delays $name 1.0
    }
    for {set step 0} {$step < $bisections} {incr step} {
        set requests {}
        foreach name $names {
            lassign [dict get $bounds $name] low high
            set load [round [expr {sqrt($low * $high)}]]
            set expected [expr {max(0.01, 2.0 * [dict get $ratio $name] * $load)}]
            set delay [dict get $delays $name]
            dict set requests $name [list [list rise $slewFirst $load $expected $delay] \
                                          [list fall $slewFirst $load $expected $delay]]
        }
        simulate $corner $requests $header $workers
        foreach name $names {
            lassign [dict get $bounds $name] low high
            set load [round [expr {sqrt($low * $high)}]]
            set slew [expr {max([dict get [value $name rise $slewFirst $load] slew],
                                [dict get [value $name fall $slewFirst $load] slew])}]
            dict set ratio $name [expr {$slew / $load}]
            set delay [expr {max([dict get [value $name rise $slewFirst $load] delay],
                                 [dict get [value $name fall $slewFirst $load] delay])}]
            dict set delays $name [expr {max(0.2, 2.0 * $delay)}]
            if {$slew > $slewLast} {
                dict set bounds $name [list $low $load]
            } else {
                dict set bounds $name [list $load $high]
            }
        }
    }

    # A bound that never moved means that no load tried gave the last
    # slew, and the load axis would collapse or end at the ceiling.
    set loads {}
    foreach name $names {
        lassign [dict get $bounds $name] low high
        if {$low == $loadFirst} {
            ::hedrift::fail "[join $name /]: output slew is above $slewLast ns at every load tried, down to $loadFirst pF"
        }
        if {$high == $loadCeiling} {
            ::hedrift::fail "[join $name /]: output slew stays below $slewLast ns at every load tried, up to $loadCeiling pF"
        }
        dict set loads $name [round $low]
    }
    return [list $loads $ratio]
}

# ------------------------------------------------------------------
# refinement
# ------------------------------------------------------------------
proc ::hedrift::grid::table {name edge kind slews loads} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [dict get [value $name $edge $slew $load] $kind]
        }
        lappend rows $row
    }
    return [dict create index_1 $slews index_2 $loads values $rows]
}

proc ::hedrift::grid::miss {table slew load measured} {
    variable targetRatio
    variable targetFloor
    set error [expr {abs([::hedrift::nldm::lookup $table $slew $load] - $measured)}]
    set allowed [expr {max($targetRatio * abs($measured), $targetFloor)}]
    return [expr {$error / $allowed}]
}

# expected output slew of a new point: the larger measured slew of its
# grid neighbours
proc ::hedrift::grid::expected_near {name edge slews loads slew load {kind slew}} {
    set i [::hedrift::nldm::interval $slews $slew]
    set j [::hedrift::nldm::interval $loads $load]
    set worst 0.0
    foreach a [lsort -unique [list $i [expr {min($i + 1, [llength $slews] - 1)}]]] {
        foreach b [lsort -unique [list $j [expr {min($j + 1, [llength $loads] - 1)}]]] {
            set worst [expr {max($worst, [dict get [value $name $edge [lindex $slews $a] [lindex $loads $b]] $kind])}]
        }
    }
    return $worst
}

proc ::hedrift::grid::midpoints {axis} {
    set mids {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        lappend mids [round [expr {($low + $high) / 2.0}]]
    }
    return $mids
}

proc ::hedrift::grid::grid_requests {name slews loads ratio} {
    set request {}
    foreach edge {rise fall} {
        foreach slew $slews {
            foreach load $loads {
                if {![known $name $edge $slew $load]} {
                    # not yet measured: generous guesses, so that slow
                    # two-stage cells still finish inside the stop time
                    lappend request [list $edge $slew $load [expr {max(0.005, $ratio * $load, 0.5 * $slew)}] \
                                         [expr {0.2 + 0.5 * $slew + $ratio * $load}]]
                }
            }
        }
    }
    return $request
}

# Worst miss of every slew interval and every load interval, from the
# midpoints of each interval along the grid lines of the other axis.
proc ::hedrift::grid::interval_misses {name slews loads} {
    variable worstAt

    # probes: the interval they test (axis and index) and their point
    set probes {}
    set k 0
    foreach mid [midpoints $slews] {
        foreach load $loads {
            lappend probes [list 0 $k $mid $load]
        }
        incr k
    }
    set k 0
    foreach mid [midpoints $loads] {
        foreach slew $slews {
            lappend probes [list 1 $k $slew $mid]
        }
        incr k
    }

    set misses [list [lrepeat [expr {[llength $slews] - 1}] 0.0] [lrepeat [expr {[llength $loads] - 1}] 0.0]]
    set worst -1.0
    foreach edge {rise fall} {
        foreach kind {delay slew} {
            set table [table $name $edge $kind $slews $loads]
            foreach probe $probes {
                lassign $probe axis k slew load
                set measured [dict get [value $name $edge $slew $load] $kind]
                set miss [miss $table $slew $load $measured]
                lset misses $axis $k [expr {max([lindex $misses $axis $k], $miss)}]
                if {$miss > $worst} {
                    set worst $miss
                    dict set worstAt $name [list $edge $kind $slew $load $measured [::hedrift::nldm::lookup $table $slew $load]]
                }
            }
        }
    }
    return $misses
}

proc ::hedrift::grid::mid_requests {name slews loads} {
    set request {}
    foreach edge {rise fall} {
        foreach mid [midpoints $slews] {
            foreach load $loads {
                lappend request [list $edge $mid $load [expected_near $name $edge $slews $loads $mid $load] \
                                     [expected_near $name $edge $slews $loads $mid $load delay]]
            }
        }
        foreach mid [midpoints $loads] {
            foreach slew $slews {
                lappend request [list $edge $slew $mid [expected_near $name $edge $slews $loads $slew $mid] \
                                     [expected_near $name $edge $slews $loads $slew $mid delay]]
            }
        }
    }
    return $request
}

# Split the intervals whose miss is above 1, worst first, while the
# axis stays within its point limit.
proc ::hedrift::grid::split {axis misses} {
    variable mostPoints
    set room [expr {$mostPoints - [llength $axis]}]
    set order [lsort -real -decreasing -indices $misses]
    set chosen {}
    foreach k $order {
        if {[lindex $misses $k] <= 1.0 || [llength $chosen] >= $room} break
        lappend chosen $k
    }
    set mids [midpoints $axis]
    set result $axis
    foreach k $chosen {
        lappend result [lindex $mids $k]
    }
    return [lsort -real -unique $result]
}

# ------------------------------------------------------------------
# whole run
# ------------------------------------------------------------------
# Returns dict name -> {index_1 index_2 expected passes worst}; name is
# {cellKey groupId}.
proc ::hedrift::grid::choose {corner cellKeys header {workers 2}} {
    variable values {}
    variable slewFirst
    variable slewLast
    variable startPoints
    variable passes
    set names {}
    foreach cellKey $cellKeys {
        foreach group [dict get [::hedrift::cell $cellKey] groups] {
            lappend names [list $cellKey [dict get $group id]]
        }
    }

    lassign [largest_loads $corner $names $header $workers] largest ratio
    set axes {}
    foreach name $names {
        variable loadFirst
        dict set axes $name [list [geometric $slewFirst $slewLast $startPoints] \
                                  [geometric $loadFirst [dict get $largest $name] $startPoints] 0 ""]
    }

    set open $names
    for {set pass 0} {$pass <= $passes} {incr pass} {
        # grid points, then midpoints
        set requests {}
        foreach name $open {
            lassign [dict get $axes $name] slews loads
            dict set requests $name [grid_requests $name $slews $loads [dict get $ratio $name]]
        }
        simulate $corner $requests $header $workers
        if {$pass == $passes} break
        set requests {}
        foreach name $open {
            lassign [dict get $axes $name] slews loads
            dict set requests $name [mid_requests $name $slews $loads]
        }
        simulate $corner $requests $header $workers

        set still {}
        foreach name $open {
            lassign [dict get $axes $name] slews loads
            lassign [interval_misses $name $slews $loads] slewMiss loadMiss
            set worst [tcl::mathfunc::max {*}$slewMiss {*}$loadMiss]
            set newSlews [split $slews $slewMiss]
            set newLoads [split $loads $loadMiss]
            dict set axes $name [list $newSlews $newLoads [expr {$pass + 1}] $worst]
            if {[llength $newSlews] != [llength $slews] || [llength $newLoads] != [llength $loads]} {
                lappend still $name
            }
        }
        set open $still
        if {![llength $open]} break
    }

    set chosen {}
    foreach name $names {
        lassign [dict get $axes $name] slews loads passCount worst
        set expected {}
        set delay {}
        foreach edge {rise fall} {
            dict set expected $edge [dict get [table $name $edge slew $slews $loads] values]
            dict set delay $edge [dict get [table $name $edge delay $slews $loads] values]
        }
        variable worstAt
        set at [expr {[dict exists $worstAt $name] ? [dict get $worstAt $name] : ""}]
        dict set chosen $name [dict create index_1 $slews index_2 $loads expected $expected delay $delay \
            passes $passCount worst $worst worst_at $at largest [dict get $largest $name]]
    }
    return $chosen
}

# One file a cell under grids/CORNER/.
proc ::hedrift::grid::write {cornerName chosen command {folder ""}} {
    set byCell {}
    dict for {name entry} $chosen {
        lassign $name cellKey groupId
        dict set byCell $cellKey $groupId $entry
    }
    set paths {}
    dict for {cellKey groups} $byCell {
        set text "# ------------------------------------------------------------------\n"
        append text "# $cellKey.tcl  index vectors of $cellKey at $cornerName\n"
        append text "# ------------------------------------------------------------------\n"
        append text "# Generated by `$command`; do not edit. Slews in ns, loads in pF;\n"
        append text "# expected and delay hold the output slews and delays measured on this\n"
        append text "# grid, per input edge;\n"
        append text "# worst is the largest midpoint miss of the last pass, as a share of\n"
        append text "# the refinement target (3% or 1.2 ps), found at worst_at (input edge,\n"
        append text "# kind, slew, load, measured and interpolated value).\n"
        dict for {groupId entry} $groups {
            append text "$groupId \{\n"
            foreach key {index_1 index_2} {
                append text "    [format %-9s $key] \{[dict get $entry $key]\}\n"
            }
            foreach table {expected delay} {
                append text "    $table \{\n"
                foreach edge {rise fall} {
                    append text "        $edge \{\n"
                    foreach row [dict get $entry $table $edge] {
                        set formatted {}
                        foreach value $row {
                            lappend formatted [format %.4g $value]
                        }
                        append text "            \{$formatted\}\n"
                    }
                    append text "        \}\n"
                }
                append text "    \}\n"
            }
            append text "    passes   [dict get $entry passes]\n"
            append text "    worst    [format %.3f [dict get $entry worst]]\n"
            append text "    largest  [dict get $entry largest]\n"
            append text "    worst_at \{[dict get $entry worst_at]\}\n"
            append text "\}\n"
        }
        lappend paths [::hedrift::write_text [::hedrift::characterise::grid_path $cornerName $cellKey $folder] $text]
    }
    return $paths
}
