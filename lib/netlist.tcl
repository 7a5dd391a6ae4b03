# ------------------------------------------------------------------
# netlist.tcl  kit cell subcircuits and aged netlists
# ------------------------------------------------------------------

namespace eval ::hedrift::netlist {
    variable spiceText ""
}

proc ::hedrift::netlist::kit_spice {} {
    return [file join [::hedrift::kit::root] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc ::hedrift::netlist::kit_subckt {cell} {
    variable spiceText
    if {$spiceText eq ""} {
        set path [kit_spice]
        ::hedrift::require_file $path "kit cell netlist"
        set spiceText [::hedrift::read_text $path]
    }
    set body [::hedrift::models::block $spiceText "^\\.subckt\\s+$cell\\s" {^\.ends}]
    if {$body eq ""} {
        ::hedrift::fail "cell $cell not found in [kit_spice]"
    }
    return "$body\n"
}

proc ::hedrift::netlist::ports {subckt} {
    set first [lindex [split [string trim $subckt] \n] 0]
    return [lrange [regexp -all -inline {\S+} $first] 2 end]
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

# {name type gate} of each transistor, in netlist order
proc ::hedrift::netlist::transistors {subckt} {
    set found {}
    foreach line [split $subckt \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase X* [lindex $words 0]] || [llength $words] < 6} continue
        set type [device_type [lindex $words 5]]
        lappend found [list [lindex $words 0] $type [lindex $words 2]]
    }
    if {![llength $found]} {
        ::hedrift::fail "no transistor found in subcircuit"
    }
    return $found
}

# Uniform policy: every transistor of a type takes the shift of the type.
proc ::hedrift::netlist::uniform_shifts {subckt dvthP dvthN} {
    foreach {name value} [list dvth_p $dvthP dvth_n $dvthN] {
        if {![::hedrift::is_number $value]} {
            ::hedrift::fail "$name is not a number: $value"
        }
    }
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
# Every transistor named in shifts gets its wrapper and its own dvth.
proc ::hedrift::netlist::aged {subckt shifts} {
    set out {}
    foreach line [split [string trimright $subckt \n] \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string match -nocase X* $name] && [llength $words] >= 6} {
            if {![dict exists $shifts $name]} {
                ::hedrift::fail "no shift given for transistor $name"
            }
            set type [device_type [lindex $words 5]]
            set words [lreplace $words 5 5 [::hedrift::models::wrapper_name $type]]
            set value [dict get $shifts $name]
            if {![::hedrift::is_number $value]} {
                ::hedrift::fail "shift of transistor $name is not a number: $value"
            }
            lappend words [format "dvth=%.6g" $value]
            set line [join $words " "]
        }
        lappend out $line
    }
    return "[join $out \n]\n"
}

# The netlist of a cell in a state: the kit text when fresh, else aged
# with the uniform policy.
proc ::hedrift::netlist::text {cell dvthP dvthN} {
    set subckt [kit_subckt $cell]
    if {$dvthP == 0 && $dvthN == 0} {
        return $subckt
    }
    return [aged $subckt [uniform_shifts $subckt $dvthP $dvthN]]
}

proc ::hedrift::netlist::write {corner cell dvthP dvthN} {
    set path [::hedrift::build netlists $corner $cell.sp]
    set text "* $cell at $corner, written by hedrift\n[text $cell $dvthP $dvthN]"
    if {![file exists $path] || [::hedrift::read_text $path] ne $text} {
        ::hedrift::write_text $path $text
    }
    return $path
}
