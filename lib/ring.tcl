# ------------------------------------------------------------------
# ring.tcl  ring and chain descriptions and their stages
# ------------------------------------------------------------------

namespace eval ::hedrift::ring {
    variable kinds {ring chain}
}

# ------------------------------------------------------------------
# descriptions
# ------------------------------------------------------------------
# A description file holds name, kind (ring or chain), cells (cell
# keys of cells/sky130_fd_sc_hd.tcl, in order) and wire (pF, one value
# for every net or one value a net). A ring has an odd number of
# inverting stages; the nets are n1..nN, nN feeding stage 1. A chain
# is driven at net in and ends at nN.
proc ::hedrift::ring::read {path} {
    set description [::hedrift::read_dict $path]
    return [check $description $path]
}

proc ::hedrift::ring::check {description {where description}} {
    variable kinds
    foreach key {name kind cells wire} {
        if {![dict exists $description $key]} {
            ::hedrift::fail "$where: no $key"
        }
    }
    foreach key [dict keys $description] {
        if {$key ni {name kind cells wire}} {
            ::hedrift::fail "$where: unknown key $key"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $description name]]} {
        ::hedrift::fail "$where: name must be a word of letters, digits and _: '[dict get $description name]'"
    }
    set kind [dict get $description kind]
    if {$kind ni $kinds} {
        ::hedrift::fail "$where: kind must be ring or chain, not '$kind'"
    }
    set cells [dict get $description cells]
    if {[llength $cells] < 1} {
        ::hedrift::fail "$where: no cells"
    }
    if {$kind eq "ring" && ([llength $cells] < 3 || [llength $cells] % 2 == 0)} {
        ::hedrift::fail "$where: a ring needs an odd number of stages, at least 3, not [llength $cells]"
    }
    foreach key $cells {
        ::hedrift::cell $key
    }
    set wires [dict get $description wire]
    if {[llength $wires] == 1} {
        set wires [lrepeat [llength $cells] [lindex $wires 0]]
    }
    if {[llength $wires] != [llength $cells]} {
        ::hedrift::fail "$where: [llength $wires] wire values for [llength $cells] nets"
    }
    foreach wire $wires {
        ::hedrift::number $wire "$where: wire" atleast 0
    }
    dict set description wire $wires
    return $description
}

# ------------------------------------------------------------------
# stages
# ------------------------------------------------------------------
# One dict a stage: instance (U1..UN), key, cell (Liberty name),
# input, output, ties (pin -> 0 or 1), in and out nets, wire (pF on
# the out net), group (the timing group of the ring input in that
# side state: id, sense, when, sdf_cond).
proc ::hedrift::ring::stages {description} {
    set cells [dict get $description cells]
    set count [llength $cells]
    set stages {}
    for {set index 0} {$index < $count} {incr index} {
        set key [lindex $cells $index]
        set cellDef [::hedrift::cell $key]
        set ring [dict get $cellDef ring]
        set input [dict get $ring input]
        set ties [dict get $ring ties]
        if {$index > 0} {
            set in n$index
        } elseif {[dict get $description kind] eq "ring"} {
            set in n$count
        } else {
            set in in
        }
        lappend stages [dict create instance U[expr {$index + 1}] key $key cell [dict get $cellDef name] \
            input $input output [dict get $cellDef output] ties $ties in $in out n[expr {$index + 1}] \
            wire [lindex [dict get $description wire] $index] group [ring_group $cellDef $input $ties]]
    }
    return $stages
}

# The timing group of the ring input whose side state is the ties. A
# ring stage must invert, so that an odd count oscillates.
proc ::hedrift::ring::ring_group {cellDef input ties} {
    foreach group [dict get $cellDef groups] {
        if {[dict get $group related] ne $input} continue
        foreach state [dict get $group states] {
            if {[same_state $state $ties]} {
                if {[dict get $group sense] ne "negative_unate"} {
                    ::hedrift::fail "[dict get $cellDef name]: input $input with ties {$ties} does not invert"
                }
                set when [expr {[dict exists $group when] ? [dict get $group when] : ""}]
                set sdf [expr {[dict exists $group sdf_cond] ? [dict get $group sdf_cond] : ""}]
                return [dict create id [dict get $group id] sense [dict get $group sense] when $when sdf_cond $sdf]
            }
        }
    }
    ::hedrift::fail "[dict get $cellDef name]: no timing group of input $input with side state {$ties}"
}

proc ::hedrift::ring::same_state {first second} {
    if {[dict size $first] != [dict size $second]} {
        return 0
    }
    dict for {pin value} $first {
        if {![dict exists $second $pin] || [dict get $second $pin] != $value} {
            return 0
        }
    }
    return 1
}
