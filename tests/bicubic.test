# ------------------------------------------------------------------
# bicubic.test  interpolation of the inverse's response tables
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set axis {0 40 80 120}

# sqrt(1 + x/100 + 2 y/100) to six places; the four corners differ
set rootTable [dict create axis_p $axis axis_n $axis values {
    {1.0      1.341641 1.612452 1.843909}
    {1.183216 1.48324  1.732051 1.949359}
    {1.341641 1.612452 1.843909 2.04939}
    {1.48324  1.732051 1.949359 2.144761}
}]

# a polynomial of degree 3 in each axis and its partial derivatives
proc cubic {x y} {
    return [expr {0.3 + 2e-3 * $x - 1.5e-3 * $y + 4e-6 * $x * $y - 3e-8 * $x ** 3
                  + 2e-8 * $y ** 3 + 1e-12 * $x ** 3 * $y ** 3}]
}

proc cubic_dx {x y} {
    return [expr {2e-3 + 4e-6 * $y - 9e-8 * $x ** 2 + 3e-12 * $x ** 2 * $y ** 3}]
}

proc cubic_dy {x y} {
    return [expr {-1.5e-3 + 4e-6 * $x + 6e-8 * $y ** 2 + 3e-12 * $x ** 3 * $y ** 2}]
}

proc cubic_table {axisP axisN} {
    set values [lmap x $axisP {lmap y $axisN {cubic $x $y}}]
    return [dict create axis_p $axisP axis_n $axisN values $values]
}

# largest relative miss of {value dx dy} against the cubic
proc cubic_miss {table x y} {
    lassign [::hedrift::inverse::bicubic $table $x $y] value dx dy
    return [expr {max(abs($value / [cubic $x $y] - 1), abs($dx / [cubic_dx $x $y] - 1),
                      abs($dy / [cubic_dy $x $y] - 1))}]
}

proc close_to {value expected {share 1e-9}} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# ------------------------------------------------------------------
# nodes and points off the grid
# ------------------------------------------------------------------
test bicubic-nodes {every node of a table whose corners differ comes back exactly} -body {
    set misses 0
    foreach x $axis row [dict get $rootTable values] {
        foreach y $axis entry $row {
            if {[lindex [::hedrift::inverse::bicubic $rootTable $x $y] 0] != $entry} {
                incr misses
            }
        }
    }
    set misses
} -result 0

# The expected values are the cubic through the four nodes of each
# axis, computed outside hedrift by numpy polyfit and polyval.
test bicubic-off-grid {off the grid in both axes: value and both derivatives} -body {
    lassign [::hedrift::inverse::bicubic $rootTable 50 70] value dx dy
    list [close_to $value 1.7031650434] [close_to $dx 0.00293365131632] [close_to $dy 0.00585519885457]
} -result {1 1 1}

test bicubic-last-interval {in the last interval of both axes} -body {
    lassign [::hedrift::inverse::bicubic $rootTable 100 110] value dx dy
    list [close_to $value 2.04915768018] [close_to $dx 0.00244187935384] [close_to $dy 0.00489014985352]
} -result {1 1 1}

test bicubic-first-last {first interval of one axis, last of the other} -body {
    lassign [::hedrift::inverse::bicubic $rootTable 10 115] value dx dy
    list [close_to $value 1.8434400321] [close_to $dx 0.00271836130244] [close_to $dy 0.00549429646454]
} -result {1 1 1}

test bicubic-far-corner {the far corner gives its node and the end slopes} -body {
    lassign [::hedrift::inverse::bicubic $rootTable 120 120] value dx dy
    list [expr {$value == 2.144761}] [close_to $dx 0.00233235] [close_to $dy 0.0046912]
} -result {1 1 1}

test bicubic-not-bilinear {off the grid the value differs from the bilinear one} -body {
    # bilinear between the four nodes around (50, 70)
    set low  [expr {1.341641 + (1.612452 - 1.341641) * 30 / 40.0}]
    set high [expr {1.612452 + (1.843909 - 1.612452) * 30 / 40.0}]
    set bilinear [expr {$low + ($high - $low) * 10 / 40.0}]
    expr {abs([lindex [::hedrift::inverse::bicubic $rootTable 50 70] 0] - $bilinear) > 1e-4}
} -result 1

# ------------------------------------------------------------------
# polynomials come back exactly
# ------------------------------------------------------------------
test bicubic-cubic-exact {a cubic in each axis, x^3 y^3 included, at points across the table} -body {
    set table [cubic_table $axis $axis]
    set worst 0.0
    foreach {x y} {50 70 100 110 10 115 117 3 60 60 0.5 119.5} {
        set worst [expr {max($worst, [cubic_miss $table $x $y])}]
    }
    expr {$worst < 1e-11}
} -result 1

test bicubic-cubic-uneven {uneven nodes, unlike on the two axes} -body {
    set table [cubic_table {0 25 90 120} {-10 30 45 130}]
    set worst 0.0
    foreach {x y} {10 0 60 100 100 125 119 -9} {
        set worst [expr {max($worst, [cubic_miss $table $x $y])}]
    }
    expr {$worst < 1e-11}
} -result 1

test bicubic-two-nodes {two nodes an axis give the bilinear value} -body {
    set table [dict create axis_p {0 120} axis_n {0 40} values {{1.0 2.0} {3.0 5.0}}]
    lassign [::hedrift::inverse::bicubic $table 30 10] value dx dy
    # 1 + 2 * 0.25 + 1 * 0.25 + (5 - 3 - 2 + 1) * 0.25 * 0.25
    list [close_to $value 1.8125] [close_to $dx [expr {(2.0 + 0.25 * 1.0) / 120}]] \
        [close_to $dy [expr {(1.0 + 0.25 * 1.0) / 40}]]
} -result {1 1 1}

# ------------------------------------------------------------------
# refused points and tables
# ------------------------------------------------------------------
test bicubic-outside-low {a point below the first node is refused} -body {
    ::hedrift::inverse::bicubic $rootTable -0.01 60
} -returnCodes error -result {bicubic: dvth_p -0.01 lies outside the table (0 to 120)}

test bicubic-outside-high {a point past the last node is refused, on either axis} -body {
    list [catch {::hedrift::inverse::bicubic $rootTable 60 120.01} message] $message \
        [catch {::hedrift::inverse::bicubic $rootTable 120.01 60}]
} -result {1 {bicubic: dvth_n 120.01 lies outside the table (0 to 120)} 1}

test bicubic-garbled-point {a point that is not a number is refused} -body {
    ::hedrift::inverse::bicubic $rootTable 0x10 60
} -returnCodes error -result {bicubic: dvth_p is not a decimal number: '0x10'}

test bicubic-no-values {a table without values is refused} -body {
    ::hedrift::inverse::bicubic [dict remove $rootTable values] 60 60
} -returnCodes error -result {bicubic: the table has no values}

test bicubic-short-row {a row with a value missing is refused} -body {
    ::hedrift::inverse::bicubic [dict replace $rootTable values {{1 2 3 4} {1 2 3} {1 2 3 4} {1 2 3 4}}] 60 60
} -returnCodes error -result {bicubic: every row of values needs 4 values, not '1 2 3'}

test bicubic-missing-row {a table with a row missing is refused} -body {
    ::hedrift::inverse::bicubic [dict replace $rootTable values {{1 2 3 4} {1 2 3 4} {1 2 3 4}}] 60 60
} -returnCodes error -result {bicubic: the table needs 4 rows of values}

test bicubic-garbled-value {a garbled table value is refused} -body {
    ::hedrift::inverse::bicubic [dict replace $rootTable values {{1 2 3 4} {1 2 3 4} {1 2 3x 4} {1 2 3 4}}] 60 60
} -returnCodes error -result {bicubic: table value is not a decimal number: '3x'}

test bicubic-falling-axis {an axis that does not rise is refused} -body {
    ::hedrift::inverse::bicubic [dict replace $rootTable axis_n {0 40 40 120}] 60 60
} -returnCodes error -result {bicubic: axis_n must rise: 0 40 40 120}

test bicubic-five-nodes {more than four nodes an axis is refused} -body {
    ::hedrift::inverse::bicubic [dict replace $rootTable axis_p {0 30 60 90 120}] 60 60
} -returnCodes error -result {bicubic: axis_p must hold 2 to 4 values, not '0 30 60 90 120'}

cleanupTests
