# ------------------------------------------------------------------
# kit.tcl  sky130A kit paths, Liberty header and LEF areas
# ------------------------------------------------------------------

namespace eval ::hedrift::kit {
    variable library  sky130_fd_sc_hd
    variable lef_size [dict create]

    # header of the tt_025C_1v80 Liberty, once read
    variable header   {}

    variable required_header {
        time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit capacitive_load_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature nom_process
        delay_model
    }

    # unit prefixes, case matters (m against M)
    variable prefix {
        f 1e-15  p 1e-12  n 1e-9  u 1e-6  m 1e-3
        {} 1.0   k 1e3    M 1e6
    }

    # header unit attribute, its base unit and the derived key
    variable unit_keys {
        time_unit                s    time_scale
        voltage_unit             V    voltage_scale
        current_unit             A    current_scale
        leakage_power_unit       W    power_scale
        pulling_resistance_unit  ohm  resistance_scale
    }
}

# ------------------------------------------------------------------
# kit paths
# ------------------------------------------------------------------
proc ::hedrift::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::hedrift::fail "kit: PDK_ROOT is not set"
    }
    set name sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set name $::env(PDK)
    }
    set path [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $path]} {
        ::hedrift::fail "kit: no kit $name at $path"
    }
    return $path
}

proc ::hedrift::kit::library_dir {args} {
    variable library
    return [file join [root] libs.ref $library {*}$args]
}

proc ::hedrift::kit::liberty_path {corner} {
    variable library
    set path [library_dir lib ${library}__$corner.lib]
    if {![file isfile $path]} {
        ::hedrift::fail "kit: no Liberty for corner '$corner': $path"
    }
    return $path
}

# ------------------------------------------------------------------
# Liberty header
# ------------------------------------------------------------------
proc ::hedrift::kit::unquote {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    return $text
}

proc ::hedrift::kit::split_arguments {text} {
    set words {}
    foreach word [regexp -all -inline {"[^"]*"|[^,\s"]+} $text] {
        lappend words [unquote $word]
    }
    return $words
}

# seconds, volts, ... per header unit, from spellings such as 1ns or 1kohm
proc ::hedrift::kit::unit_scale {path attribute text base} {
    variable prefix
    if {![regexp [format {^([-+.0-9]*)([a-zA-Z]?)%s$} $base] $text -> count letter]
            || ![dict exists $prefix $letter]} {
        ::hedrift::fail "kit: $path: unknown $attribute '$text'"
    }
    ::hedrift::number $count "kit: $path: $attribute '$text'" above 0
    return [expr {$count * [dict get $prefix $letter]}]
}

proc ::hedrift::kit::cap_scale {path text} {
    if {[llength $text] != 2} {
        ::hedrift::fail "kit: $path: unknown capacitive_load_unit '$text'"
    }
    lassign $text count unit
    switch -- [string tolower $unit] {
        ff      { set scale 1e-15 }
        pf      { set scale 1e-12 }
        default { ::hedrift::fail "kit: $path: unknown capacitive_load_unit '$text'" }
    }
    ::hedrift::number $count "kit: $path: capacitive_load_unit '$text'" above 0
    return [expr {$count * $scale}]
}

# Thresholds lie strictly inside the supply, and each lower slew
# threshold below its upper one, so that every measured crossing is
# reached on a full swing.
proc ::hedrift::kit::check_numbers {path header} {
    foreach attribute {
        input_threshold_pct_rise      input_threshold_pct_fall
        output_threshold_pct_rise     output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    } {
        ::hedrift::number [dict get $header $attribute] "kit: $path: $attribute" above 0 below 100
    }
    foreach edge {rise fall} {
        set lower [dict get $header slew_lower_threshold_pct_$edge]
        set upper [dict get $header slew_upper_threshold_pct_$edge]
        if {$lower >= $upper} {
            ::hedrift::fail "kit: $path: slew_lower_threshold_pct_$edge $lower is not below slew_upper_threshold_pct_$edge $upper"
        }
    }
    ::hedrift::number [dict get $header slew_derate_from_library] \
        "kit: $path: slew_derate_from_library" above 0 atmost 1
    ::hedrift::number [dict get $header nom_voltage] "kit: $path: nom_voltage" above 0
    ::hedrift::number [dict get $header nom_temperature] "kit: $path: nom_temperature" above -273.15
    ::hedrift::number [dict get $header nom_process] "kit: $path: nom_process"
}

proc ::hedrift::kit::liberty_header {path} {
    variable required_header
    variable unit_keys

    set item  {(?:"[^"]*"|[-+.\w]+)}
    set items [string map [list ITEM $item] {ITEM(?:\s*,\s*ITEM)*}]
    set forms {}
    foreach {form pattern} {
        simple    {^\s*(\w+)\s*:\s*("[^"]*"|[^";]*[^";\s])\s*;\s*$}
        complex   {^\s*(\w+)\s*\(\s*(ITEMS)?\s*\)\s*;\s*$}
        open      {^\s*(\w+)\s*\(\s*(ITEMS)?\s*\)\s*\{\s*$}
        close     {^\s*\}\s*$}
        continues {^\s*(\w+)\s*\(\s*(ITEMS)\s*,\s*\\\s*$}
        more      {^\s*(ITEMS)\s*,\s*\\\s*$}
        last      {^\s*(ITEMS)\s*\)\s*;\s*$}
    } {
        dict set forms $form [string map [list ITEMS $items] $pattern]
    }
    set continued_forms [dict filter $forms key more last]
    set forms [dict remove $forms more last]

    if {![file isfile $path]} {
        ::hedrift::fail "kit: Liberty file not found: $path"
    }
    set channel [open $path r]
    set header  [dict create]
    set name    ""
    set depth   0
    set number  0
    set comment 0
    set continued 0
    set closed  0

    while {[gets $channel line] >= 0} {
        incr number
        if {[regexp {^\s*cell\s*\(} $line]} {
            break
        }

        # comments, possibly spread over lines
        set text $line
        if {$comment} {
            set end [string first */ $text]
            if {$end < 0} {
                continue
            }
            set text [string range $text $end+2 end]
            set comment 0
        }
        regsub -all {/\*.*?\*/} $text { } text
        set start [string first /* $text]
        if {$start >= 0} {
            set text [string range $text 0 $start-1]
            set comment 1
        }
        if {[string trim $text] eq ""} {
            continue
        }

        # rows of a table continued with a backslash
        if {$continued} {
            set kind ""
            foreach {form pattern} $continued_forms {
                if {[regexp $pattern $text]} {
                    set kind $form
                    break
                }
            }
            if {$kind eq ""} {
                close $channel
                ::hedrift::fail "kit: $path: unparsed header line $number: [string trim $line]"
            }
            set continued [expr {$kind eq "more"}]
            continue
        }

        set kind ""
        foreach {form pattern} $forms {
            if {[regexp $pattern $text -> word value]} {
                set kind $form
                break
            }
        }
        if {$kind eq "" || $closed || ($depth == 0 && $kind ne "open")} {
            close $channel
            ::hedrift::fail "kit: $path: unparsed header line $number: [string trim $line]"
        }

        switch -- $kind {
            open {
                if {$depth == 0} {
                    if {$word ne "library"} {
                        close $channel
                        ::hedrift::fail "kit: $path: unparsed header line $number: [string trim $line]"
                    }
                    set name [lindex [split_arguments $value] 0]
                }
                incr depth
            }
            close {
                incr depth -1
                set closed [expr {$depth == 0}]
            }
            simple {
                if {$depth == 1} {
                    dict set header $word [unquote $value]
                }
            }
            complex {
                if {$depth == 1 && $word eq "capacitive_load_unit"} {
                    dict set header $word [split_arguments $value]
                }
            }
            continues {
                set continued 1
            }
        }
    }
    close $channel

    if {$name eq ""} {
        ::hedrift::fail "kit: $path: no library group in the header"
    }
    if {$continued || $comment} {
        ::hedrift::fail "kit: $path: header ends inside a continued statement or comment at line $number"
    }

    # required attributes and unit scales
    foreach attribute $required_header {
        if {![dict exists $header $attribute]} {
            ::hedrift::fail "kit: $path: library header lacks $attribute"
        }
    }
    check_numbers $path $header
    foreach {attribute base key} $unit_keys {
        dict set header $key [unit_scale $path $attribute [dict get $header $attribute] $base]
    }
    dict set header cap_scale [cap_scale $path [dict get $header capacitive_load_unit]]
    dict set header library $name
    return $header
}

# The one header of every deck, table and library, whatever the
# corner: that of the kit's tt_025C_1v80 Liberty, because the kit ships
# no Liberty at some corners (tt_025C_1v40).
proc ::hedrift::kit::header {} {
    variable header
    if {$header eq ""} {
        set header [liberty_header [liberty_path tt_025C_1v80]]
    }
    return $header
}

# ------------------------------------------------------------------
# LEF areas
# ------------------------------------------------------------------
proc ::hedrift::kit::lef_sizes {path} {
    variable lef_size
    if {[dict exists $lef_size $path]} {
        return [dict get $lef_size $path]
    }

    set sizes [dict create]
    set macro ""
    set number 0
    foreach line [split [::hedrift::read_text $path] \n] {
        incr number
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> word]} {
            set macro $word
        } elseif {$macro ne "" && [regexp {^\s*SIZE\s} $line]} {
            set where "kit: $path line $number"
            if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line -> width height]} {
                ::hedrift::fail "$where: cannot read '[string trim $line]'"
            }
            if {[dict exists $sizes $macro]} {
                ::hedrift::fail "$where: second SIZE of $macro"
            }
            ::hedrift::number $width  "$where: width of $macro" above 0
            ::hedrift::number $height "$where: height of $macro" above 0
            dict set sizes $macro [list $width $height]
        } elseif {[regexp {^\s*END\s+(\S+)\s*$} $line -> word] && $word eq $macro} {
            set macro ""
        }
    }
    dict set lef_size $path $sizes
    return $sizes
}

# CELL may be the full macro name or the name without the library
# prefix; PATH is the kit LEF unless given
proc ::hedrift::kit::lef_area {cell {path ""}} {
    variable library
    if {$path eq ""} {
        set path [library_dir lef $library.lef]
    }
    set sizes [lef_sizes $path]

    set macro $cell
    if {![dict exists $sizes $macro]} {
        set macro ${library}__$cell
    }
    if {![dict exists $sizes $macro]} {
        ::hedrift::fail "kit: cell '$cell' has no MACRO with a SIZE in $path"
    }

    # LEF sizes lie on a 5 nm grid, so rounding to 1e-6 um^2 only
    # removes the float noise of the product
    lassign [dict get $sizes $macro] width height
    return [expr {round($width * $height * 1e6) / 1e6}]
}
