# ------------------------------------------------------------------
# states.test  side-state choice and when conditions of the cells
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
# slowest state
# ------------------------------------------------------------------
test states-slowest-first {the first state slowest at every point} -body {
    ::hedrift::characterise::slowest {{a 3.0 b 5.0 c 7.0} {a 2.0 b 4.0 c 6.0}}
} -result 0

test states-slowest-second {the second state slowest at every point} -body {
    ::hedrift::characterise::slowest {{a 2.0 b 4.0 c 6.0} {a 3.0 b 5.0 c 7.0}}
} -result 1

test states-slowest-changes {the slowest state differs between grid corners} -body {
    ::hedrift::characterise::slowest {{a 3.0 b 4.0 c 7.0} {a 2.0 b 5.0 c 6.0} {a 1.0 b 1.0 c 1.0}}
} -result {}

test states-slowest-last-point {only the last point changes the choice} -body {
    ::hedrift::characterise::slowest {{a 3.0 b 5.0 c 6.0} {a 2.0 b 4.0 c 6.5}}
} -result {}

test states-slowest-missing {a state without one of the points fails} -body {
    ::hedrift::characterise::slowest {{a 3.0 b 5.0} {a 2.0}}
} -returnCodes error -match glob -result {*no delay at point b*}

test states-slowest-none {no state fails} -body {
    ::hedrift::characterise::slowest {}
} -returnCodes error -match glob -result {*no side state*}

test states-slowest-extra-point {a state with a point the first lacks fails} -body {
    ::hedrift::characterise::slowest {{a 3.0} {a 2.0 b 4.0}}
} -returnCodes error -result {side state 1 has delays at 2 points, side state 0 at 1}

# ------------------------------------------------------------------
# state choice of a cell
# ------------------------------------------------------------------
# mux2i_1 A0 and A1 have two side states each, S_A0 and S_A1 one. The
# pool is replaced: side state K measures delay RISE(K) at the rising
# input points and FALL(K) at the falling ones, in seconds.
proc chosen_states {rise fall} {
    set corner [::hedrift::corner tt_025C_1v80]
    set grids [::hedrift::characterise::read_grids tt_025C_1v80 mux2i_1]
    rename ::hedrift::pool::run ::hedrift::pool::run_saved
    proc ::hedrift::pool::run {jobs args} [string map [list RISE [list $rise] FALL [list $fall]] {
        set results {}
        foreach job $jobs {
            set index [lindex [split [dict get $job name] /] end]
            set found {}
            foreach name [dict get $job expect] {
                switch -glob -- $name {
                    d_r_*   { dict set found $name [lindex RISE $index] }
                    d_f_*   { dict set found $name [lindex FALL $index] }
                    default { dict set found $name 1e-12 }
                }
            }
            dict set results [dict get $job name] $found
        }
        return $results
    }]
    # the made-up slews are not what a step check expects
    set slack $::hedrift::characterise::stepSlack
    set ::hedrift::characterise::stepSlack 1e9
    try {
        set sweeps [::hedrift::characterise::choose_states $corner mux2i_1 $grids $::header]
    } finally {
        set ::hedrift::characterise::stepSlack $slack
        rename ::hedrift::pool::run {}
        rename ::hedrift::pool::run_saved ::hedrift::pool::run
    }
    return [lmap id {A0 A1 S_A0 S_A1} {dict get $sweeps mux2i_1/$id}]
}

test states-choose-second {the second state slower on both edges is swept alone} -body {
    chosen_states {20e-12 30e-12} {25e-12 35e-12}
} -result {1 1 0 0}

test states-choose-first {the first state slower on both edges is swept alone} -body {
    chosen_states {30e-12 20e-12} {35e-12 25e-12}
} -result {0 0 0 0}

test states-choose-both {each state slower on one edge: both are swept} -body {
    chosen_states {30e-12 20e-12} {25e-12 35e-12}
} -result {{0 1} {0 1} 0 0}

# ------------------------------------------------------------------
# points of a grid entry
# ------------------------------------------------------------------
# Entries of made-up values; ns and pF become seconds and farads.
set units {time_scale 1e-9 cap_scale 1e-12}

proc entry {slews loads delay} {
    set rows [lrepeat [llength $slews] [lrepeat [llength $loads] 0.05]]
    return [dict create index_1 $slews index_2 $loads expected [dict create rise $rows fall $rows] \
                delay [dict create rise $delay fall $delay]]
}

proc corner_list {entry} {
    lmap point [::hedrift::characterise::corner_points $entry $::units] {
        list [dict get $point id] [format %.3g [dict get $point slew]] [format %.3g [dict get $point load]]
    }
}

test states-corner-points-rows {three slews and two loads: the first and last of each} -body {
    corner_list [entry {0.01 0.1 1.0} {0.002 0.2} [lrepeat 3 {0.1 0.1}]]
} -result {{r_0_0 1e-11 2e-15} {r_0_1 1e-11 2e-13} {r_2_0 1e-09 2e-15} {r_2_1 1e-09 2e-13} {f_0_0 1e-11 2e-15} {f_0_1 1e-11 2e-13} {f_2_0 1e-09 2e-15} {f_2_1 1e-09 2e-13}}

test states-corner-points-columns {two slews and three loads: the first and last of each} -body {
    corner_list [entry {0.01 1.0} {0.002 0.02 0.2} [lrepeat 2 {0.1 0.1 0.1}]]
} -result {{r_0_0 1e-11 2e-15} {r_0_2 1e-11 2e-13} {r_1_0 1e-09 2e-15} {r_1_2 1e-09 2e-13} {f_0_0 1e-11 2e-15} {f_0_2 1e-11 2e-13} {f_1_0 1e-09 2e-15} {f_1_2 1e-09 2e-13}}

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
test states-when-holds {every when holds in the state its group simulates} -body {
    set wrong {}
    dict for {key cellDef} [::hedrift::cells] {
        foreach group [dict get $cellDef groups] {
            if {![dict exists $group when]} continue
            foreach state [dict get $group states] {
                if {![holds [dict get $group when] $state]} {
                    lappend wrong "$key/[dict get $group id]"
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
            foreach state [dict get $group states] {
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
    }
    set wrong
} -result {}

# xnor2_1 A: B=0 makes the inverting group and B=1 the following one,
# and the deck of each group ties B as its when says
test states-xnor2-a-decks {xnor2_1 A groups tie B as their when says and switch as their sense says} -body {
    set corner [::hedrift::corner tt_025C_1v80]
    set cellDef [::hedrift::cell xnor2_1]
    set jobs {}
    set found {}
    foreach group [dict get $cellDef groups] {
        if {[dict get $group related] ne "A"} continue
        set state [lindex [dict get $group states] 0]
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
