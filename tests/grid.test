# ------------------------------------------------------------------
# grid.test  interpolation misses and refinement of index vectors
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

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

cleanupTests
