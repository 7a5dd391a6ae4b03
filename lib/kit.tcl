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

# Lines of a Liberty file before its first cell group, and the count
# of lines read (the cell line too). The cells are never read.
proc ::hedrift::kit::header_lines {path} {
    if {![file isfile $path]} {
        ::hedrift::fail "kit: Liberty file not found: $path"
    }
    set channel [open $path r]
    set lines {}
    set count 0
    while {[gets $channel line] >= 0} {
        incr count
        if {[regexp {^\s*cell\s*\(} $line]} {
            break
        }
        lappend lines $line
    }
    close $channel
    return [list $lines $count]
}

# Library name and top-level attributes of the header, as {NAME
# ATTRIBUTES}, from the statements of the Liberty reader. Only the
# library group may open at the top, and nothing may follow it.
proc ::hedrift::kit::header_attributes {path lines count} {
    set scanned [::hedrift::nldm::scan_lines $path $lines]
    set header  [dict create]
    set name    ""
    set depth   0
    set closed  0
    foreach statement [dict get $scanned statements] {
        lassign $statement number kind word value
        if {$closed || ($depth == 0 && ($kind ne "open" || $word ne "library"))} {
            ::hedrift::fail "kit: $path: unparsed header line $number: [string trim [lindex $lines $number-1]]"
        }
        switch -- $kind {
            open {
                if {$depth == 0} {
                    set name [lindex $value 0]
                }
                incr depth
            }
            close {
                incr depth -1
                set closed [expr {$depth == 0}]
            }
            simple {
                if {$depth == 1} {
                    dict set header $word $value
                }
            }
            complex {
                if {$depth == 1 && $word eq "capacitive_load_unit"} {
                    dict set header $word [lmap item [::hedrift::nldm::arguments $path $number $value] {
                        ::hedrift::nldm::unquote $item
                    }]
                }
            }
        }
    }

    if {[dict get $scanned unread] ne ""} {
        set number [lindex [dict get $scanned unread] 0]
        ::hedrift::fail "kit: $path: unparsed header line $number: [string trim [lindex $lines $number-1]]"
    }
    if {$name eq ""} {
        ::hedrift::fail "kit: $path: no library group in the header"
    }
    if {[llength [dict get $scanned pieces]] || [dict get $scanned comment]} {
        ::hedrift::fail "kit: $path: header ends inside a continued statement or comment at line $count"
    }
    return [list $name $header]
}

proc ::hedrift::kit::liberty_header {path} {
    variable required_header
    variable unit_keys

    lassign [header_lines $path] lines count
    lassign [header_attributes $path $lines $count] name header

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
