# ------------------------------------------------------------------
# corner.test  corner files read with checks
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

proc case_corner {name} {
    list [catch {::hedrift::corner $name [case_path corners]} message] $message
}

# ------------------------------------------------------------------
# good corners
# ------------------------------------------------------------------
test corner-every-committed {every committed corner reads back} -body {
    set names {}
    foreach path [lsort [glob [::hedrift::root corners *.tcl]]] {
        set name [file rootname [file tail $path]]
        if {$name eq "built"} continue
        lappend names [dict get [::hedrift::corner $name] name]
    }
    llength $names
} -result 7

test corner-case-good {the good case corner reads back} -body {
    dict get [::hedrift::corner tt_025C_1v80 [case_path corners]] vdd
} -result 1.8

# ------------------------------------------------------------------
# name line and name
# ------------------------------------------------------------------
test corner-name-line {a name line unlike the file name is refused} -body {
    case_corner tt_025C_1v40
} -result {1 {corners/tt_025C_1v40.tcl names itself tt_025C_1v80; the name line must equal the file name}}

test corner-name-supply {a supply unlike the name is refused} -body {
    case_corner tt_025C_1v60
} -result {1 {corner tt_025C_1v60: vdd is 1.8, but the name says 1.6}}

test corner-name-temperature {a temperature unlike the name is refused} -body {
    case_corner tt_100C_1v80
} -result {1 {corner tt_100C_1v80: temp is 25, but the name says 100}}

test corner-name-process {a process unlike the name is refused} -body {
    case_corner ss_025C_1v80
} -result {1 {corner ss_025C_1v80: process is tt, but the name says ss}}

test corner-name-shifts {shifts swapped against the name are refused} -body {
    case_corner tt_025C_1v80_aged_p50_n20
} -result {1 {corner tt_025C_1v80_aged_p50_n20: dvth_p is 0.020, but the name says 0.05}}

test corner-supply-hex {a hexadecimal supply is refused} -body {
    case_corner tt_025C_1v80_hex
} -result {1 {corner tt_025C_1v80_hex: vdd is not a decimal number: '0x1'}}

test corner-name-form {a name not of the corner form is refused} -body {
    case_corner typical
} -result {1 {corner name typical is not of the form tt_025C_1v80 or tt_025C_1v80_aged_p50_n20}}

# ------------------------------------------------------------------
# physical limits
# ------------------------------------------------------------------
test corner-supply-zero {a supply of 0 V is refused} -body {
    case_corner tt_025C_0v00
} -result {1 {corner tt_025C_0v00: vdd must be above 0: 0}}

test corner-supply-negative {a negative supply is refused} -body {
    case_corner tt_025C_n1v80
} -result {1 {corner tt_025C_n1v80: vdd must be above 0: -1.8}}

test corner-temperature-absolute {a temperature below -273.15 C is refused} -body {
    case_corner tt_n274C_1v80
} -result {1 {corner tt_n274C_1v80: temp must be above -273.15: -274}}

test corner-conditions-limits {supply and temperature just inside and just past their limits} -body {
    list [catch {::hedrift::conditions 0.001 -273.14}] \
        [catch {::hedrift::conditions 0 25}] \
        [catch {::hedrift::conditions 1.8 -273.15}]
} -result {0 1 1}

test corner-missing {a corner with no file is refused} -body {
    case_corner tt_025C_9v99
} -result {1 {unknown corner 'tt_025C_9v99' (no tt_025C_9v99.tcl in corners/)}}

# ------------------------------------------------------------------
# decimal numbers
# ------------------------------------------------------------------
test corner-decimal-only {hexadecimal, octal-looking and special values are not numbers} -body {
    set answers {}
    foreach value {1.8 0.5 .5 1. 8.95975E-11 -40 0x1 0125 00.5 1_000 Inf NaN 1e999 { 1} {} 1e} {
        lappend answers [::hedrift::is_number $value]
    }
    set answers
} -result {1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0}

test corner-number-bounds {each bound just inside and just past} -body {
    list [catch {::hedrift::number 0.001 x above 0}] [catch {::hedrift::number 0 x above 0}] \
        [catch {::hedrift::number 0 x atleast 0}] [catch {::hedrift::number -0.001 x atleast 0}] \
        [catch {::hedrift::number 0.999 x below 1}] [catch {::hedrift::number 1 x below 1}] \
        [catch {::hedrift::number 1 x atmost 1}] [catch {::hedrift::number 1.001 x atmost 1}] \
        [catch {::hedrift::count 1 x 1}] [catch {::hedrift::count 0 x 1}] [catch {::hedrift::count 1.0 x 1}]
} -result {0 1 0 1 0 1 0 1 0 1 1}

cleanupTests
