# ------------------------------------------------------------------
# states.test  side states, when conditions and tables of groups
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set ::env(HEDRIFT_BUILD) [file join [file dirname [file dirname [file normalize [info script]]]] build tests states]

set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]

# Liberty when strings as Tcl expressions over a state
proc holds {when state} {
    set text [string map {& " && " | " || "} $when]
    dict for {pin level} $state {
        set text [regsub -all "\\m$pin\\M" $text $level]
    }
    return [expr $text]
}

# ------------------------------------------------------------------
# tables of a group
# ------------------------------------------------------------------
# Entries of made-up values; ns and pF become seconds and farads.
set units {time_scale 1e-9 cap_scale 1e-12}

proc entry {slews loads delay} {
    set rows [lrepeat [llength $slews] [lrepeat [llength $loads] 0.05]]
    return [dict create index_1 $slews index_2 $loads expected [dict create rise $rows fall $rows] \
                delay [dict create rise $delay fall $delay]]
}

# point values whose every entry differs: edge digit, kind digit, row, column
proc made_values {rows columns} {
    set found {}
    foreach edge {r f} edgeDigit {1 2} {
        for {set i 0} {$i < $rows} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                foreach kind {delay slew energy receiver1 receiver2} kindDigit {1 2 3 4 5} {
                    dict set found ${edge}_${i}_$j $kind $edgeDigit$kindDigit$i$j
                }
            }
        }
    }
    return $found
}

test states-tables-negative {a negative-unate group puts a rising input in cell_fall, fall_transition and fall_power} -body {
    set group {id A related A sense negative_unate state {}}
    set tables [::hedrift::characterise::group_tables [entry {0.01 1.0} {0.002 0.2 0.5} {}] $group [made_values 2 3]]
    list [dict get $tables cell_fall] [dict get $tables fall_transition] [dict get $tables rise_power] \
        [lsort [dict keys $tables]]
} -result {{{1100 1101 1102} {1110 1111 1112}} {{1200 1201 1202} {1210 1211 1212}} {{2300 2301 2302} {2310 2311 2312}} {cell_fall cell_rise fall_power fall_transition receiver_capacitance1_fall receiver_capacitance1_rise receiver_capacitance2_fall receiver_capacitance2_rise rise_power rise_transition}}

test states-tables-positive {a positive-unate group puts a rising input in cell_rise} -body {
    set group {id S_A0 related S sense positive_unate when "A0&!A1" state {A0 1 A1 0}}
    set tables [::hedrift::characterise::group_tables [entry {0.01 1.0} {0.002 0.2} {}] $group [made_values 2 2]]
    list [dict get $tables cell_rise] [dict get $tables cell_fall]
} -result {{{1100 1101} {1110 1111}} {{2100 2101} {2110 2111}}}

test states-tables-missing-point {a point missing from the run fails} -body {
    set group {id A related A sense negative_unate state {}}
    set found [dict remove [made_values 2 2] f_1_1]
    ::hedrift::characterise::group_tables [entry {0.01 1.0} {0.002 0.2} {}] $group $found
} -returnCodes error -match glob -result {*f_1_1*}

# ------------------------------------------------------------------
# pin capacitance over several groups
# ------------------------------------------------------------------
# xnor2_1 assembled from made-up point values, one 1 by 1 table a
# group: the charge over the swing of each input edge is the largest
# over the pin's two groups, which lies in the first group for one edge
# and in the second for the other, and the pin's capacitance is the
# mean of the two. receivers gives the receiver capacitance before the
# threshold of each edge in a group, 0.01 pF where it is not given.
proc assembled_pins {capacitances {receivers {}}} {
    set cellDef [::hedrift::cell xnor2_1]
    set grid {}
    set plan {}
    set results [dict create xnor2_1/leakage {leak_0 1e-12 leak_1 2e-12 leak_2 3e-12 leak_3 4e-12}]
    foreach group [dict get $cellDef groups] {
        set id [dict get $group id]
        dict set grid $id [dict create index_1 {0.05} index_2 {0.01}]
        lappend plan [list $id made/$id {}]
        set found {}
        foreach edge {r f} kind {rise fall} {
            foreach figure {delay slew energy receiver1 receiver2} {
                dict set found ${edge}_0_0 $figure 0.01
            }
            dict set found ${edge}_0_0 cin [dict get $capacitances $id $kind]
            if {[dict exists $receivers $id $kind]} {
                dict set found ${edge}_0_0 receiver1 [dict get $receivers $id $kind]
            }
        }
        dict set results made/$id $found
    }
    set corner [::hedrift::corner tt_025C_1v80]
    set cell [::hedrift::characterise::assemble xnor2_1 $cellDef $grid $plan $results $corner \
                  [dict merge $::header {power_scale 1e-9}]]
    set pins {}
    foreach pin {A B} {
        set entry [dict get $cell pins $pin]
        lappend pins $pin [format %.6g [dict get $entry rise_capacitance]] \
            [format %.6g [dict get $entry fall_capacitance]] [format %.6g [dict get $entry capacitance]]
    }
    return $pins
}

test states-pin-capacitance-largest {each input edge takes the largest charge over its pin's groups, in either order, for the mean} -setup {
    rename ::hedrift::characterise::point_values ::hedrift::characterise::point_values_kept
    proc ::hedrift::characterise::point_values {values points corner group header} {
        return $values
    }
} -body {
    assembled_pins {
        A_B0 {rise 0.0020 fall 0.0031}
        A_B1 {rise 0.0024 fall 0.0027}
        B_A0 {rise 0.0030 fall 0.0019}
        B_A1 {rise 0.0026 fall 0.0022}
    }
} -cleanup {
    rename ::hedrift::characterise::point_values {}
    rename ::hedrift::characterise::point_values_kept ::hedrift::characterise::point_values
} -result {A 0.00275 0.00275 0.00275 B 0.0026 0.0026 0.0026}

# Asymmetries (0.003 - 0.001) / 0.004 = 0.5 and (0.002 - 0.002) / 0.004
# = 0 on A, whose median is 0.25, and -0.5 and -0.2 on B, median -0.35:
# A parts by 0.5 * 0.25, B by 0.5 * -0.35 around the mean.
test states-pin-capacitance-edges {the edges part around the mean by half the median asymmetry of the pin's groups} -setup {
    rename ::hedrift::characterise::point_values ::hedrift::characterise::point_values_kept
    proc ::hedrift::characterise::point_values {values points corner group header} {
        return $values
    }
} -body {
    assembled_pins {
        A_B0 {rise 0.0020 fall 0.0031}
        A_B1 {rise 0.0024 fall 0.0027}
        B_A0 {rise 0.0030 fall 0.0019}
        B_A1 {rise 0.0026 fall 0.0022}
    } {
        A_B0 {rise 0.003 fall 0.001}
        A_B1 {rise 0.002 fall 0.002}
        B_A0 {rise 0.001 fall 0.003}
        B_A1 {rise 0.0016 fall 0.0024}
    }
} -cleanup {
    rename ::hedrift::characterise::point_values {}
    rename ::hedrift::characterise::point_values_kept ::hedrift::characterise::point_values
} -result [list A [format %.6g [expr {0.00275 * 1.125}]] [format %.6g [expr {0.00275 * 0.875}]] 0.00275 \
               B [format %.6g [expr {0.0026 * 0.825}]] [format %.6g [expr {0.0026 * 1.175}]] 0.0026]

test states-edge-capacitances-order {the median asymmetry is the same in either order, and a falling edge can take the larger share} -body {
    lmap asymmetries {{0.1 0.3 0.2} {0.3 0.2 0.1} {-0.1 -0.3 -0.2 -0.4}} {
        lmap value [::hedrift::characterise::edge_capacitances 0.004 0.002 $asymmetries] {format %.6g $value}
    }
} -result {{0.003 0.0033 0.0027} {0.003 0.0033 0.0027} {0.003 0.002625 0.003375}}

test states-asymmetry-not-positive {a receiver capacitance of zero before the threshold fails} -body {
    ::hedrift::characterise::asymmetries {r_0_0 {receiver1 0.002} f_0_0 {receiver1 0.0}} 1 1
} -returnCodes error -match glob -result {*grid point 0_0*not both above zero*}

test states-asymmetry-missing {a grid point without its receiver capacitance fails} -body {
    ::hedrift::characterise::asymmetries {r_0_0 {receiver1 0.002}} 1 1
} -returnCodes error -match glob -result {*f_0_0*}

# Two groups whose last slew and last load lie in the first group for
# one axis and in the second for the other, and the same swapped
test states-output-limits {max_transition and max_capacitance are the smallest last indices over the groups, in either order} -body {
    set cellDef [::hedrift::cell nand3_1]
    lmap lasts {{1.5 0.2 1.2 0.3 1.6 0.25} {1.2 0.3 1.5 0.2 1.6 0.25}} {
        lassign $lasts slewA loadA slewB loadB slewC loadC
        set grid [dict create A [dict create index_1 [list 0.005 $slewA] index_2 [list 0.0005 $loadA]] \
                              B [dict create index_1 [list 0.005 $slewB] index_2 [list 0.0005 $loadB]] \
                              C [dict create index_1 [list 0.005 $slewC] index_2 [list 0.0005 $loadC]]]
        ::hedrift::characterise::output_limits $cellDef $grid
    }
} -result {{1.2 0.2} {1.2 0.2}}

test states-output-limits-missing {a grid without one of the cell's groups fails} -body {
    ::hedrift::characterise::output_limits [::hedrift::cell nand3_1] {A {index_1 {0.005 1.5} index_2 {0.0005 0.1}}}
} -returnCodes error -match glob -result {*the grid has no group B*}

test states-median-empty {a pin without asymmetries has no median} -body {
    ::hedrift::characterise::median {}
} -returnCodes error -match glob -result {*median of no values*}

# ------------------------------------------------------------------
# points of a grid entry
# ------------------------------------------------------------------
# A negative table delay (input ramp trailing the output) gives the
# deck a delay hint of zero.
proc delay_hints {delay} {
    lmap point [::hedrift::characterise::grid_points [entry {0.01 1.0} {0.002} $delay] $::units] {
        if {[dict get $point edge] ne "rise"} continue
        format %.3g [dict get $point delay]
    }
}

test states-delay-hint-negative-last {negative delay in the second row} -body {
    delay_hints {{0.03} {-0.02}}
} -result {3e-11 0}

test states-delay-hint-negative-first {negative delay in the first row} -body {
    delay_hints {{-0.02} {0.03}}
} -result {0 3e-11}

# ------------------------------------------------------------------
# cell descriptions
# ------------------------------------------------------------------
test states-when-holds {every when holds in the state its group simulates, and in no other group's of its pin} -body {
    set wrong {}
    dict for {key cellDef} [::hedrift::cells] {
        foreach group [dict get $cellDef groups] {
            if {![dict exists $group when]} continue
            foreach other [dict get $cellDef groups] {
                if {[dict get $other related] ne [dict get $group related]} continue
                set held [holds [dict get $group when] [dict get $other state]]
                if {$held != ([dict get $other id] eq [dict get $group id])} {
                    lappend wrong "$key/[dict get $group id] in [dict get $other id]"
                }
            }
        }
    }
    set wrong
} -result {}

test states-function-sense {each state makes the output follow the group's sense} -body {
    set wrong {}
    dict for {key cellDef} [::hedrift::cells] {
        foreach group [dict get $cellDef groups] {
            set state [dict get $group state]
            set levels {}
            foreach input {0 1} {
                set full [dict merge $state [list [dict get $group related] $input]]
                lappend levels [holds [dict get $cellDef function] $full]
            }
            set expected [expr {[dict get $group sense] eq "negative_unate" ? {1 0} : {0 1}}]
            if {$levels ne $expected} {
                lappend wrong "$key/[dict get $group id] [list $state] gives $levels"
            }
        }
    }
    set wrong
} -result {}

# Every side state that sensitises a pin has a group of its own: the
# states are counted from the function over every level of the side
# inputs.
test states-every-state-grouped {each sensitising side state of each pin has exactly one group} -body {
    set wrong {}
    dict for {key cellDef} [::hedrift::cells] {
        set inputs [dict get $cellDef inputs]
        foreach pin $inputs {
            set others [lsearch -all -inline -exact -not $inputs $pin]
            set count [llength $others]
            for {set code 0} {$code < (1 << $count)} {incr code} {
                set state {}
                set index 0
                foreach other $others {
                    dict set state $other [expr {($code >> ($count - 1 - $index)) & 1}]
                    incr index
                }
                set low  [holds [dict get $cellDef function] [dict merge $state [list $pin 0]]]
                set high [holds [dict get $cellDef function] [dict merge $state [list $pin 1]]]
                set groups 0
                foreach group [dict get $cellDef groups] {
                    if {[dict get $group related] eq $pin && [::hedrift::ring::same_state [dict get $group state] $state]} {
                        incr groups
                    }
                }
                if {$groups != ($low != $high)} {
                    lappend wrong "$key $pin {$state}: $groups groups"
                }
            }
        }
    }
    set wrong
} -result {}

test states-split-groups {the side-state pins of the three cells have a group a state} -body {
    lmap {key pin} {a21oi_2 B1 o211ai_1 B1 o211ai_1 C1 mux2i_1 A0 mux2i_1 A1} {
        llength [lsearch -all -index 3 [lmap group [dict get [::hedrift::cell $key] groups] {
            list id [dict get $group id] related [dict get $group related]}] $pin]
    }
} -result {3 3 3 2 2}

# ------------------------------------------------------------------
# cell file checks
# ------------------------------------------------------------------
# one made-up cell, changed one field at a time
proc check_made {groups} {
    set cellDef [dict create name made inputs {A B} output Y function "!(A&B)" groups $groups \
                     ring {input A ties {B 1}}]
    ::hedrift::check_cells [dict create made $cellDef]
    return ok
}

set goodA {id A related A sense negative_unate state {B 1}}
set goodB {id B related B sense negative_unate state {A 1}}

test states-check-good {a cell of one group a pin passes} -body {
    check_made [list $goodA $goodB]
} -result ok

test states-check-no-state {a group without its state fails} -body {
    check_made [list {id A related A sense negative_unate} $goodB]
} -returnCodes error -result {cell made: a group lacks state}

test states-check-missing-side {a state that leaves a side input open fails} -body {
    check_made [list {id A related A sense negative_unate state {}} $goodB]
} -returnCodes error -match glob -result {*state {} must set exactly the side inputs {B}*}

test states-check-own-pin {a state that sets the related pin fails} -body {
    check_made [list {id A related A sense negative_unate state {A 1 B 1}} $goodB]
} -returnCodes error -match glob -result {*must set exactly the side inputs*}

test states-check-level {a level other than 0 or 1 fails} -body {
    check_made [list {id A related A sense negative_unate state {B 2}} $goodB]
} -returnCodes error -match glob -result {*B is 2 in its state*}

test states-check-garbled-state {a state of odd length fails} -body {
    check_made [list {id A related A sense negative_unate state {B}} $goodB]
} -returnCodes error -match glob -result {*not pin and level pairs*}

test states-check-no-when {two groups of one pin without when fail} -body {
    check_made [list $goodA {id A0 related A sense negative_unate state {B 0}} $goodB]
} -returnCodes error -match glob -result {*needs when "B"*}

test states-check-wrong-when {a when that differs from the state fails, in either group} -body {
    set second {id A_B0 related A sense negative_unate when "!B" sdf_cond "B == 1'b0" state {B 0}}
    set first  {id A_B1 related A sense negative_unate when "!B" sdf_cond "B == 1'b1" state {B 1}}
    list [catch {check_made [list $first $second $goodB]} one] [catch {check_made [list $second $first $goodB]} two] \
        [string match {*A_B1: when "!B" differs from its state's "B"*} $one] \
        [string match {*A_B1: when "!B" differs from its state's "B"*} $two]
} -result {1 1 1 1}

test states-check-wrong-sdf {an sdf_cond that differs from the state fails} -body {
    set first  {id A_B1 related A sense negative_unate when "B" sdf_cond "B == 1'b0" state {B 1}}
    set second {id A_B0 related A sense negative_unate when "!B" sdf_cond "B == 1'b0" state {B 0}}
    check_made [list $first $second $goodB]
} -returnCodes error -match glob -result {*A_B1: sdf_cond "B == 1'b0" differs from its state's "B == 1'b1"*}

test states-check-lone-when {the only group of a pin with a when fails} -body {
    check_made [list {id A related A sense negative_unate when "B" sdf_cond "B == 1'b1" state {B 1}} $goodB]
} -returnCodes error -match glob -result {*the only group of its pin takes no when*}

test states-check-same-id {two groups of one id fail} -body {
    check_made [list $goodA $goodB [dict replace $goodB related A state {B 1}]]
} -returnCodes error -match glob -result {*group B is given twice*}

test states-check-unknown-pin {a related pin that is no input fails} -body {
    check_made [list $goodA $goodB {id C related C sense negative_unate state {A 1 B 1}}]
} -returnCodes error -match glob -result {*related pin C is not an input*}

# xnor2_1 A: B=0 makes the inverting group and B=1 the following one,
# and the deck of each group ties B as its when says
test states-xnor2-a-decks {xnor2_1 A groups tie B as their when says and switch as their sense says} -body {
    set corner [::hedrift::corner tt_025C_1v80]
    set cellDef [::hedrift::cell xnor2_1]
    set jobs {}
    set found {}
    foreach group [dict get $cellDef groups] {
        if {[dict get $group related] ne "A"} continue
        set state [dict get $group state]
        set points [list [dict create id r0 edge rise slew 50e-12 load 5e-15 expected 40e-12] \
                         [dict create id f0 edge fall slew 50e-12 load 5e-15 expected 40e-12]]
        set job [::hedrift::characterise::arc_job [dict get $group id] $corner $cellDef $group $state $points $header]
        regexp -line {^Xdut (.*) sky130_fd_sc_hd__xnor2_1$} [dict get $job text] -> nodes
        set ports [::hedrift::netlist::ports [::hedrift::netlist::kit_subckt sky130_fd_sc_hd__xnor2_1]]
        set tie [lindex $nodes [lsearch $ports B]]
        lappend found [dict get $group when] [dict get $group sense] $tie
        lappend jobs $job
    }
    # both decks measure an output edge in the direction of their sense
    set results [::hedrift::pool::run $jobs]
    foreach job $jobs {
        set values [dict get $results [dict get $job name]]
        if {[dict get $values d_r0] <= 0 || [dict get $values d_f0] <= 0} {
            lappend found "[dict get $job name] has no positive delay"
        }
    }
    set found
} -result {!B negative_unate 0 B positive_unate vpwr}

cleanupTests
