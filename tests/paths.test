# ------------------------------------------------------------------
# paths.test  timed-path gate of rings and chains
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set env(HEDRIFT_BUILD) [::hedrift::root build tests paths]
file delete -force $env(HEDRIFT_BUILD)

proc made_row {name error {corner tt_025C_1v80} {figure period}} {
    set transient 1.0
    return [::hedrift::paths::row [dict create corner $corner name $name kind ring readback_ps 0.0] \
                $figure [expr {$transient * (1.0 + $error)}] $transient]
}

proc timed_row {corner name tables transient {figure period}} {
    return [::hedrift::paths::row [dict create corner $corner name $name kind ring readback_ps 0.0] \
                $figure $tables $transient]
}

# A fresh and an aged row whose transient shift is 0.1 ns and whose
# tables' shift is off it by error; both rows lie within 1% of their runs.
proc shift_pair {name error {set ci}} {
    set fresh [timed_row tt_025C_1v80 $name 1.0 1.0]
    set aged  [timed_row tt_025C_1v80_aged_p50_n20 $name [expr {1.0 + 0.1 * (1.0 + $error)}] 1.1]
    lmap row [list $fresh $aged] {dict set row set $set}
}

proc shift_figures {shift} {
    list [dict get $shift fresh] [dict get $shift aged] [dict get $shift name] [dict get $shift figure] \
        [format %.4f [dict get $shift tables_shift]] [format %.4f [dict get $shift transient_shift]] \
        [format %+.2f [expr {100.0 * [dict get $shift error]}]]
}

# ------------------------------------------------------------------
# rows and bound
# ------------------------------------------------------------------
test paths-bound {9.99% passes and 10.01% fails, on either side} -body {
    lmap error {0.0999 0.1001 -0.0999 -0.1001} {dict get [made_row r $error] pass}
} -result {1 0 1 0}

test paths-error-sense {the error is the tables' figure over the transient one, less one} -body {
    set row [::hedrift::paths::row {corner c name n kind ring readback_ps 0} period 1.1 1.0]
    format %.4f [dict get $row error]
} -result 0.1000

test paths-worst {the row furthest from its run is picked in both orders} -body {
    set small [made_row small 0.02]
    set large [made_row large -0.05]
    list [dict get [::hedrift::paths::worst [list $small $large]] name] \
        [dict get [::hedrift::paths::worst [list $large $small]] name]
} -result {large large}

# ------------------------------------------------------------------
# judging
# ------------------------------------------------------------------
test paths-judge-pass {rows at +9.99% and at -9.99% pass} -body {
    list [dict get [::hedrift::paths::judge [list [made_row a 0.0999]] {}] rows] \
        [dict get [::hedrift::paths::judge [list [made_row b -0.0999]] {}] rows] \
        [dict get [::hedrift::paths::judge [list [made_row a 0.05] [made_row b -0.03]] {}] rows]
} -result {1 1 2}

test paths-judge-over {a row at +10.01% fails and is named} -body {
    list [catch {::hedrift::paths::judge [list [made_row b 0.1001]] {}} message] \
        [string match "*1 of 1 row(s) outside 10%*tt_025C_1v80 b period*+10.01%*" $message]
} -result {1 1}

test paths-judge-under {a row at -10.01% fails and is named} -body {
    list [catch {::hedrift::paths::judge [list [made_row b -0.1001]] {}} message] \
        [string match "*1 of 1 row(s) outside 10%*tt_025C_1v80 b period*-10.01%*" $message]
} -result {1 1}

test paths-judge-mixed {a passing and a failing row fail in both orders, naming the failing one} -body {
    set good [made_row good 0.05]
    set bad  [made_row bad -0.12 tt_025C_1v40 period]
    lmap rows [list [list $good $bad] [list $bad $good]] {
        list [catch {::hedrift::paths::judge $rows {}} message] \
            [string match "*1 of 2 row(s)*tt_025C_1v40 bad period*-12.00%*" $message] \
            [string match "*good*" $message]
    }
} -result {{1 1 0} {1 1 0}}

test paths-judge-every-miss {every row outside the bound is named} -body {
    set rows [list [made_row first 0.11] [made_row fine 0.0] [made_row second -0.2 tt_025C_1v40]]
    list [catch {::hedrift::paths::judge $rows {}} message] \
        [string match "*2 of 3 row(s)*tt_025C_1v80 first period*tt_025C_1v40 second period*" $message]
} -result {1 1}

test paths-judge-reported {a reported row outside the bound is not judged and is counted apart; a gated one is judged} -body {
    set reported [::hedrift::paths::row {corner c name n kind chain readback_ps 0} rise_nosdf 1.2 1.0 0]
    set gated    [::hedrift::paths::row {corner c name n kind chain readback_ps 0} rise_input 1.2 1.0]
    list [::hedrift::paths::judge [list [made_row a 0.05] $reported] {}] \
        [catch {::hedrift::paths::judge [list $reported $gated] {}}] \
        [catch {::hedrift::paths::judge [list $reported] {}} message] $message
} -result {{rows 1 reported 1 shifts 0 shifts_reported 0} 1 1 {timed paths: no gated row among 1}}

test paths-judge-empty {no rows fail} -body {
    list [catch {::hedrift::paths::judge {} {}} message] $message
} -result {1 {timed paths: no rows to judge}}

test paths-judge-garbled {a row whose error is not a number fails} -body {
    set row [made_row a 0.01]
    dict set row error 0.01x
    list [catch {::hedrift::paths::judge [list $row] {}} message] \
        [string match "*error of a is not a decimal number*" $message]
} -result {1 1}

test paths-summary {the summary gives gated and reported counts apart} -body {
    set reported [::hedrift::paths::row {corner c name n kind chain readback_ps 0} rise_nosdf 1.2 1.0 0]
    set rows [concat [shift_pair r 0.02] [list [made_row a 0.03] $reported]]
    ::hedrift::paths::summary [::hedrift::paths::judge $rows [::hedrift::paths::shifts $rows]]
} -result {timed paths: 3 gated row(s) within 10% and 1 gated ageing shift(s) within 10% of the transient shift; 1 row(s) and 0 shift(s) reported only}

test paths-misses-gone {the list of misses is gone} -body {
    file exists [::hedrift::root rings misses]
} -result 0

# ------------------------------------------------------------------
# CI corners
# ------------------------------------------------------------------
test paths-ci-corners {every CI corner built gives the CI list} -body {
    set built [dict keys [::hedrift::read_dict [::hedrift::root corners built.tcl]]]
    expr {[::hedrift::paths::set_corners ci $built] eq $::hedrift::paths::corners}
} -result 1

test paths-ci-corner-missing {a CI corner missing from the built list fails and is named} -body {
    set built [lsearch -all -inline -not -exact $::hedrift::paths::corners tt_025C_1v40_aged_p50_n20]
    list [catch {::hedrift::paths::set_corners ci [concat $built ss_100C_1v60]} message] \
        [string match "*tt_025C_1v40_aged_p50_n20 of the CI set not in corners/built.tcl*" $message]
} -result {1 1}

test paths-ci-corners-garbled {an empty or garbled built list fails} -body {
    list [catch {::hedrift::paths::set_corners ci {}}] \
        [catch {::hedrift::paths::set_corners ci "tt_025C_1v80 \{tt_025C_1v40"}] \
        [catch {::hedrift::paths::set_corners ci [list tt_025C_1v80 "tt 025C"]}]
} -result {1 1 1}

test paths-heldout-corners {the held-out set runs at the CI corners and at ss fresh and aged and ff fresh, every one built} -body {
    set built [dict keys [::hedrift::read_dict [::hedrift::root corners built.tcl]]]
    ::hedrift::paths::set_corners heldout $built
} -result {tt_025C_1v80 tt_025C_1v80_aged_p50_n20 tt_025C_1v40 tt_025C_1v40_aged_p50_n20 ss_100C_1v60 ss_100C_1v60_aged_p50_n20 ff_n40C_1v95}

test paths-heldout-corner-missing {a held-out corner missing from the built list fails and is named} -body {
    set built [lsearch -all -inline -not -exact $::hedrift::paths::heldout_corners ff_n40C_1v95]
    list [::hedrift::paths::set_corners ci $built] \
        [catch {::hedrift::paths::set_corners heldout $built} message] \
        [string match "*ff_n40C_1v95 of the held-out set not in corners/built.tcl*" $message]
} -result [list $::hedrift::paths::corners 1 1]

test paths-fanout-corners {the fan-out set runs at every built corner, in the built order, and refuses a garbled list} -body {
    set built [dict keys [::hedrift::read_dict [::hedrift::root corners built.tcl]]]
    list [expr {[::hedrift::paths::set_corners fanout $built] eq $built}] [llength $built] \
        [catch {::hedrift::paths::set_corners fanout [list tt_025C_1v80 "tt 025C"]}] \
        [catch {::hedrift::paths::set_corners fanout {}}]
} -result {1 7 1 1}

test paths-fanout-described {the fan-out set holds the two driven chains with four inputs a net} -body {
    lmap description [::hedrift::paths::descriptions fanout] {
        list [dict get $description name] [dict get $description fanout] [dict get $description driver] \
            [dict get $description sink]
    }
} -result {{fanout_mixed {4 0.002} {clkinv_8 0.002} {nand3_1 0.002}} {fanout_nand3_1 {4 0.002} {clkinv_8 0.002} {nand3_1 0.002}}}

test paths-unknown-set {a set that is not in the table fails} -body {
    list [catch {::hedrift::paths::set_corners other tt_025C_1v80} message] $message
} -result {1 {timed paths: no ring set 'other'}}

test paths-plan {each set takes its own corners, or every set the corners named; each corner runs once} -body {
    set built [dict keys [::hedrift::read_dict [::hedrift::root corners built.tcl]]]
    set sets [dict create ci {} heldout {}]
    set own [::hedrift::paths::plan $sets $built]
    set named [::hedrift::paths::plan $sets $built {ff_n40C_1v95 tt_025C_1v80}]
    list [expr {[dict get $own ci] eq $::hedrift::paths::corners}] \
        [expr {[::hedrift::paths::plan_corners $own] eq $::hedrift::paths::heldout_corners}] \
        $named [::hedrift::paths::plan_corners $named]
} -result {1 1 {ci {ff_n40C_1v95 tt_025C_1v80} heldout {ff_n40C_1v95 tt_025C_1v80}} {ff_n40C_1v95 tt_025C_1v80}}

# ------------------------------------------------------------------
# built libraries
# ------------------------------------------------------------------
test paths-built-library-missing {a corner without its built library fails} -setup {
    set saved $env(HEDRIFT_BUILD)
    set env(HEDRIFT_BUILD) [::hedrift::root build tests paths_nolib]
    file delete -force $env(HEDRIFT_BUILD)
} -body {
    set sets [dict create ci [list [::hedrift::ring::read [case_path ring_three.tcl]]]]
    list [catch {::hedrift::paths::built_libraries {ci ss_100C_1v60} $sets} message] \
        [string match "*no built library of ss_100C_1v60*run hedrift build*" $message]
} -cleanup {
    set env(HEDRIFT_BUILD) $saved
} -result {1 1}

test paths-built-library-cell {a built library without a cell that a ring of the set needs fails, naming both} -setup {
    set saved $env(HEDRIFT_BUILD)
    set env(HEDRIFT_BUILD) [::hedrift::root build tests paths_cell]
    file delete -force $env(HEDRIFT_BUILD)
    file mkdir [::hedrift::build lib]
    file copy [case_path derate_fresh.lib] [::hedrift::build lib hedrift_ss_100C_1v60.lib]
} -body {
    set sets [dict create heldout [list [::hedrift::ring::read [case_path ring_three.tcl]]]]
    list [catch {::hedrift::paths::built_libraries {heldout ss_100C_1v60} $sets} message] \
        [string match "*hedrift_ss_100C_1v60.lib holds no clkinv_8, which ring_three of the held-out set needs*" $message]
} -cleanup {
    set env(HEDRIFT_BUILD) $saved
} -result {1 1}

test paths-command-no-library {hedrift paths in a build folder without libraries fails under 007 before any run} -setup {
    set folder [::hedrift::root build tests paths_command]
    file delete -force $folder
    file mkdir $folder
    set saved $env(HEDRIFT_BUILD)
    set env(HEDRIFT_BUILD) $folder
} -body {
    set status [catch {exec [info nameofexecutable] [::hedrift::root bin hedrift] paths -workers 1} output]
    list $status [string match "hedrift-007: timed paths: no built library of tt_025C_1v80 *; run hedrift build" $output] \
        [glob -nocomplain -tails -directory $folder *]
} -cleanup {
    set env(HEDRIFT_BUILD) $saved
} -result {1 1 {}}

# ------------------------------------------------------------------
# sets
# ------------------------------------------------------------------
test paths-unique-names {a name in two sets, or twice in one, fails; distinct names pass} -body {
    set three [::hedrift::ring::read [case_path ring_three.tcl]]
    set chain [::hedrift::ring::read [case_path ring_chain_two.tcl]]
    list [catch {::hedrift::paths::unique_names [dict create ci [list $three] heldout [list $chain $three]]} message] \
        [string match "*ring_three is described in the CI set and again in the held-out set*" $message] \
        [catch {::hedrift::paths::unique_names [dict create ci [list $three $three]]}] \
        [llength [dict get [::hedrift::paths::unique_names [dict create ci [list $three] heldout [list $chain]]] heldout]]
} -result {1 1 1 1}

test paths-heldout-set {the held-out set: six rings or more, every cell, one-cell and mixed rings, wires of 0.5 fF to 20 fF, names of its own} -body {
    set sets [::hedrift::paths::sets]
    set rings [lmap description [dict get $sets heldout] {
        expr {[dict get $description kind] eq "ring" ? $description : [continue]}
    }]
    set cells {}
    set wires {}
    set oneCell 0
    set mixed 0
    foreach description $rings {
        lappend cells {*}[dict get $description cells]
        lappend wires {*}[dict get $description wire]
        if {[llength [lsort -unique [dict get $description cells]]] == 1} {
            incr oneCell
        } else {
            incr mixed
        }
    }
    set others [concat [lmap description [dict get $sets ci] {dict get $description name}] \
                    [lmap path [glob [::hedrift::root bench rings *.tcl]] {dict get [::hedrift::ring::read $path] name}]]
    set shared [lmap description [dict get $sets heldout] {
        expr {[dict get $description name] in $others ? [dict get $description name] : [continue]}
    }]
    list [expr {[llength $rings] >= 6}] [lsort -unique $cells] [expr {$oneCell > 0 && $mixed > 0}] \
        [tcl::mathfunc::min {*}$wires] [tcl::mathfunc::max {*}$wires] $shared
} -result {1 {a21oi_2 clkinv_8 mux2i_1 nand3_1 o211ai_1 xnor2_1} 1 0.0005 0.02 {}}

# ------------------------------------------------------------------
# worst of each set
# ------------------------------------------------------------------
test paths-worst-sets {the worst figure and shift of each set, unequal values in both orders, sets kept apart} -body {
    set ci [concat [shift_pair small 0.03] [shift_pair large -0.06]]
    set held [concat [shift_pair near 0.01 heldout] [shift_pair far 0.08 heldout]]
    lmap rows [list [concat $ci $held] [concat [lreverse $held] [lreverse $ci]]] {
        set lines [::hedrift::paths::worst_report $rows [::hedrift::paths::shifts $rows]]
        lmap line $lines {lrange [split $line " "] 0 5}
    }
} -result [lrepeat 2 {{CI set, worst figure: tt_025C_1v80_aged_p50_n20 large} {CI set, worst shift: tt_025C_1v80_aged_p50_n20 large} {held-out set, worst figure: tt_025C_1v80_aged_p50_n20 far} {held-out set, worst shift: tt_025C_1v80_aged_p50_n20 far}}]

test paths-worst-no-shift {a set run at fresh corners only says that it has no shift} -body {
    ::hedrift::paths::worst_report [list [made_row a 0.02]] {}
} -result {{CI set, worst figure: tt_025C_1v80 a period: tables 1.02 ns, transient 1 ns, +2.00%} {CI set, worst shift: no aged corner run}}

# ------------------------------------------------------------------
# ageing shift
# ------------------------------------------------------------------
test paths-shift-hand {a shift worked by hand: 0.05 ns from the tables, 0.1 ns from the runs} -body {
    set fresh [timed_row tt_025C_1v80 r 1.0 1.1]
    set aged  [timed_row tt_025C_1v80_aged_p50_n20 r 1.05 1.2]
    lmap shift [::hedrift::paths::shifts [list $fresh $aged]] {shift_figures $shift}
} -result {{tt_025C_1v80 tt_025C_1v80_aged_p50_n20 r period 0.0500 0.1000 -50.00}}

test paths-shift-swapped {the aged row ahead of its fresh row gives the same shift} -body {
    set fresh [timed_row tt_025C_1v80 r 1.0 1.1]
    set aged  [timed_row tt_025C_1v80_aged_p50_n20 r 1.05 1.2]
    lmap shift [::hedrift::paths::shifts [list $aged $fresh]] {shift_figures $shift}
} -result {{tt_025C_1v80 tt_025C_1v80_aged_p50_n20 r period 0.0500 0.1000 -50.00}}

test paths-shift-pairs {rows pair by corner, name and figure} -body {
    set rows [list [timed_row tt_025C_1v40_aged_p50_n20 c 2.2 2.4 rise_input] \
                  [timed_row tt_025C_1v80 r 1.0 1.1] \
                  [timed_row tt_025C_1v40 c 2.0 2.0 rise_input] \
                  [timed_row tt_025C_1v40 c 3.0 3.0 fall_input] \
                  [timed_row tt_025C_1v40_aged_p50_n20 c 3.3 3.2 fall_input]]
    lmap shift [::hedrift::paths::shifts $rows] {shift_figures $shift}
} -result {{tt_025C_1v40 tt_025C_1v40_aged_p50_n20 c rise_input 0.2000 0.4000 -50.00} {tt_025C_1v40 tt_025C_1v40_aged_p50_n20 c fall_input 0.3000 0.2000 +50.00}}

test paths-shift-zero {a transient shift of zero fails} -body {
    set rows [list [timed_row tt_025C_1v80 r 1.0 1.1] [timed_row tt_025C_1v80_aged_p50_n20 r 1.05 1.1]]
    list [catch {::hedrift::paths::shifts $rows} message] \
        [string match "*tt_025C_1v80_aged_p50_n20 r period: no transient shift*" $message]
} -result {1 1}

test paths-shift-no-fresh {an aged row without its fresh row fails} -body {
    set rows [list [timed_row tt_025C_1v80 other 1.0 1.1] [timed_row tt_025C_1v80_aged_p50_n20 r 1.05 1.2]]
    list [catch {::hedrift::paths::shifts $rows} message] \
        [string match "*tt_025C_1v80_aged_p50_n20 r period has no row at tt_025C_1v80*" $message]
} -result {1 1}

test paths-shift-report {the shift table holds a heading and one line a shift} -body {
    set rows [list [timed_row tt_025C_1v80 r 1.0 1.1] [timed_row tt_025C_1v80_aged_p50_n20 r 1.05 1.2]]
    set lines [::hedrift::paths::shift_report [::hedrift::paths::shifts $rows]]
    list [llength $lines] [lrange [lindex $lines 1] end-1 end]
} -result {2 {-50.00 yes}}

test paths-shift-bound {a shift off its transient shift by 9.99% passes and by 10.01% fails, in both signs} -body {
    lmap error {0.0999 -0.0999 0.1001 -0.1001} {
        set rows [shift_pair r $error]
        set shifts [::hedrift::paths::shifts $rows]
        list [dict get [lindex $shifts 0] pass] [catch {::hedrift::paths::judge $rows $shifts}]
    }
} -result {{1 0} {1 0} {0 1} {0 1}}

test paths-shift-miss-named {a shift outside the bound fails with its figures while every row passes} -body {
    set rows [concat [shift_pair good 0.05] [shift_pair bad -0.1001]]
    list [lmap row $rows {dict get $row pass}] \
        [catch {::hedrift::paths::judge $rows [::hedrift::paths::shifts $rows]} message] \
        [string match "*0 of 4 row(s)*1 of 2 ageing shift(s)*tt_025C_1v80_aged_p50_n20 bad period shift from tt_025C_1v80*-10.01%*" $message] \
        [string match "*good*" $message]
} -result {{1 1 1 1} 1 1 0}

test paths-shift-missing {aged rows without their shifts fail} -body {
    list [catch {::hedrift::paths::judge [shift_pair r 0.0] {}} message] $message
} -result {1 {timed paths: 1 row(s) at aged corners but 0 ageing shift(s)}}

test paths-shift-garbled {a shift whose error is not a number fails} -body {
    set rows [shift_pair r 0.0]
    set shift [lindex [::hedrift::paths::shifts $rows] 0]
    dict set shift error nan
    list [catch {::hedrift::paths::judge $rows [list $shift]} message] \
        [string match "*shift error of r is not a decimal number*" $message]
} -result {1 1}

test paths-descriptions {the CI set holds eleven rings and two chains} -body {
    set kinds [lmap description [::hedrift::paths::descriptions] {dict get $description kind}]
    list [llength [lsearch -all $kinds ring]] [llength [lsearch -all $kinds chain]]
} -result {11 2}

# ------------------------------------------------------------------
# one corner end to end
# ------------------------------------------------------------------
# A three-stage clkinv_8 ring and a two-cell chain at tt_025C_1v80,
# tables against transient runs; needs the built library.
test paths-corner-rows {a small ring and chain at tt_025C_1v80, the chain with and without the SDF, are gated and within the bound} -body {
    lassign [built_corner_library tt_025C_1v80] library rows
    file mkdir [::hedrift::build lib] [::hedrift::build reports]
    file copy -force $library [::hedrift::build lib]
    file copy -force $rows [::hedrift::build reports]
    set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
    set sets [dict create ci [list [::hedrift::ring::read [case_path ring_three.tcl]]] \
                  heldout [list [::hedrift::ring::read [case_path ring_chain_two.tcl]]]]
    ::hedrift::paths::built_libraries {ci tt_025C_1v80 heldout tt_025C_1v80} $sets
    set rows [::hedrift::paths::corner_rows $sets [::hedrift::corner tt_025C_1v80] $header]
    list [llength $rows] [lmap row $rows {dict get $row pass}] [lmap row $rows {dict get $row gated}] \
        [lmap row $rows {dict get $row set}] [lmap row $rows {dict get $row figure}] \
        [lmap row $rows {expr {[dict get $row transient] > 0}}] \
        [dict get [::hedrift::paths::judge $rows {}] rows]
} -result {5 {1 1 1 1 1} {1 1 1 1 1} {ci heldout heldout heldout heldout} {period rise_input fall_input rise_nosdf fall_nosdf} {1 1 1 1 1} 5}

cleanupTests
