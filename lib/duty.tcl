# ------------------------------------------------------------------
# duty.tcl  stress duty of each transistor in a ring stage
# ------------------------------------------------------------------

namespace eval ::hedrift::duty {
    # duties found this run, by cell, side state and conditions
    variable found [dict create]

    # duty of a gate that switches with the ring
    variable switching 0.5
}

# ------------------------------------------------------------------
# checks
# ------------------------------------------------------------------
proc ::hedrift::duty::corner_of {corner} {
    if {[llength $corner] == 1} {
        return [::hedrift::corner $corner]
    }
    return $corner
}

# The input and ties must name every input of the cell exactly once.
# Returns the ties in pin order, so that one side state gives one key.
proc ::hedrift::duty::check_state {cellKey ties input} {
    set cellDef [::hedrift::cell $cellKey]
    set inputs [dict get $cellDef inputs]
    if {$input ni $inputs} {
        ::hedrift::fail "$cellKey: $input is not an input (inputs: [join $inputs {, }])"
    }
    if {[catch {dict size $ties}]} {
        ::hedrift::fail "$cellKey: ties must be pins and levels, not '$ties'"
    }
    dict for {pin level} $ties {
        if {$pin eq $input} {
            ::hedrift::fail "$cellKey: the switching input $input is also tied"
        }
        if {$pin ni $inputs} {
            ::hedrift::fail "$cellKey: tied pin $pin is not an input"
        }
        if {$level ni {0 1}} {
            ::hedrift::fail "$cellKey: tie $pin must be 0 or 1, not '$level'"
        }
    }
    foreach pin $inputs {
        if {$pin ne $input && ![dict exists $ties $pin]} {
            ::hedrift::fail "$cellKey: side input $pin is not tied"
        }
    }
    return [lsort -stride 2 -index 0 $ties]
}

# ------------------------------------------------------------------
# levels and duties
# ------------------------------------------------------------------
# high above half the supply
proc ::hedrift::duty::level {voltage vdd} {
    ::hedrift::number $voltage "node voltage"
    return [expr {$voltage > $vdd / 2.0 ? 1 : 0}]
}

# A node is compared by its level, not its voltage, because leakage
# moves a static node by a few microvolts between the two points.
proc ::hedrift::duty::node_state {low high vdd} {
    set before [level $low $vdd]
    set after  [level $high $vdd]
    return [expr {$before == $after ? $before : "switching"}]
}

# PMOS is stressed with its gate low, NMOS with its gate high
proc ::hedrift::duty::stress_duty {type state} {
    variable switching
    if {$state eq "switching"} {
        return $switching
    }
    if {$state ni {0 1}} {
        ::hedrift::fail "gate state must be 0, 1 or switching, not '$state'"
    }
    switch -- $type {
        pmos    { return [expr {$state == 0 ? 1 : 0}] }
        nmos    { return [expr {$state == 1 ? 1 : 0}] }
        default { ::hedrift::fail "unknown transistor type '$type'" }
    }
}

# ------------------------------------------------------------------
# levels of internal nets
# ------------------------------------------------------------------
# Operating points of the cell with the input low and then high. Only
# logic levels are read, so the fresh cell serves every aged state of a
# corner, and the aged corners share the deck and its cache entry.
proc ::hedrift::duty::level_deck {cellDef ties input corner nets} {
    set cell [dict get $cellDef name]
    set output [dict get $cellDef output]
    set vdd [dict get $corner vdd]
    set setting [::hedrift::deck::setting [dict replace $corner dvth_p 0 dvth_n 0] $cell]
    set nodes [::hedrift::deck::nodes [dict get $setting ports] $input $output $ties]

    set probes {}
    foreach {point value} [list low 0 high $vdd] {
        if {$point eq "high"} {
            lappend probes "alter vin dc = $value"
        }
        lappend probes op
        set index 0
        foreach net $nets {
            incr index
            set node [expr {$net eq $output ? "out" : "xcell.[string tolower $net]"}]
            lappend probes "let ${point}_$index = v($node)" "echo \"${point}_$index = \$&${point}_$index\""
        }
    }

    return [join [list \
        "* hedrift duty levels of $cell, $input switching, [::hedrift::deck::state_text $ties], [dict get $corner process] at $vdd V" \
        "* inputs [dict get $setting hashes]" \
        "* ngspice [::hedrift::deck::ngspice_version]" \
        "" "* models" [dict get $setting models] ".temp [dict get $corner temp]" \
        "" "* supply and input" ".param vdd=$vdd" "Vdd vpwr 0 {vdd}" "Vin in 0 0" \
        "" "* cell" [string trimright [dict get $setting netlist]] \
        "" "* bench" "Xcell $nodes $cell" \
        "" ".control" {*}$probes quit ".endc" ".end"] \n]\n
}

# net -> 0, 1 or switching
proc ::hedrift::duty::net_states {cellKey cellDef ties input corner nets} {
    set expect {}
    foreach point {low high} {
        for {set index 1} {$index <= [llength $nets]} {incr index} {
            lappend expect ${point}_$index
        }
    }
    set name duty/$cellKey
    set job [dict create name $name expect $expect \
                 text [level_deck $cellDef $ties $input $corner $nets]]
    if {[catch {::hedrift::pool::run [list $job]} results]} {
        ::hedrift::fail "$cellKey: levels of the internal nets: $results"
    }
    set values [dict get $results $name]
    set states {}
    set index 0
    foreach net $nets {
        incr index
        dict set states $net [node_state [dict get $values low_$index] [dict get $values high_$index] \
                                  [dict get $corner vdd]]
    }
    return $states
}

# ------------------------------------------------------------------
# duties of a cell
# ------------------------------------------------------------------
# transistor name -> duty. A gate on the input switches, a gate on a
# tie or a supply is static, and every other gate net takes its state
# from two operating points.
proc ::hedrift::duty::duties {cellKey ties input corner} {
    variable found
    set corner [corner_of $corner]
    set ties [check_state $cellKey $ties $input]
    ::hedrift::conditions [dict get $corner vdd] [dict get $corner temp] "$cellKey duty"
    set key [list $cellKey $input $ties [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    if {[dict exists $found $key]} {
        return [dict get $found $key]
    }

    set cellDef [::hedrift::cell $cellKey]
    set devices [::hedrift::netlist::devices [::hedrift::netlist::kit_subckt [dict get $cellDef name]]]

    # gate nets
    set states {}
    set nets {}
    foreach device $devices {
        set gate [lindex $device 3]
        if {[dict exists $states $gate] || $gate in $nets} {
            continue
        }
        if {$gate eq $input} {
            dict set states $gate switching
        } elseif {[dict exists $ties $gate]} {
            dict set states $gate [dict get $ties $gate]
        } elseif {$gate in {VPWR VPB}} {
            dict set states $gate 1
        } elseif {$gate in {VGND VNB}} {
            dict set states $gate 0
        } else {
            lappend nets $gate
        }
    }
    if {[llength $nets]} {
        set states [dict merge $states [net_states $cellKey $cellDef $ties $input $corner $nets]]
    }

    set duties {}
    foreach device $devices {
        lassign $device number name type gate
        dict set duties $name [stress_duty $type [dict get $states $gate]]
    }
    dict set found $key $duties
    return $duties
}

# ------------------------------------------------------------------
# shifts of a cell
# ------------------------------------------------------------------
# transistor name -> dvth (V), the duty-1 shift of its type times its
# duty to the power n of that type
proc ::hedrift::duty::shifts {cellKey ties input corner dvthP dvthN nP nN} {
    ::hedrift::number $dvthP "$cellKey: dvth_p"
    ::hedrift::number $dvthN "$cellKey: dvth_n"
    ::hedrift::number $nP "$cellKey: n_p" above 0
    ::hedrift::number $nN "$cellKey: n_n" above 0
    set duties [duties $cellKey $ties $input $corner]
    set cellDef [::hedrift::cell $cellKey]

    set shifts {}
    foreach device [::hedrift::netlist::devices [::hedrift::netlist::kit_subckt [dict get $cellDef name]]] {
        lassign $device number name type
        set duty [dict get $duties $name]
        lassign [expr {$type eq "pmos" ? [list $dvthP $nP] : [list $dvthN $nN]}] dvth n
        dict set shifts $name [expr {$duty == 0 ? 0.0 : $dvth * $duty ** $n}]
    }
    return $shifts
}
