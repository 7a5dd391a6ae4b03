# ------------------------------------------------------------------
# grid.tcl  index vectors chosen by refinement over fresh and aged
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
    # worst probe of the last pass, per group: input edge, kind, slew,
    # load, measured and interpolated value, and the state it was in
    variable worstAt     {}
    variable worstIn     {}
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
# Every simulated point of a group is kept under its state, edge, slew
# and load, so that a refinement pass simulates only what is new.
# State 0 is the fresh corner, 1 and up its aged twins.
proc ::hedrift::grid::key {group edge slew load {state 0}} {
    return [list $state $group $edge [round $slew] [round $load]]
}

proc ::hedrift::grid::known {group edge slew load {state 0}} {
    variable values
    return [dict exists $values [key $group $edge $slew $load $state]]
}

proc ::hedrift::grid::value {group edge slew load {state 0}} {
    variable values
    return [dict get $values [key $group $edge $slew $load $state]]
}

# requests: dict group -> list of {edge slew load expected delay}, all
# in library units, simulated at the fresh corner
proc ::hedrift::grid::simulate {corner requests header workers} {
    simulate_states [list [list 0 $corner $requests]] $header $workers
}

# runs: list of {state corner requests}. One deck a group and state,
# and every deck of every state goes to the pool in one call.
proc ::hedrift::grid::simulate_states {runs header workers} {
    variable values
    set time [dict get $header time_scale]
    set cap  [dict get $header cap_scale]
    set jobs {}
    set pointSets {}
    foreach run $runs {
        lassign $run state corner requests
        dict for {name request} $requests {
            lassign $name cellKey groupId
            set cellDef [::hedrift::cell $cellKey]
            set group [group_of $cellDef $groupId]
            set points {}
            set seen {}
            foreach item $request {
                lassign $item edge slew load expected delay
                set id p[llength $points]
                set itemKey [key $name $edge $slew $load $state]
                if {[known $name $edge $slew $load $state] || [dict exists $seen $itemKey]} continue
                dict set seen $itemKey 1
                lappend points [dict create id $id edge $edge slew [expr {$slew * $time}] \
                    load [expr {$load * $cap}] expected [expr {$expected * $time}] \
                    delay [expr {$delay * $time}] grid [list $edge [round $slew] [round $load]]]
            }
            if {![llength $points]} continue

            set jobName "[dict get $corner name]/$cellKey/$groupId"
            lappend jobs [::hedrift::characterise::arc_job $jobName $corner $cellDef $group \
                              [dict get $group state] $points $header]
            dict set pointSets $jobName [list $state $corner $name $group $points]
        }
    }
    if {![llength $jobs]} {
        return
    }
    set results [::hedrift::characterise::run_jobs $jobs $workers]
    dict for {jobName set} $pointSets {
        lassign $set state corner name group points
        set found [::hedrift::characterise::point_values [dict get $results $jobName] $points $corner $group $header]
        foreach point $points {
            lassign [dict get $point grid] edge slew load
            dict set values [key $name $edge $slew $load $state] [dict get $found [dict get $point id]]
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
proc ::hedrift::grid::table {name edge kind slews loads {state 0}} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [dict get [value $name $edge $slew $load $state] $kind]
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
# grid neighbours in the same state
proc ::hedrift::grid::expected_near {name edge slews loads slew load {kind slew} {state 0}} {
    set i [::hedrift::nldm::interval $slews $slew]
    set j [::hedrift::nldm::interval $loads $load]
    set worst 0.0
    foreach a [lsort -unique [list $i [expr {min($i + 1, [llength $slews] - 1)}]]] {
        foreach b [lsort -unique [list $j [expr {min($j + 1, [llength $loads] - 1)}]]] {
            set point [value $name $edge [lindex $slews $a] [lindex $loads $b] $state]
            set worst [expr {max($worst, [dict get $point $kind])}]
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

# Probes of an axis as {interval value}: the midpoint of every
# interval, and in the last interval also the points at one third and
# two thirds. The last interval is the widest, and the error of its
# tables is not largest at its centre.
proc ::hedrift::grid::probes {axis} {
    set last [expr {[llength $axis] - 2}]
    set found {}
    set k 0
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        lappend found [list $k [round [expr {($low + $high) / 2.0}]]]
        if {$k == $last} {
            lappend found [list $k [round [expr {$low + ($high - $low) / 3.0}]]] \
                          [list $k [round [expr {$low + 2.0 * ($high - $low) / 3.0}]]]
        }
        incr k
    }
    return $found
}

proc ::hedrift::grid::grid_requests {name slews loads ratio {state 0}} {
    set request {}
    foreach edge {rise fall} {
        foreach slew $slews {
            foreach load $loads {
                if {![known $name $edge $slew $load $state]} {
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

# Probe points as {axis interval slew load}: each probe of an axis
# along every grid line of the other axis
proc ::hedrift::grid::probe_points {slews loads} {
    set points {}
    foreach probe [probes $slews] {
        lassign $probe k slew
        foreach load $loads {
            lappend points [list 0 $k $slew $load]
        }
    }
    foreach probe [probes $loads] {
        lassign $probe k load
        foreach slew $slews {
            lappend points [list 1 $k $slew $load]
        }
    }
    return $points
}

# Worst miss of every slew interval and every load interval, over the
# probes of each interval in every state given. An interval that only
# one state misses is split all the same, because fresh and aged
# tables share their points.
proc ::hedrift::grid::interval_misses {name slews loads {states 0}} {
    variable worstAt
    variable worstIn

    set probes [probe_points $slews $loads]
    set misses [list [lrepeat [expr {[llength $slews] - 1}] 0.0] [lrepeat [expr {[llength $loads] - 1}] 0.0]]
    set worst -1.0
    foreach state $states {
        foreach edge {rise fall} {
            foreach kind {delay slew} {
                set table [table $name $edge $kind $slews $loads $state]
                foreach probe $probes {
                    lassign $probe axis k slew load
                    set measured [dict get [value $name $edge $slew $load $state] $kind]
                    set miss [miss $table $slew $load $measured]
                    lset misses $axis $k [expr {max([lindex $misses $axis $k], $miss)}]
                    if {$miss > $worst} {
                        set worst $miss
                        dict set worstAt $name [list $edge $kind $slew $load $measured \
                                                    [::hedrift::nldm::lookup $table $slew $load]]
                        dict set worstIn $name $state
                    }
                }
            }
        }
    }
    return $misses
}

proc ::hedrift::grid::mid_requests {name slews loads {state 0}} {
    set request {}
    foreach edge {rise fall} {
        foreach probe [probe_points $slews $loads] {
            lassign $probe axis k slew load
            lappend request [list $edge $slew $load \
                                 [expected_near $name $edge $slews $loads $slew $load slew $state] \
                                 [expected_near $name $edge $slews $loads $slew $load delay $state]]
        }
    }
    return $request
}

# Split the intervals whose miss is above 1, worst first, while the
# axis stays within its point limit. An interval is split at its
# midpoint, which every pass has simulated.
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
# aged twins
# ------------------------------------------------------------------
# Built corners other than CORNER with its process, supply and
# temperature, as {corner cellKeys}: the aged twins that take its grid
# and the cells the build writes for each. A twin with a grid of its
# own, or a built corner that borrows the grid without being a twin,
# is refused, because the grid would then be chosen over the wrong
# states.
proc ::hedrift::grid::twins {corner {builtPath ""} {folder ""}} {
    if {$builtPath eq ""} {
        set builtPath [::hedrift::validate::built_path]
    }
    set name [dict get $corner name]
    set found {}
    foreach other [dict keys [::hedrift::read_dict $builtPath]] {
        if {$other eq $name} continue
        set twin [::hedrift::corner $other $folder]
        set same 1
        foreach key {process vdd temp} {
            if {[dict get $twin $key] != [dict get $corner $key]} {
                set same 0
            }
        }
        set shared [expr {[dict get $twin grid] eq $name}]
        if {$same && !$shared} {
            ::hedrift::fail "$other has the process, supply and temperature of $name but uses the grid of [dict get $twin grid]"
        }
        if {$shared && !$same} {
            ::hedrift::fail "$other uses the grid of $name without its process, supply and temperature"
        }
        if {$same} {
            lappend found [list $twin [::hedrift::validate::built_cells $other $builtPath]]
        }
    }
    return $found
}

# ------------------------------------------------------------------
# whole run
# ------------------------------------------------------------------
# Returns dict name -> {index_1 index_2 expected delay passes worst
# worst_at worst_in largest}; name is {cellKey groupId}. TWINS holds
# {corner cellKeys} of every aged twin; a group is judged in the fresh
# state and in each twin that builds its cell. The largest load and the
# expected slews and delays written with the grid are those of the
# fresh state.
proc ::hedrift::grid::choose {corner cellKeys header {workers 2} {twins {}}} {
    variable values {}
    variable worstAt {}
    variable worstIn {}
    variable slewFirst
    variable slewLast
    variable loadFirst
    variable startPoints
    variable passes

    # states of each group
    set stateCorners [list 0 $corner]
    set names {}
    set statesOf {}
    foreach cellKey $cellKeys {
        foreach group [dict get [::hedrift::cell $cellKey] groups] {
            set name [list $cellKey [dict get $group id]]
            lappend names $name
            dict set statesOf $name 0
        }
    }
    set state 0
    foreach twin $twins {
        lassign $twin twinCorner twinCells
        incr state
        dict set stateCorners $state $twinCorner
        foreach name $names {
            if {[lindex $name 0] in $twinCells} {
                dict lappend statesOf $name $state
            }
        }
    }

    lassign [largest_loads $corner $names $header $workers] largest ratio
    set axes {}
    foreach name $names {
        dict set axes $name [list [geometric $slewFirst $slewLast $startPoints] \
                                  [geometric $loadFirst [dict get $largest $name] $startPoints] 0 ""]
    }

    set open $names
    for {set pass 0} {$pass <= $passes} {incr pass} {
        # grid points, then probes, of every state
        simulate_states [state_runs $stateCorners $statesOf $open $axes grid $ratio] $header $workers
        if {$pass == $passes} break
        simulate_states [state_runs $stateCorners $statesOf $open $axes probe $ratio] $header $workers

        set still {}
        foreach name $open {
            lassign [dict get $axes $name] slews loads
            lassign [interval_misses $name $slews $loads [dict get $statesOf $name]] slewMiss loadMiss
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
        set at ""
        set in ""
        if {[dict exists $worstAt $name]} {
            set at [dict get $worstAt $name]
            set in [dict get [dict get $stateCorners [dict get $worstIn $name]] name]
        }
        dict set chosen $name [dict create index_1 $slews index_2 $loads expected $expected delay $delay \
            passes $passCount worst $worst worst_at $at worst_in $in largest [dict get $largest $name] \
            states [lmap state [dict get $statesOf $name] {dict get [dict get $stateCorners $state] name}]]
    }
    return $chosen
}

# Runs of one step of a pass for simulate_states: the grid points
# (KIND grid) or the probes (KIND probe) of the open groups, per state
proc ::hedrift::grid::state_runs {stateCorners statesOf open axes kind ratio} {
    set runs {}
    dict for {state stateCorner} $stateCorners {
        set requests {}
        foreach name $open {
            if {$state ni [dict get $statesOf $name]} continue
            lassign [dict get $axes $name] slews loads
            if {$kind eq "grid"} {
                dict set requests $name [grid_requests $name $slews $loads [dict get $ratio $name] $state]
            } else {
                dict set requests $name [mid_requests $name $slews $loads $state]
            }
        }
        if {[dict size $requests]} {
            lappend runs [list $state $stateCorner $requests]
        }
    }
    return $runs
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
        set states [dict get [lindex [dict values $groups] 0] states]
        set text "# ------------------------------------------------------------------\n"
        append text "# $cellKey.tcl  index vectors of $cellKey at $cornerName\n"
        append text "# ------------------------------------------------------------------\n"
        append text "# Generated by `$command`; do not edit. Slews in ns, loads in pF;\n"
        append text "# chosen over [join $states {, }];\n"
        append text "# expected and delay hold the output slews and delays measured on this\n"
        append text "# grid at $cornerName, per input edge;\n"
        append text "# worst is the largest miss of the last pass over those states, at the\n"
        append text "# midpoints and at the thirds of the last interval of each axis, as a\n"
        append text "# share of the refinement target (3% or 1.2 ps), found at worst_at\n"
        append text "# (input edge, kind, slew, load, measured and interpolated value) in\n"
        append text "# the state named above it.\n"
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
            append text "    # worst in [dict get $entry worst_in]\n"
            append text "    worst_at \{[dict get $entry worst_at]\}\n"
            append text "\}\n"
        }
        lappend paths [::hedrift::write_text [::hedrift::characterise::grid_path $cornerName $cellKey $folder] $text]
    }
    return $paths
}
