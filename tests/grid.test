# ------------------------------------------------------------------
# grid.test  refinement of index vectors and checks of grid files
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set ::env(HEDRIFT_BUILD) [file join [file dirname [file dirname [file normalize [info script]]]] build tests grid]

# numbers agree to 1e-9 relative
proc near_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![::hedrift::is_number $a] || abs($a - $e) > 1e-9 * max(abs($e), 1e-12)} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

# Slews and loads in ns and pF. Neither table is a plane in any cell
# (0.1 + 0.5 != 0.2 + 0.3, 0.004 + 0.011 != 0.006 + 0.007), so a
# planar guess misses every off-grid point.
set large {
    index_1 {0.01 0.1 0.5}
    index_2 {0.001 0.01 0.1}
    values  {{0.1 0.2 0.9} {0.3 0.5 1.4} {0.8 1.2 2.5}}
}
set small {
    index_1 {0.01 0.1 0.5}
    index_2 {0.001 0.01 0.1}
    values  {{0.004 0.006 0.012} {0.007 0.011 0.02} {0.015 0.02 0.035}}
}

# Two points off the grid in both axes: (0.04, 0.004) lies a third of
# the way into the first interval of both axes, (0.3, 0.055) half way
# into the last interval of both.
set firstLarge [expr {(4 * 0.1 + 2 * 0.3 + 2 * 0.2 + 0.5) / 9.0}]
set lastLarge  [expr {(0.5 + 1.4 + 1.2 + 2.5) / 4.0}]
set firstSmall [expr {(4 * 0.004 + 2 * 0.007 + 2 * 0.006 + 0.011) / 9.0}]

# interval misses with two failing intervals, K1 and K2, on an axis
proc two_misses {count k1 miss1 k2 miss2} {
    set misses [lrepeat [expr {$count - 1}] 0.5]
    lset misses $k1 $miss1
    lset misses $k2 $miss2
    return $misses
}

proc with_midpoints {axis args} {
    set mids [::hedrift::grid::midpoints $axis]
    foreach k $args {
        lappend axis [lindex $mids $k]
    }
    return [lsort -real $axis]
}

# A case file placed as the clkinv_8 grid of an on-demand state named
# after it, which read_grid finds under build/grids/
proc place_case {name} {
    set folder [::hedrift::build grids state_$name]
    file delete -force $folder
    file mkdir $folder
    file copy -force [case_path $name.tcl] [file join $folder clkinv_8.tcl]
    return state_$name
}

proc read_case {name} {
    ::hedrift::characterise::read_grid [place_case $name] clkinv_8
}

# Runs BODY with PROC replaced by a proc of ARGUMENTS and REPLACEMENT
proc with_proc {name arguments replacement body} {
    rename $name ${name}_saved
    proc $name $arguments $replacement
    try {
        uplevel 1 $body
    } finally {
        rename $name {}
        rename ${name}_saved $name
    }
}

# Bisection with the simulator replaced: output slew SLOPE times the
# load (ns/pF) per input edge, delay half of it
proc largest_with_slopes {rise fall} {
    set ::hedrift::grid::values {}
    with_proc ::hedrift::grid::simulate {corner requests header workers} [string map [list RISE $rise FALL $fall] {
        variable values
        dict for {name request} $requests {
            foreach item $request {
                lassign $item edge slew load
                set slope [expr {$edge eq "rise" ? RISE : FALL}]
                dict set values [key $name $edge $slew $load] \
                    [dict create slew [expr {$slope * $load}] delay [expr {0.5 * $slope * $load}]]
            }
        }
    }] {
        lassign [::hedrift::grid::largest_loads {} {{clkinv_8 A}} {} 1] loads ratio
    }
    return [list [dict get $loads {clkinv_8 A}] [dict get $ratio {clkinv_8 A}]]
}

# Grid points of an axis with the midpoint and both thirds of every
# interval, six digits as the grid keeps them
proc fine_axis {axis} {
    set points $axis
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        foreach share {0.5 0.333333333333333 0.666666666666667} {
            lappend points [format %.6g [expr {$low + $share * ($high - $low)}]]
        }
    }
    return [lsort -real -unique $points]
}

# Measured values of the grid SLEWS x LOADS with the midpoint and both
# thirds of every interval, both edges and kinds, in each state of
# STATES, on the plane 1 + slew + 10 load, which the table
# interpolates exactly. CHANGES scale single points:
# {edge kind slew load factor ?state?}. Returns the interval misses
# judged over the states.
proc table_misses {slews loads states changes} {
    set name {clkinv_8 A}
    set values {}
    foreach state $states {
        foreach edge {rise fall} {
            foreach slew [fine_axis $slews] {
                foreach load [fine_axis $loads] {
                    set value [expr {1.0 + $slew + 10.0 * $load}]
                    dict set values [::hedrift::grid::key $name $edge $slew $load $state] \
                        [dict create delay $value slew $value]
                }
            }
        }
    }
    foreach change $changes {
        lassign $change edge kind slew load factor state
        if {$state eq ""} {
            set state 0
        }
        set key [::hedrift::grid::key $name $edge $slew $load $state]
        set point [dict get $values $key]
        dict set point $kind [expr {[dict get $point $kind] * $factor}]
        dict set values $key $point
    }
    set ::hedrift::grid::values $values
    set ::hedrift::grid::worstAt {}
    set ::hedrift::grid::worstIn {}
    return [::hedrift::grid::interval_misses $name $slews $loads $states]
}

# the grid {0.1 0.3} x {0.01 0.03} in the fresh state alone
proc plane_misses {changes} {
    return [table_misses {0.1 0.3} {0.01 0.03} 0 $changes]
}

proc rounded {misses} {
    return [lmap axis $misses {lmap miss $axis {format %.4f $miss}}]
}

proc worst_place {} {
    return [lrange [dict get $::hedrift::grid::worstAt {clkinv_8 A}] 0 3]
}

# ------------------------------------------------------------------
# miss of a measured point
# ------------------------------------------------------------------
test grid-lookup-first {interpolated value at the first off-grid point} -body {
    ::hedrift::nldm::lookup $large 0.04 0.004
} -match near -result $firstLarge

test grid-lookup-last {interpolated value at the last off-grid point} -body {
    ::hedrift::nldm::lookup $large 0.3 0.055
} -match near -result $lastLarge

test grid-miss-first-interval {3% of the value, inside the first cell} -body {
    ::hedrift::grid::miss $large 0.04 0.004 0.2
} -match near -result [expr {(1.9 / 9.0 - 0.2) / (0.03 * 0.2)}]

test grid-miss-last-interval {3% of the value, inside the last cell} -body {
    ::hedrift::grid::miss $large 0.3 0.055 1.5
} -match near -result [expr {(1.5 - 1.4) / (0.03 * 1.5)}]

test grid-miss-floor {1.2 ps floor, inside the first cell} -body {
    ::hedrift::grid::miss $small 0.04 0.004 0.005
} -match near -result [expr {(0.053 / 9.0 - 0.005) / 0.0012}]

test grid-miss-on-grid {on a grid point the miss is the plain difference} -body {
    ::hedrift::grid::miss $large 0.1 0.01 0.52
} -match near -result [expr {0.02 / (0.03 * 0.52)}]

# ------------------------------------------------------------------
# limits
# ------------------------------------------------------------------
test grid-ratio-just-past {error 3.01% of a large measured value} -body {
    set measured [expr {$lastLarge / 1.0301}]
    set miss [::hedrift::grid::miss $large 0.3 0.055 $measured]
    list [expr {$miss > 1.0}] $miss
} -match glob -result {1 1.0033*}

test grid-ratio-just-inside {error 2.99% of a large measured value} -body {
    set measured [expr {$lastLarge / 1.0299}]
    set miss [::hedrift::grid::miss $large 0.3 0.055 $measured]
    list [expr {$miss < 1.0}] $miss
} -match glob -result {1 0.9966*}

test grid-ratio-above {error 3.01% with the measured value above the table} -body {
    set measured [expr {$lastLarge / (1.0 - 0.0301)}]
    expr {[::hedrift::grid::miss $large 0.3 0.055 $measured] > 1.0}
} -result 1

test grid-floor-just-past {error 1.21 ps on a small value} -body {
    set miss [::hedrift::grid::miss $small 0.04 0.004 [expr {$firstSmall - 0.00121}]]
    list [expr {$miss > 1.0}] $miss
} -match glob -result {1 1.0083*}

test grid-floor-just-inside {error 1.19 ps on a small value} -body {
    set miss [::hedrift::grid::miss $small 0.04 0.004 [expr {$firstSmall - 0.00119}]]
    list [expr {$miss < 1.0}] $miss
} -match glob -result {1 0.9916*}

test grid-floor-above {error 1.21 ps with the measured value above the table} -body {
    expr {[::hedrift::grid::miss $small 0.04 0.004 [expr {$firstSmall + 0.00121}]] > 1.0}
} -result 1

# ------------------------------------------------------------------
# splitting intervals
# ------------------------------------------------------------------
test grid-split-above-one {only misses above 1 split, 1.0 itself does not} -body {
    ::hedrift::grid::split {0.1 0.2 0.4 0.8 1.6} {0.5 1.5 1.0 2.0}
} -result {0.1 0.2 0.3 0.4 0.8 1.2 1.6}

test grid-split-none {no miss above 1 leaves the axis} -body {
    ::hedrift::grid::split {0.1 0.2 0.4 0.8} {0.99 0.2 1.0}
} -result {0.1 0.2 0.4 0.8}

test grid-split-just-above-one {a miss of 1.0001 splits its interval} -body {
    ::hedrift::grid::split {0.1 0.2 0.4} {0.5 1.0001}
} -result {0.1 0.2 0.3 0.4}

test grid-split-at-one {a miss of exactly 1 keeps its interval} -body {
    ::hedrift::grid::split {0.1 0.2 0.4} {0.5 1.0}
} -result {0.1 0.2 0.4}

test grid-split-just-below-one {a miss of 0.9999 keeps its interval} -body {
    ::hedrift::grid::split {0.1 0.2 0.4} {0.5 0.9999}
} -result {0.1 0.2 0.4}

# measured 3.01% and 2.99% below the table at one slew midpoint
test grid-refine-just-past {a midpoint missing by 3.01% splits the slew interval} -body {
    set misses [plane_misses [list [list rise delay 0.2 0.01 [expr {1.0 / 1.0301}]]]]
    list [rounded $misses] [::hedrift::grid::split {0.1 0.3} [lindex $misses 0]]
} -result {{1.0033 0.0000} {0.1 0.2 0.3}}

test grid-refine-just-inside {a midpoint missing by 2.99% leaves the slew interval} -body {
    set misses [plane_misses [list [list rise delay 0.2 0.01 [expr {1.0 / 1.0299}]]]]
    list [rounded $misses] [::hedrift::grid::split {0.1 0.3} [lindex $misses 0]]
} -result {{0.9967 0.0000} {0.1 0.3}}

# ------------------------------------------------------------------
# worst midpoint
# ------------------------------------------------------------------
# A 5% miss is 1.5873 of the target and a 10% miss 3.0303.
test grid-worst-later {the larger miss found second is the worst} -body {
    set misses [plane_misses {{rise delay 0.2 0.01 1.05} {fall slew 0.3 0.02 1.10}}]
    list [rounded $misses] [worst_place]
} -result {{1.5873 3.0303} {fall slew 0.3 0.02}}

test grid-worst-earlier {the larger miss found first is the worst} -body {
    set misses [plane_misses {{rise delay 0.2 0.01 1.10} {fall slew 0.3 0.02 1.05}}]
    list [rounded $misses] [worst_place]
} -result {{3.0303 1.5873} {rise delay 0.2 0.01}}

test grid-worst-interval-second {an interval takes the larger miss of its second probe} -body {
    set misses [plane_misses {{rise delay 0.2 0.01 1.05} {rise delay 0.2 0.03 1.10}}]
    list [rounded $misses] [worst_place]
} -result {{3.0303 0.0000} {rise delay 0.2 0.03}}

test grid-worst-interval-first {an interval takes the larger miss of its first probe} -body {
    set misses [plane_misses {{rise delay 0.2 0.01 1.10} {rise delay 0.2 0.03 1.05}}]
    list [rounded $misses] [worst_place]
} -result {{3.0303 0.0000} {rise delay 0.2 0.01}}

# ------------------------------------------------------------------
# largest load
# ------------------------------------------------------------------
# The slower edge reaches 1.5 ns at 1.5 / 20 = 0.075 pF. Twelve
# bisections of 0.0005 to 10 pF in log leave a step of 0.25%.
test grid-largest-fall-slower {falling input edge slower: its load is kept} -body {
    lassign [largest_with_slopes 10.0 20.0] largest ratio
    list [expr {$largest <= 0.075 && $largest > 0.075 / 1.003}] [format %.4f $ratio]
} -result {1 20.0000}

test grid-largest-rise-slower {rising input edge slower: its load is kept} -body {
    lassign [largest_with_slopes 20.0 10.0] largest ratio
    list [expr {$largest <= 0.075 && $largest > 0.075 / 1.003}] [format %.4f $ratio]
} -result {1 20.0000}

test grid-largest-none-below {slew above 1.5 ns already at the first load fails} -body {
    largest_with_slopes 5e6 4e6
} -returnCodes error -result {clkinv_8/A: output slew is above 1.5 ns at every load tried, down to 0.0005 pF}

test grid-largest-none-above {slew below 1.5 ns at 10 pF fails} -body {
    largest_with_slopes 0.1 0.12
} -returnCodes error -result {clkinv_8/A: output slew stays below 1.5 ns at every load tried, up to 10.0 pF}

# ------------------------------------------------------------------
# side state of a point
# ------------------------------------------------------------------
# mux2i_1 A0 has a group for each level of A1. The pool is replaced:
# it records each job's side state and gives delay DELAY and slew SLEW
# in seconds.
proc state_point {groupId delay slew} {
    set corner [::hedrift::corner tt_025C_1v80]
    set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
    set ::hedrift::grid::values {}
    set ::seenStates {}
    with_proc ::hedrift::pool::run {jobs args} [string map [list DELAY $delay SLEW $slew] {
        set results {}
        foreach job $jobs {
            lappend ::seenStates [lindex [dict get $job arc] 3]
            set found {}
            foreach name [dict get $job expect] {
                switch -glob -- $name {
                    d_*     { dict set found $name DELAY }
                    s_*     { dict set found $name SLEW }
                    default { dict set found $name 0.0 }
                }
            }
            dict set results [dict get $job name] $found
        }
        return $results
    }] {
        # the made-up slews are not what a step check expects
        set slack $::hedrift::characterise::stepSlack
        set ::hedrift::characterise::stepSlack 1e9
        try {
            ::hedrift::grid::simulate $corner [dict create [list mux2i_1 $groupId] {{rise 0.1 0.01 0.05 0.05}}] $header 1
        } finally {
            set ::hedrift::characterise::stepSlack $slack
        }
    }
    set point [::hedrift::grid::value [list mux2i_1 $groupId] rise 0.1 0.01]
    set time [dict get $header time_scale]
    set derate [dict get $header slew_derate_from_library]
    return [list $::seenStates [format %.4f [expr {[dict get $point delay] * $time / 1e-12}]] \
                 [format %.4f [expr {[dict get $point slew] * $derate * $time / 1e-12}]]]
}

test grid-state-a1-low {the A1=0 group of mux2i_1 A0 runs its own state alone} -body {
    state_point A0_A1_0_S_0 20e-12 50e-12
} -result {{{A1 0 S 0}} 20.0000 50.0000}

test grid-state-a1-high {the A1=1 group of mux2i_1 A0 runs its own state alone} -body {
    state_point A0_A1_1_S_0 30e-12 40e-12
} -result {{{A1 1 S 0}} 30.0000 40.0000}

test grid-state-unknown-group {a group that the cell lacks fails} -body {
    state_point A0 20e-12 50e-12
} -returnCodes error -match glob -result {*has no group A0*}

# ------------------------------------------------------------------
# grid files
# ------------------------------------------------------------------
test grid-file-good {the three-by-three case passes every check} -body {
    set grid [read_case grid_good]
    list [dict get $grid A index_1] [dict get $grid A index_2]
} -result {{0.005 0.0576227 1.5} {0.0005 0.0342954 1.70769}}

test grid-file-committed {every committed grid file passes every check} -body {
    set faults {}
    set count 0
    foreach path [lsort [glob [::hedrift::root grids * *.tcl]]] {
        if {[catch {::hedrift::characterise::grid_file $path [file rootname [file tail $path]]} message]} {
            lappend faults $message
        }
        incr count
    }
    list [expr {$count > 0}] $faults
} -result {1 {}}

test grid-file-garbled-number {a garbled load names the file and index_2} -body {
    read_case grid_garbled_number
} -returnCodes error -match glob \
  -result {*/state_grid_garbled_number/clkinv_8.tcl: group A index_2 point 2 is not a decimal number: '0.03x2954'}

test grid-file-swapped-index {two swapped slews name the file and index_1} -body {
    read_case grid_swapped_index
} -returnCodes error -match glob \
  -result {*/state_grid_swapped_index/clkinv_8.tcl: group A index_1 is not strictly ascending at point 2 (0.005 after 0.0576227)}

test grid-file-missing-key {a missing key names the file and the key} -body {
    read_case grid_missing_key
} -returnCodes error -match glob -result {*/state_grid_missing_key/clkinv_8.tcl: group A lacks worst}

test grid-file-table-shape {a short row names the file, table and row} -body {
    read_case grid_table_shape
} -returnCodes error -match glob \
  -result {*/state_grid_table_shape/clkinv_8.tcl: group A delay fall row 2 has 2 values, index_2 has 3 points}

test grid-file-empty {an empty file names the file and the missing group} -body {
    read_case grid_empty
} -returnCodes error -match glob -result {*/state_grid_empty/clkinv_8.tcl: no group A of clkinv_8}

test grid-file-unknown-key {an unknown key names the file and the key} -body {
    read_case grid_unknown_key
} -returnCodes error -match glob -result {*/state_grid_unknown_key/clkinv_8.tcl: group A: unknown key index_3}

test grid-file-repeated-key {a key given twice fails} -body {
    read_case grid_repeated_key
} -returnCodes error -match glob \
  -result {*/state_grid_repeated_key/clkinv_8.tcl: group A is not a list of keys and values, each key once}

test grid-file-zero-load {a zero load names the file and index_2} -body {
    read_case grid_zero_load
} -returnCodes error -match glob -result {*/state_grid_zero_load/clkinv_8.tcl: group A index_2 point 1 must be above 0: 0}

test grid-file-negative-slew {a negative output slew names the file and table} -body {
    read_case grid_negative_slew
} -returnCodes error -match glob \
  -result {*/state_grid_negative_slew/clkinv_8.tcl: group A expected rise row 1 value 1 must be above 0: -0.004326}

test grid-file-worst-at {a short worst_at names the file and the key} -body {
    read_case grid_worst_at
} -returnCodes error -match glob -result {*/state_grid_worst_at/clkinv_8.tcl: group A worst_at has 5 values, not 6 *}

test grid-file-unknown-group {a group the cell lacks names the file and the group} -body {
    read_case grid_unknown_group
} -returnCodes error -match glob -result {*/state_grid_unknown_group/clkinv_8.tcl: unknown group B (groups of clkinv_8: A)}

test grid-file-before-simulation {a garbled grid stops a corner before any deck} -body {
    set corner [dict replace [::hedrift::corner tt_025C_1v80] grid [place_case grid_swapped_index]]
    set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
    set ::poolRuns 0
    set code [with_proc ::hedrift::pool::run {jobs args} {incr ::poolRuns; return {}} {
        catch {::hedrift::characterise::corner $corner {clkinv_8} $header} message
    }]
    list $code $::poolRuns [string match {*/state_grid_swapped_index/clkinv_8.tcl: group A index_1 *} $message]
} -result {1 0 1}

test grid-split-limit-first-worse {19 points, the worse interval comes first} -body {
    set axis [::hedrift::grid::geometric 0.005 1.5 19]
    set result [::hedrift::grid::split $axis [two_misses 19 3 1.8 12 1.3]]
    list [llength $result] [expr {$result eq [with_midpoints $axis 3]}]
} -result {20 1}

test grid-split-limit-second-worse {19 points, the worse interval comes second} -body {
    set axis [::hedrift::grid::geometric 0.005 1.5 19]
    set result [::hedrift::grid::split $axis [two_misses 19 3 1.3 12 1.8]]
    list [llength $result] [expr {$result eq [with_midpoints $axis 12]}]
} -result {20 1}

test grid-split-worst-first {17 points and four failing intervals: the three worst} -body {
    set axis [::hedrift::grid::geometric 0.005 1.5 17]
    set misses [lrepeat 16 0.5]
    foreach k {2 5 9 14} miss {1.2 3.0 2.0 1.5} {
        lset misses $k $miss
    }
    set result [::hedrift::grid::split $axis $misses]
    list [llength $result] [expr {$result eq [with_midpoints $axis 5 9 14]}]
} -result {20 1}

test grid-split-full {20 points stay 20} -body {
    set axis [::hedrift::grid::geometric 0.005 1.5 20]
    expr {[::hedrift::grid::split $axis [lrepeat 19 5.0]] eq $axis}
} -result 1

# ------------------------------------------------------------------
# axes
# ------------------------------------------------------------------
test grid-midpoints {mean of each neighbour pair} -body {
    ::hedrift::grid::midpoints {0.005 0.01 0.03 1.5}
} -result {0.0075 0.02 0.765}

test grid-midpoints-rounded {midpoints keep six digits} -body {
    ::hedrift::grid::midpoints {0.1 0.2000001}
} -result 0.15

test grid-midpoints-single {one point has no interval} -body {
    ::hedrift::grid::midpoints {0.5}
} -result {}

test grid-geometric-ends {eight points, first and last exact} -body {
    set axis [::hedrift::grid::geometric 0.005 1.5 8]
    list [llength $axis] [lindex $axis 0] [lindex $axis end]
} -result {8 0.005 1.5}

test grid-geometric-ratio {every step has the same ratio to six digits} -body {
    set axis [::hedrift::grid::geometric 0.005 1.5 8]
    set ratio [expr {pow(1.5 / 0.005, 1.0 / 7)}]
    set faults {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        if {abs($high / $low / $ratio - 1.0) > 1e-5} {
            lappend faults $low $high
        }
    }
    set faults
} -result {}

# ------------------------------------------------------------------
# thirds of the last interval
# ------------------------------------------------------------------
test grid-probes-last-thirds {the last interval of an axis is probed at its thirds as well} -body {
    ::hedrift::grid::probes {0.1 0.4 0.7 1.0}
} -result {{0 0.25} {1 0.55} {2 0.85} {2 0.8} {2 0.9}}

test grid-probes-single {an axis of one interval is probed at its midpoint and thirds} -body {
    ::hedrift::grid::probes {0.1 0.4}
} -result {{0 0.25} {0 0.2} {0 0.3}}

# A 5% miss at one point is 1.5873 of the target. The slew axis
# {0.1 0.4 0.7 1.0} has its thirds at 0.5 and 0.6 in the middle
# interval and at 0.8 and 0.9 in the last; every midpoint lies on the
# plane.
test grid-thirds-slew {a miss at a third splits the last slew interval, not a middle one} -body {
    set slews {0.1 0.4 0.7 1.0}
    set result {}
    foreach slew {0.8 0.9 0.5 0.6} {
        set misses [table_misses $slews {0.01 0.03} 0 [list [list rise delay $slew 0.01 1.05]]]
        lappend result [rounded [lindex $misses 0]] [::hedrift::grid::split $slews [lindex $misses 0]]
    }
    set result
} -result {{0.0000 0.0000 1.5873} {0.1 0.4 0.7 0.85 1.0} {0.0000 0.0000 1.5873} {0.1 0.4 0.7 0.85 1.0} {0.0000 0.0000 0.0000} {0.1 0.4 0.7 1.0} {0.0000 0.0000 0.0000} {0.1 0.4 0.7 1.0}}

test grid-thirds-load {a miss at a third splits the last load interval, not a middle one} -body {
    set loads {0.01 0.04 0.07 0.1}
    set result {}
    foreach load {0.08 0.09 0.05 0.06} {
        set misses [table_misses {0.1 0.3} $loads 0 [list [list fall slew 0.1 $load 1.05]]]
        lappend result [rounded [lindex $misses 1]] [::hedrift::grid::split $loads [lindex $misses 1]]
    }
    set result
} -result {{0.0000 0.0000 1.5873} {0.01 0.04 0.07 0.085 0.1} {0.0000 0.0000 1.5873} {0.01 0.04 0.07 0.085 0.1} {0.0000 0.0000 0.0000} {0.01 0.04 0.07 0.1} {0.0000 0.0000 0.0000} {0.01 0.04 0.07 0.1}}

test grid-thirds-requested {the probe requests hold the thirds of the last intervals only} -body {
    table_misses {0.1 0.4 0.7 1.0} {0.01 0.04 0.07 0.1} 0 {}
    set request [::hedrift::grid::mid_requests {clkinv_8 A} {0.1 0.4 0.7 1.0} {0.01 0.04 0.07 0.1}]
    set slews [lsort -real -unique [lmap item $request {lindex $item 1}]]
    set loads [lsort -real -unique [lmap item $request {lindex $item 2}]]
    list $slews $loads [llength $request]
} -result {{0.1 0.25 0.4 0.55 0.7 0.8 0.85 0.9 1.0} {0.01 0.025 0.04 0.055 0.07 0.08 0.085 0.09 0.1} 80}

# ------------------------------------------------------------------
# misses of the aged twin
# ------------------------------------------------------------------
# States 0 (fresh) and 1 (the twin) on the grid {0.1 0.3} x {0.01 0.03}:
# one state misses by 5% at the slew midpoint, the other lies on the
# plane. The interval is split whichever state misses, and the worst
# probe names that state.
test grid-twin-miss-aged {only the twin misses: the slew interval is split} -body {
    set misses [table_misses {0.1 0.3} {0.01 0.03} {0 1} {{rise delay 0.2 0.01 1.05 1}}]
    list [rounded $misses] [::hedrift::grid::split {0.1 0.3} [lindex $misses 0]] [worst_place] \
        [dict get $::hedrift::grid::worstIn {clkinv_8 A}]
} -result {{1.5873 0.0000} {0.1 0.2 0.3} {rise delay 0.2 0.01} 1}

test grid-twin-miss-fresh {only the fresh state misses: the slew interval is split} -body {
    set misses [table_misses {0.1 0.3} {0.01 0.03} {0 1} {{rise delay 0.2 0.01 1.05 0}}]
    list [rounded $misses] [::hedrift::grid::split {0.1 0.3} [lindex $misses 0]] [worst_place] \
        [dict get $::hedrift::grid::worstIn {clkinv_8 A}]
} -result {{1.5873 0.0000} {0.1 0.2 0.3} {rise delay 0.2 0.01} 0}

test grid-twin-worse-aged {both states miss: the interval takes the larger, the twin's} -body {
    set misses [table_misses {0.1 0.3} {0.01 0.03} {0 1} {{fall slew 0.1 0.02 1.05 0} {fall slew 0.1 0.02 1.10 1}}]
    list [rounded $misses] [dict get $::hedrift::grid::worstIn {clkinv_8 A}]
} -result {{0.0000 3.0303} 1}

test grid-twin-worse-fresh {both states miss: the interval takes the larger, the fresh one's} -body {
    set misses [table_misses {0.1 0.3} {0.01 0.03} {0 1} {{fall slew 0.1 0.02 1.10 0} {fall slew 0.1 0.02 1.05 1}}]
    list [rounded $misses] [dict get $::hedrift::grid::worstIn {clkinv_8 A}]
} -result {{0.0000 3.0303} 0}

test grid-twin-not-judged {a twin's miss is not counted when the twin is not among the states} -body {
    set misses [table_misses {0.1 0.3} {0.01 0.03} {0 1} {{rise delay 0.2 0.01 1.05 1}}]
    set fresh [::hedrift::grid::interval_misses {clkinv_8 A} {0.1 0.3} {0.01 0.03} 0]
    list [rounded $misses] [rounded $fresh]
} -result {{1.5873 0.0000} {0.0000 0.0000}}

# ------------------------------------------------------------------
# a whole run over the fresh state and a twin
# ------------------------------------------------------------------
# The simulator is replaced by planes in slew and load (output slew
# 0.004 + 0.1 slew + 20 load, delay 0.01 + 0.3 slew + 10 load), which
# the tables meet exactly. The twin's output slew is 1.2 times the
# fresh one and its delay bends with 0.2 slew squared, so only the
# twin misses, in the long slews.
proc twin_run {twins} {
    with_proc ::hedrift::grid::simulate_states {runs header workers} {
        variable values
        foreach run $runs {
            lassign $run state corner requests
            dict for {name request} $requests {
                foreach item $request {
                    lassign $item edge slew load
                    set slew [round $slew]
                    set load [round $load]
                    set outSlew [expr {0.004 + 0.1 * $slew + 20.0 * $load}]
                    set delay [expr {0.01 + 0.3 * $slew + 10.0 * $load}]
                    if {$state > 0} {
                        set outSlew [expr {1.2 * $outSlew}]
                        set delay [expr {$delay + 0.2 * $slew * $slew}]
                    }
                    dict set values [key $name $edge $slew $load $state] [dict create slew $outSlew delay $delay]
                }
            }
        }
    } {
        set chosen [::hedrift::grid::choose {name fresh_state} {clkinv_8} {} 1 $twins]
    }
    set entry [dict get $chosen {clkinv_8 A}]
    return [list [llength [dict get $entry index_1]] [llength [dict get $entry index_2]] \
                 [format %.4g [dict get $entry largest]] [dict get $entry worst_in] [dict get $entry states]]
}

test grid-choose-twin {the twin's bend refines the slew axis; the largest load stays the fresh one's} -body {
    list [twin_run {}] [twin_run {{{name aged_state} {clkinv_8}}}]
} -result {{8 8 0.07475 fresh_state fresh_state} {10 8 0.07475 aged_state {fresh_state aged_state}}}

test grid-choose-twin-other-cells {a twin that does not build the cell is not judged for it} -body {
    twin_run {{{name aged_state} {nand3_1 xnor2_1}}}
} -result {8 8 0.07475 fresh_state fresh_state}

# ------------------------------------------------------------------
# twins of the built list
# ------------------------------------------------------------------
# Corner files in the test's own folder: the committed ones, and
# CHANGED as {name key value} rewritten
proc twin_corners {changes} {
    set folder [::hedrift::build corners]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob [::hedrift::root corners *.tcl]] {
        file copy $path $folder
    }
    foreach change $changes {
        lassign $change name key value
        set path [file join $folder $name.tcl]
        set text [::hedrift::read_text $path]
        regsub -line "^$key\\s+.*\$" $text "$key $value" text
        ::hedrift::write_text $path $text
    }
    return $folder
}

proc twin_names {name {builtPath ""} {folder ""}} {
    lmap twin [::hedrift::grid::twins [::hedrift::corner $name $folder] $builtPath $folder] {
        list [dict get [lindex $twin 0] name] [llength [lindex $twin 1]]
    }
}

test grid-twins-built {each fresh corner of the built list takes its aged twin, ff none} -body {
    lmap name {tt_025C_1v80 tt_025C_1v40 ss_100C_1v60 ff_n40C_1v95} {twin_names $name}
} -result {{{tt_025C_1v80_aged_p50_n20 6}} {{tt_025C_1v40_aged_p50_n20 6}} {{ss_100C_1v60_aged_p50_n20 6}} {}}

test grid-twins-cells {a twin brings the cells that the build writes for it} -body {
    set built [::hedrift::write_text [::hedrift::build built_cells.tcl] \
        "ss_100C_1v60 {clkinv_8 nand3_1}\nss_100C_1v60_aged_p50_n20 {nand3_1}\n"]
    lmap twin [::hedrift::grid::twins [::hedrift::corner ss_100C_1v60] $built] {
        list [dict get [lindex $twin 0] name] [dict get [lindex $twin 0] grid] [lindex $twin 1]
    }
} -result {{ss_100C_1v60_aged_p50_n20 ss_100C_1v60 nand3_1}}

test grid-twins-own-grid {a twin that takes another grid is refused} -body {
    set folder [twin_corners {{ss_100C_1v60_aged_p50_n20 grid tt_025C_1v80}}]
    twin_names ss_100C_1v60 "" $folder
} -returnCodes error -result {ss_100C_1v60_aged_p50_n20 has the process, supply and temperature of ss_100C_1v60 but uses the grid of tt_025C_1v80}

test grid-twins-borrowed {a built corner that borrows the grid without being a twin is refused} -body {
    set folder [twin_corners {{tt_025C_1v40_aged_p50_n20 grid tt_025C_1v80}}]
    twin_names tt_025C_1v80 "" $folder
} -returnCodes error -result {tt_025C_1v40_aged_p50_n20 uses the grid of tt_025C_1v80 without its process, supply and temperature}

test grid-twins-unknown {a built list naming an unknown corner fails} -body {
    set built [::hedrift::write_text [::hedrift::build built_unknown.tcl] "ss_100C_1v60 {clkinv_8}\nnokit_100C_1v60 {clkinv_8}\n"]
    ::hedrift::grid::twins [::hedrift::corner ss_100C_1v60] $built
} -returnCodes error -match glob -result {unknown corner 'nokit_100C_1v60'*}

cleanupTests
