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
    index_1                    {0.01 0.5}
    index_2                    {0.001 0.1}
    cell_rise                  {{0.020 0.110} {0.060 0.180}}
    cell_fall                  {{0.018 0.100} {0.050 0.160}}
    rise_transition            {{0.012 0.150} {0.040 0.170}}
    fall_transition            {{0.010 0.140} {0.035 0.155}}
    receiver_capacitance1_rise {{0.0165 0.0171} {0.0168 0.0176}}
    receiver_capacitance2_rise {{0.0188 0.0193} {0.0185 0.0191}}
    receiver_capacitance1_fall {{0.0126 0.0131} {0.0129 0.0135}}
    receiver_capacitance2_fall {{0.0229 0.0234} {0.0226 0.0232}}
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

# Pending list with one arc row for each xnor2_1 group in IDS
proc xnor_pending {name ids} {
    set lines [lmap id $ids {
        format "arc:sky130_fd_sc_hd__xnor2_1/%s/tt_025C_1v80 left out of the library" $id
    }]
    return [::hedrift::write_text [file join $::outDir $name] "[join $lines \n]\n"]
}

# Axis {1 MIDDLE END} on which the first draw of the sequence, at
# SHARE of the log range, lies at log FRACTION of its interval
proc margin_axis {fraction end share} {
    set point [format %.6g [expr {exp($share * log($end))}]]
    if {$fraction < $share} {
        # point in the second interval
        set middle [expr {exp((log($point) - $fraction * log($end)) / (1.0 - $fraction))}]
    } else {
        set middle [expr {exp(log($point) / $fraction)}]
    }
    return [list 1 [format %.15g $middle] $end]
}

# Exit code and merged output of plots/histogram.py
proc histogram {args} {
    require_tool python3
    set script [file join [file dirname $::testsDir] plots histogram.py]
    set status [catch {exec python3 $script {*}$args 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    set code 0
    if {$status} {
        set code 1
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorCode 2]
        }
    }
    return [list $code $output]
}

# cells the gate takes as built in the two-cell cases
set built {clkinv_8 xnor2_1}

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

# The clkinv_8 grid of ss_100C_1v60 chosen on the fresh state alone,
# whose last slew interval (0.664 to 1.5 ns) held the 4.80% miss of
# the aged twin at 1.199 ns. Its validation points are those of the
# twin, which shares the grid.
test validate-1.6 {the aged twin's points hold one in the upper half of the last slew interval} -body {
    set entry  [dict get [::hedrift::read_dict [case_path grid_twin_ss.tcl]] A]
    set corner [::hedrift::corner ss_100C_1v60_aged_p50_n20]
    set header [::hedrift::kit::header]
    set job    [lindex [::hedrift::validate::jobs $corner clkinv_8 $inverter $entry $header] 0]
    set upper  [expr {(0.664074 + 1.5) / 2.0}]
    set found {}
    foreach point [dict get $job points] {
        set slew [dict get $point index_slew]
        if {[string match v_r_* [dict get $point id]] && $slew > $upper && $slew < 1.5} {
            lappend found $slew
        }
    }
    set found
} -result 1.25511

test validate-1.7 {every group of every committed grid has a point in the upper half of its last slew interval} -body {
    set missing {}
    set count 0
    foreach path [lsort [glob [::hedrift::root grids * *.tcl]]] {
        dict for {group entry} [::hedrift::read_dict $path] {
            set index1 [dict get $entry index_1]
            set upper [expr {([lindex $index1 end-1] + [lindex $index1 end]) / 2.0}]
            set hits 0
            foreach point [::hedrift::validate::points $index1 [dict get $entry index_2]] {
                set slew [lindex $point 0]
                incr hits [expr {$slew > $upper && $slew < [lindex $index1 end]}]
            }
            if {!$hits} {
                lappend missing [file tail [file dirname $path]]/[file rootname [file tail $path]]/$group
            }
            incr count
        }
    }
    list [expr {$count > 0}] $missing
} -result {1 {}}

test validate-1.8 {a slew just above the midpoint of the last interval counts as upper, the midpoint itself not} -body {
    # entries {slew load slewInterval loadInterval}, last slew interval 2
    set middle [expr {(0.664074 + 1.5) / 2.0}]
    list [::hedrift::validate::upper_hits [list [list $middle 0.01 2 0]] 2 $middle] \
         [::hedrift::validate::upper_hits [list [list [expr {$middle * 1.0001}] 0.01 2 0]] 2 $middle] \
         [::hedrift::validate::upper_hits [list [list 0.5 0.01 1 0] [list 1.3 0.01 2 0] [list 1.2 0.01 2 1]] 2 $middle] \
         [::hedrift::validate::upper_hits [list [list 1.3 0.01 1 0]] 2 $middle]
} -result {{} 0 {1 2} {}}

test validate-1.9 {a last slew interval too wide for a point above its midpoint clear of the grid line fails} -body {
    # the midpoint of 0.01 to 100 lies at 0.925 of the log interval
    ::hedrift::validate::points {0.001 0.01 100} {0.001 0.01 0.1}
} -returnCodes error -result {validate: no fitting point in 10000 draws of the sequence}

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

test validate-2.7 {largest picks the larger share of the bound, not the larger error, in either order} -body {
    set near  {error_ns 0.0015 bound_ns 0.002 tag near}
    set large {error_ns -0.004 bound_ns 0.01 tag large}
    set equal {error_ns 0.003 bound_ns 0.004 tag equal}
    list [dict get [::hedrift::validate::largest [list $near $large]] tag] \
         [dict get [::hedrift::validate::largest [list $large $near]] tag] \
         [dict get [::hedrift::validate::largest [list $near $equal]] tag] \
         [dict get [::hedrift::validate::largest [list $equal $near]] tag]
} -result {near near near equal}

test validate-2.8 {a row whose error or bound columns disagree with its values is refused} -body {
    set lines [split [string trimright [::hedrift::read_text [write_rows inside $inside]] \n] \n]
    set header [split [lindex $lines 0] ,]
    set first  [split [lindex $lines 1] ,]
    set result {}
    foreach {column scale} {error_ns 0.5 error_pct 2.0 bound_ns 1.01} {
        set index [lsearch $header $column]
        set changed [lreplace $first $index $index [expr {$scale * [lindex $first $index]}]]
        set path [::hedrift::write_text [file join $outDir changed.csv] \
            "[join [lreplace $lines 1 1 [join $changed ,]] \n]\n"]
        catch {::hedrift::validate::read_csv $path} message
        lappend result [regexp "line 2: $column \\S+ disagrees with its table and simulated values" $message]
    }
    set result
} -result {1 1 1}

test validate-2.6 {report gives worst and median error per cell and corner} -body {
    set rows {
        {corner c cell X group A point p0 error_pct 1.0  error_ns 0.001}
        {corner c cell X group A point p0 error_pct -3.0 error_ns -0.002}
        {corner c cell X group A point p1 error_pct 2.0  error_ns 0.0005}
    }
    lrange [lindex [::hedrift::validate::report $rows] 1] 0 end
} -result {X c 2 3.00 2.00 2.00 1.00 - -}

test validate-2.9 {report gives the worst error of the centre points apart, in both orders} -body {
    set rows {
        {corner c cell X group A point c_r_8 error_pct 4.0  error_ns 0.001}
        {corner c cell X group A point v_r_0 error_pct -6.0 error_ns -0.003}
        {corner c cell X group A point c_r_9 error_pct -2.0 error_ns 0.0025}
    }
    list [lrange [lindex [::hedrift::validate::report $rows] 1] 7 8] \
        [lrange [lindex [::hedrift::validate::report [lreverse $rows]] 1] 7 8]
} -result {{4.00 2.50} {4.00 2.50}}

# ------------------------------------------------------------------
# centres next to the worst midpoint
# ------------------------------------------------------------------
test validate-8.1 {a worst midpoint inside a slew interval on a load line touches two cells} -body {
    ::hedrift::validate::centre_points {index_1 {1 2 4} index_2 {10 20 40 80} worst_at {rise slew 1.5 20 0 0}}
} -result {{1.5 15.0} {1.5 30.0}}

test validate-8.2 {a worst midpoint on a slew line inside a load interval touches two cells} -body {
    ::hedrift::validate::centre_points {index_1 {1 2 4} index_2 {10 20 40 80} worst_at {fall delay 2 60 0 0}}
} -result {{1.5 60.0} {3.0 60.0}}

test validate-8.3 {a worst midpoint at a grid point touches up to four cells, one at a corner} -body {
    list [::hedrift::validate::centre_points {index_1 {1 2 4} index_2 {10 20 40} worst_at {rise slew 2 20 0 0}}] \
        [::hedrift::validate::centre_points {index_1 {1 2 4} index_2 {10 20 40} worst_at {rise slew 4 40 0 0}}]
} -result {{{1.5 15.0} {1.5 30.0} {3.0 15.0} {3.0 30.0}} {{3.0 30.0}}}

test validate-8.4 {a worst midpoint outside the axes fails} -body {
    list [catch {::hedrift::validate::centre_points {index_1 {1 2 4} index_2 {10 20} worst_at {rise slew 5 15 0 0}}} message] $message
} -result {1 {validate: worst_at value 5 lies outside the axis 1 2 4}}

# ------------------------------------------------------------------
# gate
# ------------------------------------------------------------------
test validate-3.1 {the gate passes rows just inside both bounds} -body {
    ::hedrift::validate::gate [write_library inverter 0] [write_rows inside $inside] $noPending tt_025C_1v80 clkinv_8
} -match glob -result {validation tt_025C_1v80: 1 timing group checked, worst error *}

test validate-3.2 {the gate fails a group 5.01% off} -body {
    set rows [inverter_rows $largePoints {{value} {expr {$value / 1.0501}}}]
    ::hedrift::validate::gate [write_library inverter 0] [write_rows relative $rows] $noPending tt_025C_1v80 clkinv_8
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__clkinv_8 pin Y related_pin A misses the bound at 4 of 4 values*}

test validate-3.3 {the gate fails a group 2.01 ps off on small values} -body {
    set rows [inverter_rows $smallPoints {{value} {expr {$value - 0.00201}}}]
    ::hedrift::validate::gate [write_library inverter 0] [write_rows absolute $rows] $noPending tt_025C_1v80 clkinv_8
} -returnCodes error -match glob -result {*clkinv_8 pin Y related_pin A misses the bound*}

test validate-3.4 {the gate fails a library group without rows} -body {
    ::hedrift::validate::gate [write_library both 1] [write_rows inside $inside] $noPending tt_025C_1v80 $::built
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
        lappend result [catch {::hedrift::validate::gate $library $path $noPending tt_025C_1v80 clkinv_8}]
    }
    lappend result [catch {::hedrift::validate::gate $library [file join $outDir absent.csv] $noPending tt_025C_1v80 clkinv_8}]
} -result {1 1 1 1 1 1}

test validate-3.6 {a failed group left out of the library needs its pending row} -body {
    set rows [concat $inside [xnor_rows A_B1]]
    set csv [write_rows pending $rows]
    set library [write_library without 1 {B}]
    set pending [::hedrift::write_text [file join $outDir pending] \
        "[join [::hedrift::validate::pending_lines $rows] \n]\n"]
    set withRow [::hedrift::validate::gate $library $csv $pending tt_025C_1v80 $::built]
    catch {::hedrift::validate::gate $library $csv $noPending tt_025C_1v80 $::built} withoutRow
    list [string match {validation tt_025C_1v80: 4 timing groups checked*} $withRow] \
         [string match {*no arc:sky130_fd_sc_hd__xnor2_1/A_B1/tt_025C_1v80 row*} $withoutRow]
} -result {1 1}

test validate-3.7 {a library with no timing group fails the gate} -body {
    set bare [lindex [dict get $::case cells] 0]
    dict set bare timing {}
    dict set bare power {}
    set path [file join $outDir empty.lib]
    ::hedrift::liberty::write $path [dict get $::case header] [dict get $::case corner] [list $bare]
    set pending [::hedrift::write_text [file join $outDir pending_inverter] \
        "arc:sky130_fd_sc_hd__clkinv_8/A/tt_025C_1v80 left out\n"]
    ::hedrift::validate::gate $path [write_rows inside $inside] $pending tt_025C_1v80 clkinv_8
} -returnCodes error -match glob -result {*holds no timing group*}

# ------------------------------------------------------------------
# gate: every group of the built cells
# ------------------------------------------------------------------
test validate-5.1 {xnor2_1 with three of its four groups missing and no pending row fails} -body {
    set rows [concat $inside [xnor_rows ""]]
    ::hedrift::validate::gate [write_library cut 1 {B !A A}] [write_rows cut $rows] $noPending tt_025C_1v80 $built
} -returnCodes error -result {validation gate tt_025C_1v80: 3 problems
  sky130_fd_sc_hd__xnor2_1 group A_B1 (pin Y related_pin A when "B") is not in cut.lib, and no_pending has no arc:sky130_fd_sc_hd__xnor2_1/A_B1/tt_025C_1v80 row
  sky130_fd_sc_hd__xnor2_1 group B_A0 (pin Y related_pin B when "!A") is not in cut.lib, and no_pending has no arc:sky130_fd_sc_hd__xnor2_1/B_A0/tt_025C_1v80 row
  sky130_fd_sc_hd__xnor2_1 group B_A1 (pin Y related_pin B when "A") is not in cut.lib, and no_pending has no arc:sky130_fd_sc_hd__xnor2_1/B_A1/tt_025C_1v80 row}

test validate-5.2 {the cut library passes with the three pending rows, not with two} -body {
    set library [write_library cut 1 {B !A A}]
    set csv [write_rows cut [concat $inside [xnor_rows ""]]]
    set three [::hedrift::validate::gate $library $csv [xnor_pending three {A_B1 B_A0 B_A1}] tt_025C_1v80 $built]
    catch {::hedrift::validate::gate $library $csv [xnor_pending two {A_B1 B_A1}] tt_025C_1v80 $built} two
    list $three [string match "*1 problem\n*group B_A0 * no arc:sky130_fd_sc_hd__xnor2_1/B_A0/tt_025C_1v80 row" $two]
} -match glob -result {{validation tt_025C_1v80: 2 timing groups checked, worst error *} 1}

test validate-5.3 {a built cell missing from the library fails unless every group is pending} -body {
    set library [write_library inverter 0]
    set csv [write_rows whole [concat $inside [xnor_rows ""]]]
    catch {::hedrift::validate::gate $library $csv $noPending tt_025C_1v80 $built} none
    catch {::hedrift::validate::gate $library $csv [xnor_pending some {A_B0 A_B1 B_A0}] tt_025C_1v80 $built} some
    set every [::hedrift::validate::gate $library $csv [xnor_pending every {A_B0 A_B1 B_A0 B_A1}] tt_025C_1v80 $built]
    list $none $some $every
} -match glob -result {{validation gate tt_025C_1v80: 1 problem
  sky130_fd_sc_hd__xnor2_1 is not in inverter.lib, and no_pending has no arc:sky130_fd_sc_hd__xnor2_1/A_B0/tt_025C_1v80, arc:sky130_fd_sc_hd__xnor2_1/A_B1/tt_025C_1v80, arc:sky130_fd_sc_hd__xnor2_1/B_A0/tt_025C_1v80, arc:sky130_fd_sc_hd__xnor2_1/B_A1/tt_025C_1v80 rows} {validation gate tt_025C_1v80: 1 problem
  sky130_fd_sc_hd__xnor2_1 is not in inverter.lib, and some has no arc:sky130_fd_sc_hd__xnor2_1/B_A1/tt_025C_1v80 row} {validation tt_025C_1v80: 1 timing group checked, *}}

test validate-5.4 {a library group without its fall_transition table counts as missing} -body {
    set text [::hedrift::read_text [write_library both 1]]
    set start [string first {cell ("sky130_fd_sc_hd__xnor2_1")} $text]
    if {$start < 0 || ![regexp -indices -start $start {\n\s*fall_transition \("[^"]*"\) \{[^\}]*\}} $text found]} {
        error "no fall_transition of xnor2_1 in the written library"
    }
    set path [::hedrift::write_text [file join $outDir no_fall.lib] [string replace $text {*}$found]]
    ::hedrift::validate::gate $path [write_rows whole [concat $inside [xnor_rows ""]]] $noPending tt_025C_1v80 $built
} -returnCodes error -result {validation gate tt_025C_1v80: 1 problem
  sky130_fd_sc_hd__xnor2_1 group A_B0 (pin Y related_pin A when "!B") in no_fall.lib lacks fall_transition, and no_pending has no arc:sky130_fd_sc_hd__xnor2_1/A_B0/tt_025C_1v80 row}

test validate-5.5 {built cells come from the corner's line; a missing corner, cell or list fails} -body {
    set path [::hedrift::write_text [file join $outDir built.tcl] \
        "# built cells\ntt_025C_1v80 {clkinv_8 xnor2_1}\ntt_025C_1v40 {nokit_1}\nff_n40C_1v95 {}\n"]
    set result [list [::hedrift::validate::built_cells tt_025C_1v80 $path]]
    foreach corner {ss_100C_1v60 tt_025C_1v40 ff_n40C_1v95} {
        catch {::hedrift::validate::built_cells $corner $path} message
        lappend result $message
    }
    set result
} -match glob -result {{clkinv_8 xnor2_1} {validate: built.tcl lists no cells for ss_100C_1v60} {unknown cell nokit_1 *} {validate: built.tcl lists no cells for ff_n40C_1v95}}

test validate-5.6 {hedrift gate fails on a built library with xnor2_1 groups missing} -body {
    set folder [file join $outDir cli]
    file delete -force $folder
    set library [write_library cut 1 {B !A A}]
    file mkdir [file join $folder lib]
    file copy $library [file join $folder lib hedrift_tt_025C_1v80.lib]
    ::hedrift::validate::write_csv [file join $folder reports validation_tt_025C_1v80.csv] \
        [concat $inside [xnor_rows ""]]
    set command [file join [file dirname $testsDir] bin hedrift]
    set status [catch {exec env HEDRIFT_BUILD=$folder [info nameofexecutable] $command gate -corner tt_025C_1v80 2>@1} output]
    list $status [regexp {xnor2_1 group A_B1 \(pin Y related_pin A when "B"\) is not in hedrift_tt_025C_1v80.lib, and pending has no arc:sky130_fd_sc_hd__xnor2_1/A_B1/tt_025C_1v80 row} $output]
} -result {1 1}

# ------------------------------------------------------------------
# limits of the points
# ------------------------------------------------------------------
test validate-6.1 {the 0.1 margin from a grid line at both ends of an interval, on both axes} -body {
    set result {}
    foreach fraction {0.0999 0.1001 0.8999 0.9001} {
        set slewLogs [::hedrift::validate::log_axis [margin_axis $fraction 2.0 0.5] slew]
        set loadLogs [::hedrift::validate::log_axis {1 3.0} load]
        lappend result [llength [::hedrift::validate::draw $slewLogs $loadLogs 1]]
        set slewLogs [::hedrift::validate::log_axis {1 2.0} slew]
        set loadLogs [::hedrift::validate::log_axis [margin_axis $fraction 3.0 [expr {1.0 / 3}]] load]
        lappend result [llength [::hedrift::validate::draw $slewLogs $loadLogs 1]]
    }
    set result
} -result {0 0 4 4 4 4 0 0}

test validate-6.2 {point count 2 is taken and 1 refused; seed 1 is taken and 0 refused} -body {
    set axes {{0.01 0.1 1.5} {0.001 0.01 0.2}}
    list [llength [::hedrift::validate::points {*}$axes 2]] \
         [catch {::hedrift::validate::points {*}$axes 1} message] $message \
         [llength [::hedrift::validate::points {*}$axes 8 1]] \
         [catch {::hedrift::validate::points {*}$axes 8 0} message] $message
} -match glob -result {2 1 {validate: point count must be *at least 2*} 8 1 {validate: seed must be *at least 1*}}

test validate-6.3 {a count or seed that is not a whole decimal number is refused} -body {
    set axes {{0.01 0.1 1.5} {0.001 0.01 0.2}}
    set result {}
    foreach {count seed} {0x8 17 08 17 8.0 17 { 8} 17 8 010 8 0x11 8 1e1} {
        lappend result [catch {::hedrift::validate::points {*}$axes $count $seed}]
    }
    set result
} -result {1 1 1 1 1 1 1}

test validate-6.4 {the draw that finds the first point must lie inside the sequence limit} -setup {
    set savedDraws $::hedrift::validate::draws
} -body {
    set slewLogs [::hedrift::validate::log_axis [margin_axis 0.0999 2.0 0.5] slew]
    set loadLogs [::hedrift::validate::log_axis {1 3.0} load]
    set first 1
    while {![llength [::hedrift::validate::draw $slewLogs $loadLogs $first]]} {
        incr first
    }
    set result [list [expr {$first > 1}]]
    foreach draws [list $first [expr {$first - 1}]] {
        set ::hedrift::validate::draws $draws
        set index 1
        set status [catch {::hedrift::validate::next_point $slewLogs $loadLogs index 1} message]
        lappend result $status [expr {$status ? $message : $index - 1 == $first}]
    }
    set result
} -cleanup {
    set ::hedrift::validate::draws $savedDraws
} -match glob -result {1 0 1 1 {validate: no fitting point in * draws of the sequence}}

# ------------------------------------------------------------------
# histograms
# ------------------------------------------------------------------
test validate-7.1 {histogram.py refuses a garbled CSV with a message and a non-zero exit} -body {
    set lines [split [string trimright [::hedrift::read_text [case_path validate_example.csv]] \n] \n]
    set header [split [lindex $lines 0] ,]
    set column [lsearch $header error_pct]
    set first  [split [lindex $lines 1] ,]
    set cases [list \
        word   [lreplace $lines 1 1 [join [lreplace $first $column $column 0.7x] ,]] \
        groups [lreplace $lines 1 1 [join [lreplace $first $column $column 1_000] ,]] \
        column [lmap line $lines {join [lreplace [split $line ,] $column $column] ,}] \
        header [lrange $lines 0 0] \
        empty  {}]
    set result {}
    foreach {name text} $cases {
        set path [::hedrift::write_text [file join $outDir histogram_$name.csv] \
            [expr {[llength $text] ? "[join $text \n]\n" : ""}]]
        lassign [histogram $path --out [file join $outDir histogram_$name]] code output
        lappend result $code [regsub {^histogram.py: \S+/} $output {}]
    }
    set result
} -result {1 {histogram_word.csv line 2: error_pct '0.7x' is not a decimal number} 1 {histogram_groups.csv line 2: error_pct '1_000' is not a decimal number} 1 {histogram_column.csv: missing columns error_pct} 1 {histogram_header.csv: no rows} 1 {histogram_empty.csv: empty file}}

test validate-7.2 {histogram.py writes a plot and bin counts of every corner and class} -body {
    set folder [file join $outDir histograms]
    file delete -force $folder
    lassign [histogram [case_path validate_example.csv] --out $folder] code output
    list $code [llength [split $output \n]] [llength [glob -nocomplain -directory $folder *.png]] \
        [llength [glob -nocomplain -directory $folder *.csv]]
} -result {0 12 6 6}

# ------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------
test validate-4.1 {the values of the group's one run are kept, and a missing run fails} -body {
    set header  [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
    set corner  [::hedrift::corner tt_025C_1v80]
    set entry   [inverter_entry]
    set group   {id A related A sense negative_unate state {}}
    # delay and slew in seconds, rise then fall
    lassign {10e-12 40e-12 30e-12 15e-12} riseDelay riseSlew fallDelay fallSlew
    set values {}
    foreach point [::hedrift::validate::deck_points $entry $header] {
        if {[dict get $point edge] eq "rise"} {
            set delay $riseDelay
            set slew $riseSlew
        } else {
            set delay $fallDelay
            set slew $fallSlew
        }
        foreach {kind value} [list d $delay s $slew q 0 qi 0 qh 0 ia 0 ib 0 w 1e-9] {
            dict set values ${kind}_[dict get $point id] $value
        }
    }
    set found [::hedrift::validate::simulated [dict create validate/clkinv_8/A $values] $corner clkinv_8 \
                   $group $entry $header]
    list [lmap id {v_r_3 v_f_3} {
            list [format %.3f [dict get $found $id delay]] [format %.3f [dict get $found $id slew]]
        }] [catch {::hedrift::validate::simulated {} $corner clkinv_8 $group $entry $header} message] $message
} -result {{{0.010 0.040} {0.030 0.015}} 1 {validate: no results for job validate/clkinv_8/A}}

# The output's limits are a point of every group, both edges, once
test validate-limit-point {an entry with the output's limits is also validated at max_transition and max_capacitance} -body {
    set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
    set entry [dict replace [inverter_entry] limit {1.5 0.25}]
    set limits [lmap point [::hedrift::validate::deck_points $entry $header] {
        expr {[string match l_* [dict get $point id]] ? [list [dict get $point id] [dict get $point index_slew] \
                  [dict get $point index_load]] : [continue]}
    }]
    set plain [llength [::hedrift::validate::deck_points [inverter_entry] $header]]
    list $limits [expr {[llength [::hedrift::validate::deck_points $entry $header]] - $plain}]
} -result {{{l_r_10 1.5 0.25} {l_f_10 1.5 0.25}} 2}

test validate-limit-garbled {a limit of zero or a word fails} -body {
    set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
    list [catch {::hedrift::validate::deck_points [dict replace [inverter_entry] limit {1.5 0}] $header} one] $one \
         [catch {::hedrift::validate::deck_points [dict replace [inverter_entry] limit {x 0.1}] $header} two] $two
} -result {1 {validate: limit load must be above 0: 0} 1 {validate: limit slew is not a decimal number: 'x'}}

test validate-4.2 {clkinv_8 off the grid: delays of the grid's sign, positive slews, input rise gives output fall} -body {
    require_tool ngspice
    set header  [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
    set corner  [::hedrift::corner tt_025C_1v80]
    set entry   [inverter_entry]
    set jobs    [::hedrift::validate::jobs $corner clkinv_8 $inverter $entry $header]
    set results [::hedrift::pool::run $jobs]
    set found   [::hedrift::validate::simulated $results $corner clkinv_8 $inverter $entry $header]
    set rows    [::hedrift::validate::compare $corner clkinv_8 $inverter $handTables $found]
    # A slow input edge at a small load gives a negative delay (the
    # output crosses half the supply first), so a delay takes the sign
    # of the grid's own delay table at its point and a slew is positive.
    set nonPositive {}
    set edges {}
    dict for {id values} $found {
        set edge [dict get $values edge]
        set delays [dict create index_1 [dict get $entry index_1] index_2 [dict get $entry index_2] \
                        values [dict get $entry delay $edge]]
        set gridDelay [::hedrift::nldm::lookup $delays [dict get $values input_slew] [dict get $values load]]
        if {[dict get $values delay] * $gridDelay <= 0} {
            lappend nonPositive $id/delay
        }
        if {[dict get $values slew] <= 0} {
            lappend nonPositive $id/slew
        }
        dict set edges [string range $id 0 2] [dict get $values out_edge]
    }
    set tables {}
    foreach row $rows {
        dict set tables [string range [dict get $row point] 0 2] [dict get $row kind] [dict get $row table]
    }
    # eight Halton points and the centres next to the worst midpoint, each edge
    set centres [llength [::hedrift::validate::centre_points $entry]]
    list [lmap job $jobs {dict get $job name}] [expr {[dict size $found] - 2 * $centres}] $nonPositive \
        [dict get $edges v_r] [dict get $tables v_r] [dict get $edges v_f] [dict get $tables v_f]
} -result {validate/clkinv_8/A 16 {} fall {delay cell_fall slew fall_transition} rise {delay cell_rise slew rise_transition}}

# ------------------------------------------------------------------
# aged twin against a direct run
# ------------------------------------------------------------------
# clkinv_8 output fall (input rise) at ss_100C_1v60_aged_p50_n20,
# 1.199 ns and 0.02266 pF: the library of a grid chosen on the fresh
# state alone gave 280.20 ps against 294.33 ps (-4.80%). The tables of
# the built corner are read at that point, and a one-point arc deck,
# driven by the declared edge as every arc deck is, gives the run.
test validate-9.1 {clkinv_8 at the aged ss twin, 1.199 ns and 0.02266 pF, within 5% of a direct run} -body {
    require_tool ngspice
    set name ss_100C_1v60_aged_p50_n20
    lassign [built_corner_library $name] library
    set arc    [::hedrift::nldm::find_arc [::hedrift::nldm::read_liberty $library] sky130_fd_sc_hd__clkinv_8 Y A]
    set corner [::hedrift::corner $name]
    set header [::hedrift::kit::header]
    set time   [dict get $header time_scale]
    set cap    [dict get $header cap_scale]
    lassign {1.199 0.02266} slew load

    set tables {}
    foreach {kind table} {delay cell_fall slew fall_transition} {
        dict set tables $kind [::hedrift::nldm::lookup [dict get $arc $table] $slew $load]
    }
    set point [dict create id q edge rise slew [expr {$slew * $time}] load [expr {$load * $cap}] \
                   expected [expr {[dict get $tables slew] * $time}] delay [expr {[dict get $tables delay] * $time}]]
    set cellDef [::hedrift::cell clkinv_8]
    set group   [lindex [dict get $cellDef groups] 0]
    set job     [::hedrift::characterise::arc_job direct/clkinv_8 $corner $cellDef $group [dict get $group state] \
                     [list $point] $header]
    set results [::hedrift::characterise::run_jobs [list $job] 1]
    set found   [dict get [::hedrift::characterise::point_values [dict get $results direct/clkinv_8] \
                               [list $point] $corner $group $header] q]

    set result [list [dict get $found out_edge]]
    foreach kind {delay slew} {
        set simulated [dict get $found $kind]
        set error [expr {[dict get $tables $kind] - $simulated}]
        puts [format "validate-9.1 %s: table %.2f ps, direct run %.2f ps (%+.2f%%)" $kind \
                  [expr {1000.0 * [dict get $tables $kind]}] [expr {1000.0 * $simulated}] \
                  [expr {100.0 * $error / $simulated}]]
        lappend result [expr {abs($error) <= [::hedrift::validate::bound $simulated]}]
    }
    set result
} -result {fall 1 1}

cleanupTests
