# ------------------------------------------------------------------
# inverse.tcl  threshold shifts from ring frequency shifts
# ------------------------------------------------------------------

namespace eval ::hedrift::inverse {
    # shift grid of the response tables (mV), the same for both types
    variable grid {0 40 80 120}

    # default sense supply (V)
    variable senseSupply 1.4

    # policy of every run unless one is given
    variable policy duty

    # Expected period of every run of a ring over its fresh period at
    # the sense supply. A deck measures a period up to about 1/0.85 of
    # its expected one, so this covers 1.59 times the fresh period. The
    # slowest table point of the base set at 1.4 V, o211ai_1 at 120 mV
    # on both types with the uniform policy, runs 1.46 times it.
    variable margin 1.35

    # Newton polish on direct runs
    variable stepLimit 0.2
    variable steps     3

    # Gauss-Newton on the tables
    variable tableSteps 50
    variable tableStop  1e-4

    # ring sets
    variable leastRings       3
    variable uncertaintyLimit 1.5
    variable conditionLimit   10.0

    # chi-square test of the playback residual
    variable confidence 0.95

    # Stress modes. A measurement is solved in its own mode and in the
    # other, and refused when both fit and a shift differs by more than
    # modeLimit (mV). The other mode's direct runs are skipped where its
    # table estimate lies within modeLimit - modeScreen of the answer;
    # the table estimates of both modes lay within 0.013 mV of their
    # polished answers in every planted case.
    variable modes      {duty uniform}
    variable modeLimit  3.0
    variable modeScreen 1.0

    # planted cases (mV): the gate and the playback bound per mV of
    # shift along the weakest direction
    variable plantedBound 3.0
    variable playbackShift 1.0
    variable planted {
        25 65
        55 15
        70 95
        95 30
        105 110
        15 100
    }

    # A pair aged uniformly and labelled duty, which must be refused by
    # the chi-square test or the mode test. It states 0.1% on each
    # frequency, the uncertainty at which the base set is sized.
    variable modePlanted     {45 75}
    variable modeUncertainty 1e-3

    # pair planted by the alter decks of lib/plant.tcl (mV), aged and
    # labelled uniform
    variable alteredPlanted  {60 30}

    # maximum step of the ring runs as a share of the stage delay
    variable stepShare 0.025

    # shift step of the sensitivity of a ring outside the fit (mV)
    variable sensitivityStep 10.0

    # Newton iterates are rounded to this (mV) before they go into a
    # deck, so that state names stay short
    variable resolution 0.001

    # minimal standard generator
    variable modulus    2147483647
    variable multiplier 48271
}

# ------------------------------------------------------------------
# options
# ------------------------------------------------------------------
# sense_supply (V), policy (uniform or duty) and, for duty, law (a
# law file whose n values scale each transistor), uncertainty (stated
# relative uncertainty of a planted measurement)
proc ::hedrift::inverse::options_of {options} {
    variable senseSupply
    variable policy
    if {[catch {dict size $options}]} {
        ::hedrift::fail "inverse: options must be names and values, not '$options'"
    }
    set defaults [dict create sense_supply $senseSupply policy $policy law "" uncertainty 0]
    # options already read come back with their deck options, which
    # are made again
    set options [dict remove $options deck]
    dict for {key value} $options {
        if {![dict exists $defaults $key]} {
            ::hedrift::fail "inverse: unknown option $key (known: [join [dict keys $defaults] {, }])"
        }
    }
    set options [dict merge $defaults $options]
    ::hedrift::number [dict get $options sense_supply] "inverse: sense supply" above 0
    ::hedrift::number [dict get $options uncertainty] "inverse: stated uncertainty" atleast 0

    # Deck options without the expected period. The step is half the
    # ring runs' own, because at that step o211ai_1's precision alone
    # gave 1.9 mV of propagated uncertainty and the base set was refused.
    variable stepShare
    set deck [dict create sense_supply [dict get $options sense_supply] step_share $stepShare]
    switch -- [dict get $options policy] {
        uniform {
            if {[dict get $options law] ne ""} {
                ::hedrift::fail "inverse: a law is only read by the duty policy"
            }
        }
        duty {
            if {[dict get $options law] eq ""} {
                ::hedrift::fail "inverse: the duty policy needs a law (its n values)"
            }
            set law [::hedrift::stress::read_law [dict get $options law]]
            dict set deck policy duty
            dict set deck n_p [::hedrift::stress::parameter $law pmos n]
            dict set deck n_n [::hedrift::stress::parameter $law nmos n]
        }
        default {
            ::hedrift::fail "inverse: policy must be uniform or duty, not '[dict get $options policy]'"
        }
    }
    dict set options deck $deck
    return $options
}

proc ::hedrift::inverse::fresh_corner {corner} {
    set corner [::hedrift::ringsim::corner_of $corner]
    if {[dict get $corner dvth_p] != 0 || [dict get $corner dvth_n] != 0} {
        ::hedrift::fail "inverse: [dict get $corner name] is aged; the shifts are added to a fresh corner"
    }
    return $corner
}

# The aged state keeps the corner's supply, because the sense supply
# reaches the deck only through its own option.
proc ::hedrift::inverse::aged_corner {corner dvthP dvthN} {
    if {$dvthP == 0 && $dvthN == 0} {
        return $corner
    }
    return [::hedrift::calculator::state [dict get $corner process] [dict get $corner vdd] \
                [dict get $corner temp] [expr {$dvthP / 1000.0}] [expr {$dvthN / 1000.0}]]
}

proc ::hedrift::inverse::check_pair {pair where} {
    if {[catch {llength $pair} size] || $size != 2} {
        ::hedrift::fail "$where: a shift pair is {dvth_p dvth_n} in mV, not '$pair'"
    }
    lassign $pair dvthP dvthN
    ::hedrift::number $dvthP "$where: dvth_p (mV)" atleast 0
    ::hedrift::number $dvthN "$where: dvth_n (mV)" atleast 0
    return $pair
}

# Not held at 0, so that a Newton step below the table is seen
proc ::hedrift::inverse::rounded {value} {
    variable resolution
    return [expr {round($value / $resolution) * $resolution}]
}

# ------------------------------------------------------------------
# rings of a set
# ------------------------------------------------------------------
# A record per ring: name, description, expected period (ns) of every
# run, fresh period at the sense supply (ns) and numerical precision.
# One probe run a ring gives the fresh period, from an estimate scaled
# from the tables at the corner's supply. The precision comes from the
# half-step and second-start runs of ::hedrift::ringsim, fresh, once a
# ring, and stands for the precision of every run of that ring.
proc ::hedrift::inverse::prepare {paths corner {options {}}} {
    variable margin
    set corner [fresh_corner $corner]
    set options [options_of $options]
    set supply [dict get $options sense_supply]
    if {[catch {llength $paths}] || ![llength $paths]} {
        ::hedrift::fail "inverse: no rings given"
    }
    set header [::hedrift::kit::header]

    # probe runs
    set descriptions {}
    set jobs {}
    set notes {}
    foreach path $paths {
        set description [::hedrift::ringsim::description_of [::hedrift::ring::read $path] ring]
        set name [dict get $description name]
        if {[dict exists $descriptions $name]} {
            ::hedrift::fail "inverse: ring $name is given twice"
        }
        dict set descriptions $name $description
        set base [dict get [::hedrift::ring::period $description $corner $header] period]
        set estimate [::hedrift::sense::expected $base $corner $supply 0]
        lappend notes [format "%s %.4g ns" $name $estimate]
        lappend jobs [dict create name probe/$name expect period \
                          text [::hedrift::ringsim::ring_deck $description $corner \
                                    [dict merge [dict get $options deck] [dict create expected $estimate]]]]
    }
    if {[catch {::hedrift::pool::run $jobs} results]} {
        ::hedrift::fail "inverse: probe runs: $results\nExpected periods: [join $notes {, }]"
    }

    # precision runs
    set jobs {}
    set expected {}
    dict for {name description} $descriptions {
        if {![dict exists $results probe/$name period]} {
            ::hedrift::fail "inverse: ring $name: the probe run gave no period"
        }
        set probe [::hedrift::number [dict get $results probe/$name period] "ring $name: probe period" above 0]
        dict set expected $name [format %.6g [expr {$probe * 1e9 * $margin}]]
        lappend jobs {*}[::hedrift::ringsim::ring_jobs $description $corner \
                             [dict merge [dict get $options deck] [dict create expected [dict get $expected $name]]] $name]
    }
    if {[catch {::hedrift::pool::run $jobs} results]} {
        ::hedrift::fail "inverse: precision runs: $results"
    }

    set rings {}
    dict for {name description} $descriptions {
        set deck [dict merge [dict get $options deck] [dict create expected [dict get $expected $name]]]
        set run [::hedrift::ringsim::ring_result $description $corner $deck $results $name]
        lappend rings [dict create name $name description $description expected [dict get $expected $name] \
                           fresh [dict get $run period] precision [dict get $run precision] \
                           runs [dict get $run runs] sense_supply $supply]
    }
    return $rings
}

# The expected period holds only at the sense supply of the probe.
proc ::hedrift::inverse::check_rings {rings supply} {
    if {[catch {llength $rings}] || ![llength $rings]} {
        ::hedrift::fail "inverse: no rings given"
    }
    foreach ring $rings {
        foreach key {name description expected precision sense_supply} {
            if {[catch {dict exists $ring $key} found] || !$found} {
                ::hedrift::fail "inverse: a ring record has no $key"
            }
        }
        if {abs([dict get $ring sense_supply] - $supply) > 1e-9} {
            ::hedrift::fail "inverse: ring [dict get $ring name] was prepared at [dict get $ring sense_supply] V, not $supply V"
        }
    }
    return $rings
}

# ------------------------------------------------------------------
# ring runs
# ------------------------------------------------------------------
# Frequency (GHz) of every ring at every shift pair (mV, duty-1 shifts
# of each type), all decks in one pool call. Returns ring name -> list
# of frequencies in the order of the pairs.
proc ::hedrift::inverse::frequencies {rings corner shiftsList {options {}}} {
    set corner [fresh_corner $corner]
    set options [options_of $options]
    set rings [check_rings $rings [dict get $options sense_supply]]
    if {[catch {llength $shiftsList}] || ![llength $shiftsList]} {
        ::hedrift::fail "inverse: no shift pairs to run"
    }
    set pairs [lmap pair $shiftsList {
        check_pair $pair inverse
        lmap value $pair {rounded $value}
    }]

    set jobs {}
    set names {}
    foreach ring $rings {
        set name [dict get $ring name]
        set deck [dict merge [dict get $options deck] [dict create expected [dict get $ring expected]]]
        foreach pair $pairs {
            set job $name/[join $pair /]
            if {$job in $names} continue
            lappend names $job
            lappend jobs [dict create name $job expect period \
                              text [::hedrift::ringsim::ring_deck [dict get $ring description] \
                                        [aged_corner $corner {*}$pair] $deck]]
        }
    }
    if {[catch {::hedrift::pool::run $jobs} results]} {
        set notes [lmap ring $rings {format "%s %s ns" [dict get $ring name] [dict get $ring expected]}]
        ::hedrift::fail "inverse: ring runs: $results\nExpected periods: [join $notes {, }]"
    }

    set found {}
    foreach ring $rings {
        set name [dict get $ring name]
        dict set found $name [lmap pair $pairs {
            set job $name/[join $pair /]
            if {![dict exists $results $job period]} {
                ::hedrift::fail "inverse: ring $name at [join $pair /] mV gave no period"
            }
            set period [::hedrift::number [dict get $results $job period] "ring $name at [join $pair /] mV: period" above 0]
            expr {1e-9 / $period}
        }]
    }
    return $found
}

# ------------------------------------------------------------------
# response tables
# ------------------------------------------------------------------
# Ring name -> table of relative frequency shifts (f / f_fresh - 1) on
# the shift grid, with the fresh frequency (GHz) and the ring's
# precision. Rows of values follow axis_p, columns axis_n. The grid
# (mV) must start at 0, the fresh point.
proc ::hedrift::inverse::tables {rings corner {options {}} {grid ""}} {
    if {$grid eq ""} {
        set grid $::hedrift::inverse::grid
    }
    check_axis $grid grid
    if {[lindex $grid 0] != 0} {
        ::hedrift::fail "inverse: the grid must start at 0 mV, not [lindex $grid 0]"
    }
    set options [options_of $options]
    set pairs {}
    foreach dvthP $grid {
        foreach dvthN $grid {
            lappend pairs [list $dvthP $dvthN]
        }
    }
    set found [frequencies $rings $corner $pairs $options]

    set tables {}
    foreach ring $rings {
        set name [dict get $ring name]
        set values [dict get $found $name]
        set fresh [lindex $values 0]
        set rows {}
        for {set row 0} {$row < [llength $grid]} {incr row} {
            lappend rows [lmap value [lrange $values [expr {$row * [llength $grid]}] \
                                          [expr {($row + 1) * [llength $grid] - 1}]] {
                expr {$value / $fresh - 1.0}
            }]
        }
        dict set tables $name [dict create axis_p $grid axis_n $grid values $rows fresh $fresh \
                                   precision [dict get $ring precision] \
                                   sense_supply [dict get $options sense_supply] policy [dict get $options policy]]
    }
    return $tables
}

# Options of one stress mode from options that name the law; the
# uniform mode reads no law
proc ::hedrift::inverse::mode_options {options mode} {
    variable modes
    set options [options_of $options]
    if {$mode ni $modes} {
        ::hedrift::fail "inverse: mode must be [join $modes { or }], not '$mode'"
    }
    if {$mode eq "duty" && [dict get $options law] eq ""} {
        ::hedrift::fail "inverse: the duty mode needs a law (its n values)"
    }
    set options [dict remove $options deck]
    dict set options policy $mode
    if {$mode eq "uniform"} {
        dict set options law ""
    }
    return [options_of $options]
}

# Mode -> tables of every ring
proc ::hedrift::inverse::mode_tables {rings corner options {grid ""}} {
    variable modes
    set found {}
    foreach mode $modes {
        dict set found $mode [tables $rings $corner [mode_options $options $mode] $grid]
    }
    return $found
}

# Mode -> run prefix of solve_all for the direct runs of that mode
proc ::hedrift::inverse::mode_runs {rings corner options tablesByMode} {
    variable modes
    set runs {}
    foreach mode $modes {
        if {![dict exists $tablesByMode $mode]} {
            ::hedrift::fail "inverse: no tables of the $mode mode"
        }
        dict set runs $mode [list ::hedrift::inverse::direct $rings $corner [mode_options $options $mode] \
                                 [dict get $tablesByMode $mode]]
    }
    return $runs
}

proc ::hedrift::inverse::check_axis {axis what} {
    if {[catch {llength $axis} size] || $size < 2 || $size > 4} {
        ::hedrift::fail "bicubic: $what must hold 2 to 4 values, not '$axis'"
    }
    foreach value $axis {
        ::hedrift::number $value "bicubic: $what value"
    }
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        if {$high <= $low} {
            ::hedrift::fail "bicubic: $what must rise: $axis"
        }
    }
    return $axis
}

proc ::hedrift::inverse::check_table {table} {
    foreach key {axis_p axis_n values} {
        if {[catch {dict exists $table $key} found] || !$found} {
            ::hedrift::fail "bicubic: the table has no $key"
        }
    }
    set axisP [check_axis [dict get $table axis_p] axis_p]
    set axisN [check_axis [dict get $table axis_n] axis_n]
    set values [dict get $table values]
    if {[catch {llength $values} size] || $size != [llength $axisP]} {
        ::hedrift::fail "bicubic: the table needs [llength $axisP] rows of values"
    }
    foreach row $values {
        if {[catch {llength $row} size] || $size != [llength $axisN]} {
            ::hedrift::fail "bicubic: every row of values needs [llength $axisN] values, not '$row'"
        }
        foreach value $row {
            ::hedrift::number $value "bicubic: table value"
        }
    }
    return $table
}

# ------------------------------------------------------------------
# interpolation
# ------------------------------------------------------------------
# Lagrange weights of the nodes at x and their derivatives. With four
# nodes this is the cubic through all four.
proc ::hedrift::inverse::weights {nodes x} {
    set weights {}
    set slopes {}
    set count [llength $nodes]
    for {set k 0} {$k < $count} {incr k} {
        set xk [lindex $nodes $k]
        set weight 1.0
        set slope 0.0
        for {set m 0} {$m < $count} {incr m} {
            if {$m == $k} continue
            set xm [lindex $nodes $m]
            set weight [expr {$weight * ($x - $xm) / ($xk - $xm)}]
        }
        for {set j 0} {$j < $count} {incr j} {
            if {$j == $k} continue
            set term [expr {1.0 / ($xk - [lindex $nodes $j])}]
            for {set m 0} {$m < $count} {incr m} {
                if {$m == $k || $m == $j} continue
                set xm [lindex $nodes $m]
                set term [expr {$term * ($x - $xm) / ($xk - $xm)}]
            }
            set slope [expr {$slope + $term}]
        }
        lappend weights $weight
        lappend slopes $slope
    }
    return [list $weights $slopes]
}

# Tensor-product Lagrange interpolation: on a table of 4 x 4 nodes the
# one bicubic polynomial through all 16 values, so every polynomial of
# degree 3 or less in each axis comes back exactly. Returns {value
# d/dx d/dy}. A point outside the table is refused.
proc ::hedrift::inverse::bicubic {table x y} {
    set table [check_table $table]
    ::hedrift::number $x "bicubic: dvth_p"
    ::hedrift::number $y "bicubic: dvth_n"
    foreach value [list $x $y] axis [list [dict get $table axis_p] [dict get $table axis_n]] what {dvth_p dvth_n} {
        if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
            ::hedrift::fail "bicubic: $what $value lies outside the table ([lindex $axis 0] to [lindex $axis end])"
        }
    }
    lassign [weights [dict get $table axis_p] $x] wx sx
    lassign [weights [dict get $table axis_n] $y] wy sy
    set value 0.0
    set dx 0.0
    set dy 0.0
    foreach row [dict get $table values] a $wx da $sx {
        foreach entry $row b $wy db $sy {
            set value [expr {$value + $entry * $a * $b}]
            set dx    [expr {$dx + $entry * $da * $b}]
            set dy    [expr {$dy + $entry * $a * $db}]
        }
    }
    return [list $value $dx $dy]
}

# the point moved onto the table where it lies outside
proc ::hedrift::inverse::inside {table pair} {
    set axisP [dict get $table axis_p]
    set axisN [dict get $table axis_n]
    lassign $pair x y
    return [list [expr {min(max($x, [lindex $axisP 0]), [lindex $axisP end])}] \
                 [expr {min(max($y, [lindex $axisN 0]), [lindex $axisN end])}]]
}

# ------------------------------------------------------------------
# linear algebra of m x 2
# ------------------------------------------------------------------
proc ::hedrift::inverse::normal {jacobian} {
    set a 0.0
    set b 0.0
    set c 0.0
    foreach row $jacobian {
        lassign $row p n
        set a [expr {$a + $p * $p}]
        set b [expr {$b + $p * $n}]
        set c [expr {$c + $n * $n}]
    }
    return [list $a $b $c]
}

# singular values, largest first
proc ::hedrift::inverse::singular {jacobian} {
    lassign [normal $jacobian] a b c
    set mean [expr {($a + $c) / 2.0}]
    set spread [expr {hypot(($a - $c) / 2.0, $b)}]
    return [list [expr {sqrt($mean + $spread)}] [expr {sqrt(max(0.0, $mean - $spread))}]]
}

# (J^T J)^-1 J^T, two rows
proc ::hedrift::inverse::pseudo_inverse {jacobian} {
    lassign [normal $jacobian] a b c
    set determinant [expr {$a * $c - $b * $b}]
    if {$determinant <= 0 || [lindex [singular $jacobian] 1] == 0} {
        ::hedrift::fail "inverse: the Jacobian is singular"
    }
    set first {}
    set second {}
    foreach row $jacobian {
        lassign $row p n
        lappend first  [expr {( $c * $p - $b * $n) / $determinant}]
        lappend second [expr {(-$b * $p + $a * $n) / $determinant}]
    }
    return [list $first $second]
}

# covariance of the shifts from independent uncertainties of the
# relative frequency shifts
proc ::hedrift::inverse::covariance {jacobian sigmas} {
    lassign [pseudo_inverse $jacobian] first second
    set pp 0.0
    set pn 0.0
    set nn 0.0
    foreach a $first b $second sigma $sigmas {
        set variance [expr {$sigma * $sigma}]
        set pp [expr {$pp + $a * $a * $variance}]
        set pn [expr {$pn + $a * $b * $variance}]
        set nn [expr {$nn + $b * $b * $variance}]
    }
    return [list [list $pp $pn] [list $pn $nn]]
}

proc ::hedrift::inverse::propagate {jacobian sigmas} {
    lassign [covariance $jacobian $sigmas] first second
    return [list [expr {sqrt([lindex $first 0])}] [expr {sqrt([lindex $second 1])}]]
}

# least-squares step dx minimising |J dx + residual|
proc ::hedrift::inverse::step {jacobian residual} {
    lassign [pseudo_inverse $jacobian] first second
    set dp 0.0
    set dn 0.0
    foreach a $first b $second r $residual {
        set dp [expr {$dp - $a * $r}]
        set dn [expr {$dn - $b * $r}]
    }
    return [list $dp $dn]
}

# Broyden's update: B + (dF - B dx) dx^T / (dx^T dx)
proc ::hedrift::inverse::broyden {jacobian dx dF} {
    lassign $dx dp dn
    set length [expr {double($dp * $dp + $dn * $dn)}]
    if {$length == 0} {
        ::hedrift::fail "inverse: Broyden update with a zero step"
    }
    return [lmap row $jacobian change $dF {
        lassign $row p n
        set miss [expr {($change - $p * $dp - $n * $dn) / $length}]
        list [expr {$p + $miss * $dp}] [expr {$n + $miss * $dn}]
    }]
}

proc ::hedrift::inverse::norm {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# ------------------------------------------------------------------
# chi-square distribution
# ------------------------------------------------------------------
# Lanczos' approximation (g = 7, nine terms), good to about 1e-15 for
# the half-integer arguments of a chi-square
proc ::hedrift::inverse::log_gamma {x} {
    ::hedrift::number $x "chi-square: gamma argument" atleast 0.5
    set terms {
        0.99999999999980993 676.5203681218851 -1259.1392167224028 771.32342877765313
        -176.61502916214059 12.507343278686905 -0.13857109526572012 9.9843695780195716e-6
        1.5056327351493116e-7
    }
    set x [expr {$x - 1.0}]
    set sum [lindex $terms 0]
    for {set index 1} {$index < [llength $terms]} {incr index} {
        set sum [expr {$sum + [lindex $terms $index] / ($x + $index)}]
    }
    set t [expr {$x + 7.5}]
    return [expr {0.5 * log(2.0 * acos(-1.0)) + ($x + 0.5) * log($t) - $t + log($sum)}]
}

# Regularized lower incomplete gamma P(a, x): the series below a + 1,
# the continued fraction of Q = 1 - P (modified Lentz) above
proc ::hedrift::inverse::gamma_lower {a x} {
    ::hedrift::number $a "chi-square: gamma order" above 0
    ::hedrift::number $x "chi-square: gamma argument" atleast 0
    if {$x == 0} {
        return 0.0
    }
    set front [expr {exp(-$x + $a * log($x) - [log_gamma $a])}]
    if {$x < $a + 1.0} {
        set term [expr {1.0 / $a}]
        set sum $term
        for {set index 1} {$index <= 1000} {incr index} {
            set term [expr {$term * $x / ($a + $index)}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-16} {
                return [expr {min(1.0, $sum * $front)}]
            }
        }
    } else {
        set tiny 1e-300
        set b [expr {$x + 1.0 - $a}]
        set c [expr {1.0 / $tiny}]
        set d [expr {1.0 / $b}]
        set h $d
        for {set index 1} {$index <= 1000} {incr index} {
            set an [expr {-$index * ($index - $a)}]
            set b [expr {$b + 2.0}]
            set d [expr {$an * $d + $b}]
            if {abs($d) < $tiny} { set d $tiny }
            set c [expr {$b + $an / $c}]
            if {abs($c) < $tiny} { set c $tiny }
            set d [expr {1.0 / $d}]
            set change [expr {$d * $c}]
            set h [expr {$h * $change}]
            if {abs($change - 1.0) < 1e-16} {
                return [expr {max(0.0, 1.0 - $front * $h)}]
            }
        }
    }
    ::hedrift::fail "chi-square: the incomplete gamma P($a, $x) did not converge"
}

proc ::hedrift::inverse::chi_square_cdf {value dof} {
    ::hedrift::count $dof "chi-square: degrees of freedom" 1
    ::hedrift::number $value "chi-square: value" atleast 0
    return [gamma_lower [expr {$dof / 2.0}] [expr {$value / 2.0}]]
}

# The value below which a chi-square of DOF degrees of freedom falls
# with probability CONFIDENCE, by bisection on the distribution
proc ::hedrift::inverse::chi_square_quantile {confidence dof} {
    ::hedrift::count $dof "chi-square: degrees of freedom" 1
    ::hedrift::number $confidence "chi-square: confidence" above 0 below 1
    set low 0.0
    set high [expr {double($dof)}]
    while {[chi_square_cdf $high $dof] < $confidence} {
        set low $high
        set high [expr {2.0 * $high}]
        if {$high > 1e6} {
            ::hedrift::fail "chi-square: no quantile below 1e6 for $confidence at $dof degrees of freedom"
        }
    }
    for {set round 0} {$round < 200 && $high - $low > 1e-12 * $high} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[chi_square_cdf $middle $dof] < $confidence} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# threshold of the chi-square test at the stated confidence
proc ::hedrift::inverse::chi_threshold {dof} {
    variable confidence
    return [chi_square_quantile $confidence $dof]
}

# ------------------------------------------------------------------
# ring sets
# ------------------------------------------------------------------
# The condition number is limited besides the uncertainty, because an
# error that the uncertainty does not hold (interpolation, a ring that
# differs from its model) moves the answer by up to the condition
# number times more along the weakest direction than along the
# strongest. Two rows of equal length at an angle a give cot(a/2), so
# the limit of 10 refuses rings whose responses lie within about 11
# degrees of each other. The rows of the base set at 1.4 V spread over
# 22 to 25 degrees, and its condition number stands at 5.1 (duty) to
# 5.9 (uniform) across the table.
proc ::hedrift::inverse::check_set {jacobian sigmas names} {
    variable conditionLimit
    variable uncertaintyLimit
    lassign [singular $jacobian] largest smallest
    if {$smallest == 0} {
        ::hedrift::fail "inverse: rings [join $names {, }] are ill-conditioned: condition number infinite\
            exceeds $conditionLimit (singular values [format %.4g $largest] and 0 per mV)"
    }
    set refusals {}
    set condition [expr {$largest / $smallest}]
    if {$condition > $conditionLimit} {
        dict set refusals condition "inverse: rings [join $names {, }] are ill-conditioned: condition number\
            [format %.4g $condition] exceeds $conditionLimit (singular values [format %.4g $largest] and\
            [format %.4g $smallest] per mV)"
    }
    set uncertainty [propagate $jacobian $sigmas]
    foreach value $uncertainty what {dvth_p dvth_n} {
        if {$value > $uncertaintyLimit && ![dict exists $refusals uncertainty]} {
            dict set refusals uncertainty "inverse: rings [join $names {, }] give $what an uncertainty of\
                [format %.4g $value] mV, above the limit of $uncertaintyLimit mV"
        }
    }
    return [dict create singular [list $largest $smallest] condition $condition \
                uncertainty $uncertainty refusals $refusals]
}

# ------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------
# ring name -> {shift R uncertainty U ?precision P? ?mode M?}, R the
# relative frequency shift f_aged / f_fresh - 1, U the stated relative
# uncertainty of each measured frequency, P the numerical precision of
# its own runs and M the stress mode. Every ring needs a table of the
# same mode. Returns the names in order, the shifts and the uncertainty
# of each shift.
#
# R takes U from both of its frequencies: dR/df_aged = 1/f_fresh and
# dR/df_fresh = -f_aged/f_fresh^2, so each gives (f_aged/f_fresh) U.
# The table's and the measurement's precisions add as independent
# errors of a shift:
#   sigma^2 = (f_aged/f_fresh)^2 (U^2 + U^2) + P_table^2 + P_measured^2
proc ::hedrift::inverse::check_measured {tables measured} {
    variable leastRings
    if {[catch {dict size $measured} size]} {
        ::hedrift::fail "inverse: a measurement must be ring names and values"
    }
    if {$size < $leastRings} {
        ::hedrift::fail "inverse: $size ring(s) measured; two shifts and a residual need at least $leastRings"
    }
    set names {}
    set shifts {}
    set sigmas {}
    dict for {name values} $measured {
        if {![dict exists $tables $name]} {
            ::hedrift::fail "inverse: ring $name has no response table"
        }
        foreach key {shift uncertainty} {
            if {[catch {dict exists $values $key} found] || !$found} {
                ::hedrift::fail "inverse: ring $name: no $key in the measurement"
            }
        }
        set table [check_table [dict get $tables $name]]
        if {![dict exists $table precision]} {
            ::hedrift::fail "inverse: the table of ring $name has no precision"
        }
        if {[dict exists $values mode] && [dict exists $table policy]
                && [dict get $values mode] ne [dict get $table policy]} {
            ::hedrift::fail "inverse: ring $name was aged in mode [dict get $values mode], its table with the [dict get $table policy] policy"
        }
        set precision [::hedrift::number [dict get $table precision] "ring $name: table precision" atleast 0]
        set own 0.0
        if {[dict exists $values precision]} {
            set own [::hedrift::number [dict get $values precision] "ring $name: measured precision" atleast 0]
        }
        set stated [::hedrift::number [dict get $values uncertainty] "ring $name: stated uncertainty" atleast 0]
        set shift [::hedrift::number [dict get $values shift] "ring $name: relative frequency shift" above -1]
        set ratio [expr {1.0 + $shift}]
        lappend names $name
        lappend shifts $shift
        lappend sigmas [expr {sqrt($ratio * $ratio * 2.0 * $stated * $stated + $precision * $precision + $own * $own)}]
    }
    set supplies [lsort -unique [lmap name $names {
        expr {[dict exists $tables $name sense_supply] ? [dict get $tables $name sense_supply] : ""}
    }]]
    if {[llength $supplies] > 1} {
        ::hedrift::fail "inverse: the tables were taken at different sense supplies ([join $supplies {, }] V)"
    }
    return [list $names $shifts $sigmas]
}

# Frequency-file rows as a measurement, all at one sense supply.
# Returns {sense_supply measurement}.
proc ::hedrift::inverse::measurement {rows} {
    if {[catch {llength $rows}] || ![llength $rows]} {
        ::hedrift::fail "inverse: no frequency rows"
    }
    set measured {}
    set supply ""
    foreach row $rows {
        set row [::hedrift::ringsim::check_row $row "frequency row"]
        set name [dict get $row name]
        if {$supply eq ""} {
            set supply [dict get $row sense_supply]
        } elseif {abs([dict get $row sense_supply] - $supply) > 1e-9} {
            ::hedrift::fail "inverse: ring $name was measured at [dict get $row sense_supply] V, the others at $supply V"
        }
        if {[dict exists $measured $name]} {
            ::hedrift::fail "inverse: ring $name is measured twice"
        }
        dict set measured $name [dict create \
            shift       [expr {[dict get $row aged_frequency] / double([dict get $row fresh_frequency]) - 1.0}] \
            uncertainty [dict get $row uncertainty] \
            precision   [dict get $row precision] \
            mode        [dict get $row mode]]
    }
    return [list $supply $measured]
}

namespace eval ::hedrift::inverse {
    # Sense temperature of a frequency file against the corner's (C).
    # Rings 10 C warmer than tt_025C_1v80 moved the recovered PMOS
    # shift by 2.8 mV and the NMOS shift by 0.2 mV (base set at 1.4 V,
    # 60 mV on each type, duty policy, runs outside the tests), so 1 C
    # stays near a fifth of the 1.5 mV uncertainty limit.
    variable temperatureTolerance 1.0
}

# Rows of the frequency file PATH checked before any run against what
# they are solved with. RINGS holds the ring set's descriptions by
# name, CORNER gives the temperature of every run and POLICY the stress
# mode of the tables. Each message names the file.
proc ::hedrift::inverse::check_file {path rows rings corner modes} {
    variable temperatureTolerance
    variable leastRings
    set corner [::hedrift::ringsim::corner_of $corner]
    if {[catch {llength $rows}] || ![llength $rows]} {
        ::hedrift::fail "$path: no frequency rows"
    }
    set names {}
    foreach row $rows {
        set row [::hedrift::ringsim::check_row $row "frequency file $path"]
        set name [dict get $row name]

        # the ring set's own ring, once
        if {![dict exists $rings $name]} {
            ::hedrift::fail "$path measures $name, which is not a ring of the inverse set ([join [dict keys $rings] {, }])"
        }
        if {$name in $names} {
            ::hedrift::fail "$path: ring $name is measured twice"
        }
        lappend names $name
        set cells [lrange [dict get $rings $name cells] 0 end]
        set listed [lrange [dict get $row cells] 0 end]
        if {$listed ne $cells} {
            ::hedrift::fail "$path: ring $name lists [dict get $row stages] stages of {$listed},\
                the ring set's description [llength $cells] stages of {$cells}"
        }

        # the runs' stress mode and temperature
        if {[dict get $row mode] ni $modes} {
            ::hedrift::fail "$path: ring $name was aged in mode [dict get $row mode], the inverse has tables of [join $modes { and }]"
        }
        if {[info exists mode] && [dict get $row mode] ne $mode} {
            ::hedrift::fail "$path: ring $name was aged in mode [dict get $row mode], the rings before it in mode $mode"
        }
        set mode [dict get $row mode]
        set measured [dict get $row sense_temperature]
        if {abs($measured - [dict get $corner temp]) > $temperatureTolerance} {
            ::hedrift::fail "$path: ring $name was measured at $measured C, the corner [dict get $corner name]\
                runs at [dict get $corner temp] C (tolerance $temperatureTolerance C)"
        }

        # A ring that did not slow down has no shift to solve for.
        set fresh [dict get $row fresh_frequency]
        set aged [dict get $row aged_frequency]
        if {$aged >= $fresh} {
            ::hedrift::fail "$path: ring $name: aged frequency $aged MHz is not below its fresh frequency $fresh MHz"
        }
    }
    if {[llength $names] < $leastRings} {
        ::hedrift::fail "$path measures [llength $names] ring(s), and two shifts and a residual need at least $leastRings"
    }
    return $rows
}

# Runs for a set of tables must share their policy and sense supply.
proc ::hedrift::inverse::check_options {tables options} {
    dict for {name table} $tables {
        foreach key {policy sense_supply} {
            if {![dict exists $table $key]} {
                ::hedrift::fail "inverse: the table of ring $name has no $key"
            }
        }
        set same [expr {[dict get $table policy] eq [dict get $options policy]
                        && abs([dict get $table sense_supply] - [dict get $options sense_supply]) < 1e-9}]
        if {!$same} {
            ::hedrift::fail "inverse: the table of ring $name was taken with the [dict get $table policy] policy at\
                [dict get $table sense_supply] V, the runs ask for [dict get $options policy] at [dict get $options sense_supply] V"
        }
    }
}

# ------------------------------------------------------------------
# table estimate
# ------------------------------------------------------------------
proc ::hedrift::inverse::table_point {tables names pair} {
    set values {}
    set jacobian {}
    foreach name $names {
        lassign [bicubic [dict get $tables $name] {*}$pair] value dx dy
        lappend values $value
        lappend jacobian [list $dx $dy]
    }
    return [list $values $jacobian]
}

# Gauss-Newton on the bicubic surfaces from the table's centre, kept
# on the table, with the step halved while the misfit grows
proc ::hedrift::inverse::estimate {tables names shifts} {
    variable tableSteps
    variable tableStop
    set table [dict get $tables [lindex $names 0]]
    set axisP [dict get $table axis_p]
    set axisN [dict get $table axis_n]
    foreach name $names {
        foreach key {axis_p axis_n} {
            if {[dict get $tables $name $key] ne [dict get $table $key]} {
                ::hedrift::fail "inverse: the tables of [lindex $names 0] and $name have different grids"
            }
        }
    }
    set pair [list [expr {([lindex $axisP 0] + [lindex $axisP end]) / 2.0}] \
                   [expr {([lindex $axisN 0] + [lindex $axisN end]) / 2.0}]]
    lassign [table_point $tables $names $pair] values jacobian
    set misfit [norm [lmap value $values shift $shifts {expr {$value - $shift}}]]
    for {set round 0} {$round < $tableSteps} {incr round} {
        set residual [lmap value $values shift $shifts {expr {$value - $shift}}]
        lassign [step $jacobian $residual] dp dn
        set scale 1.0
        for {set halving 0} {$halving < 20} {incr halving} {
            set next [inside $table [list [expr {[lindex $pair 0] + $scale * $dp}] \
                                          [expr {[lindex $pair 1] + $scale * $dn}]]]
            lassign [table_point $tables $names $next] nextValues nextJacobian
            set nextMisfit [norm [lmap value $nextValues shift $shifts {expr {$value - $shift}}]]
            if {$nextMisfit <= $misfit} break
            set scale [expr {$scale / 2.0}]
        }
        set moved [expr {hypot([lindex $next 0] - [lindex $pair 0], [lindex $next 1] - [lindex $pair 1])}]
        if {$nextMisfit > $misfit} {
            return $pair
        }
        set pair $next
        set values $nextValues
        set jacobian $nextJacobian
        set misfit $nextMisfit
        if {$moved < $tableStop} {
            return $pair
        }
    }
    ::hedrift::fail "inverse: the table estimate still moved after $tableSteps steps"
}

# ------------------------------------------------------------------
# solve
# ------------------------------------------------------------------
# One measurement, its refusals an error; see solve_all
proc ::hedrift::inverse::solve {tables measured run} {
    return [refuse [lindex [solve_all $tables [list $measured] $run] 0]]
}

# the refusals of an answer as one error, a line each
proc ::hedrift::inverse::refuse {answer} {
    if {[catch {dict get $answer refusals} refusals] || [catch {dict size $refusals}]} {
        ::hedrift::fail "inverse: an answer without its refusals"
    }
    if {[dict size $refusals]} {
        ::hedrift::fail [join [dict values $refusals] \n]
    }
    return $answer
}

# Shifts (mV) of each measurement by least squares on the relative
# frequency shifts: a table estimate, then Newton steps on direct runs
# with the table's Jacobian and Broyden updates, and a last run at the
# answer (the playback). run is a command prefix called with a list of
# shift pairs; it returns ring name -> relative frequency shifts in
# pair order. The measurements advance together, so that each round
# of runs is one call. Every answer holds its refusals (kind ->
# message), none when it is accepted.
proc ::hedrift::inverse::solve_all {tables measuredList run} {
    set cases [lmap measured $measuredList {start_case $tables $measured}]
    set cases [polish $cases $run]
    return [lmap case $cases {case_answer $tables $case}]
}

# rounds of direct runs until every case is done or stopped
proc ::hedrift::inverse::polish {cases run} {
    variable steps
    for {set round 0} {$round <= $steps + 1} {incr round} {
        set pending {}
        for {set index 0} {$index < [llength $cases]} {incr index} {
            if {[dict get [lindex $cases $index] state] in {evaluate playback}} {
                lappend pending $index
            }
        }
        if {![llength $pending]} break
        set pairs [lmap index $pending {dict get [lindex $cases $index] pair}]
        set results [{*}$run $pairs]

        set position -1
        foreach index $pending {
            incr position
            set case [lindex $cases $index]
            set values [lmap name [dict get $case names] {
                if {![dict exists $results $name] || [llength [dict get $results $name]] != [llength $pairs]} {
                    ::hedrift::fail "inverse: the runs gave no [llength $pairs] frequency shifts of ring $name"
                }
                ::hedrift::number [lindex [dict get $results $name] $position] "ring $name: relative frequency shift"
            }]
            lset cases $index [advance_case $case $values]
        }
    }
    return $cases
}

# The table estimate and the checks of one measurement's set. A set
# that is ill-conditioned at the estimate gets no runs.
proc ::hedrift::inverse::start_case {tables measured} {
    lassign [check_measured $tables $measured] names shifts sigmas
    set start [estimate $tables $names $shifts]
    lassign [table_point $tables $names $start] -> jacobian
    set checked [check_set $jacobian $sigmas $names]
    set table [dict get $tables [lindex $names 0]]
    set case [dict create names $names shifts $shifts sigmas $sigmas estimate $start \
                  pair $start jacobian $jacobian steps 0 state evaluate history {} converged 0 \
                  axis_p [dict get $table axis_p] axis_n [dict get $table axis_n] refusals {}]
    if {[dict exists $checked refusals condition]} {
        dict set case state stopped
        dict set case refusals condition [dict get $checked refusals condition]
    }
    return $case
}

# A case after the direct runs at its pair gave VALUES: the playback
# recorded, or a Newton step taken and the playback set when the step
# is short or the steps are used up
proc ::hedrift::inverse::advance_case {case values} {
    variable stepLimit
    variable steps
    set residual [lmap value $values shift [dict get $case shifts] {expr {$value - $shift}}]
    if {[dict get $case state] eq "playback"} {
        dict set case playback [norm $residual]
        dict set case played $values
        dict set case state done
        return $case
    }

    # Broyden update from the previous point
    if {[dict exists $case values]} {
        set dx [lmap a [dict get $case pair] b [dict get $case previous] {expr {$a - $b}}]
        set dF [lmap a $values b [dict get $case values] {expr {$a - $b}}]
        dict set case jacobian [broyden [dict get $case jacobian] $dx $dF]
    }
    dict set case values $values

    # Newton step
    set dx [step [dict get $case jacobian] $residual]
    set linear [lmap r $residual row [dict get $case jacobian] {
        expr {$r + [lindex $row 0] * [lindex $dx 0] + [lindex $row 1] * [lindex $dx 1]}
    }]
    dict set case residual [norm $linear]
    dict set case previous [dict get $case pair]
    dict set case pair [lmap a [dict get $case pair] d $dx {rounded [expr {$a + $d}]}]
    dict incr case steps
    set length [expr {hypot([lindex $dx 0], [lindex $dx 1])}]
    dict lappend case history [format %.4g $length]
    dict set case last_step $length
    dict set case converged [expr {$length < $stepLimit}]

    # A step off the table ends the solve, because the table's Jacobian
    # and the measured precision hold on the table only, and no deck
    # takes a negative shift.
    lassign [dict get $case pair] dvthP dvthN
    set axisP [dict get $case axis_p]
    set axisN [dict get $case axis_n]
    if {$dvthP < [lindex $axisP 0] || $dvthP > [lindex $axisP end]
            || $dvthN < [lindex $axisN 0] || $dvthN > [lindex $axisN end]} {
        dict set case state stopped
        dict set case refusals table [format "inverse: Newton step %d ends at dvth_p %.3f mV, dvth_n %.3f mV,\
            outside the table (dvth_p %s to %s mV, dvth_n %s to %s mV)" [dict get $case steps] $dvthP $dvthN \
            [lindex $axisP 0] [lindex $axisP end] [lindex $axisN 0] [lindex $axisN end]]
        return $case
    }
    if {[dict get $case converged] || [dict get $case steps] >= $steps} {
        dict set case state playback
    }
    return $case
}

# The answer of a case with its refusals. The set is checked again at
# the answer, and the playback gives the chi-square. A case stopped
# before its playback has no figures past its pair.
proc ::hedrift::inverse::case_answer {tables case} {
    variable playbackShift
    variable stepLimit
    variable confidence
    set state [dict get $case state]
    if {$state ni {done stopped}} {
        ::hedrift::fail "inverse: a measurement was left unsolved"
    }
    set names [dict get $case names]
    lassign [dict get $case pair] dvthP dvthN
    set answer [dict create \
        dvth_p         $dvthP \
        dvth_n         $dvthN \
        estimate       [dict get $case estimate] \
        residual       "" \
        playback       "" \
        playback_bound "" \
        singular       "" \
        condition      "" \
        uncertainty_p  "" \
        uncertainty_n  "" \
        covariance     "" \
        jacobian       "" \
        chi_square     "" \
        chi_threshold  "" \
        dof            [expr {[llength $names] - 2}] \
        confidence     $confidence \
        rings          $names \
        measured       [dict get $case shifts] \
        sigmas         [dict get $case sigmas] \
        played         "" \
        steps          [dict get $case steps] \
        step_lengths   [dict get $case history] \
        converged      [dict get $case converged] \
        refusals       {}]
    set refusals [dict get $case refusals]
    if {$state eq "stopped"} {
        dict set answer refusals $refusals
        return $answer
    }

    # figures at the answer
    set pair [dict get $case pair]
    lassign [table_point $tables $names $pair] -> jacobian
    set checked [check_set $jacobian [dict get $case sigmas] $names]
    lassign [dict get $checked singular] largest smallest
    lassign [dict get $checked uncertainty] uncertaintyP uncertaintyN
    set chi [chi_square [dict get $case played] [dict get $case shifts] [dict get $case sigmas] $names]
    set threshold [chi_threshold [dict get $answer dof]]
    set answer [dict merge $answer [dict create \
        residual       [dict get $case residual] \
        playback       [dict get $case playback] \
        playback_bound [expr {$smallest * $playbackShift}] \
        singular       [dict get $checked singular] \
        condition      [dict get $checked condition] \
        uncertainty_p  $uncertaintyP \
        uncertainty_n  $uncertaintyN \
        covariance     [covariance $jacobian [dict get $case sigmas]] \
        jacobian       $jacobian \
        chi_square     $chi \
        chi_threshold  $threshold \
        played         [dict get $case played]]]

    # refusals
    if {![dict get $case converged]} {
        dict set refusals convergence [format "inverse: the Newton polish did not converge: its last step, the\
            %d%s, was %.4g mV (limit %s mV), and the residual at the playback is %.4g" [dict get $case steps] \
            [ordinal [dict get $case steps]] [dict get $case last_step] $stepLimit [dict get $case playback]]
    }
    if {$chi > $threshold} {
        dict set refusals chi_square [format "inverse: rings %s leave more residual than their uncertainties\
            explain: chi-square %.4g exceeds %.4g, its %s quantile for %d degree(s) of freedom" \
            [join $names {, }] $chi $threshold $confidence [dict get $answer dof]]
    }
    dict for {kind message} [dict get $checked refusals] {
        dict set refusals $kind $message
    }
    dict set answer refusals $refusals
    return $answer
}

proc ::hedrift::inverse::ordinal {number} {
    if {$number % 100 in {11 12 13}} {
        return th
    }
    return [lindex {th st nd rd th th th th th th} [expr {$number % 10}]]
}

# sum over the rings of ((played - measured) / sigma)^2
proc ::hedrift::inverse::chi_square {played measured sigmas names} {
    set sum 0.0
    foreach value $played shift $measured sigma $sigmas name $names {
        if {$sigma <= 0} {
            ::hedrift::fail "inverse: ring $name has no uncertainty, so its residual cannot be judged"
        }
        set sum [expr {$sum + (($value - $shift) / $sigma) ** 2}]
    }
    return $sum
}

# Direct runs for solve: relative frequency shifts against the table's
# fresh frequency, which comes from the same deck
proc ::hedrift::inverse::direct {rings corner options tables pairs} {
    set options [options_of $options]
    check_options $tables $options
    set found [frequencies $rings $corner $pairs $options]
    set shifts {}
    dict for {name values} $found {
        if {![dict exists $tables $name fresh]} {
            ::hedrift::fail "inverse: the table of ring $name has no fresh frequency"
        }
        set fresh [dict get $tables $name fresh]
        dict set shifts $name [lmap value $values {expr {$value / $fresh - 1.0}}]
    }
    return $shifts
}

# ------------------------------------------------------------------
# stress modes
# ------------------------------------------------------------------
# The one stress mode of every ring of a measurement
proc ::hedrift::inverse::mode_of {measured} {
    variable modes
    set found {}
    dict for {name values} $measured {
        if {[catch {dict exists $values mode} exists] || !$exists} {
            ::hedrift::fail "inverse: ring $name: no stress mode in the measurement"
        }
        set mode [dict get $values mode]
        if {$mode ni $modes} {
            ::hedrift::fail "inverse: ring $name: mode must be [join $modes { or }], not '$mode'"
        }
        lappend found $mode
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        ::hedrift::fail "inverse: the rings of one measurement were aged in modes [join $found { and }]"
    }
    return [lindex $found 0]
}

proc ::hedrift::inverse::relabel {measured mode} {
    return [dict map {name values} $measured {
        dict set values mode $mode
    }]
}

# A solve that fits: done, converged, on the table and within its
# chi-square threshold
proc ::hedrift::inverse::fits {answer} {
    set refusals [dict get $answer refusals]
    foreach kind {condition table convergence chi_square} {
        if {[dict exists $refusals $kind]} {
            return 0
        }
    }
    return 1
}

proc ::hedrift::inverse::difference {answer pair} {
    return [expr {max(abs([dict get $answer dvth_p] - [lindex $pair 0]),
                      abs([dict get $answer dvth_n] - [lindex $pair 1]))}]
}

# Each measurement solved on the tables and runs of its own stress mode
# (tablesByMode and runByMode: mode -> tables, mode -> run prefix),
# then in the other mode where that can decide a refusal. The other
# mode takes no direct runs for a measurement that its own mode does
# not fit, which is refused already, nor where the other mode's table
# estimate lies within modeLimit - modeScreen of the answer, so that
# the shifts cannot differ by more than modeLimit. Otherwise it runs
# its own Newton steps and playback, and the measurement is refused
# when both modes fit and a shift differs by more than modeLimit, or
# when the other solve ends without telling whether it fits. Every
# answer holds the other mode's figures under the key other.
proc ::hedrift::inverse::solve_modes {tablesByMode measuredList runByMode} {
    variable modes
    variable modeLimit
    variable modeScreen
    foreach mode $modes {
        if {![dict exists $tablesByMode $mode] || ![dict exists $runByMode $mode]} {
            ::hedrift::fail "inverse: no tables or runs of the $mode mode"
        }
    }
    set labels [lmap measured $measuredList {mode_of $measured}]
    set answers [lrepeat [llength $measuredList] {}]

    # own modes
    foreach mode $modes {
        set indices [lsearch -all -exact $labels $mode]
        if {![llength $indices]} continue
        set solved [solve_all [dict get $tablesByMode $mode] \
                        [lmap index $indices {lindex $measuredList $index}] [dict get $runByMode $mode]]
        foreach index $indices answer $solved {
            dict set answer mode $mode
            lset answers $index $answer
        }
    }

    # other modes
    foreach mode $modes {
        set tables [dict get $tablesByMode $mode]
        set cases {}
        set indices {}
        for {set index 0} {$index < [llength $answers]} {incr index} {
            if {[lindex $labels $index] eq $mode} continue
            set answer [lindex $answers $index]
            if {![fits $answer]} {
                dict set answer other [dict create mode $mode state "not run, the own mode does not fit"]
                lset answers $index $answer
                continue
            }
            set case [start_case $tables [relabel [lindex $measuredList $index] $mode]]
            set apart [difference $answer [dict get $case estimate]]
            if {$apart <= $modeLimit - $modeScreen} {
                dict set answer other [dict create mode $mode state "table estimate only" \
                                           estimate [dict get $case estimate] difference $apart]
                lset answers $index $answer
                continue
            }
            lappend cases $case
            lappend indices $index
        }
        if {![llength $cases]} continue
        set cases [polish $cases [dict get $runByMode $mode]]
        foreach index $indices case $cases {
            set other [case_answer $tables $case]
            dict set other mode $mode
            dict set other state solved
            dict set other difference [difference [lindex $answers $index] \
                                           [list [dict get $other dvth_p] [dict get $other dvth_n]]]
            lset answers $index [mode_check [lindex $answers $index] $other]
        }
    }
    return $answers
}

# The answer with the other mode's solve and the refusal it decides
proc ::hedrift::inverse::mode_check {answer other} {
    variable modeLimit
    dict set answer other $other
    set refusals [dict get $other refusals]
    set own [format "as %s %.3f/%.3f mV" [dict get $answer mode] [dict get $answer dvth_p] [dict get $answer dvth_n]]
    set theirs [format "as %s %.3f/%.3f mV" [dict get $other mode] [dict get $other dvth_p] [dict get $other dvth_n]]
    if {[fits $other]} {
        if {[dict get $other difference] > $modeLimit} {
            dict set answer refusals modes [format "inverse: the stress mode is not told apart: %s (chi-square %.4g)\
                and %s (chi-square %.4g) both fit within the threshold %.4g, and their shifts differ by %.3f mV,\
                more than %s mV" $own [dict get $answer chi_square] $theirs [dict get $other chi_square] \
                [dict get $answer chi_threshold] [dict get $other difference] $modeLimit]
        }
        return $answer
    }
    if {[dict exists $refusals chi_square]} {
        return $answer
    }
    set reasons {}
    foreach kind {condition table convergence} {
        if {[dict exists $refusals $kind]} {
            lappend reasons [string map {"inverse: " ""} [dict get $refusals $kind]]
        }
    }
    dict set answer refusals modes [format "inverse: the stress mode is undecided: %s, and the %s solve\
        ends before it tells whether that mode fits (%s)" $own [dict get $other mode] [join $reasons "; "]]
    return $answer
}

# ------------------------------------------------------------------
# planted cases
# ------------------------------------------------------------------
# A planted case is a pair (mV), the mode it is aged in, the mode it
# is labelled with, its stated uncertainty and whether it must be
# solved or refused. The fixed list holds the six pairs, aged and
# labelled duty at the given stated uncertainty, and the mode-error
# pair. Given PAIRS, each is aged and labelled duty.
proc ::hedrift::inverse::planted_cases {{pairs ""} {uncertainty 0}} {
    variable planted
    variable modePlanted
    variable modeUncertainty
    set cases {}
    if {$pairs ne ""} {
        foreach pair $pairs {
            lappend cases [dict create pair $pair aged duty label duty uncertainty $uncertainty expect solved]
        }
        return $cases
    }
    foreach {dvthP dvthN} $planted {
        lappend cases [dict create pair [list $dvthP $dvthN] aged duty label duty uncertainty $uncertainty expect solved]
    }
    lappend cases [dict create pair $modePlanted aged uniform label duty uncertainty $modeUncertainty expect refused]

    # The case planted by decks of its own, outside aged_corner, comes
    # from altered_case with its measurement under the key measured.
    return $cases
}

# The pair planted by ring decks whose kit devices are aged by alters
# of their own delvto (lib/plant.tcl), so that its frequencies never
# pass through aged_corner, the aged netlist or the wrapper devices
# that the tables and the other planted pairs share.
proc ::hedrift::inverse::altered_case {rings corner {options {}}} {
    variable alteredPlanted
    set options [options_of $options]
    set found [::hedrift::plant::frequencies $rings $corner $alteredPlanted \
                   [dict create sense_supply [dict get $options sense_supply] \
                        step_share [dict get $options deck step_share]]]
    return [dict create pair $alteredPlanted aged uniform label uniform uncertainty [dict get $options uncertainty] \
                expect solved source altered \
                measured [::hedrift::plant::measurement $found [dict get $options uncertainty]]]
}

proc ::hedrift::inverse::check_case {case} {
    variable modes
    foreach key {pair aged label uncertainty expect} {
        if {[catch {dict exists $case $key} found] || !$found} {
            ::hedrift::fail "inverse: a planted case has no $key"
        }
    }
    check_pair [dict get $case pair] "inverse: planted"
    foreach key {aged label} {
        if {[dict get $case $key] ni $modes} {
            ::hedrift::fail "inverse: planted $key mode must be [join $modes { or }], not '[dict get $case $key]'"
        }
    }
    ::hedrift::number [dict get $case uncertainty] "inverse: planted stated uncertainty" atleast 0
    if {[dict get $case expect] ni {solved refused}} {
        ::hedrift::fail "inverse: a planted case is solved or refused, not '[dict get $case expect]'"
    }
    return $case
}

# Measurements simulated for the planted cases (planted_cases by
# default), each mode's pairs in one call with a fresh run of each
# ring, then solved in both modes and played back. A case that brings
# its own measurement is solved as it is. One row a case, mV
# throughout.
proc ::hedrift::inverse::planted {rings tablesByMode corner {options {}} {cases ""}} {
    variable modes
    set options [options_of $options]
    if {$cases eq ""} {
        set cases [planted_cases "" [dict get $options uncertainty]]
    }
    foreach case $cases {
        check_case $case
    }

    # measurements
    set measuredList [lmap case $cases {
        if {![dict exists $case measured]} {
            string cat
        } elseif {[mode_of [dict get $case measured]] ne [dict get $case label]} {
            ::hedrift::fail "inverse: a planted measurement is labelled [mode_of [dict get $case measured]],\
                its case [dict get $case label]"
        } else {
            dict get $case measured
        }
    }]
    foreach mode $modes {
        set indices {}
        for {set index 0} {$index < [llength $cases]} {incr index} {
            if {[lindex $measuredList $index] eq "" && [dict get [lindex $cases $index] aged] eq $mode} {
                lappend indices $index
            }
        }
        if {![llength $indices]} continue
        set pairs [lmap index $indices {dict get [lindex $cases $index] pair}]
        set found [frequencies $rings $corner [linsert $pairs 0 {0 0}] [mode_options $options $mode]]
        set position 0
        foreach index $indices {
            incr position
            set case [lindex $cases $index]
            set measured {}
            dict for {name values} $found {
                dict set measured $name [dict create \
                    shift       [expr {[lindex $values $position] / [lindex $values 0] - 1.0}] \
                    uncertainty [dict get $case uncertainty] \
                    mode        [dict get $case label]]
            }
            lset measuredList $index $measured
        }
    }

    set answers [solve_modes $tablesByMode $measuredList [mode_runs $rings $corner $options $tablesByMode]]
    return [lmap case $cases answer $answers {
        dict merge [planted_row [dict get $case pair] $answer [dict get $case expect]] \
            [dict create aged [dict get $case aged] label [dict get $case label]]
    }]
}

# A pair to be solved passes when the answer has no refusal, has
# converged, lies within the bound of the planted value for each shift
# and is played back within the smallest singular value times the
# playback shift. A pair to be refused passes only when the chi-square
# test or the mode test refuses it, because the other refusals say
# nothing of a stress mode.
proc ::hedrift::inverse::planted_row {pair answer {expect solved}} {
    variable plantedBound
    foreach key {dvth_p dvth_n uncertainty_p uncertainty_n residual playback playback_bound steps
                 converged refusals chi_square chi_threshold dof} {
        if {![dict exists $answer $key]} {
            ::hedrift::fail "inverse: the answer of planted pair [join $pair /] has no $key"
        }
    }
    lassign $pair plantedP plantedN
    set errorP [expr {[dict get $answer dvth_p] - $plantedP}]
    set errorN [expr {[dict get $answer dvth_n] - $plantedN}]
    set refusals [dict get $answer refusals]
    switch -- $expect {
        solved {
            set pass 0
            if {![dict size $refusals] && [dict get $answer converged]} {
                set pass [expr {abs($errorP) <= $plantedBound && abs($errorN) <= $plantedBound
                                && [dict get $answer playback] <= [dict get $answer playback_bound]}]
            }
        }
        refused {
            set pass [expr {[dict exists $refusals chi_square] || [dict exists $refusals modes]}]
        }
        default {
            ::hedrift::fail "inverse: a planted pair is solved or refused, not '$expect'"
        }
    }
    return [dict create \
        planted_p      $plantedP \
        planted_n      $plantedN \
        recovered_p    [dict get $answer dvth_p] \
        recovered_n    [dict get $answer dvth_n] \
        error_p        $errorP \
        error_n        $errorN \
        uncertainty_p  [dict get $answer uncertainty_p] \
        uncertainty_n  [dict get $answer uncertainty_n] \
        residual       [dict get $answer residual] \
        playback       [dict get $answer playback] \
        pass           $pass \
        playback_bound [dict get $answer playback_bound] \
        steps          [dict get $answer steps] \
        converged      [dict get $answer converged] \
        chi_square     [dict get $answer chi_square] \
        chi_threshold  [dict get $answer chi_threshold] \
        dof            [dict get $answer dof] \
        expect         $expect \
        refused_by     [dict keys $refusals] \
        answer         $answer]
}

# Pairs drawn uniformly inside the table's range by the minimal
# standard generator, so that a seed gives the same pairs everywhere.
# A score, never a gate.
proc ::hedrift::inverse::random_planted {count seed {low ""} {high ""}} {
    variable grid
    variable modulus
    variable multiplier
    ::hedrift::count $count "inverse: count of random pairs" 1
    ::hedrift::count $seed "inverse: seed" 1
    if {$seed >= $modulus} {
        ::hedrift::fail "inverse: seed must be below $modulus: $seed"
    }
    if {$low eq ""} {
        set low [lindex $grid 0]
    }
    if {$high eq ""} {
        set high [lindex $grid end]
    }
    ::hedrift::number $low "inverse: low end"
    ::hedrift::number $high "inverse: high end" above $low
    set state $seed
    set pairs {}
    for {set index 0} {$index < $count} {incr index} {
        set pair {}
        foreach type {p n} {
            set state [expr {($state * $multiplier) % $modulus}]
            lappend pair [format %.2f [expr {$low + ($high - $low) * double($state) / $modulus}]]
        }
        lappend pairs $pair
    }
    return $pairs
}

# ------------------------------------------------------------------
# a ring outside the fit
# ------------------------------------------------------------------
# One pair planted and recovered with the rings of the fit, and the
# relative frequency shift of another ring predicted at the recovered
# shifts and compared with its measurement at the planted ones. The
# prediction's uncertainty holds the recovered shifts' covariance
# through the ring's sensitivity (finite differences of direct runs)
# and the ring's own precision.
proc ::hedrift::inverse::prediction {rings tablesByMode other corner pair {options {}}} {
    variable sensitivityStep
    set options [options_of $options]
    set pair [check_pair $pair "inverse: planted"]
    set cases [planted_cases [list $pair] [dict get $options uncertainty]]
    set row [lindex [planted $rings $tablesByMode $corner $options $cases] 0]
    set answer [refuse [dict get $row answer]]
    set recovered [list [dict get $answer dvth_p] [dict get $answer dvth_n]]

    set other [check_rings $other [dict get $options sense_supply]]
    if {[llength $other] != 1} {
        ::hedrift::fail "inverse: the prediction takes one ring outside the fit"
    }
    set name [dict get [lindex $other 0] name]
    lassign $recovered dvthP dvthN
    set points [list {0 0} $pair $recovered \
                    [list [expr {$dvthP + $sensitivityStep}] $dvthN] \
                    [list $dvthP [expr {$dvthN + $sensitivityStep}]]]
    lassign [dict get [frequencies $other $corner $points $options] $name] fresh measured predicted stepP stepN
    set measuredShift  [expr {$measured / $fresh - 1.0}]
    set predictedShift [expr {$predicted / $fresh - 1.0}]
    set slope [list [expr {($stepP - $predicted) / $fresh / $sensitivityStep}] \
                    [expr {($stepN - $predicted) / $fresh / $sensitivityStep}]]

    set variance 0.0
    foreach a $slope row [dict get $answer covariance] {
        foreach b $slope entry $row {
            set variance [expr {$variance + $a * $entry * $b}]
        }
    }
    set precision [dict get [lindex $other 0] precision]
    set uncertainty [expr {sqrt($variance + $precision * $precision)}]
    set miss [expr {$predictedShift - $measuredShift}]
    return [dict create ring $name planted $pair recovered $recovered row $row \
                measured $measuredShift predicted $predictedShift miss $miss \
                sensitivity $slope uncertainty $uncertainty pass [expr {abs($miss) <= $uncertainty}]]
}

# ------------------------------------------------------------------
# projection to the nominal stress voltage
# ------------------------------------------------------------------
# points: {stressVoltage addedDelay} of frequency files at three or
# more stress voltages above nominal, the added delay a gate at the
# nominal supply from each file's recovered shifts. The fit of the
# stress-voltage projection (alpha * V^beta) gives the added delay at
# the nominal stress voltage.
proc ::hedrift::inverse::stress_projection {points nominal} {
    check_projection [lmap point $points {lindex $point 0}] $nominal
    set fit [::hedrift::sense::fit $points]
    return [dict merge $fit [dict create nominal $nominal projected [::hedrift::sense::fit_value $fit $nominal]]]
}

# Stress voltages of a projection: each above the nominal, and as many
# different ones as the fit needs. The command line checks them before
# any run.
proc ::hedrift::inverse::check_projection {voltages nominal} {
    ::hedrift::number $nominal "inverse: nominal stress voltage" above 0
    foreach volts $voltages {
        ::hedrift::number $volts "inverse: stress voltage" above 0
        if {$volts <= $nominal} {
            ::hedrift::fail "inverse: stress voltage $volts V is not above the nominal $nominal V"
        }
    }
    set least $::hedrift::sense::leastVoltages
    set different [llength [lsort -unique -real $voltages]]
    if {$different < $least} {
        ::hedrift::fail "inverse: the projection needs frequency files at $least or more stress voltages, not $different"
    }
    if {$different != [llength $voltages]} {
        ::hedrift::fail "inverse: two frequency files of the projection share a stress voltage ([join $voltages {, }] V)"
    }
}
