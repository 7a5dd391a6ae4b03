# ------------------------------------------------------------------
# validate.test  off-grid points, error rows and the validation gate
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set ::env(HEDRIFT_BUILD) [file join [file dirname [file dirname [file normalize [info script]]]] build tests validate]

set case   [source [case_path liberty_cells.tcl]]
set outDir [::hedrift::build]
file mkdir $outDir

# ------------------------------------------------------------------
# cases
# ------------------------------------------------------------------
# Hand-made tables of one clkinv_8 group, every corner different
set handTables {
    index_1         {0.01 0.5}
    index_2         {0.001 0.1}
    cell_rise       {{0.020 0.110} {0.060 0.180}}
    cell_fall       {{0.018 0.100} {0.050 0.160}}
    rise_transition {{0.012 0.150} {0.040 0.170}}
    fall_transition {{0.010 0.140} {0.035 0.155}}
}

# Large values near the far corner (5% is more than 2 ps) and small
# values near the first corner (5% is less than 2 ps)
set largePoints {{v_r_0 rise 0.4 0.08} {v_f_0 fall 0.4 0.08}}
set smallPoints {{v_r_1 rise 0.02 0.002} {v_f_1 fall 0.02 0.002}}

set inverter [lindex [dict get [::hedrift::cell clkinv_8] groups] 0]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------
# Log fraction of VALUE inside its interval of AXIS, with the interval
proc log_place {axis value} {
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        set low  [lindex $axis $i]
        set high [lindex $axis $i+1]
        if {$value >= $low && $value <= $high} {
            return [list $i [expr {log($value / $low) / log($high / $low)}]]
        }
    }
    return {-1 -1}
}

# Simulated values made from the tables: ADJUST maps a table value
# to the simulated one. POINTS holds {id edge slew load}.
proc fake_simulated {tables sense points adjust} {
    set simulated {}
    foreach point $points {
        lassign $point id edge slew load
        set outEdge [::hedrift::deck::output_edge $edge $sense]
        set values {}
        foreach {kind table} [list delay cell_$outEdge slew ${outEdge}_transition] {
            set lookup [dict create index_1 [dict get $tables index_1] index_2 [dict get $tables index_2] \
                            values [dict get $tables $table]]
            dict set values $kind [apply $adjust [::hedrift::nldm::lookup $lookup $slew $load]]
        }
        dict set simulated $id [dict merge \
            [dict create edge $edge out_edge $outEdge input_slew $slew load $load] $values]
    }
    return $simulated
}

# Group A of the committed clkinv_8 grid at tt_025C_1v80
proc inverter_entry {} {
    return [dict get [::hedrift::read_dict [::hedrift::characterise::grid_path tt_025C_1v80 clkinv_8]] A]
}

proc inverter_rows {points adjust} {
    set simulated [fake_simulated $::handTables negative_unate $points $adjust]
    return [::hedrift::validate::compare tt_025C_1v80 clkinv_8 $::inverter $::handTables $simulated]
}

proc passes {rows} {
    return [lsort -unique [lmap row $rows {dict get $row pass}]]
}

# Rows of every xnor2_1 group with exact tables, except FAILING,
# whose simulated values lie 20% below the tables
proc xnor_rows {failing} {
    set cell [lindex [dict get $::case cells] 1]
    set rows {}
    foreach group [dict get [::hedrift::cell xnor2_1] groups] {
        foreach arc [dict get $cell timing] {
            if {[dict get $arc related_pin] eq [dict get $group related] && [dict get $arc when] eq [dict get $group when]} {
                set tables $arc
            }
        }
        set points {}
        set number 0
        foreach point [::hedrift::validate::points [dict get $tables index_1] [dict get $tables index_2]] {
            lappend points [list v_r_$number rise {*}$point] [list v_f_$number fall {*}$point]
            incr number
        }
        set adjust {{value} {set value}}
        if {[dict get $group id] eq $failing} {
            set adjust {{value} {expr {$value / 1.2}}}
        }
        set simulated [fake_simulated $tables [dict get $group sense] $points $adjust]
        lappend rows {*}[::hedrift::validate::compare tt_025C_1v80 xnor2_1 $group $tables $simulated]
    }
    return $rows
}

# Liberty of the hand-made clkinv_8 and, when asked, xnor2_1 without
# the groups whose when is in DROPPED
proc write_library {name withXnor {dropped {}}} {
    set inverter [lindex [dict get $::case cells] 0]
    dict set inverter timing [list [dict merge \
        {pin Y related_pin A timing_sense negative_unate} $::handTables]]
    set cells [list $inverter]
    if {$withXnor} {
        set xnor [lindex [dict get $::case cells] 1]
        set kept {}
        foreach arc [dict get $xnor timing] {
            if {[dict get $arc when] ni $dropped} {
                lappend kept $arc
            }
        }
        dict set xnor timing $kept
        lappend cells $xnor
    }
    set path [file join $::outDir $name.lib]
    ::hedrift::liberty::write $path [dict get $::case header] [dict get $::case corner] $cells
    return $path
}

proc write_rows {name rows} {
    return [::hedrift::validate::write_csv [file join $::outDir $name.csv] $rows]
}

set noPending [file join $outDir no_pending]
::hedrift::write_text $noPending ""

set inside  [concat [inverter_rows $largePoints {{value} {expr {$value / 1.0499}}}] \
                    [inverter_rows $smallPoints {{value} {expr {$value - 0.00199}}}]]

# ------------------------------------------------------------------
# points off the grid
# ------------------------------------------------------------------
test validate-1.1 {radical inverse at hand-computed indices} -body {
    lmap {index base} {1 2 6 2 1 3 5 3} {format %.12f [::hedrift::validate::halton $index $base]}
} -result {0.500000000000 0.375000000000 0.333333333333 0.777777777778}

test validate-1.2 {eight points inside the range, clear of every grid line} -body {
    set entry [inverter_entry]
    set index1 [dict get $entry index_1]
    set index2 [dict get $entry index_2]
    set bad {}
    set found [::hedrift::validate::points $index1 $index2]
    foreach point $found {
        lassign $point slew load
        foreach axis [list $index1 $index2] value $point {
            lassign [log_place $axis $value] interval fraction
            if {$fraction <= 0.1 || $fraction >= 0.9} {
                lappend bad $point
            }
        }
    }
    list [llength $found] $bad
} -result {8 {}}

test validate-1.3 {the last interval of each axis holds a point} -body {
    set entry [inverter_entry]
    set result {}
    # the second pair has narrow last intervals, so both replacements run
    foreach {index1 index2} [list [dict get $entry index_1] [dict get $entry index_2] \
                                 {0.01 1.0 1.05} {0.001 0.1 0.105}] {
        set slewLast 0
        set loadLast 0
        foreach point [::hedrift::validate::points $index1 $index2] {
            lassign $point slew load
            incr slewLast [expr {[lindex [log_place $index1 $slew] 0] == [llength $index1] - 2}]
            incr loadLast [expr {[lindex [log_place $index2 $load] 0] == [llength $index2] - 2}]
        }
        lappend result [expr {$slewLast > 0}] [expr {$loadLast > 0}]
    }
    set result
} -result {1 1 1 1}

test validate-1.4 {the same call gives the same points, another seed others} -body {
    set first  [::hedrift::validate::points {0.01 0.1 1.5} {0.001 0.01 0.2}]
    set second [::hedrift::validate::points {0.01 0.1 1.5} {0.001 0.01 0.2}]
    set other  [::hedrift::validate::points {0.01 0.1 1.5} {0.001 0.01 0.2} 8 40]
    list [string equal $first $second] [string equal $first $other]
} -result {1 0}

test validate-1.5 {an index of one point is refused} -body {
    ::hedrift::validate::points {0.01} {0.001 0.01}
} -returnCodes error -match glob -result {*index_1 needs at least 2 points*}

# ------------------------------------------------------------------
# error rows
# ------------------------------------------------------------------
test validate-2.1 {compare looks up the table off the grid in the last interval} -body {
    # slew 0.2 is a quarter and load 0.055 half way into the last
    # intervals: 0.75*0.5*(0.05 + 0.13) + 0.25*0.5*(0.09 + 0.21) = 0.105
    set tables {
        index_1         {0.01 0.1 0.5}
        index_2         {0.001 0.01 0.1}
        cell_fall       {{0.01 0.02 0.07} {0.03 0.05 0.13} {0.06 0.09 0.21}}
        cell_rise       {{0.02 0.03 0.08} {0.04 0.06 0.14} {0.07 0.10 0.22}}
        fall_transition {{0.01 0.02 0.07} {0.03 0.05 0.13} {0.06 0.09 0.21}}
        rise_transition {{0.02 0.03 0.08} {0.04 0.06 0.14} {0.07 0.10 0.22}}
    }
    set simulated {v_r_0 {edge rise out_edge fall input_slew 0.2 load 0.055 delay 0.1 slew 0.1}}
    set row [lindex [::hedrift::validate::compare tt_025C_1v80 clkinv_8 $inverter $tables $simulated] 0]
    list [dict get $row edge] [dict get $row table] [format %.9f [dict get $row table_value]]
} -result {fall cell_fall 0.105000000}

test validate-2.2 {5% bound on large values: 4.99% passes, 5.01% fails} -body {
    list [passes [inverter_rows $largePoints {{value} {expr {$value / 1.0499}}}]] \
         [passes [inverter_rows $largePoints {{value} {expr {$value / 1.0501}}}]]
} -result {1 0}

test validate-2.3 {2 ps bound on small values: 1.99 ps passes, 2.01 ps fails} -body {
    set rows [inverter_rows $smallPoints {{value} {expr {$value - 0.00201}}}]
    set bounds [lsort -unique [lmap row $rows {dict get $row bound_ns}]]
    list [passes [inverter_rows $smallPoints {{value} {expr {$value - 0.00199}}}]] [passes $rows] $bounds
} -result {1 0 0.002}

test validate-2.4 {rows read back from the CSV equal the rows written} -body {
    set rows [xnor_rows ""]
    string equal $rows [::hedrift::validate::read_csv [write_rows round_trip $rows]]
} -result 1

test validate-2.5 {worst picks the larger share of the bound in either order} -body {
    set small  {corner c cell X group A error_ns 0.001 bound_ns 0.002 tag small}
    set large  {corner c cell X group A error_ns -0.003 bound_ns 0.005 tag large}
    set other  {corner c cell X group B error_ns 0.0001 bound_ns 0.002 tag other}
    list [lmap row [::hedrift::validate::worst [list $small $large $other]] {dict get $row tag}] \
         [lmap row [::hedrift::validate::worst [list $large $small $other]] {dict get $row tag}]
} -result {{large other} {large other}}

test validate-2.6 {report gives worst and median error per cell and corner} -body {
    set rows {
        {corner c cell X group A point p0 error_pct 1.0  error_ns 0.001}
        {corner c cell X group A point p0 error_pct -3.0 error_ns -0.002}
        {corner c cell X group A point p1 error_pct 2.0  error_ns 0.0005}
    }
    lrange [lindex [::hedrift::validate::report $rows] 1] 0 end
} -result {X c 2 3.00 2.00 2.00 1.00}

# ------------------------------------------------------------------
# gate
# ------------------------------------------------------------------
test validate-3.1 {the gate passes rows just inside both bounds} -body {
    ::hedrift::validate::gate [write_library inverter 0] [write_rows inside $inside] $noPending tt_025C_1v80
} -match glob -result {validation tt_025C_1v80: 1 timing group checked, worst error *}

test validate-3.2 {the gate fails a group 5.01% off} -body {
    set rows [inverter_rows $largePoints {{value} {expr {$value / 1.0501}}}]
    ::hedrift::validate::gate [write_library inverter 0] [write_rows relative $rows] $noPending tt_025C_1v80
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__clkinv_8 pin Y related_pin A misses the bound at 4 of 4 values*}

test validate-3.3 {the gate fails a group 2.01 ps off on small values} -body {
    set rows [inverter_rows $smallPoints {{value} {expr {$value - 0.00201}}}]
    ::hedrift::validate::gate [write_library inverter 0] [write_rows absolute $rows] $noPending tt_025C_1v80
} -returnCodes error -match glob -result {*clkinv_8 pin Y related_pin A misses the bound*}

test validate-3.4 {the gate fails a library group without rows} -body {
    ::hedrift::validate::gate [write_library both 1] [write_rows inside $inside] $noPending tt_025C_1v80
} -returnCodes error -match glob -result {*4 problems*xnor2_1 pin Y related_pin A when "!B" has no validation rows*}

test validate-3.5 {the gate fails a missing or garbled CSV} -body {
    set library [write_library inverter 0]
    set lines [split [string trimright [::hedrift::read_text [write_rows inside $inside]] \n] \n]
    set header [split [lindex $lines 0] ,]
    set first  [split [lindex $lines 1] ,]
    set column [lsearch $header table_value]
    set garbled [list \
        [lreplace $lines 1 1 [join [lreplace $first $column $column 0.0x5] ,]] \
        [lreplace $lines 1 1 "[lindex $lines 1],\"open"] \
        [lreplace $lines 1 1 "[lindex $lines 1],0"] \
        [lreplace $lines 1 1 "free text"] \
        [lmap line $lines {join [lrange [split $line ,] 0 end-1] ,}]]
    set result {}
    foreach text $garbled {
        set path [::hedrift::write_text [file join $outDir garbled.csv] "[join $text \n]\n"]
        lappend result [catch {::hedrift::validate::gate $library $path $noPending tt_025C_1v80}]
    }
    lappend result [catch {::hedrift::validate::gate $library [file join $outDir absent.csv] $noPending tt_025C_1v80}]
} -result {1 1 1 1 1 1}

test validate-3.6 {a failed group left out of the library needs its pending row} -body {
    set rows [concat $inside [xnor_rows A_B1]]
    set csv [write_rows pending $rows]
    set library [write_library without 1 {B}]
    set pending [::hedrift::write_text [file join $outDir pending] \
        "[join [::hedrift::validate::pending_lines $rows] \n]\n"]
    set withRow [::hedrift::validate::gate $library $csv $pending tt_025C_1v80]
    catch {::hedrift::validate::gate $library $csv $noPending tt_025C_1v80} withoutRow
    list [string match {validation tt_025C_1v80: 4 timing groups checked*} $withRow] \
         [string match {*no arc:sky130_fd_sc_hd__xnor2_1/A_B1/tt_025C_1v80 row*} $withoutRow]
} -result {1 1}

test validate-3.7 {a library with no timing group fails the gate} -body {
    set bare [lindex [dict get $::case cells] 0]
    dict set bare timing {}
    dict set bare power {}
    set path [file join $outDir empty.lib]
    ::hedrift::liberty::write $path [dict get $::case header] [dict get $::case corner] [list $bare]
    ::hedrift::validate::gate $path [write_rows inside $inside] $noPending tt_025C_1v80
} -returnCodes error -match glob -result {*holds no timing group*}

# ------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------
test validate-4.1 {the largest value over two side states is kept in either order} -body {
    set header  [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
    set corner  [::hedrift::corner tt_025C_1v80]
    set entry   [inverter_entry]
    set group   {id A related A sense negative_unate states {{} {}}}
    # state values: delay and slew in seconds, rise ids then fall ids
    set states  {{10e-12 40e-12 30e-12 15e-12} {20e-12 25e-12 5e-12 60e-12}}
    set result {}
    foreach order {{0 1} {1 0}} {
        set results {}
        foreach stateIndex {0 1} source $order {
            lassign [lindex $states $source] riseDelay riseSlew fallDelay fallSlew
            set values {}
            for {set number 0} {$number < 8} {incr number} {
                foreach edge {r f} delay [list $riseDelay $fallDelay] slew [list $riseSlew $fallSlew] {
                    foreach {kind value} [list d $delay s $slew q 0 qi 0 ia 0 ib 0 w 1e-9] {
                        dict set values ${kind}_v_${edge}_$number $value
                    }
                }
            }
            dict set results validate/clkinv_8/A/$stateIndex $values
        }
        set found [::hedrift::validate::simulated $results $corner clkinv_8 $group $entry $header]
        lappend result [lmap id {v_r_3 v_f_3} {
            list [format %.3f [dict get $found $id delay]] [format %.3f [dict get $found $id slew]]
        }]
    }
    set result
} -result {{{0.020 0.040} {0.030 0.060}} {{0.020 0.040} {0.030 0.060}}}

test validate-4.2 {clkinv_8 off the grid: positive values, input rise gives output fall} -body {
    require_tool ngspice
    set header  [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
    set corner  [::hedrift::corner tt_025C_1v80]
    set entry   [inverter_entry]
    set jobs    [::hedrift::validate::jobs $corner clkinv_8 $inverter $entry $header]
    set results [::hedrift::pool::run $jobs]
    set found   [::hedrift::validate::simulated $results $corner clkinv_8 $inverter $entry $header]
    set rows    [::hedrift::validate::compare $corner clkinv_8 $inverter $handTables $found]
    set nonPositive {}
    set edges {}
    dict for {id values} $found {
        foreach kind {delay slew} {
            if {[dict get $values $kind] <= 0} {
                lappend nonPositive $id/$kind
            }
        }
        dict set edges [string range $id 0 2] [dict get $values out_edge]
    }
    set tables {}
    foreach row $rows {
        dict set tables [string range [dict get $row point] 0 2] [dict get $row kind] [dict get $row table]
    }
    list [lmap job $jobs {dict get $job name}] [dict size $found] $nonPositive \
        [dict get $edges v_r] [dict get $tables v_r] [dict get $edges v_f] [dict get $tables v_f]
} -result {validate/clkinv_8/A/0 16 {} fall {delay cell_fall slew fall_transition} rise {delay cell_rise slew rise_transition}}

cleanupTests
