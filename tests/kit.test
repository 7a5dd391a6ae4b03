# ------------------------------------------------------------------
# kit.test  kit paths, Liberty header and LEF areas
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set tt_liberty [::hedrift::kit::liberty_path tt_025C_1v80]

# header lines of the kit's tt Liberty, up to the first cell
proc kit_header_lines {} {
    set channel [open $::tt_liberty r]
    set lines {}
    while {[gets $channel line] >= 0 && ![regexp {^\s*cell\s*\(} $line]} {
        lappend lines $line
    }
    close $channel
    return $lines
}

# edited header in the build folder, closed as a library
proc header_copy {name lines} {
    lappend lines "\}"
    return [::hedrift::write_text [::hedrift::build tests $name] [join $lines \n]\n]
}

# header copy with simple attributes given other values
proc header_with {name values} {
    set lines {}
    foreach line [kit_header_lines] {
        if {[regexp {^(\s*)(\w+)\s*:} $line -> indent attribute] && [dict exists $values $attribute]} {
            set line "$indent$attribute : [dict get $values $attribute];"
        }
        lappend lines $line
    }
    return [header_copy $name $lines]
}

# LEF with one macro of the given SIZE line
proc lef_case {name size} {
    set lines [list "VERSION 5.7 ;" "SITE unithd" "  SIZE 0.460 BY 2.720 ;" "END unithd" \
                   "MACRO hedrift_case_1" "  CLASS CORE ;" "  $size" "END hedrift_case_1" "END LIBRARY"]
    return [::hedrift::write_text [::hedrift::build tests $name] [join $lines \n]\n]
}

# ------------------------------------------------------------------
# kit paths
# ------------------------------------------------------------------
test kit-root {kit folder under PDK_ROOT} -body {
    ::hedrift::kit::root
} -result [file join $env(PDK_ROOT) sky130A]

test kit-root-wrong-name {made-up kit name is named in the error} -setup {
    set saved [array get env PDK]
    set env(PDK) nokit
} -body {
    ::hedrift::kit::root
} -cleanup {
    unset env(PDK)
    array set env $saved
} -returnCodes error -match glob -result {kit: no kit nokit at *nokit}

test kit-root-no-pdk-root {PDK_ROOT unset fails} -setup {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    ::hedrift::kit::root
} -cleanup {
    array set env $saved
} -returnCodes error -result {kit: PDK_ROOT is not set}

test kit-liberty-path {tt corner file} -body {
    file tail $tt_liberty
} -result sky130_fd_sc_hd__tt_025C_1v80.lib

test kit-liberty-path-missing {unknown corner fails} -body {
    ::hedrift::kit::liberty_path xx_000C_0v00
} -returnCodes error -match glob -result {kit: no Liberty for corner 'xx_000C_0v00': *sky130_fd_sc_hd__xx_000C_0v00.lib}

# ------------------------------------------------------------------
# Liberty header
# ------------------------------------------------------------------
test kit-header-thresholds {50/50 delay and 20/80 slew thresholds, derate 1} -body {
    set header [::hedrift::kit::liberty_header $tt_liberty]
    lmap key {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {expr {double([dict get $header $key])}}
} -result {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0}

test kit-header-units {unit spellings and their scales} -body {
    set header [::hedrift::kit::liberty_header $tt_liberty]
    list [dict get $header time_unit] [dict get $header capacitive_load_unit] \
        [expr {[dict get $header time_scale] == 1e-9}] \
        [expr {[dict get $header cap_scale] == 1e-12}] \
        [expr {[dict get $header voltage_scale] == 1.0}] \
        [expr {[dict get $header current_scale] == 1e-3}] \
        [expr {[dict get $header power_scale] == 1e-9}] \
        [dict get $header delay_model] [dict get $header library]
} -result {1ns {1.0000000000 pf} 1 1 1 1 1 table_lookup sky130_fd_sc_hd__tt_025C_1v80}

test kit-header-once {the kit header is that of the tt_025C_1v80 Liberty, read once a process} -setup {
    set ::hedrift::kit::header {}
    set reads 0
    rename ::hedrift::kit::liberty_header ::hedrift::kit::liberty_header_kept
    proc ::hedrift::kit::liberty_header {path} {
        incr ::reads
        return [liberty_header_kept $path]
    }
} -body {
    set first [::hedrift::kit::header]
    set second [::hedrift::kit::header]
    list $reads [expr {$first eq $second}] [dict get $first library] \
        [expr {double([dict get $first input_threshold_pct_rise])}] \
        [expr {double([dict get $first slew_upper_threshold_pct_fall])}] \
        [dict get $first time_unit] [expr {[dict get $first cap_scale] == 1e-12}]
} -cleanup {
    rename ::hedrift::kit::liberty_header {}
    rename ::hedrift::kit::liberty_header_kept ::hedrift::kit::liberty_header
} -result {1 1 sky130_fd_sc_hd__tt_025C_1v80 50.0 80.0 1ns 1}

test kit-header-missing-attribute {header without the slew derate} -body {
    set lines [lsearch -all -inline -not [kit_header_lines] {*slew_derate_from_library*}]
    ::hedrift::kit::liberty_header [header_copy kit_no_derate.lib $lines]
} -cleanup {
    file delete [::hedrift::build tests kit_no_derate.lib]
} -returnCodes error -match glob -result {*kit_no_derate.lib: library header lacks slew_derate_from_library}

test kit-header-garbled-line {inserted line is named with its number} -body {
    set lines [linsert [kit_header_lines] 40 {    this line is not liberty}]
    ::hedrift::kit::liberty_header [header_copy kit_garbled.lib $lines]
} -cleanup {
    file delete [::hedrift::build tests kit_garbled.lib]
} -returnCodes error -match glob -result {*kit_garbled.lib: unparsed header line 41: this line is not liberty}

test kit-header-unknown-unit {misspelt time unit} -body {
    set lines [lmap line [kit_header_lines] {string map {{"1ns"} {"1nsec"}} $line}]
    ::hedrift::kit::liberty_header [header_copy kit_bad_unit.lib $lines]
} -cleanup {
    file delete [::hedrift::build tests kit_bad_unit.lib]
} -returnCodes error -match glob -result {kit: *kit_bad_unit.lib: unknown time_unit '1nsec'}

test kit-header-stops-at-cells {cell contents are never read} -body {
    set lines [kit_header_lines]
    lappend lines {    cell ("sky130_fd_sc_hd__none_1") {} {        not read at all} {    }}
    dict get [::hedrift::kit::liberty_header [header_copy kit_cell_text.lib $lines]] nom_voltage
} -cleanup {
    file delete [::hedrift::build tests kit_cell_text.lib]
} -result 1.8000000000

# The kit's own reader missed a capacitive_load_unit continued with a
# backslash, and refused the header as lacking one
test kit-header-continued-unit {a capacitive_load_unit continued on a second line is read} -body {
    set lines {}
    foreach line [kit_header_lines] {
        if {[regexp {^(\s*)capacitive_load_unit\((\S+), ("pf")\);$} $line -> indent scale unit]} {
            lappend lines "${indent}capacitive_load_unit($scale, \\" "$indent    $unit);"
        } else {
            lappend lines $line
        }
    }
    set header [::hedrift::kit::liberty_header [header_copy kit_continued.lib $lines]]
    list [llength $lines] [dict get $header capacitive_load_unit] [expr {[dict get $header cap_scale] == 1e-12}]
} -cleanup {
    file delete [::hedrift::build tests kit_continued.lib]
} -result {163 {1.0000000000 pf} 1}

test kit-header-open-comment {a header that ends inside a comment is refused at its last line} -body {
    set lines [kit_header_lines]
    lappend lines {    /* comment left open}
    ::hedrift::kit::liberty_header [header_copy kit_open_comment.lib $lines]
} -cleanup {
    file delete [::hedrift::build tests kit_open_comment.lib]
} -returnCodes error -match glob -result {kit: *kit_open_comment.lib: header ends inside a continued statement or comment at line 164}

test kit-header-after-library {a statement after the library group is refused} -body {
    set lines [kit_header_lines]
    lappend lines "\}" {time_unit : "1ns";}
    ::hedrift::kit::liberty_header [header_copy kit_after.lib $lines]
} -cleanup {
    file delete [::hedrift::build tests kit_after.lib]
} -returnCodes error -match glob -result {kit: *kit_after.lib: unparsed header line 164: time_unit : "1ns";}

# ------------------------------------------------------------------
# Liberty header numbers
# ------------------------------------------------------------------
# 050 was read by expr as octal 40
test kit-header-octal-threshold {an octal-looking threshold is refused} -body {
    ::hedrift::kit::liberty_header [header_with kit_octal.lib {input_threshold_pct_rise 050}]
} -cleanup {
    file delete [::hedrift::build tests kit_octal.lib]
} -returnCodes error -match glob -result {kit: *kit_octal.lib: input_threshold_pct_rise is not a decimal number: '050'}

test kit-header-garbled-threshold {a threshold with a letter in it is refused} -body {
    ::hedrift::kit::liberty_header [header_with kit_letter.lib {output_threshold_pct_fall 5O.0}]
} -cleanup {
    file delete [::hedrift::build tests kit_letter.lib]
} -returnCodes error -match glob -result {kit: *kit_letter.lib: output_threshold_pct_fall is not a decimal number: '5O.0'}

test kit-header-threshold-zero {a 0% threshold is refused} -body {
    ::hedrift::kit::liberty_header [header_with kit_zero.lib {slew_lower_threshold_pct_rise 0}]
} -cleanup {
    file delete [::hedrift::build tests kit_zero.lib]
} -returnCodes error -match glob -result {kit: *kit_zero.lib: slew_lower_threshold_pct_rise must be above 0: 0}

test kit-header-threshold-full {a 100% threshold is refused} -body {
    ::hedrift::kit::liberty_header [header_with kit_full.lib {slew_upper_threshold_pct_fall 100}]
} -cleanup {
    file delete [::hedrift::build tests kit_full.lib]
} -returnCodes error -match glob -result {kit: *kit_full.lib: slew_upper_threshold_pct_fall must be below 100: 100}

test kit-header-threshold-inside {thresholds just inside both limits are read} -body {
    set header [::hedrift::kit::liberty_header [header_with kit_inside.lib \
        {slew_lower_threshold_pct_rise 0.1 slew_upper_threshold_pct_rise 99.9}]]
    list [dict get $header slew_lower_threshold_pct_rise] [dict get $header slew_upper_threshold_pct_rise]
} -cleanup {
    file delete [::hedrift::build tests kit_inside.lib]
} -result {0.1 99.9}

test kit-header-slew-equal {equal lower and upper slew thresholds are refused} -body {
    ::hedrift::kit::liberty_header [header_with kit_equal.lib {slew_lower_threshold_pct_rise 80.00000000}]
} -cleanup {
    file delete [::hedrift::build tests kit_equal.lib]
} -returnCodes error -match glob -result {kit: *kit_equal.lib: slew_lower_threshold_pct_rise 80.00000000 is not below slew_upper_threshold_pct_rise 80.00000000}

test kit-header-slew-swapped {lower and upper slew thresholds swapped are refused} -body {
    ::hedrift::kit::liberty_header [header_with kit_swapped.lib \
        {slew_lower_threshold_pct_fall 80 slew_upper_threshold_pct_fall 20}]
} -cleanup {
    file delete [::hedrift::build tests kit_swapped.lib]
} -returnCodes error -match glob -result {kit: *kit_swapped.lib: slew_lower_threshold_pct_fall 80 is not below slew_upper_threshold_pct_fall 20}

test kit-header-derate-above-one {a slew derate past 1 is refused} -body {
    ::hedrift::kit::liberty_header [header_with kit_derate.lib {slew_derate_from_library 1.01}]
} -cleanup {
    file delete [::hedrift::build tests kit_derate.lib]
} -returnCodes error -match glob -result {kit: *kit_derate.lib: slew_derate_from_library must be at most 1: 1.01}

test kit-header-derate-zero {a zero slew derate is refused} -body {
    ::hedrift::kit::liberty_header [header_with kit_derate_zero.lib {slew_derate_from_library 0}]
} -cleanup {
    file delete [::hedrift::build tests kit_derate_zero.lib]
} -returnCodes error -match glob -result {kit: *kit_derate_zero.lib: slew_derate_from_library must be above 0: 0}

test kit-header-nom-voltage {a supply with its unit written on is refused} -body {
    ::hedrift::kit::liberty_header [header_with kit_nom.lib {nom_voltage 1.8V}]
} -cleanup {
    file delete [::hedrift::build tests kit_nom.lib]
} -returnCodes error -match glob -result {kit: *kit_nom.lib: nom_voltage is not a decimal number: '1.8V'}

# 010ns was read as 8 ns
test kit-header-unit-octal {an octal-looking unit count is refused} -body {
    ::hedrift::kit::liberty_header [header_with kit_unit_octal.lib {time_unit {"010ns"}}]
} -cleanup {
    file delete [::hedrift::build tests kit_unit_octal.lib]
} -returnCodes error -match glob -result {kit: *kit_unit_octal.lib: time_unit '010ns' is not a decimal number: '010'}

test kit-header-unit-zero {a zero unit is refused} -body {
    ::hedrift::kit::liberty_header [header_with kit_unit_zero.lib {leakage_power_unit {"0nW"}}]
} -cleanup {
    file delete [::hedrift::build tests kit_unit_zero.lib]
} -returnCodes error -match glob -result {kit: *kit_unit_zero.lib: leakage_power_unit '0nW' must be above 0: 0}

test kit-header-cap-unit-octal {an octal-looking capacitance unit is refused} -body {
    set lines [lmap line [kit_header_lines] {
        regsub {capacitive_load_unit\(1.0000000000,} $line {capacitive_load_unit(010,}
    }]
    ::hedrift::kit::liberty_header [header_copy kit_cap_octal.lib $lines]
} -cleanup {
    file delete [::hedrift::build tests kit_cap_octal.lib]
} -returnCodes error -match glob -result {kit: *kit_cap_octal.lib: capacitive_load_unit '010 pf' is not a decimal number: '010'}

# ------------------------------------------------------------------
# LEF areas
# ------------------------------------------------------------------
test kit-lef-area-clkinv-8 {area of the kit Liberty, 16.2656 um^2} -body {
    expr {abs([::hedrift::kit::lef_area sky130_fd_sc_hd__clkinv_8] - 16.2656) < 1e-6}
} -result 1

test kit-lef-area-nand3-1 {area of the kit Liberty, 5.0048 um^2, short name} -body {
    expr {abs([::hedrift::kit::lef_area nand3_1] - 5.0048) < 1e-6}
} -result 1

test kit-lef-area-missing {absent cell is named} -body {
    ::hedrift::kit::lef_area sky130_fd_sc_hd__nocell_1
} -returnCodes error -match glob -result {kit: cell 'sky130_fd_sc_hd__nocell_1' has no MACRO*}

test kit-lef-case-area {area of a LEF given by path} -body {
    ::hedrift::kit::lef_area hedrift_case_1 [lef_case kit_case.lef {SIZE 5.980 BY 2.720 ;}]
} -cleanup {
    file delete [::hedrift::build tests kit_case.lef]
} -result 16.2656

# 0x10 was read as 16
test kit-lef-hex-width {a hexadecimal width is refused} -body {
    ::hedrift::kit::lef_sizes [lef_case kit_hex.lef {SIZE 0x10 BY 2.720 ;}]
} -cleanup {
    file delete [::hedrift::build tests kit_hex.lef]
} -returnCodes error -match glob -result {kit: *kit_hex.lef line 7: width of hedrift_case_1 is not a decimal number: '0x10'}

test kit-lef-garbled-height {a height with a letter in it is refused} -body {
    ::hedrift::kit::lef_sizes [lef_case kit_letter.lef {SIZE 5.980 BY 2.72O ;}]
} -cleanup {
    file delete [::hedrift::build tests kit_letter.lef]
} -returnCodes error -match glob -result {kit: *kit_letter.lef line 7: height of hedrift_case_1 is not a decimal number: '2.72O'}

test kit-lef-zero-width {a zero width is refused} -body {
    ::hedrift::kit::lef_sizes [lef_case kit_zero.lef {SIZE 0.000 BY 2.720 ;}]
} -cleanup {
    file delete [::hedrift::build tests kit_zero.lef]
} -returnCodes error -match glob -result {kit: *kit_zero.lef line 7: width of hedrift_case_1 must be above 0: 0.000}

test kit-lef-size-unread {a SIZE line without BY is refused} -body {
    ::hedrift::kit::lef_sizes [lef_case kit_no_by.lef {SIZE 5.980 2.720 ;}]
} -cleanup {
    file delete [::hedrift::build tests kit_no_by.lef]
} -returnCodes error -match glob -result {kit: *kit_no_by.lef line 7: cannot read 'SIZE 5.980 2.720 ;'}

cleanupTests
