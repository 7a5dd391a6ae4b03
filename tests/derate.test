# ------------------------------------------------------------------
# derate.test  per-cell derates of a stress age
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set ::env(HEDRIFT_BUILD) [file join [file dirname [file dirname [file normalize [info script]]]] build tests derate]
file mkdir [::hedrift::build]

set freshCase   [case_path derate_fresh.lib]
set agedCase    [case_path derate_aged.lib]
set changedCase [case_path derate_aged_changed.lib]
set fresh [::hedrift::nldm::read_liberty $freshCase]
set aged  [::hedrift::nldm::read_liberty $agedCase]
set floor $::hedrift::derate::floor

lassign [built_corner_library tt_025C_1v80] builtFresh
lassign [built_corner_library tt_025C_1v80_aged_p50_n20] builtAged
set builtName [dict get [::hedrift::calculator::library $builtFresh] library]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------
# values of a cell as {rise R fall F}, six digits
proc cell_values {found cell} {
    set result {}
    foreach edge {rise fall} {
        lappend result $edge [format %.6g [dict get $found values $cell $edge]]
    }
    return $result
}

# arc and point of the largest ratio behind one input edge
proc worst_point {found cell edge} {
    set point [dict get $found worst $cell $edge]
    return [list [dict get $point related] [dict get $point output] [dict get $point slew] [dict get $point load]]
}

proc derate_file {name text} {
    return [::hedrift::write_text [::hedrift::build $name] $text]
}

proc built_file {name cells} {
    set found [::hedrift::derate::compare $::builtFresh [list $::builtAged] $cells $::floor]
    return [derate_file $name [::hedrift::derate::file_text [dict get $found values] $::builtName \
        law_example.txt {constant 1.8 25 1} {pmos 0.05 nmos 0.02} [dict get $found excluded]]]
}

# Value of a derate line in a written file
proc written_value {text cell edge} {
    set pattern "^set_timing_derate -cell_delay -late -$edge (\\S+) \\\[get_lib_cells \\S+/$cell\\\]\$"
    if {![regexp -line $pattern $text -> value]} {
        error "no $edge line for $cell"
    }
    return $value
}

# ------------------------------------------------------------------
# Liberty text read apart from the project's reader
# ------------------------------------------------------------------
proc quoted_numbers {text} {
    set numbers {}
    foreach quoted [regexp -all -inline {"[^"]*"} $text] {
        foreach word [split [string trim $quoted {"}] ,] {
            lappend numbers [string trim $word]
        }
    }
    return $numbers
}

# Timing groups of one cell as {related sense table {index_1 index_2 values}}
proc text_groups {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "no cell $cell in $path"
    }
    set end [string first "    cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]

    set groups {}
    set pieces [lrange [split [string map [list "timing () \x7b" \x01] $body] \x01] 1 end]
    foreach piece $pieces {
        regexp {related_pin : "([^"]*)"} $piece -> related
        regexp {timing_sense : "([^"]*)"} $piece -> sense
        set tables {}
        foreach name {cell_rise cell_fall} {
            # \x7b and \x7d are the braces of the table group
            if {[regexp "$name \\(\[^)\]*\\) \x7b(\[^\x7d\]*)\x7d" $piece -> table]} {
                regexp {index_1\s*\(([^)]*)\)} $table -> first
                regexp {index_2\s*\(([^)]*)\)} $table -> second
                regexp {values\s*\((.*)\)} $table -> values
                dict set tables $name [list [quoted_numbers $first] [quoted_numbers $second] [quoted_numbers $values]]
            }
        }
        lappend groups [list $related $sense $tables]
    }
    return $groups
}

# The largest aged-to-fresh ratio behind one input edge of a cell
proc text_derate {freshPath agedPath cell edge} {
    set best ""
    foreach freshGroup [text_groups $freshPath $cell] agedGroup [text_groups $agedPath $cell] {
        lassign $freshGroup related sense freshTables
        lassign $agedGroup agedRelated agedSense agedTables
        if {$related ne $agedRelated || $sense ne $agedSense} {
            error "$cell groups differ between the files"
        }
        foreach output {rise fall} {
            set opposite [expr {$output eq "rise" ? "fall" : "rise"}]
            set driving [expr {$sense eq "positive_unate" ? $output eq $edge : $opposite eq $edge}]
            if {!$driving || ![dict exists $freshTables cell_$output]} continue
            lassign [dict get $freshTables cell_$output] slews loads freshValues
            lassign [dict get $agedTables cell_$output] agedSlews agedLoads agedValues
            if {$slews ne $agedSlews || $loads ne $agedLoads} {
                error "$cell indices differ between the files"
            }
            foreach freshDelay $freshValues agedDelay $agedValues {
                if {$freshDelay >= 0.005 && ($best eq "" || $agedDelay / $freshDelay > $best)} {
                    set best [expr {$agedDelay / $freshDelay}]
                }
            }
        }
    }
    return $best
}

# ------------------------------------------------------------------
# floor
# ------------------------------------------------------------------
test derate-floor-points {-45.6, 2.3 and 4.9 ps are excluded, 5.0 and 5.1 ps kept} -body {
    set found [::hedrift::derate::ratios $fresh $aged floor $floor]
    set kept {}
    foreach point [dict get $found points] {
        if {[dict get $point output] eq "fall"} {
            lappend kept [dict get $point fresh]
        }
    }
    list [lmap point [dict get $found excluded] {dict get $point fresh}] $kept
} -result {{-0.0456 0.0023 0.0049} {0.0050 0.0051}}

test derate-floor-value {4.9 ps would give 1.84, so the rising input takes 1.2 at 5.0 ps} -body {
    set found [::hedrift::derate::values $fresh $aged floor $floor]
    list [cell_values $found floor] [dict get $found worst floor rise fresh] [llength [dict get $found excluded]]
} -result {{rise 1.2 fall 1.05} 0.0050 3}

test derate-floor-excluded-point {an excluded point names its cell, arc, edge, point and delay} -body {
    set point [lindex [dict get [::hedrift::derate::ratios $fresh $aged floor $floor] excluded] 0]
    lmap key {cell related pin output inputs slew load fresh} {dict get $point $key}
} -result {floor A Y fall rise 1.5 0.001 -0.0456}

test derate-floor-zero {a floor of zero is refused} -body {
    ::hedrift::derate::ratios $fresh $aged floor 0
} -returnCodes error -match glob -result {*floor must be above 0*}

test derate-floor-garbled {a floor that is not a number is refused} -body {
    ::hedrift::derate::ratios $fresh $aged floor 5ps
} -returnCodes error -match glob -result {*floor is not a decimal number*}

# ------------------------------------------------------------------
# input edges
# ------------------------------------------------------------------
test derate-edges {output edge to input edges for each sense} -body {
    set result {}
    foreach sense {negative_unate positive_unate non_unate} {
        foreach output {rise fall} {
            lappend result [::hedrift::derate::input_edges $sense $output arc]
        }
    }
    set result
} -result {fall rise rise fall {rise fall} {rise fall}}

test derate-edges-unknown {a missing timing_sense is refused} -body {
    ::hedrift::derate::input_edges "" rise "inv A to Y"
} -returnCodes error -match glob -result {*inv A to Y has timing_sense ''*}

test derate-negative-unate {a rising input takes the cell_fall ratios} -body {
    set found [::hedrift::derate::values $fresh $aged inv $floor]
    list [cell_values $found inv] [worst_point $found inv rise] [worst_point $found inv fall]
} -result {{rise 1.25 fall 1.15} {A fall 0.01 0.01} {A rise 0.01 0.1}}

test derate-positive-unate {a rising input takes the cell_rise ratios} -body {
    set found [::hedrift::derate::values $fresh $aged buf $floor]
    list [cell_values $found buf] [worst_point $found buf rise] [worst_point $found buf fall]
} -result {{rise 1.3 fall 1.2} {A rise 0.01 0.01} {A fall 0.1 0.01}}

test derate-non-unate {a non-unate arc gives both tables to both edges} -body {
    set found [::hedrift::derate::values $fresh $aged xor2 $floor]
    list [cell_values $found xor2] [worst_point $found xor2 rise] [worst_point $found xor2 fall]
} -result {{rise 1.5 fall 1.4} {B rise 0.01 0.01} {A fall 0.1 0.1}}

test derate-largest-first-arc {the largest ratio on the first arc, at its last point} -body {
    set found [::hedrift::derate::values $fresh $aged pair $floor]
    list [dict get $found values pair rise] [worst_point $found pair rise]
} -result {1.3 {A fall 0.1 0.1}}

test derate-largest-second-arc {the largest ratio on the second arc, at its first point} -body {
    set found [::hedrift::derate::values $fresh $aged pair $floor]
    list [format %.6g [dict get $found values pair fall]] [worst_point $found pair fall]
} -result {1.1 {B rise 0.1 0.01}}

# ------------------------------------------------------------------
# refused libraries
# ------------------------------------------------------------------
test derate-index-differs {tables on other indices are refused} -body {
    ::hedrift::derate::compare $freshCase [list $changedCase] inv $floor
} -returnCodes error -match glob -result {*inv A to Y cell_rise index_2 differs between the libraries (fresh {0.01 0.1}, aged {0.01 0.2})*}

test derate-arc-missing {an arc missing from the aged library is refused} -body {
    ::hedrift::derate::compare $freshCase [list $changedCase] buf $floor
} -returnCodes error -match glob -result {*the aged library has no buf A to Y}

test derate-sense-differs {an arc of another sense is refused} -body {
    ::hedrift::derate::compare $freshCase [list $changedCase] xor2 $floor
} -returnCodes error -match glob -result {*xor2 B to Y is positive_unate in the fresh library, negative_unate in the aged one}

test derate-aged-missing {a missing aged library fails} -body {
    ::hedrift::derate::compare $freshCase [list [case_path derate_absent.lib]] inv $floor
} -returnCodes error -match glob -result {*not found*derate_absent.lib}

test derate-fresh-missing {a missing fresh library fails} -body {
    ::hedrift::derate::compare [case_path derate_absent.lib] [list $agedCase] inv $floor
} -returnCodes error -match glob -result {*not found*derate_absent.lib}

test derate-aged-garbled {a library cut inside a cell fails} -body {
    ::hedrift::derate::compare $freshCase [list [case_path derate_garbled.lib]] inv $floor
} -returnCodes error -match glob -result {*derate_garbled.lib line *}

test derate-cell-missing {a cell that neither library holds fails} -body {
    ::hedrift::derate::values $fresh $aged nand9 $floor
} -returnCodes error -match glob -result {*cell nand9 is not in the fresh library}

test derate-units {a library in ps is refused} -body {
    set other $aged
    dict set other header time_unit 1ps
    ::hedrift::derate::values $fresh $other inv $floor
} -returnCodes error -match glob -result {*aged library's time_unit is not 1ns}

test derate-two-files {a cell given in two aged files is refused} -body {
    ::hedrift::derate::compare $freshCase [list $agedCase $agedCase] inv $floor
} -returnCodes error -match glob -result {*cell inv is in two aged Liberty files*}

# ------------------------------------------------------------------
# SDC text
# ------------------------------------------------------------------
test derate-written {values are rounded up at the seventh digit} -body {
    lmap value {1.2345671 1.234567 1.4999999999999998 2.3485139756 0.99999996} {
        ::hedrift::derate::written $value
    }
} -result {1.234568 1.234567 1.5 2.348514 1}

test derate-written-zero {a derate of zero is refused} -body {
    ::hedrift::derate::written 0
} -returnCodes error -match glob -result {*0 is not a positive derate}

test derate-file-lines {one line per cell and input edge, the comment states the age} -body {
    set found [::hedrift::derate::compare $freshCase [list $agedCase] {inv floor} $floor]
    set text [::hedrift::derate::file_text [dict get $found values] hedrift_test_derate \
        law_example.txt {constant 1.8 25 3.15576e7} {pmos 0.0147067 nmos 0.0120654} [dict get $found excluded]]
    set lines [split [string trimright $text \n] \n]
    list [lsearch -inline -glob $lines {# law *}] [lsearch -inline -glob $lines {# schedule *}] \
         [lsearch -inline -glob $lines {# shifts *}] [lsearch -inline -glob $lines {# floor *}] \
         [lsearch -inline -glob $lines {#   floor *}] [lsearch -inline -glob $lines {# left out *}] \
         [lsearch -all -inline -glob $lines set_*]
} -result [list {# law        law_example.txt} {# schedule   constant 1.8 25 3.15576e7} \
    {# shifts     pmos 14.7067 mV, nmos 12.0654 mV} \
    {# floor      0.005 ns of fresh delay; points below it give no ratio} \
    {#   floor                      rise input    3 points, slew 1.5 ns, load 0.001 to 0.004 pF} \
    {# left out   0 cell input edges above 2.0, the largest derate OpenSTA reads without a warning} \
    [list {set_timing_derate -cell_delay -late -rise 1.25 [get_lib_cells hedrift_test_derate/inv]} \
          {set_timing_derate -cell_delay -late -fall 1.15 [get_lib_cells hedrift_test_derate/inv]} \
          {set_timing_derate -cell_delay -late -rise 1.2 [get_lib_cells hedrift_test_derate/floor]} \
          {set_timing_derate -cell_delay -late -fall 1.05 [get_lib_cells hedrift_test_derate/floor]}]]

# ------------------------------------------------------------------
# OpenSTA's limit
# ------------------------------------------------------------------
test derate-left-out-limit {2.0 is written, a ratio a hair above it and 2.5 are left out} -body {
    ::hedrift::derate::left_out {
        a {rise 2.0 fall 1.0}
        b {rise 2.0000001 fall 2.5}
        c {rise 1.999999 fall 0.5}
    }
} -result {b {rise 2.0000001 fall 2.5}}

test derate-file-left-out {a left-out edge gets no line and is named with its point} -body {
    set found [::hedrift::derate::values $fresh $aged {inv floor} $floor]
    set values [dict get $found values]
    dict set values inv rise 2.4
    set text [::hedrift::derate::file_text $values hedrift_test_derate law_example.txt {constant 1.8 25 1} \
        {pmos 0.01 nmos 0.01} [dict get $found excluded] $floor [dict get $found worst]]
    set lines [split [string trimright $text \n] \n]
    list [lsearch -inline -glob $lines {# left out *}] [lsearch -inline -glob $lines {#   inv *}] \
        [lsearch -all -inline -glob $lines {set_* hedrift_test_derate/inv\]}]
} -result [list {# left out   1 cell input edges above 2.0, the largest derate OpenSTA reads without a warning} \
    {#   inv                        rise input 2.4 (largest ratio at A to Y fall, slew 0.01 ns, load 0.01 pF, fresh 80 ps, aged 100 ps)} \
    {{set_timing_derate -cell_delay -late -fall 1.15 [get_lib_cells hedrift_test_derate/inv]}}]

# ------------------------------------------------------------------
# pending list
# ------------------------------------------------------------------
proc pending_file {name text} {
    return [::hedrift::write_text [::hedrift::build $name] $text]
}

set leftCase {inv {rise 2.4}}

test derate-pending-listed {a left-out edge on the list passes} -body {
    set path [pending_file listed.txt "plan:other  not built\nderate:inv/rise/state_x  derate 2.4\n"]
    ::hedrift::derate::pending_problems $leftCase state_x {inv buf} $path
} -result {}

test derate-pending-missing {a left-out edge without a row fails} -body {
    set path [pending_file missing.txt "derate:inv/rise/state_y  derate 2.4\n"]
    ::hedrift::derate::pending_problems $leftCase state_x {inv buf} $path
} -result {{inv rise input is left out of the derate file, and missing.txt has no derate:inv/rise/state_x row}}

test derate-pending-stale {a row for an edge that has a line fails} -body {
    set path [pending_file stale.txt "derate:inv/rise/state_x  a\nderate:inv/fall/state_x  b\n"]
    ::hedrift::derate::pending_problems $leftCase state_x {inv buf} $path
} -result {{stale.txt holds derate:inv/fall/state_x, but the inv fall input has a derate line}}

test derate-pending-unknown {a row of the state naming another cell or edge fails} -body {
    set path [pending_file unknown.txt "derate:inv/rise/state_x  a\nderate:nand9/rise/state_x  b\nderate:inv/up/state_x  c\n"]
    ::hedrift::derate::pending_problems $leftCase state_x {inv buf} $path
} -result {{unknown.txt holds derate:nand9/rise/state_x, which names no cell input edge of the derated cells} {unknown.txt holds derate:inv/up/state_x, which names no cell input edge of the derated cells}}

test derate-pending-file-missing {a missing pending list fails} -body {
    ::hedrift::derate::pending_problems $leftCase state_x {inv} [::hedrift::build absent_pending.txt]
} -returnCodes error -match glob -result {*pending list not found*}

test derate-pending-lines {a row names the key, the derate and its point} -body {
    set found [::hedrift::derate::values $fresh $aged inv $floor]
    ::hedrift::derate::pending_lines $leftCase state_x [dict get $found worst]
} -result [list [format "%-74s %s" derate:inv/rise/state_x \
    {derate 2.4 above OpenSTA's limit of 2.0, so the edge has no line (largest ratio at A to Y fall, slew 0.01 ns, load 0.01 pF, fresh 80 ps, aged 100 ps)}]]

# xnor2_1 takes 2.065 for a rising input at p50_n20, so it has no line
test derate-recompute {three values from the built Liberty text agree with the file to 4 digits} -body {
    set text [::hedrift::read_text [built_file recompute.sdc {clkinv_8 nand3_1 o211ai_1 xnor2_1}]]
    set result {}
    foreach {cell edge} {clkinv_8 rise nand3_1 fall o211ai_1 fall} {
        set name sky130_fd_sc_hd__$cell
        set expected [text_derate $builtFresh $builtAged $name $edge]
        set value [written_value $text $name $edge]
        lappend result [expr {abs($value - $expected) <= 5e-4 * $expected}]
    }
    set expected [text_derate $builtFresh $builtAged sky130_fd_sc_hd__xnor2_1 rise]
    lappend result [expr {$expected > 2.0}] [catch {written_value $text sky130_fd_sc_hd__xnor2_1 rise}]
} -result {1 1 1 1 1}

# ------------------------------------------------------------------
# OpenSTA reading the file
# ------------------------------------------------------------------
# clkinv_8, mux2i_1 and o211ai_1 stay below 2.0 at p50_n20
test derate-sta-read {OpenSTA reads a written file with no warning} -body {
    require_tool sta
    file tail [::hedrift::derate::sta_read $builtFresh [built_file read.sdc {clkinv_8 mux2i_1 o211ai_1}]]
} -result read.sdc

test derate-sta-read-two {a derate of exactly 2.0 reads clean} -body {
    require_tool sta
    set path [derate_file two.sdc [::hedrift::derate::file_text \
        {sky130_fd_sc_hd__clkinv_8 {rise 2.0 fall 1.0}} $builtName law.txt {constant 1.8 25 1} {pmos 0 nmos 0} {}]]
    list [file tail [::hedrift::derate::sta_read $builtFresh $path]] \
        [regexp -line {^set_timing_derate -cell_delay -late -rise 2 } [::hedrift::read_text $path]]
} -result {two.sdc 1}

# written by hand, as the writer leaves such a line out
test derate-sta-read-above-two {OpenSTA warns of a derate just above 2.0, which fails} -body {
    require_tool sta
    set path [derate_file above_two.sdc "set_timing_derate -cell_delay -late -rise 2.000001 \[get_lib_cells $builtName/sky130_fd_sc_hd__clkinv_8\]\n"]
    ::hedrift::derate::sta_read $builtFresh $path
} -returnCodes error -match glob -result {*OpenSTA complained*Warning*derating factor greater than 2.0*}

test derate-sta-read-library {a library name OpenSTA does not know fails} -body {
    require_tool sta
    set path [derate_file nolib.sdc [::hedrift::derate::file_text \
        {sky130_fd_sc_hd__clkinv_8 {rise 1.1 fall 1.0}} nolib law.txt {constant 1.8 25 1} {pmos 0 nmos 0} {}]]
    ::hedrift::derate::sta_read $builtFresh $path
} -returnCodes error -match glob -result {*OpenSTA complained*library 'nolib' not found*}

test derate-sta-read-garbled {an SDC error stops the read, which fails} -body {
    require_tool sta
    set path [derate_file garbled.sdc "set_timing_derate -cell_delay -late -rise 1.1x \[get_lib_cells $builtName/sky130_fd_sc_hd__clkinv_8\]\n"]
    ::hedrift::derate::sta_read $builtFresh $path
} -returnCodes error -match glob -result {*derate '1.1x' is not a float*}

test derate-sta-read-missing {a missing file fails} -body {
    ::hedrift::derate::sta_read $builtFresh [::hedrift::build absent.sdc]
} -returnCodes error -match glob -result {*derate file not found*}

# ------------------------------------------------------------------
# derated fresh delays against aged ones
# ------------------------------------------------------------------
test derate-sta-check {clkinv_8 and nand3_1 derated never fall below the aged delays} -body {
    require_tool sta
    set cells {clkinv_8 nand3_1}
    set check [::hedrift::derate::sta_check $builtFresh [list $builtAged] [built_file check.sdc $cells] $cells $floor]
    list [dict get $check runs] [expr {[dict get $check margin value] >= -[dict get $check margin run tolerance]}] \
        [lsort [dict keys [dict get $check edges]]]
} -result {717 1 {sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nand3_1}}

# xnor2_1 takes 2.065 for a rising input at p50_n20
test derate-sta-check-left-out {the written edges of clkinv_8 and xnor2_1 never fall below, xnor2_1 rise is left out} -body {
    require_tool sta
    set cells {clkinv_8 xnor2_1}
    set check [::hedrift::derate::sta_check $builtFresh [list $builtAged] [built_file left.sdc $cells] $cells $floor]
    list [dict get $check runs] [expr {[dict get $check margin value] >= -[dict get $check margin run tolerance]}] \
        [dict keys [dict get $check edges sky130_fd_sc_hd__xnor2_1]] \
        [format %.4f [dict get $check left_out sky130_fd_sc_hd__xnor2_1 rise]]
} -result {551 1 fall 2.0639}

test derate-sta-check-line-dropped {a file without a line that is not left out fails} -body {
    require_tool sta
    set text [::hedrift::read_text [built_file dropped.sdc clkinv_8]]
    set kept [lsearch -all -inline -not -glob [split $text \n] {*-fall *clkinv_8\]}]
    set path [derate_file dropped.sdc [join $kept \n]]
    ::hedrift::derate::sta_check $builtFresh [list $builtAged] $path clkinv_8 $floor
} -returnCodes error -match glob -result {*of 237 derated delays fall below the aged Liberty's:*clkinv_8 A fall to Y rise*}

test derate-sta-check-clkinv {clkinv_8 alone, every grid point at or above the floor} -body {
    require_tool sta
    set check [::hedrift::derate::sta_check $builtFresh [list $builtAged] [built_file clkinv.sdc clkinv_8] clkinv_8 $floor]
    list [dict get $check runs] [dict get $check edges sky130_fd_sc_hd__clkinv_8 rise runs] \
        [dict get $check edges sky130_fd_sc_hd__clkinv_8 fall runs] \
        [expr {[dict get $check margin value] >= -[dict get $check margin run tolerance]}] \
        [expr {[dict get $check excess value] > 0}]
} -result {237 117 120 1 1}

test derate-sta-check-short {a rising derate 1e-4 below the ratio fails} -body {
    require_tool sta
    set found [::hedrift::derate::compare $builtFresh [list $builtAged] clkinv_8 $floor]
    set values [dict get $found values]
    dict set values sky130_fd_sc_hd__clkinv_8 rise [expr {[dict get $values sky130_fd_sc_hd__clkinv_8 rise] * (1 - 1e-4)}]
    set path [derate_file short.sdc [::hedrift::derate::file_text $values $builtName law.txt {constant 1.8 25 1} \
        {pmos 0.05 nmos 0.02} [dict get $found excluded]]]
    ::hedrift::derate::sta_check $builtFresh [list $builtAged] $path clkinv_8 $floor
} -returnCodes error -match glob -result {*1 of 237 derated delays fall below the aged Liberty's:*clkinv_8 A rise to Y fall at slew 1.08204 load 0.00159863*}

test derate-sta-check-missing-sdc {a missing derate file fails} -body {
    ::hedrift::derate::sta_check $builtFresh [list $builtAged] [::hedrift::build absent.sdc] clkinv_8 $floor
} -returnCodes error -match glob -result {*derate file not found*}

test derate-sta-check-missing-aged {a missing aged library fails} -body {
    ::hedrift::derate::sta_check $builtFresh [list [case_path derate_absent.lib]] [built_file clkinv.sdc clkinv_8] clkinv_8 $floor
} -returnCodes error -match glob -result {*not found*derate_absent.lib}

# ------------------------------------------------------------------
# mapped design
# ------------------------------------------------------------------
set pathText {Startpoint: a[0] (input port)
Endpoint: cout (output port)
Path Group: unconstrained
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000 v input external delay
   0.000000    0.000000 v a[0] (in)
   0.000000    0.000000 v _31_/A (sky130_fd_sc_hd__xnor2_1)
   0.110285    0.110285 v _31_/Y (sky130_fd_sc_hd__xnor2_1)
   0.000000    0.110285 v _32_/A2 (sky130_fd_sc_hd__o211ai_1)
   0.175843    0.286128 ^ _32_/Y (sky130_fd_sc_hd__o211ai_1)
   0.000000    0.286128 ^ cout (out)
               0.286128   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)
}

test derate-design-path {a report_checks path with input pins is read} -body {
    set path [::hedrift::derate::design_path $pathText test]
    list [dict get $path start] [dict get $path end] [dict get $path arrival] [dict get $path points]
} -result {{a[0]} cout 0.286128 {{{a[0]} fall 0.000000} {_31_/A fall 0.000000} {_31_/Y fall 0.110285} {_32_/A2 fall 0.000000} {_32_/Y rise 0.175843} {cout rise 0.000000}}}

test derate-design-path-garbled {a line of the path that is not read fails} -body {
    ::hedrift::derate::design_path [string map {"v _31_/Y" "v _31_/Y extra"} $pathText] test
} -returnCodes error -match glob -result {derate: report_checks of test line 11: cannot read '*_31_/Y extra*'}

test derate-design-path-cut {a path cut inside its arrival line fails} -body {
    ::hedrift::derate::design_path [lindex [split [string map {"data arrival time" \x01} $pathText] \x01] 0] test
} -returnCodes error -match glob -result {derate: report_checks of test line 15: cannot read '*0.286128*'}

test derate-design-path-no-arrival {a path without its arrival line fails} -body {
    ::hedrift::derate::design_path [regsub -line {^.*data arrival time.*$} $pathText ""] test
} -returnCodes error -result {derate: report_checks of test line 1: the path has no data arrival time}

test derate-design-path-empty {an empty report has no path} -body {
    ::hedrift::derate::design_path "\n\n" test
} -returnCodes error -result {derate: report_checks of test has no path}

test derate-design-path-none {no path fails} -body {
    ::hedrift::derate::design_path "No paths found.\n" test
} -returnCodes error -match glob -result {*report_checks of test has no path}

test derate-design-path-two {two paths fail} -body {
    ::hedrift::derate::design_path "$pathText\n$pathText" test
} -returnCodes error -match glob -result {*gives more than one path}

test derate-design-command {the path's pins and edges pin down the report} -body {
    ::hedrift::derate::report_command [::hedrift::derate::design_path $pathText test]
} -result {report_checks -fall_from [get_ports {a[0]}] -fall_through [get_pins _31_/A] -fall_through [get_pins _31_/Y] -fall_through [get_pins _32_/A2] -rise_through [get_pins _32_/Y] -rise_to [get_ports cout] -unconstrained -path_delay max -fields {input_pin} -digits 10}

# Each cell delay of the path at fresh times the derate of its input
# pin's edge, summed by hand, against OpenSTA's derated arrival
test derate-design-hand {the derated path is the fresh path with each delay scaled by its input edge} -body {
    require_tool sta
    require_tool yosys
    set lines {}
    foreach cell {a21oi_2 clkinv_8 nand3_1 o211ai_1 mux2i_1 xnor2_1} {
        lappend lines "set_timing_derate -cell_delay -late -rise 1.5 \[get_lib_cells $builtName/sky130_fd_sc_hd__$cell\]" \
                      "set_timing_derate -cell_delay -late -fall 1.1 \[get_lib_cells $builtName/sky130_fd_sc_hd__$cell\]"
    }
    set sdc [derate_file hand.sdc "[join $lines \n]\n"]
    set paths [dict get [::hedrift::derate::design_paths $builtFresh [list $builtAged] $sdc hand] derated]
    set sum 0.0
    set previous ""
    foreach point [dict get $paths fresh points] {
        lassign $point name edge delay
        if {[string match */Y $name]} {
            set sum [expr {$sum + $delay * ($previous eq "rise" ? 1.5 : 1.1)}]
        }
        set previous $edge
    }
    set derated [dict get $paths derated arrival]
    list [expr {abs($derated - $sum) < 1e-6}] [expr {$derated > [dict get $paths fresh arrival]}] \
        [expr {[dict get $paths derated points] eq [dict get $paths fresh points] ? "same delays" : "same pins"}]
} -result {1 1 {same pins}}

test derate-design-no-path {a path through edges that cannot occur fails} -body {
    require_tool sta
    require_tool yosys
    set netlist [dict get [::hedrift::synth::map $builtFresh] netlist]
    set path [::hedrift::derate::design_path $pathText test]
    dict set path points [lreplace [dict get $path points] 2 2 {_31_/Y rise 0.0}]
    ::hedrift::derate::design_run impossible [list $builtFresh] $netlist {} $path
} -returnCodes error -match glob -result {*report_checks of impossible has no path}

# ------------------------------------------------------------------
# make
# ------------------------------------------------------------------
test derate-make-aged-corner {an aged corner is refused as the fresh one} -body {
    ::hedrift::derate::make [case_path law_example.txt] {constant 1.8 25 1} tt_025C_1v80_aged_p50_n20
} -returnCodes error -match glob -result {*must be a fresh corner*}

test derate-make-law-missing {a missing law file fails before any run} -body {
    ::hedrift::derate::make [case_path law_absent.txt] {constant 1.8 25 1} tt_025C_1v80
} -returnCodes error -match glob -result {*not found*law_absent.txt}

test derate-make-pending-missing {a missing pending list fails before any run} -body {
    set before [::hedrift::pool::counts]
    set code [catch {::hedrift::derate::make [case_path law_example.txt] {constant 1.8 25 1} tt_025C_1v80 "" "" \
                         [::hedrift::build absent_pending]} message]
    list $code [string match {*pending list not found*absent_pending} $message] [expr {[::hedrift::pool::counts] eq $before}]
} -result {1 1 1}

cleanupTests
