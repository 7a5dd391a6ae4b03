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
