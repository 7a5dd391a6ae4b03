#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# inverse_study.tcl  choice of the inverse's base ring set
# ------------------------------------------------------------------
# usage: tclsh bench/inverse_study.tcl ?WORKERS? ?REPORT?
# The report names the commit that made it.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require hedrift

set workers    [expr {[llength $argv] > 0 ? [lindex $argv 0] : 2}]
set reportPath [expr {[llength $argv] > 1 ? [lindex $argv 1] : [::hedrift::root reports inverse_study.txt]}]
::hedrift::pool::configure $workers

# study settings
set cornerName   tt_025C_1v80
set lawPath      tests/cases/law_example.txt
set stated       0.001
set modeBound    3.0
set confidences  {0.95 0.99}
set sizes        {5 6 7}
set listed       12
set checkPair    {60 60}
set checkStep    10
set interior     {10 20 30 40 50 60 70 80 90 100 110}
set coarse       {10 30 50 70 90 110}
set modes        {duty uniform}

# candidates: the present base set by path, then the study's own
set presentPaths [lsort [glob [::hedrift::root rings inverse *.tcl]]]
set paths [concat $presentPaths [lsort [glob [::hedrift::root bench rings inverse *.tcl]]]]

set lines {}
proc say {line} {
    lappend ::lines $line
    puts $line
}

proc short {name} {
    return [string map {inverse_ ""} $name]
}

proc combinations {items size} {
    if {$size == 0} {
        return {{}}
    }
    set found {}
    for {set index 0} {$index <= [llength $items] - $size} {incr index} {
        foreach rest [combinations [lrange $items [expr {$index + 1}] end] [expr {$size - 1}]] {
            lappend found [linsert $rest 0 [lindex $items $index]]
        }
    }
    return $found
}

# ------------------------------------------------------------------
# chi-square distribution
# ------------------------------------------------------------------
# regularised lower incomplete gamma P(a, x), series below a + 1 and
# continued fraction above
proc gamma_lower {a x} {
    if {$x <= 0} {
        return 0.0
    }
    set logFront [expr {$a * log($x) - $x - [log_gamma $a]}]
    if {$x < $a + 1.0} {
        set term [expr {1.0 / $a}]
        set sum $term
        for {set k 1} {$k < 1000} {incr k} {
            set term [expr {$term * $x / ($a + $k)}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-15} {
                return [expr {$sum * exp($logFront)}]
            }
        }
        ::hedrift::fail "gamma series did not converge at a $a, x $x"
    }
    set tiny 1e-300
    set b [expr {$x + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set h $d
    for {set k 1} {$k < 1000} {incr k} {
        set an [expr {-$k * ($k - $a)}]
        set b [expr {$b + 2.0}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} { set d $tiny }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} { set c $tiny }
        set d [expr {1.0 / $d}]
        set change [expr {$d * $c}]
        set h [expr {$h * $change}]
        if {abs($change - 1.0) < 1e-15} {
            return [expr {1.0 - exp($logFront) * $h}]
        }
    }
    ::hedrift::fail "gamma fraction did not converge at a $a, x $x"
}

# Lanczos, g 7
proc log_gamma {x} {
    set coefficients {0.99999999999980993 676.5203681218851 -1259.1392167224028 771.32342877765313
        -176.61502916214059 12.507343278686905 -0.13857109526572012 9.9843695780195716e-6
        1.5056327351493116e-7}
    set x [expr {$x - 1.0}]
    set sum [lindex $coefficients 0]
    for {set k 1} {$k < 9} {incr k} {
        set sum [expr {$sum + [lindex $coefficients $k] / ($x + $k)}]
    }
    set t [expr {$x + 7.5}]
    return [expr {0.5 * log(2.0 * acos(-1)) + ($x + 0.5) * log($t) - $t + log($sum)}]
}

proc chi2_below {dof x} {
    return [gamma_lower [expr {$dof / 2.0}] [expr {$x / 2.0}]]
}

proc chi2_threshold {dof confidence} {
    set low 0.0
    set high [expr {$dof + 60.0}]
    for {set round 0} {$round < 200} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[chi2_below $dof $middle] < $confidence} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Probability that a noisy file with noncentrality lambda (its chi2
# without noise) passes the threshold, a Poisson mixture of central
# distributions
proc chi2_noncentral_above {dof lambda x} {
    set half [expr {$lambda / 2.0}]
    set weight [expr {exp(-$half)}]
    set sum 0.0
    set total 0.0
    for {set j 0} {$j < 400} {incr j} {
        if {$j > 0} {
            set weight [expr {$weight * $half / $j}]
        }
        set sum [expr {$sum + $weight * (1.0 - [chi2_below [expr {$dof + 2 * $j}] $x])}]
        set total [expr {$total + $weight}]
        if {$j > $half && 1.0 - $total < 1e-12} break
    }
    return $sum
}

# ------------------------------------------------------------------
# table surfaces
# ------------------------------------------------------------------
# Values and Jacobian rows of several rings at one pair with the
# product's Lagrange weights, computed once for all rings. The study
# checks these against ::hedrift::inverse::bicubic before any use.
proc surface {mode names pair} {
    lassign $pair x y
    lassign [::hedrift::inverse::weights $::axis $x] wx sx
    lassign [::hedrift::inverse::weights $::axis $y] wy sy
    set values {}
    set rows {}
    foreach name $names {
        set value 0.0
        set dx 0.0
        set dy 0.0
        foreach row $::surfaces($mode,$name) a $wx da $sx {
            foreach entry $row b $wy db $sy {
                set value [expr {$value + $entry * $a * $b}]
                set dx    [expr {$dx + $entry * $da * $b}]
                set dy    [expr {$dy + $entry * $a * $db}]
            }
        }
        lappend values $value
        lappend rows [list $dx $dy]
    }
    return [list $values $rows]
}

proc chi2_of {values measured sigmas} {
    set sum 0.0
    foreach value $values target $measured sigma $sigmas {
        set sum [expr {$sum + (($value - $target) / $sigma) ** 2}]
    }
    return $sum
}

proc clamp {value} {
    return [expr {min(max($value, $::axisLow), $::axisHigh)}]
}

# Weighted least squares on one mode's tables, Gauss-Newton from the
# start pair with the step halved while chi2 grows, kept on the table
# as the product's table estimate is. Returns {pair chi2 edge}.
proc fit {mode names measured sigmas start} {
    set pair $start
    lassign [surface $mode $names $pair] values rows
    set chi2 [chi2_of $values $measured $sigmas]
    for {set round 0} {$round < 100} {incr round} {
        set weighted [lmap row $rows sigma $sigmas {
            list [expr {[lindex $row 0] / $sigma}] [expr {[lindex $row 1] / $sigma}]
        }]
        set residual [lmap value $values target $measured sigma $sigmas {expr {($value - $target) / $sigma}}]
        lassign [::hedrift::inverse::step $weighted $residual] dp dn
        set scale 1.0
        for {set halving 0} {$halving < 30} {incr halving} {
            set next [list [clamp [expr {[lindex $pair 0] + $scale * $dp}]] \
                           [clamp [expr {[lindex $pair 1] + $scale * $dn}]]]
            lassign [surface $mode $names $next] nextValues nextRows
            set nextChi2 [chi2_of $nextValues $measured $sigmas]
            if {$nextChi2 <= $chi2} break
            set scale [expr {$scale / 2.0}]
        }
        if {$nextChi2 > $chi2} break
        set moved [expr {hypot([lindex $next 0] - [lindex $pair 0], [lindex $next 1] - [lindex $pair 1])}]
        set pair $next
        set values $nextValues
        set rows $nextRows
        set chi2 $nextChi2
        if {$moved < 1e-6} break
    }
    if {$round >= 100} {
        ::hedrift::fail "fit on the $mode tables still moving after 100 steps from $start"
    }
    set edge 0
    foreach value $pair {
        if {$value <= $::axisLow + 1e-9 || $value >= $::axisHigh - 1e-9} {
            set edge 1
        }
    }
    return [list $pair $chi2 $edge]
}

# ------------------------------------------------------------------
# figures of a ring set
# ------------------------------------------------------------------
proc sigmas_of {names stated} {
    return [lmap name $names {expr {hypot(sqrt(2.0) * $stated, [dict get $::precision $name])}}]
}

# largest propagated uncertainty (mV) and condition number over the
# pairs, in both modes
proc spread {names points sigmas} {
    set uncertainty 0.0
    set condition 0.0
    foreach mode $::modes {
        foreach pair $points {
            set rows [lmap name $names {set ::gradient($mode,$name,$pair)}]
            lassign [::hedrift::inverse::singular $rows] largest smallest
            set condition [expr {max($condition, $largest / $smallest)}]
            foreach value [::hedrift::inverse::propagate $rows $sigmas] {
                set uncertainty [expr {max($uncertainty, $value)}]
            }
        }
    }
    return [list $uncertainty $condition]
}

# Files aged in one mode and solved on the other mode's tables, both
# directions. Returns a list of {aged pair answer error chi2 edge},
# error the larger miss of the two shifts (mV).
proc mode_cases {names points sigmas} {
    set indices [lmap name $names {lsearch -exact $::names $name}]
    set cases {}
    foreach {aged solved} {uniform duty duty uniform} {
        foreach pair $points {
            set measured [lmap index $indices {lindex $::truth($aged,$pair) $index}]
            lassign [fit $solved $names $measured $sigmas $pair] answer chi2 edge
            set error [expr {max(abs([lindex $answer 0] - [lindex $pair 0]), abs([lindex $answer 1] - [lindex $pair 1]))}]
            lappend cases [list $aged $pair $answer $error $chi2 $edge]
        }
    }
    return $cases
}

# Residual test at one threshold: worst error it lets through, least
# error it catches, least chi2 over threshold among errors at or above
# the bound, and the count of such errors let through. Answers on the
# table's edge are counted apart, because the product's solve leaves
# the table there.
proc detection {cases threshold} {
    set worst 0.0
    set least ""
    set margin ""
    set missed 0
    set edges 0
    foreach case $cases {
        lassign $case aged pair answer error chi2 edge
        if {$edge} {
            incr edges
            continue
        }
        if {$chi2 <= $threshold} {
            set worst [expr {max($worst, $error)}]
        } elseif {$least eq "" || $error < $least} {
            set least $error
        }
        if {$error >= $::modeBound} {
            set ratio [expr {$chi2 / $threshold}]
            if {$margin eq "" || $ratio < $margin} {
                set margin $ratio
            }
            if {$chi2 <= $threshold} {
                incr missed
            }
        }
    }
    return [dict create worst $worst least $least margin $margin missed $missed edges $edges]
}

# Stated uncertainty on each frequency (relative) at which every mode
# error of the bound or more exceeds the 95% threshold, by bisection
# between 0 and the study's own; "none" when the runs' precision alone
# is too large
proc stated_limit {names points} {
    if {![detects $names $points 0.0]} {
        return none
    }
    if {[detects $names $points $::stated]} {
        return $::stated
    }
    set low 0.0
    set high $::stated
    for {set round 0} {$round < 9} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[detects $names $points $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc detects {names points stated} {
    set threshold $::thresholds([expr {[llength $names] - 2}],0.95)
    set result [detection [mode_cases $names $points [sigmas_of $names $stated]] $threshold]
    return [expr {[dict get $result margin] eq "" || [dict get $result margin] > 1.0}]
}

proc percent {value} {
    return [format %.4f [expr {100.0 * $value}]]
}

# ------------------------------------------------------------------
# rings and tables
# ------------------------------------------------------------------
set corner  [::hedrift::corner $cornerName]
set duty    [dict create policy duty law [::hedrift::root $lawPath]]
set uniform [dict create policy uniform]
set rings   [::hedrift::inverse::prepare $paths $corner $duty]
set tables(duty)    [::hedrift::inverse::tables $rings $corner $duty]
set tables(uniform) [::hedrift::inverse::tables $rings $corner $uniform]

set names [lmap ring $rings {dict get $ring name}]
set precision {}
foreach ring $rings {
    dict set precision [dict get $ring name] [dict get $ring precision]
}
set first   [dict get $tables(duty) [lindex $names 0]]
set axis    [dict get $first axis_p]
set axisLow  [lindex $axis 0]
set axisHigh [lindex $axis end]
foreach mode $modes {
    foreach name $names {
        set table [dict get $tables($mode) $name]
        if {[dict get $table axis_p] ne $axis || [dict get $table axis_n] ne $axis} {
            ::hedrift::fail "ring $name: the $mode table has another grid"
        }
        set surfaces($mode,$name) [dict get $table values]
    }
}

# the study's surface against the product's bicubic
foreach mode $modes {
    foreach pair [list {0 0} {17.5 93.25} {61 3} {120 120} $checkPair] {
        lassign [surface $mode $names $pair] values rows
        foreach name $names value $values row $rows {
            set product [::hedrift::inverse::bicubic [dict get $tables($mode) $name] {*}$pair]
            foreach mine [list $value {*}$row] theirs $product {
                if {abs($mine - $theirs) > 1e-12 * max(1.0, abs($theirs))} {
                    ::hedrift::fail "surface of $name ($mode) at $pair: $mine against bicubic $theirs"
                }
            }
        }
    }
}

# evaluation pairs
set planted [lmap {dvthP dvthN} $::hedrift::inverse::planted {list $dvthP $dvthN}]
set fine {}
foreach dvthP $interior {
    foreach dvthN $interior {
        lappend fine [list $dvthP $dvthN]
    }
}
set rough {}
foreach dvthP $coarse {
    foreach dvthN $coarse {
        lappend rough [list $dvthP $dvthN]
    }
}
set everywhere [lsort -unique [concat $planted $fine]]
foreach mode $modes {
    foreach pair $everywhere {
        lassign [surface $mode $names $pair] values rows
        set truth($mode,$pair) $values
        foreach name $names row $rows {
            set gradient($mode,$name,$pair) $row
        }
    }
}

# thresholds against the printed tables of the distribution
set known {1,0.95 3.841 1,0.99 6.635 3,0.95 7.815 3,0.99 11.345 4,0.95 9.488 4,0.99 13.277 5,0.95 11.070 5,0.99 15.086}
foreach size [concat [llength $presentPaths] $sizes] {
    foreach confidence $confidences {
        set dof [expr {$size - 2}]
        set thresholds($dof,$confidence) [chi2_threshold $dof $confidence]
        if {[dict exists $known $dof,$confidence]
                && abs($thresholds($dof,$confidence) - [dict get $known $dof,$confidence]) > 0.001} {
            ::hedrift::fail "chi2 threshold $dof,$confidence: $thresholds($dof,$confidence) against [dict get $known $dof,$confidence]"
        }
    }
}

# The probability of a noisy file against a drawn sample at one
# point, fixed seed
set sampleDof    3
set sampleShift  10.0
set sampleLimit  $thresholds($sampleDof,0.95)
set sampleSeries [chi2_noncentral_above $sampleDof $sampleShift $sampleLimit]
expr {srand(20240)}
set above 0
set draws 20000
for {set draw 0} {$draw < $draws} {incr draw} {
    set sum 0.0
    for {set term 0} {$term < $sampleDof} {incr term} {
        set normal [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand())}]
        if {$term == 0} {
            set normal [expr {$normal + sqrt($sampleShift)}]
        }
        set sum [expr {$sum + $normal * $normal}]
    }
    if {$sum > $sampleLimit} {
        incr above
    }
}
set sampleDrawn [expr {double($above) / $draws}]
if {abs($sampleDrawn - $sampleSeries) > 0.01} {
    ::hedrift::fail "noncentral chi2 above [format %.3f $sampleLimit]: series $sampleSeries, $draws draws $sampleDrawn"
}

# ------------------------------------------------------------------
# direct runs
# ------------------------------------------------------------------
# rows at the check pair by central differences of direct runs
lassign $checkPair checkP checkN
set stencil [list [list [expr {$checkP - $checkStep}] $checkN] [list [expr {$checkP + $checkStep}] $checkN] \
                  [list $checkP [expr {$checkN - $checkStep}]] [list $checkP [expr {$checkN + $checkStep}]]]
foreach mode $modes {
    set options [expr {$mode eq "duty" ? $duty : $uniform}]
    set found [::hedrift::inverse::frequencies $rings $corner $stencil $options]
    foreach name $names {
        set fresh [dict get $tables($mode) $name fresh]
        lassign [dict get $found $name] lowP highP lowN highN
        set differences($mode,$name) [list [expr {($highP - $lowP) / $fresh / (2.0 * $checkStep)}] \
                                           [expr {($highN - $lowN) / $fresh / (2.0 * $checkStep)}]]
    }
}

# Seconds a run, from a fresh and a slowest deck of each ring in a
# cache of their own, so that nothing comes from the shared cache
set savedCache [expr {[info exists ::env(HEDRIFT_CACHE)] ? $::env(HEDRIFT_CACHE) : ""}]
set timingCache [::hedrift::build inverse_study_timing_[pid]]
file delete -force $timingCache
set ::env(HEDRIFT_CACHE) $timingCache
set ::hedrift::pool::durations {}
set timingError [catch {::hedrift::inverse::frequencies $rings $corner {{0 0} {120 120}} $uniform} timingResult]
set ::env(HEDRIFT_CACHE) $savedCache
file delete -force $timingCache
if {$timingError} {
    ::hedrift::fail "timing runs: $timingResult"
}
foreach name $names {
    set taken [lmap entry $::hedrift::pool::durations {
        if {![string match $name/* [lindex $entry 0]]} continue
        lindex $entry 1
    }]
    if {[llength $taken] != 2} {
        ::hedrift::fail "ring $name: [llength $taken] timing runs recorded, not 2"
    }
    dict set seconds $name [expr {([lindex $taken 0] + [lindex $taken 1]) / 2.0}]
}

# distinct decks a ring in CI: probe, half-step and second-start runs,
# the fresh point (also the precision base run) and 15 aged points in
# each mode
set decksRing [expr {3 + 1 + 2 * ([llength $axis] * [llength $axis] - 1)}]

# ------------------------------------------------------------------
# every subset
# ------------------------------------------------------------------
set rated {}
foreach size $sizes {
    set dof [expr {$size - 2}]
    foreach subset [combinations $names $size] {
        set sigmas [sigmas_of $subset $stated]
        lassign [spread $subset $planted $sigmas] plantedU plantedCondition
        lassign [spread $subset $fine $sigmas] interiorU interiorCondition
        set cases [mode_cases $subset [concat $planted $rough] $sigmas]
        set result [dict create names $subset size $size planted_u $plantedU interior_u $interiorU \
                        condition [expr {max($plantedCondition, $interiorCondition)}] \
                        seconds [expr {$decksRing * [::tcl::mathop::+ {*}[lmap name $subset {dict get $seconds $name}]]}]]
        foreach confidence $confidences {
            dict set result detection,$confidence [detection $cases $thresholds($dof,$confidence)]
        }
        lappend rated $result
    }
}

# A set is admitted when its uncertainty is within the limit at the
# planted pairs and over the interior, and its condition number below
# the limit; admitted sets rank by the least chi2 over threshold (95%)
# among mode errors of the bound or more, then by fewer rings.
proc admitted {result} {
    expr {[dict get $result planted_u] <= $::hedrift::inverse::uncertaintyLimit
          && [dict get $result interior_u] <= $::hedrift::inverse::uncertaintyLimit
          && [dict get $result condition] < $::hedrift::inverse::conditionLimit}
}
proc margin_of {result} {
    set margin [dict get $result detection,0.95 margin]
    return [expr {$margin eq "" ? 1e9 : $margin}]
}
proc ranking {a b} {
    set order [expr {[admitted $b] - [admitted $a]}]
    if {$order} {
        return $order
    }
    set difference [expr {[margin_of $b] - [margin_of $a]}]
    if {$difference != 0} {
        return [expr {$difference > 0 ? 1 : -1}]
    }
    return [expr {[dict get $a size] - [dict get $b size]}]
}
set ranked [lsort -command ranking $rated]
set chosen [lindex $ranked 0]
if {![admitted $chosen]} {
    ::hedrift::fail "no subset keeps the uncertainty and condition limits at the planted pairs and over the interior"
}

# the listed sets on the fine grid
set finest {}
foreach size $sizes {
    set count 0
    foreach result $ranked {
        if {[dict get $result size] != $size} continue
        if {[incr count] > $listed} break
        set subset [dict get $result names]
        set sigmas [sigmas_of $subset $stated]
        set cases [mode_cases $subset $everywhere $sigmas]
        set dof [expr {$size - 2}]
        foreach confidence $confidences {
            dict set result fine,$confidence [detection $cases $thresholds($dof,$confidence)]
        }
        dict set result cases $cases
        lappend finest $result
    }
}
set chosenNames [dict get $chosen names]
foreach result $finest {
    if {[dict get $result names] eq $chosenNames} {
        set chosen $result
    }
}

# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------
set commit [string trim [exec git -C [::hedrift::root] rev-parse --short HEAD]]
set dirty  [expr {[string trim [exec git -C [::hedrift::root] status --porcelain --untracked-files=no]] eq "" ? "" : " with uncommitted changes"}]
say "# inverse base ring set study, written by `HEDRIFT_CACHE=/work/wt/cache taskset -c 4-7 tclsh bench/inverse_study.tcl $workers`"
say "# commit $commit$dirty; corner $cornerName, sense supply [dict get [lindex $rings 0] sense_supply] V, law $lawPath, shifts in mV"
say "# stated uncertainty [percent $stated]% on each frequency, so a ring's sigma is hypot(sqrt(2) x [percent $stated]%, its precision)"
say ""

say "## 1. Candidates"
say "Every ring was prepared by ::hedrift::inverse::prepare and tabulated by ::hedrift::inverse::tables with the duty policy"
say "(law above) and the uniform policy. Slowest is the longest period of the table over the fresh period; a deck measures up to"
say "[format %.3f [expr {$::hedrift::inverse::margin / 0.85}]] times the fresh period (margin $::hedrift::inverse::margin). Seconds are one ngspice run on one core, mean of the fresh and the"
say "uniform 120/120 deck, run without the cache."
say [format "%-20s %-48s %-28s %9s %10s %9s %8s %8s" ring cells wire fresh_ns precision sigma_% slowest seconds]
foreach ring $rings {
    set name [dict get $ring name]
    set description [dict get $ring description]
    set slowest 0.0
    foreach mode $modes {
        foreach row [dict get $tables($mode) $name values] {
            foreach value $row {
                set slowest [expr {max($slowest, 1.0 / (1.0 + $value))}]
            }
        }
    }
    say [format "%-20s %-48s %-28s %9.4f %10.2e %9.4f %8.3f %8.2f" [short $name] [dict get $description cells] \
             [dict get $description wire] [dict get $ring fresh] [dict get $ring precision] \
             [expr {100.0 * [lindex [sigmas_of [list $name] $stated] 0]}] $slowest [dict get $seconds $name]]
}
say ""

say "## 2. Jacobian rows at $checkP/$checkN mV (relative frequency shift per mV, x1e-3)"
say "Table rows are the bicubic derivatives; direct rows are central differences of ngspice runs $checkStep mV either side."
say "Ratio is the uniform row over the duty row, which is 0.5^-n (p [format %.3f [expr {0.5 ** -0.16}]], n [format %.3f [expr {0.5 ** -0.2}]]) for a ring"
say "whose transistors all switch and nearer 1 where tied-on transistors share the stack."
say [format "%-20s %8s %8s %8s %8s %8s %8s %8s %8s %7s %7s %8s %8s" ring duty_p duty_n direct_p direct_n uni_p uni_n direct_p direct_n ratio_p ratio_n angle_d angle_u]
set worstDifference 0.0
foreach name $names {
    set fields {}
    foreach mode $modes {
        set table $gradient($mode,$name,$checkPair)
        lappend fields {*}[lmap value $table {expr {1e3 * $value}}] {*}[lmap value $differences($mode,$name) {expr {1e3 * $value}}]
        foreach mine $table theirs $differences($mode,$name) {
            set worstDifference [expr {max($worstDifference, abs($mine / $theirs - 1.0))}]
        }
    }
    lassign $gradient(duty,$name,$checkPair) dutyP dutyN
    lassign $gradient(uniform,$name,$checkPair) uniformP uniformN
    say [format "%-20s %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %7.4f %7.4f %8.1f %8.1f" [short $name] {*}$fields \
             [expr {$uniformP / $dutyP}] [expr {$uniformN / $dutyN}] \
             [expr {atan2($dutyN, $dutyP) * 180 / acos(-1)}] [expr {atan2($uniformN, $uniformP) * 180 / acos(-1)}]]
}
set ratios {}
foreach name $names {
    lassign $gradient(duty,$name,$checkPair) dutyP dutyN
    lassign $gradient(uniform,$name,$checkPair) uniformP uniformN
    lappend ratios [list [expr {$uniformP / $dutyP}] [expr {$uniformN / $dutyN}]]
}
set ratiosP [lsort -real [lmap ratio $ratios {lindex $ratio 0}]]
set ratiosN [lsort -real [lmap ratio $ratios {lindex $ratio 1}]]
say "The uniform-over-duty ratios span [format %.4f [lindex $ratiosP 0]] to [format %.4f [lindex $ratiosP end]] for p and [format %.4f [lindex $ratiosN 0]] to [format %.4f [lindex $ratiosN end]] for n."
say "A file in the wrong mode looks like the right mode at shifts scaled by these ratios, and only their spread from ring"
say "to ring, less what the two fitted shifts take up, is left for the residual."
say "Largest difference of a table row from its direct row: [format %.2f [expr {100.0 * $worstDifference}]]%."
if {$worstDifference > 0.05} {
    ::hedrift::fail "a table row differs from its direct-run row by [format %.2f [expr {100.0 * $worstDifference}]]%, more than 5%"
}
say ""

say "## 3. Chi-square thresholds"
say "Thresholds of the residual test, rings - 2 degrees of freedom, computed here and checked against the printed"
say "tables of the distribution."
say "The probability that a noisy file exceeds a threshold (section 6) is a Poisson sum of central distributions; at"
say "$sampleDof degrees of freedom and a chi2 of $sampleShift without noise it gives [format %.4f $sampleSeries] against [format %.4f $sampleDrawn] from $draws drawn files."
say [format "%-6s %-4s %10s %10s" rings dof 95% 99%]
foreach size [concat [llength $presentPaths] $sizes] {
    set dof [expr {$size - 2}]
    say [format "%-6d %-4d %10.3f %10.3f" $size $dof $thresholds($dof,0.95) $thresholds($dof,0.99)]
}
say ""

proc figure {value {form %.2f}} {
    if {$value eq ""} {
        return -
    }
    return [format $form $value]
}

say "## 4. Best subsets"
say "Every subset of [join $sizes {, }] rings was rated on the tables. U is the largest propagated uncertainty of either shift"
say "in either mode (mV), at the planted pairs and over the interior ([lindex $interior 0] to [lindex $interior end] mV every 10 mV). cond is the largest"
say "condition number. A mode case is a file aged in one mode at a true pair and solved on the other mode's tables by"
say "weighted least squares; error is the larger miss of the two shifts. worst is the largest error the residual test"
say "lets through, least the smallest error it catches, margin the least chi2 over threshold among errors of $modeBound mV or"
say "more (above 1 means all are caught), missed the count of those let through; edge counts answers on the table's edge,"
say "left out. Sets are ranked on the planted pairs and a 20 mV grid; the listed ones were rated again on the 10 mV grid, whose"
say "figures are shown. CPU is the seconds of the $decksRing distinct decks a ring for one core."
say [format "%-80s %6s %6s %5s | %6s %6s %6s %4s | %6s %6s %6s %4s | %4s %5s %6s" \
         rings U_pl U_in cond worst95 least95 marg95 miss worst99 least99 marg99 miss edge runs CPU_s]
foreach result $finest {
    set fine95 [dict get $result fine,0.95]
    set fine99 [dict get $result fine,0.99]
    say [format "%-80s %6.3f %6.3f %5.2f | %6.2f %6s %6s %4d | %6.2f %6s %6s %4d | %4d %5d %6.0f" \
             [join [lmap name [dict get $result names] {short $name}] " "] \
             [dict get $result planted_u] [dict get $result interior_u] [dict get $result condition] \
             [dict get $fine95 worst] [figure [dict get $fine95 least]] [figure [dict get $fine95 margin] %.3f] [dict get $fine95 missed] \
             [dict get $fine99 worst] [figure [dict get $fine99 least]] [figure [dict get $fine99 margin] %.3f] [dict get $fine99 missed] \
             [dict get $fine95 edges] [expr {$decksRing * [dict get $result size]}] [dict get $result seconds]]
}
say ""

# the present base set on the same figures
set presentNames [lrange $names 0 [expr {[llength $presentPaths] - 1}]]
set presentSigmas [sigmas_of $presentNames $stated]
lassign [spread $presentNames $planted $presentSigmas] presentPlanted presentPlantedCondition
lassign [spread $presentNames $fine $presentSigmas] presentInterior presentInteriorCondition
set presentCases [mode_cases $presentNames $everywhere $presentSigmas]
set presentDof [expr {[llength $presentNames] - 2}]
set present95 [detection $presentCases $thresholds($presentDof,0.95)]
say "The present base set ([join [lmap name $presentNames {short $name}] {, }]) on the same figures gives U [format %.3f $presentPlanted] mV at"
say "the planted pairs and [format %.3f $presentInterior] mV over the interior, cond [format %.2f [expr {max($presentPlantedCondition, $presentInteriorCondition)}]], and at 95% (threshold"
say "[format %.3f $thresholds($presentDof,0.95)]) worst [format %.2f [dict get $present95 worst]] mV, least [figure [dict get $present95 least]] mV, margin [figure [dict get $present95 margin] %.3f], missed [dict get $present95 missed]."
say ""
set admittedCount 0
set detectedCount 0
foreach result $rated {
    if {[admitted $result]} {
        incr admittedCount
        if {[dict get $result detection,0.95 missed] == 0} {
            incr detectedCount
        }
    }
}
say "Of [llength $rated] subsets, $admittedCount keep U within $::hedrift::inverse::uncertaintyLimit mV at the planted pairs and over the interior and cond"
say "below $::hedrift::inverse::conditionLimit; $detectedCount of those catch every mode error of $modeBound mV or more at 95% on the 20 mV grid."
say ""

say "## 5. Stated uncertainty for the residual test"
say "The largest stated uncertainty on each frequency at which every mode error of $modeBound mV or more exceeds the 95%"
say "threshold, by bisection on the planted pairs and the 10 mV grid; none means the runs' precision alone is too large."
say [format "%-80s %12s" rings stated_%]
foreach size $sizes {
    set count 0
    foreach result $finest {
        if {[dict get $result size] != $size || [incr count] > 3} continue
        set limit [stated_limit [dict get $result names] $everywhere]
        say [format "%-80s %12s" [join [lmap name [dict get $result names] {short $name}] " "] \
                 [expr {$limit eq "none" ? "none" : [percent $limit]}]]
        if {[dict get $result names] eq $chosenNames} {
            set chosenLimit $limit
        }
    }
}
say ""

# the chosen set in detail
set chosenSigmas [sigmas_of $chosenNames $stated]
set dof [expr {[llength $chosenNames] - 2}]
say "## 6. Chosen set: [join [lmap name $chosenNames {short $name}] {, }]"
say "Propagated uncertainty (mV) and condition number at the planted pairs, tables of each mode."
say [format "%-10s %8s %8s %7s %8s %8s %7s" pair duty_p duty_n cond uni_p uni_n cond]
foreach pair $planted {
    set fields {}
    foreach mode $modes {
        set rowsSet [lmap name $chosenNames {set gradient($mode,$name,$pair)}]
        lassign [::hedrift::inverse::singular $rowsSet] largest smallest
        lappend fields {*}[::hedrift::inverse::propagate $rowsSet $chosenSigmas] [expr {$largest / $smallest}]
    }
    say [format "%-10s %8.3f %8.3f %7.2f %8.3f %8.3f %7.2f" [join $pair /] {*}$fields]
}
say ""
say "Mode cases at the planted pairs: answer on the other mode's tables, error, chi2 and the probability that a noisy file"
say "(sigmas as stated) exceeds the 95% threshold of [format %.3f $thresholds($dof,0.95)]."
say "An answer on the table's edge (edge yes) stands where the product's solve would leave the table. Every other answer"
say "was checked to be a minimum: chi2 is no lower 0.2 mV away along either shift."
say [format "%-10s %-18s %16s %7s %8s %7s %5s" pair aged answer error chi2 caught edge]
foreach case [dict get $chosen cases] {
    lassign $case aged pair answer error chi2 edge
    if {$pair ni $planted} continue
    set solved [expr {$aged eq "duty" ? "uniform" : "duty"}]
    if {!$edge} {
        set measured [lindex [surface $aged $chosenNames $pair] 0]
        foreach offset {{0.2 0} {-0.2 0} {0 0.2} {0 -0.2}} {
            set near [lmap value $answer step $offset {expr {$value + $step}}]
            set nearChi2 [chi2_of [lindex [surface $solved $chosenNames $near] 0] $measured $chosenSigmas]
            if {$nearChi2 < $chi2 - 1e-9} {
                ::hedrift::fail "mode case $pair ($aged): chi2 $nearChi2 at $near is below $chi2 at the answer $answer"
            }
        }
    }
    say [format "%-10s %-18s %16s %7.2f %8.3f %7.3f %5s" [join $pair /] "$aged as $solved" \
             [format %.2f/%.2f {*}$answer] $error $chi2 [chi2_noncentral_above $dof $chi2 $thresholds($dof,0.95)] \
             [expr {$edge ? "yes" : "no"}]]
}
say ""

# a second solve from direct runs of the aged rings
set chosenRings [lmap ring $rings {
    if {[dict get $ring name] ni $chosenNames} continue
    set ring
}]
set checks [list [lindex $planted 0] [lindex $planted 2] $checkPair]
say "Direct runs: each ring of the set aged at a pair in one mode by ngspice, relative to its table's fresh frequency, solved"
say "on the other mode's tables, against the same case from the tables."
say [format "%-10s %-18s %16s %16s %9s %9s" pair aged direct table chi2_dir chi2_tab]
foreach aged $modes {
    set solved [expr {$aged eq "duty" ? "uniform" : "duty"}]
    set options [expr {$aged eq "duty" ? $duty : $uniform}]
    set found [::hedrift::inverse::frequencies $chosenRings $corner $checks $options]
    set index -1
    foreach pair $checks {
        incr index
        set measured [lmap name $chosenNames {
            expr {[lindex [dict get $found $name] $index] / [dict get $tables($aged) $name fresh] - 1.0}
        }]
        lassign [fit $solved $chosenNames $measured $chosenSigmas $pair] direct directChi2
        set tableMeasured [lindex [surface $aged $chosenNames $pair] 0]
        lassign [fit $solved $chosenNames $tableMeasured $chosenSigmas $pair] table tableChi2
        set miss [expr {max(abs([lindex $direct 0] - [lindex $table 0]), abs([lindex $direct 1] - [lindex $table 1]))}]
        if {$miss > 0.5} {
            ::hedrift::fail "mode case $pair ($aged): direct runs give $direct, the tables $table"
        }
        say [format "%-10s %-18s %16s %16s %9.3f %9.3f" [join $pair /] "$aged as $solved" \
                 [format %.3f/%.3f {*}$direct] [format %.3f/%.3f {*}$table] $directChi2 $tableChi2]
    }
}
say ""

# ------------------------------------------------------------------
# choice
# ------------------------------------------------------------------
set chosen95 [dict get $chosen fine,0.95]
set chosen99 [dict get $chosen fine,0.99]
say "## 7. Choice"
say "The chosen set is [join [lmap name $chosenNames {short $name}] {, }] ([llength $chosenNames] rings), the admitted set with the"
say "largest chi2 margin. Its largest propagated uncertainty at [percent $stated]% is [format %.3f [dict get $chosen planted_u]] mV at the planted pairs and"
say "[format %.3f [dict get $chosen interior_u]] mV over the interior, and its condition number stays below [format %.2f [dict get $chosen condition]]."
if {[dict get $chosen95 missed] == 0} {
    say "Every mode error of $modeBound mV or more exceeds the 95% threshold of [format %.3f $thresholds($dof,0.95)] (least ratio"
    say "[figure [dict get $chosen95 margin] %.3f])."
} else {
    say "The residual test does not meet its requirement with this or any admitted set at [percent $stated]%. At 95%"
    say "(threshold [format %.3f $thresholds($dof,0.95)]) it lets mode errors up to [format %.2f [dict get $chosen95 worst]] mV through and catches none below"
    say "[figure [dict get $chosen95 least]] mV; [dict get $chosen95 missed] cases of $modeBound mV or more are missed, the least chi2 among them being"
    say "[figure [dict get $chosen95 margin] %.3f] of the threshold. At 99% (threshold [format %.3f $thresholds($dof,0.99)]) the worst error let through is [format %.2f [dict get $chosen99 worst]] mV."
    if {[info exists chosenLimit] && $chosenLimit eq "none"} {
        say "The requirement does not hold for this set at any stated uncertainty, because the runs' precision alone lets"
        say "such errors through."
    } elseif {[info exists chosenLimit]} {
        say "The requirement holds for this set at a stated uncertainty of [percent $chosenLimit]% or less on each frequency."
    }
}
set cases 0
foreach case [dict get $chosen cases] {
    if {![lindex $case 5]} {
        incr cases
    }
}
say "Under the rule of the design that refuses a file when both modes fit and their shifts differ by more than $modeBound mV,"
say "the [dict get $chosen95 missed] missed cases of the $cases on the 10 mV grid and the planted pairs would be refused, not answered"
say "wrongly. A file at those shifts is refused whatever its label, because its solve in either mode fits."
set best {}
foreach result $finest {
    if {![dict exists $best [dict get $result size]] && [admitted $result]} {
        dict set best [dict get $result size] $result
    }
}
say "The best admitted set of each size, with U over the interior, the 95% margin and the one-core seconds:"
dict for {size result} $best {
    say [format "  %d rings: %s, %.3f mV, %s, %.0f s" $size [join [lmap name [dict get $result names] {short $name}] {, }] \
             [dict get $result interior_u] [figure [dict get $result fine,0.95 margin] %.3f] [dict get $result seconds]]
}
say "Its CI cost is [expr {$decksRing * [llength $chosenNames]}] distinct decks ([expr {(2 * [llength $axis] * [llength $axis] + 4) * [llength $chosenNames]}] runs counted with the shared fresh points)"
say "and [format %.0f [dict get $chosen seconds]] s on one core."

::hedrift::write_text $reportPath "[join $lines \n]\n"
puts "wrote $reportPath"
