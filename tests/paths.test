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
    list [::hedrift::paths::judge [list [made_row a 0.0999]]] \
        [::hedrift::paths::judge [list [made_row b -0.0999]]] \
        [::hedrift::paths::judge [list [made_row a 0.05] [made_row b -0.03]]]
} -result {1 1 2}

test paths-judge-over {a row at +10.01% fails and is named} -body {
    list [catch {::hedrift::paths::judge [list [made_row b 0.1001]]} message] \
        [string match "*1 of 1 row(s) outside 10%*tt_025C_1v80 b period*+10.01%*" $message]
} -result {1 1}

test paths-judge-under {a row at -10.01% fails and is named} -body {
    list [catch {::hedrift::paths::judge [list [made_row b -0.1001]]} message] \
        [string match "*1 of 1 row(s) outside 10%*tt_025C_1v80 b period*-10.01%*" $message]
} -result {1 1}

test paths-judge-mixed {a passing and a failing row fail in both orders, naming the failing one} -body {
    set good [made_row good 0.05]
    set bad  [made_row bad -0.12 tt_025C_1v40 period]
    lmap rows [list [list $good $bad] [list $bad $good]] {
        list [catch {::hedrift::paths::judge $rows} message] \
            [string match "*1 of 2 row(s)*tt_025C_1v40 bad period*-12.00%*" $message] \
            [string match "*good*" $message]
    }
} -result {{1 1 0} {1 1 0}}

test paths-judge-every-miss {every row outside the bound is named} -body {
    set rows [list [made_row first 0.11] [made_row fine 0.0] [made_row second -0.2 tt_025C_1v40]]
    list [catch {::hedrift::paths::judge $rows} message] \
        [string match "*2 of 3 row(s)*tt_025C_1v80 first period*tt_025C_1v40 second period*" $message]
} -result {1 1}

test paths-judge-reported {a reported row outside the bound is not judged; a gated one is} -body {
    set reported [::hedrift::paths::row {corner c name n kind chain readback_ps 0} rise_nosdf 1.2 1.0 0]
    set gated    [::hedrift::paths::row {corner c name n kind chain readback_ps 0} rise_input 1.2 1.0]
    list [::hedrift::paths::judge [list [made_row a 0.05] $reported]] \
        [catch {::hedrift::paths::judge [list $reported $gated]}] \
        [catch {::hedrift::paths::judge [list $reported]} message] $message
} -result {1 1 1 {timed paths: no gated row among 1}}

test paths-judge-empty {no rows fail} -body {
    list [catch {::hedrift::paths::judge {}} message] $message
} -result {1 {timed paths: no rows to judge}}

test paths-misses-gone {the list of misses is gone} -body {
    file exists [::hedrift::root rings misses]
} -result 0

# ------------------------------------------------------------------
# CI corners
# ------------------------------------------------------------------
test paths-ci-corners {every CI corner built gives the CI list} -body {
    set built [dict keys [::hedrift::read_dict [::hedrift::root corners built.tcl]]]
    expr {[::hedrift::paths::ci_corners $built] eq $::hedrift::paths::corners}
} -result 1

test paths-ci-corner-missing {a CI corner missing from the built list fails and is named} -body {
    set built [lsearch -all -inline -not -exact $::hedrift::paths::corners tt_025C_1v40_aged_p50_n20]
    list [catch {::hedrift::paths::ci_corners [concat $built ss_100C_1v60]} message] \
        [string match "*tt_025C_1v40_aged_p50_n20 not in corners/built.tcl*" $message]
} -result {1 1}

test paths-ci-corners-garbled {an empty or garbled built list fails} -body {
    list [catch {::hedrift::paths::ci_corners {}}] \
        [catch {::hedrift::paths::ci_corners "tt_025C_1v80 \{tt_025C_1v40"}] \
        [catch {::hedrift::paths::ci_corners [list tt_025C_1v80 "tt 025C"]}]
} -result {1 1 1}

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
    list [llength $lines] [lindex $lines 1 end]
} -result {2 -50.00}

test paths-descriptions {the CI set holds eleven rings and two chains} -body {
    set kinds [lmap description [::hedrift::paths::descriptions] {dict get $description kind}]
    list [llength [lsearch -all $kinds ring]] [llength [lsearch -all $kinds chain]]
} -result {11 2}

# ------------------------------------------------------------------
# one corner end to end
# ------------------------------------------------------------------
# A three-stage clkinv_8 ring and a two-cell chain at tt_025C_1v80,
# tables against transient runs; needs the built library.
test paths-corner-rows {a small ring and chain at tt_025C_1v80, the chain with and without the SDF, are within the bound} -body {
    lassign [built_corner_library tt_025C_1v80] library rows
    file mkdir [::hedrift::build lib] [::hedrift::build reports]
    file copy -force $library [::hedrift::build lib]
    file copy -force $rows [::hedrift::build reports]
    set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
    set descriptions [list [::hedrift::ring::read [case_path ring_three.tcl]] \
                          [::hedrift::ring::read [case_path ring_chain_two.tcl]]]
    set rows [::hedrift::paths::corner_rows $descriptions [::hedrift::corner tt_025C_1v80] $header]
    list [llength $rows] [lmap row $rows {dict get $row pass}] \
        [lmap row $rows {expr {[dict get $row transient] > 0}}]
} -result {5 {1 1 1 1 1} {1 1 1 1 1}}

cleanupTests
