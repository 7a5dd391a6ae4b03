# ------------------------------------------------------------------
# nldm.test  table lookup and Liberty reader
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# numbers agree to 1e-12, relative to the larger of 1 and the value
proc near_match {expected actual} {
    if {![::hedrift::is_number $actual]} {
        return 0
    }
    return [expr {abs($actual - $expected) <= 1e-12 * max(1.0, abs($expected))}]
}
customMatch near near_match

# Rows follow index_1, columns index_2. No cell of the grid is a plane
# (1 + 7 != 2 + 3), so a planar guess misses every off-grid point.
set grid {
    index_1 {0.1 0.2 0.4}
    index_2 {1.0 2.0 4.0}
    values  {{1.0 2.0 5.0} {3.0 7.0 11.0} {4.0 9.0 20.0}}
}

set fixture [fixture_path sky130_fd_sc_hd__tt_025C_1v80_clkinv_8.lib]
set kit_lib [::hedrift::nldm::read_liberty $fixture]
set when_lib [::hedrift::nldm::read_liberty [case_path xnor2_when.lib]]

# copy of the fixture with LINES of it changed, in the build folder
proc fixture_copy {name lines} {
    return [::hedrift::write_text [::hedrift::build tests $name] [join $lines \n]\n]
}

proc fixture_lines {} {
    return [split [string trimright [::hedrift::read_text $::fixture] \n] \n]
}

# fixture lines of two rows of the clkinv_8 cell_rise table
set short_row   [lsearch [fixture_lines] {*"0.0234327000, *}]
set garbled_row [lsearch [fixture_lines] {*"0.0177579000, *}]

# ------------------------------------------------------------------
# lookup
# ------------------------------------------------------------------
test nldm-lookup-grid-point {exactly on a grid point} -body {
    ::hedrift::nldm::lookup $grid 0.2 2.0
} -match near -result 7.0

test nldm-lookup-off-index-1 {between rows only} -body {
    ::hedrift::nldm::lookup $grid 0.125 2.0
} -match near -result [expr {0.75 * 2.0 + 0.25 * 7.0}]

test nldm-lookup-off-index-2 {between columns only} -body {
    ::hedrift::nldm::lookup $grid 0.2 1.5
} -match near -result [expr {0.5 * 3.0 + 0.5 * 7.0}]

test nldm-lookup-off-both {inside the first cell} -body {
    ::hedrift::nldm::lookup $grid 0.125 1.5
} -match near -result [expr {
    0.75 * 0.5 * 1.0 + 0.25 * 0.5 * 3.0 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 7.0
}]

test nldm-lookup-last-interval {inside the last cell of both axes} -body {
    ::hedrift::nldm::lookup $grid 0.35 2.5
} -match near -result [expr {
    0.25 * 0.75 * 7.0 + 0.75 * 0.75 * 9.0 + 0.25 * 0.25 * 11.0 + 0.75 * 0.25 * 20.0
}]

test nldm-lookup-beyond-index-1 {past the last slew, on a load point} -body {
    ::hedrift::nldm::lookup $grid 0.6 2.0
} -match near -result [expr {7.0 + (0.6 - 0.2) / (0.4 - 0.2) * (9.0 - 7.0)}]

test nldm-lookup-beyond-index-2 {past the last load, on a slew point} -body {
    ::hedrift::nldm::lookup $grid 0.2 6.0
} -match near -result [expr {7.0 + (6.0 - 2.0) / (4.0 - 2.0) * (11.0 - 7.0)}]

test nldm-lookup-beyond-both {past both ends, fractions 1.5 and 1.5} -body {
    ::hedrift::nldm::lookup $grid 0.5 5.0
} -match near -result [expr {
    -0.5 * -0.5 * 7.0 + 1.5 * -0.5 * 9.0 + -0.5 * 1.5 * 11.0 + 1.5 * 1.5 * 20.0
}]

test nldm-lookup-before-first {before both first points, fractions -0.5} -body {
    ::hedrift::nldm::lookup $grid 0.05 0.5
} -match near -result [expr {
    1.5 * 1.5 * 1.0 + -0.5 * 1.5 * 3.0 + 1.5 * -0.5 * 2.0 + -0.5 * -0.5 * 7.0
}]

test nldm-lookup-single-point-axis {constant along a one-point axis} -body {
    ::hedrift::nldm::lookup {index_1 {0.1} index_2 {1.0 2.0} values {{3.0 5.0}}} 7.0 1.5
} -match near -result 4.0

test nldm-lookup-not-number {lookup point must be a number} -body {
    ::hedrift::nldm::lookup $grid 0.1 fast
} -returnCodes error -result {nldm: lookup X2 is not a number: 'fast'}

# ------------------------------------------------------------------
# calculator lookup against the reference formula
# ------------------------------------------------------------------
# The lookup as it stood before tables were held as doubles, with the
# interval found by a linear walk, kept here as the reference.
proc reference_lookup {table x1 x2} {
    set corners {}
    foreach key {index_1 index_2} value [list $x1 $x2] {
        set axis [dict get $table $key]
        if {[llength $axis] == 1} {
            lappend corners 0 0 0.0
            continue
        }
        set last [expr {[llength $axis] - 2}]
        if {$value <= [lindex $axis 0]} {
            set lower 0
        } elseif {$value >= [lindex $axis $last]} {
            set lower $last
        } else {
            set lower 0
            while {[lindex $axis $lower+1] <= $value} {
                incr lower
            }
        }
        set low  [lindex $axis $lower]
        set high [lindex $axis $lower+1]
        lappend corners $lower [expr {$lower + 1}] [expr {($value - $low) / double($high - $low)}]
    }
    lassign $corners row0 row1 fraction1 column0 column1 fraction2

    set values [dict get $table values]
    set v00 [lindex $values $row0 $column0]
    set v10 [lindex $values $row1 $column0]
    set v01 [lindex $values $row0 $column1]
    set v11 [lindex $values $row1 $column1]
    return [expr {
        (1.0 - $fraction1) * (1.0 - $fraction2) * $v00
        + $fraction1 * (1.0 - $fraction2) * $v10
        + (1.0 - $fraction1) * $fraction2 * $v01
        + $fraction1 * $fraction2 * $v11
    }]
}

# One arc whose four tables have corners that all differ. The rise
# transition has axes of its own, while the fall tables share theirs
# with cell_rise, so both paths of the calculator are taken.
set points_lib {
library ("hedrift_test_points") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_4_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2, 0.6");
        index_2 ("0.001, 0.005, 0.02");
    }
    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") {
            direction : "input";
            capacitance : 0.02;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_4_3") {
                    values ("0.021, 0.034, 0.081", "0.030, 0.046, 0.097", \
                            "0.062, 0.083, 0.142", "0.131, 0.157, 0.236");
                }
                rise_transition ("delay_4_3") {
                    index_1 ("0.02, 0.1, 0.5");
                    index_2 ("0.002, 0.01, 0.04, 0.1");
                    values ("0.012, 0.037, 0.118, 0.281", \
                            "0.041, 0.063, 0.139, 0.297", \
                            "0.173, 0.204, 0.271, 0.422");
                }
                cell_fall ("delay_4_3") {
                    values ("0.017, 0.029, 0.072", "0.026, 0.041, 0.088", \
                            "0.055, 0.074, 0.127", "0.118, 0.142, 0.215");
                }
                fall_transition ("delay_4_3") {
                    values ("0.009, 0.026, 0.083", "0.028, 0.043, 0.097", \
                            "0.084, 0.101, 0.156", "0.231, 0.249, 0.302");
                }
            }
        }
    }
}
}

# Ten slews and ten loads: before and on the first point, off the grid
# inside, in the last interval of every table and past it.
test nldm-calculator-reference {100 points agree bit for bit with the reference formula} -setup {
    set path [::hedrift::write_text [::hedrift::build tests nldm_points.lib] [string trimleft $points_lib]]
} -body {
    set arc [::hedrift::nldm::find_arc [::hedrift::nldm::read_liberty $path] sky130_fd_sc_hd__clkinv_8 Y A]
    set points 0
    set differ {}
    foreach slew {0 0.005 0.01 0.03 0.13 0.3 0.45 0.6 0.75 1.1} {
        foreach load {0 0.0005 0.001 0.003 0.008 0.015 0.03 0.07 0.1 0.15} {
            incr points
            foreach edge {rise fall} {
                set result [::hedrift::calculator::lookup $path sky130_fd_sc_hd__clkinv_8 Y A $edge $slew $load]
                foreach {key table} [list delay cell_$edge slew ${edge}_transition] {
                    set expected [reference_lookup [dict get $arc $table] $slew $load]
                    if {[dict get $result $key] ne $expected
                            || [::hedrift::nldm::lookup [dict get $arc $table] $slew $load] ne $expected} {
                        lappend differ [list $edge $key $slew $load]
                    }
                }
            }
        }
    }
    list $points $differ
} -cleanup {
    ::hedrift::calculator::forget $path
    file delete $path
} -result {100 {}}

# ------------------------------------------------------------------
# broken tables
# ------------------------------------------------------------------
test nldm-check-garbled {non-numeric entry} -body {
    ::hedrift::nldm::lookup [dict replace $grid values {{1.0 2.0 5.0} {3.0 x7 11.0} {4.0 9.0 20.0}}] 0.2 2.0
} -returnCodes error -result {nldm: table values row 2 entry 2 is not a number: 'x7'}

test nldm-check-short-row {row shorter than index_2} -body {
    ::hedrift::nldm::check [dict replace $grid values {{1.0 2.0 5.0} {3.0 7.0} {4.0 9.0 20.0}}]
} -returnCodes error -result {nldm: table values row 2 has 2 entries, index_2 has 3 points}

test nldm-check-missing-row {fewer rows than index_1} -body {
    ::hedrift::nldm::lookup [dict replace $grid values {{1.0 2.0 5.0} {3.0 7.0 11.0}}] 0.2 2.0
} -returnCodes error -result {nldm: table values has 2 rows, index_1 has 3 points}

test nldm-check-not-increasing {repeated index point} -body {
    ::hedrift::nldm::check [dict replace $grid index_2 {1.0 2.0 2.0}]
} -returnCodes error -result {nldm: table index_2 is not strictly increasing at point 3 (2.0 after 2.0)}

test nldm-check-decreasing {index_1 falling} -body {
    ::hedrift::nldm::lookup [dict replace $grid index_1 {0.1 0.4 0.2}] 0.2 2.0
} -returnCodes error -result {nldm: table index_1 is not strictly increasing at point 3 (0.2 after 0.4)}

# ------------------------------------------------------------------
# Liberty reader on the kit excerpt
# ------------------------------------------------------------------
test nldm-read-kit-cell-rise {clkinv_8 cell_rise at the first grid point} -body {
    set arc [::hedrift::nldm::find_arc $kit_lib sky130_fd_sc_hd__clkinv_8 Y A]
    ::hedrift::nldm::lookup [dict get $arc cell_rise] 0.0100000000 0.0005
} -match near -result 0.0177579000

test nldm-read-kit-cell {library name, area, pin capacitance, leakage} -body {
    set cell [dict get $kit_lib cells sky130_fd_sc_hd__clkinv_8]
    list [dict get $kit_lib library] [dict get $kit_lib header time_unit] \
        [dict get $cell area] [dict get $cell pins A capacitance] \
        [dict get $cell pins Y function] [dict get $cell leakage]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1ns 16.265600000 0.0202110000 (!A) {{when A value 0.0094544000} {when !A value 0.0043300000}}}

test nldm-read-truncated-row {file cut inside a continued values statement} -body {
    set lines [fixture_lines]
    set start [lsearch -regexp $lines {^\s*cell_rise }]
    ::hedrift::nldm::read_liberty [fixture_copy nldm_cut_row.lib [lrange $lines 0 $start+4]]
} -cleanup {
    file delete [::hedrift::build tests nldm_cut_row.lib]
} -returnCodes error -match glob -result {*nldm_cut_row.lib line * file ends inside a statement continued from line *}

test nldm-read-truncated-group {file cut after a whole table} -body {
    set lines [fixture_lines]
    set start [lsearch -regexp $lines {^\s*cell_rise }]
    ::hedrift::nldm::read_liberty [fixture_copy nldm_cut_group.lib [lrange $lines 0 $start+10]]
} -cleanup {
    file delete [::hedrift::build tests nldm_cut_group.lib]
} -returnCodes error -match glob -result {*nldm_cut_group.lib: file ends with 4 groups open, innermost 'timing' opened at line *}

test nldm-read-short-row {values row with an entry missing names its line} -body {
    set lines [fixture_lines]
    lset lines $short_row [string map {", 1.0333374000" ""} [lindex $lines $short_row]]
    ::hedrift::nldm::read_liberty [fixture_copy nldm_short_row.lib $lines]
} -cleanup {
    file delete [::hedrift::build tests nldm_short_row.lib]
} -returnCodes error -match glob -result "*nldm_short_row.lib line [expr {$short_row + 1}]: cell_rise values row has 6 entries, index_2 has 7 points"

test nldm-read-garbled-entry {non-numeric entry names its line} -body {
    set lines [fixture_lines]
    lset lines $garbled_row [string map {0.0191105000 0.01g1105000} [lindex $lines $garbled_row]]
    ::hedrift::nldm::read_liberty [fixture_copy nldm_garbled.lib $lines]
} -cleanup {
    file delete [::hedrift::build tests nldm_garbled.lib]
} -returnCodes error -match glob -result "*nldm_garbled.lib line [expr {$garbled_row + 1}]: values entry is not a number: '0.01g1105000'"

# ------------------------------------------------------------------
# statement scanner shared with the kit header
# ------------------------------------------------------------------
test nldm-scan-unread-line {the scan stops at the first line it cannot read and names it} -body {
    set lines [split "library (\"case\") \{\n    time_unit : \"1ns\";\n    not liberty at all\n    voltage_unit : \"1V\";" \n]
    set scanned [::hedrift::nldm::scan_lines case.lib $lines]
    list [llength [dict get $scanned statements]] [dict get $scanned unread] \
        [dict get $scanned comment] [dict get $scanned pieces]
} -result {2 {3 {not liberty at all}} 0 {}}

test nldm-scan-open-ends {lines ending inside a comment or a continued statement say so} -body {
    set comment   [::hedrift::nldm::scan_lines case.lib [split "library (case) \{\n  /* open" \n]]
    set continued [::hedrift::nldm::scan_lines case.lib [split "library (case) \{\n  capacitive_load_unit(1, \\" \n]]
    list [dict get $comment comment] [dict get $comment unread] \
        [dict get $continued pieces] [llength [dict get $continued statements]]
} -result {1 {} {{2 {  capacitive_load_unit(1, }}} 1}

test nldm-statements-unread-line {the whole-file reader fails on the line the scan could not read} -body {
    ::hedrift::nldm::statements case.lib "library (case) \{\n  time_unit : \"1ns\";\n  garbled line\n\}\n"
} -returnCodes error -result {nldm: case.lib line 3: cannot read 'garbled line'}

# fixture copy with the first line matching PATTERN mapped by MAP
proc fixture_edit {name pattern map} {
    set lines [fixture_lines]
    set index [lsearch -regexp $lines $pattern]
    lset lines $index [string map $map [lindex $lines $index]]
    return [fixture_copy $name $lines]
}

# 0125 was read by expr as octal 85
test nldm-read-octal-entry {an octal-looking values entry is refused} -body {
    ::hedrift::nldm::read_liberty [fixture_edit nldm_octal.lib {"0.0177579000, } {0.0191105000 0125}]
} -cleanup {
    file delete [::hedrift::build tests nldm_octal.lib]
} -returnCodes error -match glob -result "*nldm_octal.lib line [expr {$garbled_row + 1}]: values entry is not a number: '0125'"

test nldm-read-hex-index {a hexadecimal index point is refused} -body {
    set lines [fixture_lines]
    set index [expr {[lsearch -regexp $lines {^\s*cell_rise }] + 1}]
    lset lines $index [string map {0.0100000000 0x10} [lindex $lines $index]]
    ::hedrift::nldm::read_liberty [fixture_copy nldm_hex.lib $lines]
} -cleanup {
    file delete [::hedrift::build tests nldm_hex.lib]
} -returnCodes error -match glob -result "*nldm_hex.lib line [expr {[lsearch -regexp [fixture_lines] {^\s*cell_rise }] + 2}]: index_1 entry is not a number: '0x10'"

test nldm-read-index-descending {a table index out of order names the table} -body {
    set lines [fixture_lines]
    set start [lsearch -regexp $lines {^\s*cell_rise }]
    lset lines $start+1 [string map {"0.0100000000, 0.0230506000" "0.0230506000, 0.0100000000"} \
                             [lindex $lines $start+1]]
    ::hedrift::nldm::read_liberty [fixture_copy nldm_descending.lib $lines]
} -cleanup {
    file delete [::hedrift::build tests nldm_descending.lib]
} -returnCodes error -match glob -result "*nldm_descending.lib line [expr {[lsearch -regexp [fixture_lines] {^\s*cell_rise }] + 1}]: cell_rise: table index_1 is not strictly increasing at point 2 (0.0100000000 after 0.0230506000)"

test nldm-read-template-descending {a template index out of order is refused where it is read} -body {
    set lines [fixture_lines]
    set start [lsearch $lines {*lu_table_template ("del_1_7_7")*}]
    set index [lsearch -start $start $lines {*index_1(*}]
    lset lines $index [string map {{"1, 2, } {"2, 1, }} [lindex $lines $index]]
    ::hedrift::nldm::read_liberty [fixture_copy nldm_template.lib $lines]
} -cleanup {
    file delete [::hedrift::build tests nldm_template.lib]
} -returnCodes error -match glob -result {*nldm_template.lib line 109: lu_table_template del_1_7_7: table index_1 is not strictly increasing at point 2 (1 after 2)}

test nldm-read-garbled-area {a cell area with a letter in it is refused} -body {
    ::hedrift::nldm::read_liberty [fixture_edit nldm_area.lib {^\s*area : } {16.265600000 16.26560000O}]
} -cleanup {
    file delete [::hedrift::build tests nldm_area.lib]
} -returnCodes error -match glob -result {*nldm_area.lib line *: cell sky130_fd_sc_hd__clkinv_8 area is not a decimal number: '16.26560000O'}

test nldm-read-hex-capacitance {a hexadecimal pin capacitance is refused} -body {
    ::hedrift::nldm::read_liberty [fixture_edit nldm_cap.lib {^\s*capacitance : 0.0202110000} {0.0202110000 0x1}]
} -cleanup {
    file delete [::hedrift::build tests nldm_cap.lib]
} -returnCodes error -match glob -result {*nldm_cap.lib line *: pin A capacitance is not a decimal number: '0x1'}

# ------------------------------------------------------------------
# timing arcs with side states
# ------------------------------------------------------------------
test nldm-find-arc-ambiguous {two groups and no state lists both} -body {
    ::hedrift::nldm::find_arc $when_lib sky130_fd_sc_hd__xnor2_1 Y A
} -returnCodes error -result {nldm: 2 timing arcs for sky130_fd_sc_hd__xnor2_1 pin Y from A, give one of the when states '!B', 'B'}

test nldm-find-arc-when {state picks its own group} -body {
    set arc [::hedrift::nldm::find_arc $when_lib sky130_fd_sc_hd__xnor2_1 Y A B]
    list [dict get $arc timing_sense] [dict get $arc sdf_cond] [dict get $arc cell_rise]
} -result {positive_unate {B == 1'b1} {index_1 {0.02 0.2} index_2 {0.002 0.02} values {{0.06 0.08} {0.07 0.09}}}}

test nldm-find-arc-template {table without indices takes the template's} -body {
    set arc [::hedrift::nldm::find_arc $when_lib sky130_fd_sc_hd__xnor2_1 Y A !B]
    dict get $arc cell_fall
} -result {index_1 {0.01 0.1} index_2 {0.001 0.01 0.1} values {{0.01 0.02 0.09} {0.03 0.04 0.11}}}

test nldm-find-arc-single {one group needs no state, scalar table} -body {
    set arc [::hedrift::nldm::find_arc $when_lib sky130_fd_sc_hd__xnor2_1 Y B]
    ::hedrift::nldm::lookup [dict get $arc cell_rise] 0.3 0.2
} -match near -result 0.05

test nldm-find-arc-missing {no arc names cell, pin and related pin} -body {
    ::hedrift::nldm::find_arc $when_lib sky130_fd_sc_hd__xnor2_1 Y C
} -returnCodes error -result {nldm: no timing arc for sky130_fd_sc_hd__xnor2_1 pin Y from C}

cleanupTests
