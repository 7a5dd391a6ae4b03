# ------------------------------------------------------------------
# netlist.tcl  kit cell subcircuits and aged netlists
# ------------------------------------------------------------------

namespace eval ::hedrift::netlist {
    variable spiceText ""
    variable subckts   [dict create]
}

proc ::hedrift::netlist::kit_spice {} {
    return [file join [::hedrift::kit::root] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc ::hedrift::netlist::kit_subckt {cell} {
    variable spiceText
    variable subckts
    if {$spiceText eq ""} {
        set path [kit_spice]
        ::hedrift::require_file $path "kit cell netlist"
        set spiceText [::hedrift::read_text $path]
    }
    if {![dict exists $subckts $cell]} {
        dict set subckts $cell "[::hedrift::models::subckt $spiceText $cell cell [kit_spice]]\n"
    }
    return [dict get $subckts $cell]
}

# Port names of the .subckt card, which may go on over + lines
proc ::hedrift::netlist::ports {subckt} {
    set lines [split [string trim $subckt] \n]
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower [lindex $words 0]] ne ".subckt"} {
        ::hedrift::fail "not a subcircuit: [lindex $lines 0]"
    }
    foreach line [lrange $lines 1 end] {
        set line [string trimleft $line]
        if {[string index $line 0] ne "+"} {
            break
        }
        lappend words {*}[regexp -all -inline {\S+} [string range $line 1 end]]
    }
    return [lrange $words 2 end]
}

# ------------------------------------------------------------------
# transistors and their types
# ------------------------------------------------------------------
proc ::hedrift::netlist::device_type {model} {
    foreach type {pmos nmos} {
        if {$model eq [::hedrift::models::kit_device $type]} {
            return $type
        }
    }
    ::hedrift::fail "device model $model has no wrapper"
}

# {line name type gate} of each transistor in netlist order, line
# counted from the .subckt card. Every other line must be that card or
# its continuation, .ends, a comment or a blank, so that no device of
# a model without a wrapper stays fresh in an aged netlist.
proc ::hedrift::netlist::devices {subckt} {
    set lines [split [string trimright $subckt \n] \n]
    set cell  [lindex [regexp -all -inline {\S+} [lindex $lines 0]] 1]

    # cards with the line numbers of their + lines
    set cards {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+" && [llength $cards]} {
            lset cards end 2 $number
            continue
        }
        lappend cards [list $number $text ""]
    }

    set found {}
    foreach card $cards {
        lassign $card number text continued
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        set where "subcircuit $cell line $number"
        if {$first in {.subckt .ends}} {
            continue
        }
        if {![string match x* $first]} {
            ::hedrift::fail "$where: not a transistor line: '$text'"
        }
        if {$continued ne ""} {
            ::hedrift::fail "$where: device [lindex $words 0] goes on to line $continued, which is not read"
        }

        # model is the last word before the parameters
        set plain [lsearch -all -inline -not $words *=*]
        set model [lindex $plain end]
        if {[catch {device_type $model} type]} {
            ::hedrift::fail "$where: device [lindex $words 0] model $model has no wrapper"
        }
        if {[llength $plain] != 6 || [lindex $words 5] ne $model} {
            ::hedrift::fail "$where: device [lindex $words 0] is not four nodes and a model: '$text'"
        }
        lappend found [list $number [lindex $words 0] $type [lindex $words 2]]
    }
    if {![llength $found]} {
        ::hedrift::fail "no transistor found in subcircuit $cell"
    }
    return $found
}

# {name type gate} of each transistor, in netlist order
proc ::hedrift::netlist::transistors {subckt} {
    return [lmap device [devices $subckt] {lrange $device 1 end}]
}

proc ::hedrift::netlist::check_shift {name value} {
    if {![::hedrift::is_number $value]} {
        ::hedrift::fail "$name is not a number: $value"
    }
    return $value
}

# Uniform policy: every transistor of a type takes the shift of the type.
proc ::hedrift::netlist::uniform_shifts {subckt dvthP dvthN} {
    check_shift dvth_p $dvthP
    check_shift dvth_n $dvthN
    set shifts {}
    foreach device [transistors $subckt] {
        lassign $device name type
        dict set shifts $name [expr {$type eq "pmos" ? $dvthP : $dvthN}]
    }
    return $shifts
}

# ------------------------------------------------------------------
# aged netlist
# ------------------------------------------------------------------
# Every transistor gets its wrapper and its own dvth from shifts, which
# names each transistor of the cell and no other.
proc ::hedrift::netlist::aged {subckt shifts} {
    set lines [split [string trimright $subckt \n] \n]
    set names {}
    foreach device [devices $subckt] {
        lassign $device number name type
        if {![dict exists $shifts $name]} {
            ::hedrift::fail "no shift given for transistor $name"
        }
        set value [dict get $shifts $name]
        if {![::hedrift::is_number $value]} {
            ::hedrift::fail "shift of transistor $name is not a number: $value"
        }
        set words [regexp -all -inline {\S+} [lindex $lines $number-1]]
        set words [lreplace $words 5 5 [::hedrift::models::wrapper_name $type]]
        lappend words [format "dvth=%.6g" $value]
        lset lines $number-1 [join $words " "]
        lappend names $name
    }
    foreach name [dict keys $shifts] {
        if {$name ni $names} {
            ::hedrift::fail "shift given for $name, which is no transistor of the cell"
        }
    }
    return "[join $lines \n]\n"
}

# The netlist of a cell in a state: the kit text when fresh, else aged
# with the uniform policy. The shifts are checked first, because 0x0
# would compare equal to 0 and pass as fresh.
proc ::hedrift::netlist::text {cell dvthP dvthN} {
    check_shift dvth_p $dvthP
    check_shift dvth_n $dvthN
    set subckt [kit_subckt $cell]
    if {$dvthP == 0 && $dvthN == 0} {
        return $subckt
    }
    try {
        return [aged $subckt [uniform_shifts $subckt $dvthP $dvthN]]
    } trap HEDRIFT message {
        ::hedrift::fail "[kit_spice]: $message"
    }
}

proc ::hedrift::netlist::write {corner cell dvthP dvthN} {
    set path [::hedrift::build netlists $corner $cell.sp]
    set text "* $cell at $corner, written by hedrift\n[text $cell $dvthP $dvthN]"
    if {![file exists $path] || [::hedrift::read_text $path] ne $text} {
        ::hedrift::write_text $path $text
    }
    return $path
}
