# ------------------------------------------------------------------
# calculator.test  hedrift delay: queries, errors and on-demand states
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(HEDRIFT_BUILD) [file join $root build tests calculator]
file delete -force $::env(HEDRIFT_BUILD)

set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
set query {cell clkinv_8 arc A-Y edge rise dvth_p 0.03 dvth_n 0.01 vdd 1.8 temp 25 process tt
           slew 0.09 load 0.025 when ""}

# a library of the test's own, with a non-unate cell
set sample [source [case_path liberty_cells.tcl]]
set samplePath [file join $::env(HEDRIFT_BUILD) sample.lib]
::hedrift::liberty::write $samplePath [dict get $sample header] [dict get $sample corner] [dict get $sample cells]

# ------------------------------------------------------------------
# states
# ------------------------------------------------------------------
test calculator-state-corner {a state that a corner holds selects that corner} -body {
    dict get [::hedrift::calculator::state tt 1.8 25 0.05 0.02] name
} -result tt_025C_1v80_aged_p50_n20

test calculator-state-ondemand {a state no corner holds takes the fresh corner's grid} -body {
    set state [::hedrift::calculator::state tt 1.8 25 0.03 0.01]
    list [dict get $state name] [dict get $state grid]
} -result {state_tt_025C_1v80_p30_n10 tt_025C_1v80}

test calculator-state-own-grid {a state with no fresh corner of its supply gets a grid of its own} -body {
    set state [::hedrift::calculator::state tt 1.7 25 0.03 0.01]
    list [dict get $state name] [dict get $state grid]
} -result {state_tt_025C_1v70_p30_n10 state_tt_025C_1v70_p30_n10}

test calculator-state-negative-temperature {negative temperatures are named with n} -body {
    ::hedrift::calculator::state_name ff 1.95 -40 0.0025 0
} -result state_ff_n40C_1v95_p2p5_n0

test calculator-state-process {an unknown process fails} -body {
    ::hedrift::calculator::state nokit 1.8 25 0 0
} -returnCodes error -match glob -result {*unknown process 'nokit'*}

# ------------------------------------------------------------------
# refused queries
# ------------------------------------------------------------------
test calculator-unknown-cell {a cell not in the library fails naming it} -body {
    ::hedrift::calculator::query [dict merge $query {cell nand4_1}] $header
} -returnCodes error -match glob -result {*unknown cell nand4_1*}

test calculator-unknown-arc {an arc the cell does not have fails naming it} -body {
    ::hedrift::calculator::query [dict merge $query {cell nand3_1 arc D-Y}] $header
} -returnCodes error -match glob -result {*has no arc D-Y*}

test calculator-garbled-arc {an arc not written INPUT-OUTPUT fails} -body {
    ::hedrift::calculator::query [dict merge $query {arc AY}] $header
} -returnCodes error -match glob -result {*INPUT-OUTPUT*}

test calculator-negative-slew {a negative slew fails} -body {
    ::hedrift::calculator::query [dict merge $query {slew -0.1}] $header
} -returnCodes error -match glob -result {*slew must not be negative*}

test calculator-text-load {a load that is not a number fails} -body {
    ::hedrift::calculator::query [dict merge $query {load 10f}] $header
} -returnCodes error -match glob -result {*load is not a number*}

test calculator-text-shift {a shift that is not a number fails} -body {
    ::hedrift::calculator::query [dict merge $query {dvth_p fifty}] $header
} -returnCodes error -match glob -result {*dvth_p is not a number*}

test calculator-edge {an edge other than rise or fall fails} -body {
    ::hedrift::calculator::lookup $samplePath sky130_fd_sc_hd__clkinv_8 Y A up 0.1 0.01
} -returnCodes error -match glob -result {*edge must be rise or fall*}

test calculator-non-unate-needs-when {a non-unate pin without -when fails listing its states} -body {
    ::hedrift::calculator::lookup $samplePath sky130_fd_sc_hd__xnor2_1 Y A rise 0.1 0.01
} -returnCodes error -match glob -result {*'!B', 'B'*}

test calculator-non-unate-when {-when selects the group of that state} -body {
    set inverting [::hedrift::calculator::lookup $samplePath sky130_fd_sc_hd__xnor2_1 Y A rise 0.1 0.01 !B]
    set following [::hedrift::calculator::lookup $samplePath sky130_fd_sc_hd__xnor2_1 Y A rise 0.1 0.01 B]
    list [dict get $inverting sense] [dict get $following sense] \
         [expr {[dict get $inverting delay] != [dict get $following delay]}]
} -result {negative_unate positive_unate 1}

test calculator-missing-library {a missing Liberty file fails naming it} -body {
    ::hedrift::calculator::lookup [file join $::env(HEDRIFT_BUILD) none.lib] sky130_fd_sc_hd__clkinv_8 Y A rise 0.1 0.01
} -returnCodes error -match glob -result {*none.lib*}

# ------------------------------------------------------------------
# on-demand state against a direct run
# ------------------------------------------------------------------
# 30 mV on every PMOS and 10 mV on every NMOS, which no corner holds; the
# point (90 ps, 25 fF) lies off the grid in both axes.
test calculator-ondemand-direct {an on-demand state agrees with a direct ngspice run within 5% or 2 ps} -body {
    set errors {}
    set corner [::hedrift::calculator::state tt 1.8 25 0.03 0.01]
    set cellDef [::hedrift::cell clkinv_8]
    set group [lindex [dict get $cellDef groups] 0]
    set points [list [dict create id r0 edge rise slew 90e-12 load 25e-15 expected 60e-12 delay 60e-12] \
                     [dict create id f0 edge fall slew 90e-12 load 25e-15 expected 60e-12 delay 60e-12]]
    set job [::hedrift::characterise::arc_job direct $corner $cellDef $group {} $points $header]
    set direct [::hedrift::characterise::point_values [dict get [::hedrift::pool::run [list $job]] direct] \
                    $points $corner $group $header]
    foreach {edge id} {fall r0 rise f0} {
        set result [::hedrift::calculator::query [dict merge $query [list edge $edge]] $header]
        foreach kind {delay slew} {
            set table [dict get $result $kind]
            set simulated [dict get $direct $id $kind]
            set bound [expr {max(0.05 * abs($simulated), 0.002)}]
            if {abs($table - $simulated) > $bound} {
                lappend errors "$edge $kind: table $table ns, ngspice $simulated ns"
            }
        }
    }
    set errors
} -result {}

test calculator-repeat-free {a repeated on-demand query runs no ngspice} -body {
    set before [dict get [::hedrift::pool::counts] runs]
    ::hedrift::calculator::query [dict merge $query {slew 0.2 load 0.05}] $header
    expr {[dict get [::hedrift::pool::counts] runs] - $before}
} -result 0

# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------
test calculator-command-missing-option {hedrift delay without -edge fails naming it} -body {
    exec tclsh [file join $root bin hedrift] delay -cell clkinv_8 -arc A-Y -dvth_p 0 -dvth_n 0 \
        -vdd 1.8 -temp 25 -slew 0.1 -load 0.01
} -returnCodes error -match glob -result {*needs -edge*}

cleanupTests
