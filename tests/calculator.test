# ------------------------------------------------------------------
# calculator.test  hedrift delay: queries, errors and on-demand states
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(HEDRIFT_BUILD) [file join $root build tests calculator]
file delete -force $::env(HEDRIFT_BUILD)
set build $::env(HEDRIFT_BUILD)

set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
set query {cell clkinv_8 arc A-Y edge rise dvth_p 0.03 dvth_n 0.01 vdd 1.8 temp 25 process tt
           slew 0.09 load 0.025 when ""}

# a library of the test's own, with a non-unate cell
set sample [source [case_path liberty_cells.tcl]]
set samplePath [file join $build sample.lib]
::hedrift::liberty::write $samplePath [dict get $sample header] [dict get $sample corner] [dict get $sample cells]

# A query at a state that no library holds yet (40 mV on PMOS), so
# that any check left until after characterisation shows as runs.
# Returns "CODE RUNS MESSAGE".
proc refused {changes} {
    set before [dict get [::hedrift::pool::counts] runs]
    set options [dict merge $::query {dvth_p 0.04} $changes]
    set code [catch {::hedrift::calculator::query $options $::header} message]
    return "$code [expr {[dict get [::hedrift::pool::counts] runs] - $before}] $message"
}

# bin/hedrift in a build folder of its own. Returns "CODE RAN OUTPUT",
# where RAN is 1 when a runs or cache folder was made.
proc command {folder args} {
    set saved $::env(HEDRIFT_BUILD)
    set ::env(HEDRIFT_BUILD) [file join $::build $folder]
    file delete -force $::env(HEDRIFT_BUILD)
    set code [catch {exec tclsh [file join $::root bin hedrift] {*}$args} output]
    set ran [expr {[file exists [file join $::env(HEDRIFT_BUILD) runs]]
                   || [file exists [file join $::env(HEDRIFT_BUILD) cache]]}]
    set ::env(HEDRIFT_BUILD) $saved
    return "$code $ran $output"
}

set delay {delay -cell clkinv_8 -arc A-Y -edge rise -dvth_p 0.04 -dvth_n 0.01 -vdd 1.8 -temp 25
           -slew 0.1 -load 0.01}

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

test calculator-state-own-grid {a state with no fresh corner of its supply takes the fresh state's grid} -body {
    set state [::hedrift::calculator::state tt 1.7 25 0.03 0.01]
    list [dict get $state name] [dict get $state grid]
} -result {state_tt_025C_1v70_p30_n10 state_tt_025C_1v70_p0_n0}

test calculator-state-negative-temperature {negative temperatures are named with n} -body {
    ::hedrift::calculator::state_name ff 1.95 -40 0.0025 0
} -result state_ff_n40C_1v95_p2p5_n0

test calculator-state-name-digits {a supply or temperature past two places gets a name of its own} -body {
    list [::hedrift::calculator::state_name tt 1.805 25 0 0] [::hedrift::calculator::state_name tt 1.8 25.5 -0.01 0]
} -result {state_tt_025C_1v805_p0_n0 state_tt_025p5C_1v80_pm10_n0}

test calculator-state-process {an unknown process fails} -body {
    ::hedrift::calculator::state nokit 1.8 25 0 0
} -returnCodes error -match glob -result {*unknown process 'nokit'*}

# ------------------------------------------------------------------
# garbled corner files
# ------------------------------------------------------------------
# A corner folder of the test's own: the committed tt_025C_1v80 corners
# and garbled files, one named as a corner and one named as none
proc corner_folder {name garbled} {
    set folder [file join $::build $name]
    file delete -force $folder
    file mkdir $folder
    foreach corner {tt_025C_1v80 tt_025C_1v80_aged_p50_n20} {
        file copy [::hedrift::root corners $corner.tcl] $folder
    }
    foreach file $garbled {
        ::hedrift::write_text [file join $folder $file] "name \{tt_025C_1v40\nprocess tt\n"
    }
    return $folder
}

# The state's corner, or the error, with the folder's path left out
proc state_in {folder args} {
    set saved $::hedrift::calculator::cornerFolder
    set ::hedrift::calculator::cornerFolder $folder
    try {
        set code [catch {::hedrift::calculator::state {*}$args} result]
    } finally {
        set ::hedrift::calculator::cornerFolder $saved
    }
    if {$code} {
        return [list $code [string map [list $folder FOLDER] $result]]
    }
    return [list $code [dict get $result name] [dict get $result grid]]
}

# Validation rows of the sample's clkinv_8 at a corner, every simulated
# value that of its own table
proc sample_rows {corner path} {
    set group [lindex [dict get [::hedrift::cell clkinv_8] groups] 0]
    set arc [lindex [dict get [lindex [dict get $::sample cells] 0] timing] 0]
    set simulated {}
    foreach {id edge} {v_f_0 fall v_r_0 rise} {
        set outEdge [::hedrift::deck::output_edge $edge [dict get $group sense]]
        set looked [::hedrift::calculator::lookup $::samplePath sky130_fd_sc_hd__clkinv_8 Y A $outEdge 0.05 0.02]
        dict set simulated $id [dict create edge $edge out_edge $outEdge input_slew 0.05 load 0.02 \
                                    delay [dict get $looked delay] slew [dict get $looked slew]]
    }
    return [::hedrift::validate::write_csv $path [::hedrift::validate::compare $corner clkinv_8 $group $arc $simulated]]
}

set garbled [corner_folder corners_garbled {tt_025C_1v40.tcl zz_bad.tcl}]

test calculator-corner-garbled-served {a query at a good corner's state answers beside garbled corner files} -setup {
    set ::hedrift::calculator::cornerFolder $garbled
    set asked {}
    rename ::hedrift::calculator::library_path ::hedrift::calculator::library_path_kept
    proc ::hedrift::calculator::library_path {corner cellKey header} {
        lappend ::asked [dict get $corner name]
        set rows [sample_rows $corner [file join $::build sample_[dict get $corner name].csv]]
        return [list $::samplePath $rows]
    }
} -body {
    set before [::hedrift::pool::counts]
    set result [::hedrift::calculator::query [dict merge $query {dvth_p 0.05 dvth_n 0.02 slew 0.05 load 0.02}] $header]
    list $asked [dict get $result corner] [dict get $result sense] [expr {[::hedrift::pool::counts] eq $before}]
} -cleanup {
    rename ::hedrift::calculator::library_path {}
    rename ::hedrift::calculator::library_path_kept ::hedrift::calculator::library_path
    set ::hedrift::calculator::cornerFolder ""
} -result {tt_025C_1v80_aged_p50_n20 tt_025C_1v80_aged_p50_n20 negative_unate 1}

test calculator-corner-garbled-fresh {the fresh corner beside garbled files holds its own state} -body {
    state_in $garbled tt 1.8 25 0 0
} -result {0 tt_025C_1v80 tt_025C_1v80}

test calculator-corner-garbled-needed {a state whose own corner file is garbled fails naming the file} -body {
    state_in $garbled tt 1.4 25 0 0
} -result {1 {FOLDER/tt_025C_1v40.tcl is not a list of names and values}}

test calculator-corner-garbled-unnamed {a state no good corner holds fails naming a garbled file that is named as no corner} -body {
    state_in $garbled tt 1.8 25 0.03 0.01
} -result {1 {FOLDER/zz_bad.tcl is not a list of names and values}}

test calculator-corner-garbled-other {a garbled corner of another supply leaves an on-demand state and its grid alone} -body {
    state_in [corner_folder corners_other tt_025C_1v40.tcl] tt 1.8 25 0.03 0.01
} -result {0 state_tt_025C_1v80_p30_n10 tt_025C_1v80}

# ------------------------------------------------------------------
# grids of on-demand states
# ------------------------------------------------------------------
# A grid file under build/grids/ named after a named corner, as an
# on-demand query once left, must not be taken by characterisation.
test calculator-grid-named-corner {a named corner never takes a grid from build/grids} -body {
    set planted [file join $build grids tt_025C_1v40 clkinv_8.tcl]
    file mkdir [file dirname $planted]
    file copy -force [::hedrift::characterise::grid_path tt_025C_1v80 clkinv_8] $planted
    set found [::hedrift::characterise::find_grid tt_025C_1v40 clkinv_8]
    list [expr {$found ne $planted}] [expr {$found eq "" || [string match [::hedrift::root grids]/* $found]}]
} -result {1 1}

test calculator-grid-state {a grid named after a state is found in build/grids} -body {
    set planted [file join $build grids state_tt_025C_1v40_p0_n0 clkinv_8.tcl]
    file mkdir [file dirname $planted]
    file copy -force [::hedrift::characterise::grid_path tt_025C_1v80 clkinv_8] $planted
    list [expr {[::hedrift::characterise::find_grid state_tt_025C_1v40_p0_n0 clkinv_8] eq $planted}] \
         [expr {[::hedrift::characterise::grid_path state_tt_025C_1v40_p0_n0 clkinv_8] eq $planted}]
} -result {1 1}

test calculator-grid-name {a state uses the committed grid of its fresh corner or one named after the fresh state} -body {
    set names {}
    foreach vdd {1.8 1.7} {
        lappend names [::hedrift::calculator::grid_name [::hedrift::calculator::state tt $vdd 25 0.03 0.01] clkinv_8]
    }

    # 1.4 V takes the committed grid once one is in grids/
    set low [::hedrift::calculator::grid_name [::hedrift::calculator::state tt 1.4 25 0.03 0.01] clkinv_8]
    if {[file exists [file join [::hedrift::root grids] tt_025C_1v40 clkinv_8.tcl]]} {
        lappend names [expr {$low eq "tt_025C_1v40"}]
    } else {
        lappend names [expr {$low eq "state_tt_025C_1v40_p0_n0"}]
    }
} -result {tt_025C_1v80 state_tt_025C_1v70_p0_n0 1}

# ------------------------------------------------------------------
# refused queries
# ------------------------------------------------------------------
test calculator-unknown-cell {a cell not in the library fails naming it} -body {
    refused {cell nand4_1}
} -match glob -result {1 0 *unknown cell nand4_1*}

test calculator-unknown-arc {an arc the cell does not have fails naming it} -body {
    refused {cell nand3_1 arc D-Y}
} -match glob -result {1 0 *has no arc D-Y*}

test calculator-garbled-arc {an arc not written INPUT-OUTPUT fails} -body {
    refused {arc AY}
} -match glob -result {1 0 *INPUT-OUTPUT*}

test calculator-edge-before-run {an edge other than rise or fall fails before any run} -body {
    refused {edge sideways}
} -match glob -result {1 0 *edge must be rise or fall*}

test calculator-when-needed {a non-unate arc without -when fails before any run, listing its states} -body {
    refused {cell xnor2_1}
} -match glob -result {1 0 *give -when as one of '!B', 'B'*}

test calculator-side-state-needs-when {a unate pin with a group a side state fails without -when, listing them} -body {
    list [refused {cell mux2i_1 arc A0-Y}] [refused {cell a21oi_2 arc B1-Y}] [refused {cell o211ai_1 arc C1-Y}]
} -match glob -result {{1 0 *A0-Y depends on the side inputs; give -when as one of '!A1&!S', 'A1&!S'} {1 0 *B1-Y depends on the side inputs; give -when as one of '!A1&!A2', '!A1&A2', 'A1&!A2'} {1 0 *C1-Y depends on the side inputs; give -when as one of '!A1&A2&B1', 'A1&!A2&B1', 'A1&A2&B1'}}

test calculator-side-state-when {-when selects the group of that side state} -body {
    lmap when {!A1&!S A1&!S} {
        dict get [::hedrift::calculator::check_query [dict merge $query [list cell mux2i_1 arc A0-Y when $when]]] group id
    }
} -result {A0_A1_0_S_0 A0_A1_1_S_0}

test calculator-when-unknown {a -when state the arc does not have fails before any run} -body {
    refused {cell xnor2_1 when C}
} -match glob -result {1 0 *no state -when 'C'*}

test calculator-when-unate {-when on a unate arc fails before any run} -body {
    refused {when A}
} -match glob -result {1 0 *takes no -when*}

test calculator-process-before-run {an unknown process fails before any run} -body {
    refused {process nokit}
} -match glob -result {1 0 *unknown process 'nokit'*}

test calculator-negative-slew {a slew just below zero fails} -body {
    refused {slew -0.001}
} -match glob -result {1 0 *slew must be at least 0*}

test calculator-hex-slew {a slew written in hexadecimal fails} -body {
    refused {slew 0x1}
} -match glob -result {1 0 *slew is not a decimal number*}

test calculator-text-load {a load that is not a number fails} -body {
    refused {load 10f}
} -match glob -result {1 0 *load is not a decimal number*}

test calculator-negative-load {a load just below zero fails} -body {
    refused {load -1e-9}
} -match glob -result {1 0 *load must be at least 0*}

test calculator-hex-vdd {a supply written in hexadecimal fails before any run} -body {
    refused {vdd 0x1}
} -match glob -result {1 0 *vdd is not a decimal number: '0x1'*}

test calculator-zero-vdd {a supply of zero fails} -body {
    refused {vdd 0}
} -match glob -result {1 0 *vdd must be above 0*}

test calculator-cold-temperature {a temperature at absolute zero or below fails before any run} -body {
    list [refused {temp -300}] [refused {temp -273.15}]
} -match glob -result {{1 0 *temp must be above -273.15*} {1 0 *temp must be above -273.15*}}

test calculator-text-shift {a shift that is not a decimal number fails} -body {
    list [refused {dvth_p fifty}] [refused {dvth_n 0x10}] [refused {dvth_n {}}]
} -match glob -result {{1 0 *dvth_p is not a decimal number*} {1 0 *dvth_n is not a decimal number*} {1 0 *dvth_n is not a decimal number*}}

test calculator-limits-accepted {values just inside the limits pass the checks} -body {
    dict get [::hedrift::calculator::check_query [dict merge $query {slew 0 load 0 temp -273.14 vdd 0.001 dvth_p -0.05}]] key
} -result clkinv_8

test calculator-edge {an edge other than rise or fall fails in a lookup} -body {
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

test calculator-lookup-point {a lookup refuses a negative slew and a hexadecimal load} -body {
    list [catch {::hedrift::calculator::lookup $samplePath sky130_fd_sc_hd__clkinv_8 Y A rise -0.001 0.01} slew] $slew \
         [catch {::hedrift::calculator::lookup $samplePath sky130_fd_sc_hd__clkinv_8 Y A rise 0.1 0x1} load] $load
} -result {1 {slew must be at least 0: -0.001} 1 {load is not a decimal number: '0x1'}}

test calculator-missing-table {an arc without a table of the edge fails naming the table} -body {
    ::hedrift::calculator::lookup [case_path xnor2_when.lib] sky130_fd_sc_hd__xnor2_1 Y A fall 0.05 0.02 B
} -returnCodes error -result {sky130_fd_sc_hd__xnor2_1 A to Y has no cell_fall table}

# The cell is renamed one character longer, so that the size changes
# even when the rewrite falls in the same second.
test calculator-library-rewritten {a library rewritten on disk is read again with its arcs} -setup {
    set copy [file join $build rewritten.lib]
    file copy -force $samplePath $copy
} -body {
    ::hedrift::calculator::lookup $copy sky130_fd_sc_hd__xnor2_1 Y A rise 0.1 0.01 B
    ::hedrift::write_text $copy [string map {sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__xnor2_1x} \
                                     [::hedrift::read_text $copy]]
    list [catch {::hedrift::calculator::lookup $copy sky130_fd_sc_hd__xnor2_1 Y A rise 0.1 0.01 B} message] $message \
         [dict get [::hedrift::calculator::lookup $copy sky130_fd_sc_hd__xnor2_1x Y A rise 0.1 0.01 B] sense]
} -cleanup {
    ::hedrift::calculator::forget $copy
    file delete $copy
} -match glob -result {1 {cell sky130_fd_sc_hd__xnor2_1 is not in *rewritten.lib} positive_unate}

test calculator-missing-library {a missing Liberty file fails naming it} -body {
    ::hedrift::calculator::lookup [file join $build none.lib] sky130_fd_sc_hd__clkinv_8 Y A rise 0.1 0.01
} -returnCodes error -match glob -result {*none.lib*}

# ------------------------------------------------------------------
# worst validation row
# ------------------------------------------------------------------
test calculator-worst-row-orders {the row furthest outside its bound is picked in either order} -body {
    set large {point v_r_0 error_ns 0.010 bound_ns 0.002}
    set small {point v_f_0 error_ns -0.004 bound_ns 0.002}
    list [dict get [::hedrift::calculator::worst_row [list $large $small]] point] \
         [dict get [::hedrift::calculator::worst_row [list $small $large]] point]
} -result {v_r_0 v_r_0}

test calculator-worst-row-bound {the share of the bound decides, not the error alone} -body {
    set wide   {point v_r_0 error_ns 0.006 bound_ns 0.004}
    set narrow {point v_f_0 error_ns -0.004 bound_ns 0.002}
    list [dict get [::hedrift::calculator::worst_row [list $wide $narrow]] point] \
         [dict get [::hedrift::calculator::worst_row [list $narrow $wide]] point]
} -result {v_f_0 v_f_0}

# ------------------------------------------------------------------
# a group that missed validation
# ------------------------------------------------------------------
# An on-demand library of xnor2_1 at 40 mV/10 mV, written by the test
# from the sample tables with the key of today's inputs: the rows of
# group A_B0 are simulated 25% (delay) and 10% (slew) slower than its
# tables at one point, so the group misses and is left out; the other
# groups match their tables.
proc miss_library {} {
    set corner [::hedrift::calculator::state tt 1.8 25 0.04 0.01]
    set cellDef [::hedrift::cell xnor2_1]
    set cell [lindex [dict get $::sample cells] 1]
    set rows {}
    set timing {}
    foreach group [dict get $cellDef groups] arc [dict get $cell timing] {
        set factors [expr {[dict get $group id] eq "A_B0" ? {1.25 1.1} : {1.0 1.0}}]
        set simulated {}
        foreach {id edge} {v_f_0 fall v_r_0 rise} {
            set outEdge [::hedrift::deck::output_edge $edge [dict get $group sense]]
            set point [dict create edge $edge out_edge $outEdge input_slew 0.05 load 0.02]
            foreach {kind table} [list delay cell_$outEdge slew ${outEdge}_transition] factor $factors {
                set lookup [dict create index_1 [dict get $arc index_1] index_2 [dict get $arc index_2] \
                                values [dict get $arc $table]]
                set value [::hedrift::nldm::lookup $lookup 0.05 0.02]
                dict set point $kind [expr {$edge eq "rise" ? $value * $factor : $value}]
            }
            dict set simulated $id $point
        }
        lappend rows {*}[::hedrift::validate::compare $corner xnor2_1 $group $arc $simulated]
        if {[dict get $group id] ne "A_B0"} {
            lappend timing $arc
        }
    }
    dict set cell timing $timing
    set path [::hedrift::build lib ondemand hedrift_[dict get $corner name]__xnor2_1.lib]
    ::hedrift::validate::write_csv [file rootname $path].csv $rows
    set name [::hedrift::calculator::ondemand_name [dict get $corner name] xnor2_1]
    set key [::hedrift::calculator::key_comment [::hedrift::calculator::dependency_inputs $corner xnor2_1 $::header]]
    ::hedrift::liberty::write $path $::header [dict merge $corner [dict create library $name]] [list $cell] $key
    return $path
}

test calculator-miss-not-served {a group that missed validation is refused with its worst miss, before any run} -setup {
    miss_library
} -body {
    refused {cell xnor2_1 when !B}
} -match glob -result {1 0 *A-Y when !B missed validation at state_tt_025C_1v80_p40_n10, so it is not served: 2 of 4 values outside the bound, worst -20.00% (* in cell_fall at slew 0.05 ns, load 0.02 pF*}

test calculator-miss-others-served {the groups that passed are served from the same library without a run} -body {
    set before [::hedrift::pool::counts]
    set result [::hedrift::calculator::query [dict merge $query {cell xnor2_1 dvth_p 0.04 when B slew 0.05 load 0.02}] $header]
    list [dict get $result sense] [expr {[::hedrift::pool::counts] eq $before}]
} -result {positive_unate 1}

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

set ondemand [file join $build lib ondemand hedrift_state_tt_025C_1v80_p30_n10__clkinv_8.lib]

# centres next to the worst midpoint of the clkinv_8 grid, which add
# two edges and two figures each to the eight Halton points' rows
proc centres {} {
    set entry [dict get [::hedrift::characterise::read_grid tt_025C_1v80 clkinv_8] A]
    return [llength [::hedrift::validate::centre_points $entry]]
}

test calculator-ondemand-library-name {an on-demand library is named after its state and cell} -body {
    lindex [regexp -inline {library \("[^"]*"\)} [::hedrift::read_text $ondemand]] 0
} -result {library ("hedrift_sky130_fd_sc_hd__state_tt_025C_1v80_p30_n10__clkinv_8")}

test calculator-ondemand-validated {an on-demand library is validated off the grid, its rows stored beside it} -body {
    set rows [::hedrift::validate::read_csv [file rootname $ondemand].csv]
    set groups [lsort -unique [lmap row $rows {list [dict get $row corner] [dict get $row cell] [dict get $row group]}]]
    list $groups [expr {[llength $rows] - 4 * [centres]}] [llength [lsearch -all -exact [lmap row $rows {dict get $row pass}] 0]]
} -result {{{state_tt_025C_1v80_p30_n10 sky130_fd_sc_hd__clkinv_8 A}} 32 0}

test calculator-repeat-free {a repeated on-demand query is served from the validated library with no pool call} -body {
    set before [::hedrift::pool::counts]
    ::hedrift::calculator::query [dict merge $query {slew 0.2 load 0.05}] $header
    expr {[::hedrift::pool::counts] eq $before}
} -result 1

test calculator-ondemand-cut {a library cut part way is built again from the cache and the query answers} -body {
    set whole [::hedrift::calculator::query $query $header]
    set text [::hedrift::read_text $ondemand]
    set channel [open $ondemand w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel

    set before [dict get [::hedrift::pool::counts] runs]
    set again [::hedrift::calculator::query $query $header]
    list [expr {[dict get $again delay] == [dict get $whole delay]}] \
         [expr {[dict get [::hedrift::pool::counts] runs] - $before}] \
         [dict exists [::hedrift::nldm::read_liberty $ondemand] cells sky130_fd_sc_hd__clkinv_8]
} -result {1 0 1}

test calculator-ondemand-other-name {a library of an older build with another library name is built again} -body {
    set whole [::hedrift::calculator::query $query $header]
    set text [::hedrift::read_text $ondemand]
    set name [::hedrift::calculator::ondemand_name state_tt_025C_1v80_p30_n10 clkinv_8]
    ::hedrift::write_text $ondemand [string map [list "library (\"$name\")" {library ("hedrift_sky130_fd_sc_hd__state_tt_025C_1v80_p30_n10")}] $text]
    set renamed [dict get [::hedrift::nldm::read_liberty $ondemand] library]

    set before [dict get [::hedrift::pool::counts] runs]
    set again [::hedrift::calculator::query $query $header]
    list $renamed [expr {[dict get $again delay] == [dict get $whole delay]}] \
         [expr {[dict get [::hedrift::pool::counts] runs] - $before}] \
         [expr {[dict get [::hedrift::nldm::read_liberty $ondemand] library] eq $name}]
} -result {hedrift_sky130_fd_sc_hd__state_tt_025C_1v80_p30_n10 1 0 1}

test calculator-ondemand-cut-rows {validation rows cut part way are built again} -body {
    set csv [file rootname $ondemand].csv
    set text [::hedrift::read_text $csv]
    set channel [open $csv w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel

    set result [::hedrift::calculator::query $query $header]
    list [dict get $result corner] [expr {[llength [::hedrift::validate::read_csv $csv]] - 4 * [centres]}]
} -result {state_tt_025C_1v80_p30_n10 32}

# ------------------------------------------------------------------
# dependency key of an on-demand library
# ------------------------------------------------------------------
set keyFolder [file join $build keys]
set keyState [::hedrift::calculator::state tt 1.8 25 0.03 0.01]

proc key_of {overrides {corner ""} {header ""}} {
    if {$corner eq ""} {
        set corner $::keyState
    }
    if {$header eq ""} {
        set header $::header
    }
    return [::hedrift::calculator::dependency_key \
                [::hedrift::calculator::dependency_inputs $corner clkinv_8 $header $overrides]]
}

# A byte-for-byte copy of FILE in FOLDER, its middle byte changed when
# CHANGE is 1
proc copy_input {file folder change} {
    file mkdir $folder
    set copy [file join $folder [file tail $file]]
    set channel [open $file rb]
    set bytes [read $channel]
    close $channel
    if {$change} {
        set middle [expr {[string length $bytes] / 2}]
        set bytes [string replace $bytes $middle $middle [expr {[string index $bytes $middle] eq "0" ? "1" : "0"}]]
    }
    set channel [open $copy wb]
    puts -nonewline $channel $bytes
    close $channel
    return $copy
}

# A copy of every file of FOLDER, MEMBER's middle byte changed when
# CHANGE is 1
proc copy_folder {folder target member change} {
    file delete -force $target
    foreach file [glob -types f -directory $folder *] {
        copy_input $file $target [expr {$change && [file tail $file] eq $member}]
    }
    return $target
}

# The key and input lines of a library's comment replaced by LINES, as
# key_comment gives them
proc replace_key_lines {path lines} {
    set kept {}
    foreach line [split [::hedrift::read_text $path] \n] {
        if {[regexp {^ \* (dependency key|input) } $line]} {
            if {[llength $lines]} {
                set lines [lassign $lines line]
                lappend kept " * $line"
            }
            continue
        }
        lappend kept $line
    }
    ::hedrift::write_text $path [join $kept \n]
}

proc stored_key {path} {
    set found [dict get [::hedrift::calculator::stored_inputs $path] keys]
    return [string trim [lindex $found 0]]
}

proc current_key {} {
    return [key_of {}]
}

test calculator-key-inputs {the dependency key follows one changed byte of every kind of input and no copy that is unchanged} -body {
    set base [key_of {}]
    set kinds {}

    # files of the kit and of the project
    foreach {kind file} [list \
            wrapper   [::hedrift::models::combined continuous models_fet.spice] \
            netlist   [::hedrift::netlist::kit_spice] \
            lef       [::hedrift::kit::library_dir lef sky130_fd_sc_hd.lef] \
            spiceinit [::hedrift::root templates spiceinit] \
            edge      [::hedrift::root templates edge.tcl] \
            cells     [::hedrift::root cells sky130_fd_sc_hd.tcl] \
            grid      [::hedrift::characterise::grid_path tt_025C_1v80 clkinv_8]] {
        set same    [copy_input $file [file join $keyFolder $kind same] 0]
        set changed [copy_input $file [file join $keyFolder $kind changed] 1]
        lappend kinds [list $kind [expr {[key_of [list $kind $same]] eq $base}] \
                           [expr {[key_of [list $kind $changed]] ne $base}]]
    }

    # folders of deck templates and of code
    foreach {kind folder member} [list templates [::hedrift::root templates] arc_point.sp \
                                       code $::hedrift::lib pool.tcl] {
        set same    [copy_folder $folder [file join $keyFolder $kind same] $member 0]
        set changed [copy_folder $folder [file join $keyFolder $kind changed] $member 1]
        lappend kinds [list $kind [expr {[key_of [list $kind $same]] eq $base}] \
                           [expr {[key_of [list $kind $changed]] ne $base}]]
    }

    # a model file that the section includes, in copies of the case library
    set fine [dict replace $keyState process fine]
    set cases {}
    foreach {name change} {same 0 changed 1} {
        set folder [file join $keyFolder models $name]
        set library [copy_input [case_path models_sections.lib.spice] $folder 0]
        copy_input [case_path models_card.spice] $folder $change
        dict set cases $name [key_of [list models $library] $fine]
    }
    set caseBase [key_of [list models [case_path models_sections.lib.spice]] $fine]
    lappend kinds [list models [expr {[dict get $cases same] eq $caseBase}] [expr {[dict get $cases changed] ne $caseBase}]]

    # ngspice version, kit header and state
    set version [::hedrift::deck::ngspice_version]
    lappend kinds [list version [expr {[key_of [list version $version]] eq $base}] \
                       [expr {[key_of [list version $version.1]] ne $base}]]
    set otherHeader [dict replace $header slew_derate_from_library 0.5]
    lappend kinds [list header [expr {[key_of {} "" $header] eq $base}] [expr {[key_of {} "" $otherHeader] ne $base}]]
    set other [::hedrift::calculator::state tt 1.8 25 0.03 0.011]
    lappend kinds [list state [expr {[key_of {} $keyState] eq $base}] [expr {[key_of {} $other] ne $base}]]
} -result {{wrapper 1 1} {netlist 1 1} {lef 1 1} {spiceinit 1 1} {edge 1 1} {cells 1 1} {grid 1 1} {templates 1 1} {code 1 1} {models 1 1} {version 1 1} {header 1 1} {state 1 1}}

test calculator-key-unknown-input {an input a dependency key does not know fails} -body {
    key_of {template /tmp}
} -returnCodes error -match glob -result {unknown input template of a dependency key (models, *)}

test calculator-key-stored {an on-demand library carries the key of today's inputs} -body {
    ::hedrift::calculator::query $query $header
    list [expr {[stored_key $ondemand] eq [current_key]}] \
         [::hedrift::calculator::key_problem $ondemand [current_key] \
              [::hedrift::calculator::dependency_inputs $keyState clkinv_8 $header]]
} -result {1 {}}

test calculator-key-repeat {a repeated query with an unchanged key leaves the library as it is and runs no simulation} -body {
    ::hedrift::calculator::query $query $header
    set text [::hedrift::read_text $ondemand]
    set before [::hedrift::pool::counts]
    set result [::hedrift::calculator::query [dict merge $query {slew 0.2 load 0.05}] $header]
    list [expr {[::hedrift::pool::counts] eq $before}] [expr {[::hedrift::read_text $ondemand] eq $text}] \
         [expr {[stored_key $ondemand] eq [current_key]}] [dict get $result corner]
} -errorOutput {} -result {1 1 1 state_tt_025C_1v80_p30_n10}

# The inputs are hashed and the key made once a run: the counts of
# both hash procs after three queries, the first with empty caches.
test calculator-key-once {the dependency key of a state is made once a run} -setup {
    set ::hedrift::calculator::inputs {}
    set ::hedrift::calculator::keys {}
    set hashed {file_hashes 0 sha256_text 0}
    rename ::hedrift::calculator::file_hashes ::hedrift::calculator::file_hashes_kept
    proc ::hedrift::calculator::file_hashes {paths} {
        dict incr ::hashed file_hashes
        return [::hedrift::calculator::file_hashes_kept $paths]
    }
    rename ::hedrift::models::sha256_text ::hedrift::models::sha256_text_kept
    proc ::hedrift::models::sha256_text {text} {
        dict incr ::hashed sha256_text
        return [::hedrift::models::sha256_text_kept $text]
    }
} -body {
    foreach slew {0.05 0.1 0.2} {
        ::hedrift::calculator::query [dict merge $query [list slew $slew]] $header
    }
    set hashed
} -cleanup {
    rename ::hedrift::calculator::file_hashes {}
    rename ::hedrift::calculator::file_hashes_kept ::hedrift::calculator::file_hashes
    rename ::hedrift::models::sha256_text {}
    rename ::hedrift::models::sha256_text_kept ::hedrift::models::sha256_text
} -result {file_hashes 1 sha256_text 2}

# The committed edge with one letter of its title changed, so that the
# points and every deck stay as they were while the file's hash moves
test calculator-key-changed-input {a library built before an input changed is built again from the cache, naming the input, and once more when it changes back} -setup {
    set whole [::hedrift::calculator::query $query $header]
    set edited [file join $keyFolder edge_title edge.tcl]
    file mkdir [file dirname $edited]
    set text [::hedrift::read_text [::hedrift::root templates edge.tcl]]
    ::hedrift::write_text $edited [string map {"edge.tcl  declared" "edge.tcl  Declared"} $text]
    set saved $::hedrift::edge::file
} -body {
    set before [dict get [::hedrift::pool::counts] runs]
    set ::hedrift::edge::file $edited
    set changed [::hedrift::calculator::query $query $header]
    set changedKey [expr {[stored_key $ondemand] eq [current_key]}]
    set ::hedrift::edge::file $saved
    set back [::hedrift::calculator::query $query $header]
    list [expr {[dict get $changed delay] == [dict get $whole delay]}] [expr {[dict get $back slew] == [dict get $whole slew]}] \
         $changedKey [expr {[stored_key $ondemand] eq [current_key]}] \
         [expr {[dict get [::hedrift::pool::counts] runs] - $before}]
} -cleanup {
    set ::hedrift::edge::file $saved
} -errorOutput "hedrift: on-demand library $ondemand is out of date (its dependency key differs: edge edge.tcl changed); building it again
hedrift: on-demand library $ondemand is out of date (its dependency key differs: edge edge.tcl changed); building it again
" -result {1 1 1 1 0}

# A library made from other model cards: its stored line of the kit's
# models_fet.spice and its key say so, as a library built before a
# change of the kit would.
test calculator-key-old-models {a library built from other model files is built again, naming the file, and answers} -body {
    set whole [::hedrift::calculator::query $query $header]
    set inputs [::hedrift::calculator::dependency_inputs $keyState clkinv_8 $header]
    set index [lsearch -glob $inputs "model continuous/models_fet.spice *"]
    set old [lreplace $inputs $index $index "model continuous/models_fet.spice [string repeat 0 64]"]
    replace_key_lines $ondemand [split [::hedrift::calculator::key_comment $old] \n]
    set planted [stored_key $ondemand]

    set before [dict get [::hedrift::pool::counts] runs]
    set again [::hedrift::calculator::query $query $header]
    list [expr {$planted ne [current_key]}] [expr {[dict get $again delay] == [dict get $whole delay]}] \
         [expr {[dict get [::hedrift::pool::counts] runs] - $before}] [expr {[stored_key $ondemand] eq [current_key]}]
} -errorOutput "hedrift: on-demand library $ondemand is out of date (its dependency key differs: model continuous/models_fet.spice changed); building it again
" -result {1 1 0 1}

test calculator-key-missing {a library without a key line, as written before the key, is built again} -body {
    set whole [::hedrift::calculator::query $query $header]
    replace_key_lines $ondemand {}
    set before [dict get [::hedrift::pool::counts] runs]
    set again [::hedrift::calculator::query $query $header]
    list [expr {[dict get $again delay] == [dict get $whole delay]}] \
         [expr {[dict get [::hedrift::pool::counts] runs] - $before}] [expr {[stored_key $ondemand] eq [current_key]}]
} -errorOutput "hedrift: on-demand library $ondemand is out of date (it carries no dependency key); building it again
" -result {1 0 1}

test calculator-key-garbled {a library whose key line is garbled is built again} -body {
    set whole [::hedrift::calculator::query $query $header]
    set lines [split [::hedrift::calculator::key_comment [::hedrift::calculator::dependency_inputs $keyState clkinv_8 $header]] \n]
    replace_key_lines $ondemand [lreplace $lines 0 0 "dependency key [string range [current_key] 0 31]"]
    set before [dict get [::hedrift::pool::counts] runs]
    set again [::hedrift::calculator::query $query $header]
    list [expr {[dict get $again delay] == [dict get $whole delay]}] \
         [expr {[dict get [::hedrift::pool::counts] runs] - $before}] [expr {[stored_key $ondemand] eq [current_key]}]
} -match glob -errorOutput "hedrift: on-demand library $ondemand is out of date (its dependency key is garbled ('\[0-9a-f\]*')); building it again
" -result {1 0 1}

test calculator-key-lines-changed {a library whose input lines were edited under a key that still matches is built again} -body {
    set whole [::hedrift::calculator::query $query $header]
    set lines [split [::hedrift::calculator::key_comment [::hedrift::calculator::dependency_inputs $keyState clkinv_8 $header]] \n]
    replace_key_lines $ondemand [lreplace $lines end end "input grid tt_025C_1v80/clkinv_8.tcl none"]
    set before [dict get [::hedrift::pool::counts] runs]
    set again [::hedrift::calculator::query $query $header]
    list [expr {[dict get $again delay] == [dict get $whole delay]}] \
         [expr {[dict get [::hedrift::pool::counts] runs] - $before}] [expr {[stored_key $ondemand] eq [current_key]}]
} -errorOutput "hedrift: on-demand library $ondemand is out of date (its input lines do not match its dependency key); building it again
" -result {1 0 1}

# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------
test calculator-command-missing-option {hedrift delay without -edge fails naming it} -body {
    command missing delay -cell clkinv_8 -arc A-Y -dvth_p 0 -dvth_n 0 -vdd 1.8 -temp 25 -slew 0.1 -load 0.01
} -match glob -result {1 0 *needs -edge*}

test calculator-command-edge {hedrift delay -edge sideways fails before any run} -body {
    command edge {*}[lreplace $delay 6 6 sideways]
} -match glob -result {1 0 hedrift-006: -edge must be rise or fall, not 'sideways'}

test calculator-command-twice {an option given twice fails} -body {
    command twice {*}$delay -edge fall
} -match glob -result {1 0 *option -edge given twice*}

test calculator-command-workers {a worker count below 1 or not decimal fails before any run} -body {
    list [command workers {*}$delay -workers 0] [command workers {*}$delay -workers 0x2]
} -match glob -result {{1 0 *workers must be at least 1: 0} {1 0 *workers is not a whole decimal number: '0x2'}}

test calculator-command-temperature {hedrift delay -temp -300 fails before any run} -body {
    command temperature {*}[lreplace $delay 14 14 -300]
} -match glob -result {1 0 *temp must be above -273.15: -300}

test calculator-command-unknown-option {an unknown option fails} -body {
    command unknown {*}$delay -colour red
} -match glob -result {1 0 *unknown option: -colour*}

test calculator-command-missing-value {an option without its value fails} -body {
    list [command value {*}$delay -when] [command value {*}[lreplace $delay 5 6 -edge]]
} -match glob -result {{1 0 *option -when has no value} {1 0 *option -edge has no value}}

test calculator-command-internal-error {an error inside hedrift prints one line and leaves its trace in a log} -body {
    set folder [file join $build internal]
    file delete -force $folder
    set saved $::env(HEDRIFT_BUILD)
    set ::env(HEDRIFT_BUILD) $folder
    set code [catch {exec tclsh [case_path internal_error.tcl]} output options]
    set ::env(HEDRIFT_BUILD) $saved
    set log [file join $folder hedrift-error.log]
    list $code [lindex [dict get $options -errorcode] end] $output \
         [string match "*query broke on purpose*invoked from within*" [::hedrift::read_text $log]]
} -match glob -result {1 1 {hedrift: internal error: query broke on purpose
hedrift: the full trace is in */hedrift-error.log} 1}

cleanupTests
