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
} -returnCodes error -result {kit: unknown time_unit '1nsec'}

test kit-header-stops-at-cells {cell contents are never read} -body {
    set lines [kit_header_lines]
    lappend lines {    cell ("sky130_fd_sc_hd__none_1") {} {        not read at all} {    }}
    dict get [::hedrift::kit::liberty_header [header_copy kit_cell_text.lib $lines]] nom_voltage
} -cleanup {
    file delete [::hedrift::build tests kit_cell_text.lib]
} -result 1.8000000000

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

cleanupTests
