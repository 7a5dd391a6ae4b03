# ------------------------------------------------------------------
# sta.test  calculator against OpenSTA report_dcalc
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set ::env(HEDRIFT_BUILD) [file join [file dirname [file dirname [file normalize [info script]]]] build tests sta]

set case [source [case_path liberty_cells.tcl]]
file mkdir [::hedrift::build]

# ------------------------------------------------------------------
# libraries
# ------------------------------------------------------------------
set libraryPath [::hedrift::liberty::write [::hedrift::build two_cells.lib] \
    [dict get $case header] [dict get $case corner] [dict get $case cells]]

# Copy with the last clkinv_8 cell_rise entry 0.2% higher. Only the
# point beyond the table leans on it enough to fail.
set changedCells [dict get $case cells]
set inverter     [lindex $changedCells 0]
set timing       [lindex [dict get $inverter timing] 0]
set table        [dict get $timing cell_rise]
lset table end end [expr {1.002 * [lindex $table end end]}]
dict set timing cell_rise $table
dict set inverter timing [list $timing]
lset changedCells 0 $inverter
set changedPath [::hedrift::liberty::write [::hedrift::build two_cells_changed.lib] \
    [dict get $case header] [dict get $case corner] $changedCells]

set inverterName sky130_fd_sc_hd__clkinv_8
set xnorName     sky130_fd_sc_hd__xnor2_1

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------
proc timing_group {cell related {when ""}} {
    set liberty [::hedrift::calculator::library $::libraryPath]
    return [::hedrift::nldm::find_arc $liberty $cell Y $related {*}[expr {$when eq "" ? "" : [list $when]}]]
}

proc rows_where {rows args} {
    return [lmap row $rows {
        set keep 1
        foreach {key value} $args {
            if {[dict get $row $key] ne $value} {
                set keep 0
            }
        }
        if {!$keep} continue
        set row
    }]
}

proc failed_rows {rows} {
    set result {}
    foreach row $rows {
        if {![dict get $row pass]} {
            lappend result [list [dict get $row cell] [dict get $row related] \
                [dict get $row edge] [dict get $row kind] [dict get $row slew] [dict get $row load]]
        }
    }
    return $result
}

# Fixture text with its banner blanked, so line numbers stay those
# of the file
proc garbled_text {} {
    set text [::hedrift::read_text [case_path dcalc_garbled.txt]]
    regsub -all -line {^#.*$} $text "" text
    return $text
}

set fixtureRun [dict create id r0 related A output Y when !B sense negative_unate \
    slew 0.1 load 0.00158114]
set repair {0.04456O1307 0.0445601307}

# compare is run once and shared by the tests that read its rows
set rowsCache ""
proc test_rows {} {
    if {$::rowsCache eq ""} {
        set ::rowsCache [::hedrift::sta::compare $::libraryPath]
    }
    return $::rowsCache
}

# ------------------------------------------------------------------
# points and conditions
# ------------------------------------------------------------------
test sta-1.1 {points of the clkinv_8 group: off grid, last interval, beyond} -body {
    lmap point [::hedrift::sta::points [timing_group $inverterName A]] {
        list [dict get $point name] [dict get $point slew] [dict get $point load]
    }
} -result {{middle 0.0316228 0.0223607} {last 0.223607 0.1} {beyond 0.6 0.24} {slew_only 0.0316228 0.05} {load_only 0.1 0.0223607}}

test sta-1.2 {a table with one load point gives no points} -body {
    ::hedrift::sta::points {cell_rise {index_1 {0.01 0.1} index_2 {0.01} values {{1} {2}}}}
} -returnCodes error -match glob -result {*index_2 has 1 point*}

test sta-1.3 {conditions match by truth table, not by spelling} -body {
    list [::hedrift::sta::same_condition A0&!A1 A0*!A1] \
         [::hedrift::sta::same_condition !B B] \
         [::hedrift::sta::same_condition {} {}] \
         [::hedrift::sta::same_condition {} B] \
         [::hedrift::sta::same_condition !(A|B) !A&!B]
} -result {1 0 1 0 1}

# ------------------------------------------------------------------
# comparison on the two-cell library
# ------------------------------------------------------------------
test sta-2.1 {every comparison on the two-cell library passes the gate} -body {
    require_tool sta
    ::hedrift::sta::gate [test_rows]
} -match glob -result {100 comparisons agree with OpenSTA report_dcalc, largest differences *}

test sta-2.2 {every timing group is compared at both edges, delay and slew} -body {
    require_tool sta
    set counts [dict create]
    foreach row [test_rows] {
        dict incr counts [list [dict get $row cell] [dict get $row related] [dict get $row when]]
    }
    set counts
} -result [list \
    [list $inverterName A {}] 20 \
    [list $xnorName A !B] 20 [list $xnorName A B] 20 \
    [list $xnorName B !A] 20 [list $xnorName B A] 20]

test sta-2.3 {both when groups of a non-unate pin get their own arc set} -body {
    require_tool sta
    set point {edge rise kind delay slew 0.1 load 0.00158114}
    set low  [lindex [rows_where [test_rows] cell $xnorName related A when !B {*}$point] 0]
    set high [lindex [rows_where [test_rows] cell $xnorName related A when B {*}$point] 0]
    list [format %.4f [expr {[dict get $high sta] - [dict get $low sta]}]] \
         [dict get $low pass] [dict get $high pass]
} -result {0.0030 1 1}

test sta-2.4 {points beyond the last index agree} -body {
    require_tool sta
    set beyond {}
    foreach row [test_rows] {
        set timing [timing_group [dict get $row cell] [dict get $row related] [dict get $row when]]
        set table  [dict get $timing cell_rise]
        if {[dict get $row slew] > [lindex [dict get $table index_1] end]
                && [dict get $row load] > [lindex [dict get $table index_2] end]} {
            lappend beyond [dict get $row pass]
        }
    }
    list [llength $beyond] [lsort -unique $beyond]
} -result {20 1}

test sta-2.5 {points below the first index agree} -body {
    require_tool sta
    set points {{name below slew 0.004 load 0.0002}}
    set arcs [list \
        [dict create pin Y related A when "" points $points] \
        [dict create pin Y related B when A points $points]]
    set found [concat \
        [::hedrift::sta::dcalc $libraryPath $inverterName [lrange $arcs 0 0]] \
        [::hedrift::sta::dcalc $libraryPath $xnorName [lrange $arcs 1 1]]]
    set results {}
    foreach cell [list $inverterName $xnorName] arc $arcs values $found {
        set value [lindex $values 0]
        foreach edge {rise fall} {
            set expected [::hedrift::calculator::lookup $libraryPath $cell Y \
                [dict get $arc related] $edge 0.004 0.0002 [dict get $arc when]]
            foreach kind {delay slew} {
                lappend results [::hedrift::sta::within [dict get $expected $kind] [dict get $value $edge $kind]]
            }
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# ------------------------------------------------------------------
# failures
# ------------------------------------------------------------------
test sta-3.1 {a 0.2% change of one table entry fails the gate, naming cell and arc} -body {
    require_tool sta
    ::hedrift::sta::gate [::hedrift::sta::rows $libraryPath $changedPath $inverterName]
} -returnCodes error -match glob -result "*1 of 20 comparisons*\n$inverterName arc A rise delay at slew 0.6 load 0.24: *"

test sta-3.2 {the changed entry fails exactly one comparison} -body {
    require_tool sta
    failed_rows [::hedrift::sta::rows $libraryPath $changedPath $inverterName]
} -result [list [list $inverterName A rise delay 0.6 0.24]]

test sta-3.3 {no rows fail the gate} -body {
    ::hedrift::sta::gate {}
} -returnCodes error -match glob -result {*no comparisons*}

test sta-4.1 {sta missing from PATH fails} -setup {
    set savedPath $::env(PATH)
    set ::env(PATH) ""
} -body {
    ::hedrift::sta::compare $libraryPath $inverterName
} -cleanup {
    set ::env(PATH) $savedPath
} -returnCodes error -match glob -result {*cannot run OpenSTA (sta)*}

test sta-4.2 {a wrong sta command name fails} -setup {
    set savedCommand $::hedrift::sta::command
    set ::hedrift::sta::command hedrift_no_such_sta
} -body {
    ::hedrift::sta::compare $libraryPath $inverterName
} -cleanup {
    set ::hedrift::sta::command $savedCommand
} -returnCodes error -match glob -result {*cannot run OpenSTA (hedrift_no_such_sta)*}

test sta-4.3 {an sta that exits with an error status fails} -setup {
    set savedCommand $::hedrift::sta::command
    set ::hedrift::sta::command false
} -body {
    ::hedrift::sta::compare $libraryPath $inverterName
} -cleanup {
    set ::hedrift::sta::command $savedCommand
} -returnCodes error -match glob -result {*false exited with status 1*}

# ------------------------------------------------------------------
# report_dcalc parsing
# ------------------------------------------------------------------
test sta-5.1 {a garbled report_dcalc line fails, naming the line} -body {
    ::hedrift::sta::parse [garbled_text] $xnorName [list $fixtureRun]
} -returnCodes error -result {sta: output line 85: cannot read 'Slew = 0.04456O1307'}

test sta-5.2 {the repaired report gives the values of the matching when arc} -body {
    set text [string map $repair [garbled_text]]
    set other [dict merge $fixtureRun {when B sense positive_unate}]
    list [dict get [::hedrift::sta::parse $text $xnorName [list $fixtureRun]] r0] \
         [dict get [::hedrift::sta::parse $text $xnorName [list $other]] r0]
} -result {{rise {delay 0.0697419047 slew 0.0662695915} fall {delay 0.0572650880 slew 0.0445601307}} {rise {delay 0.0727419034 slew 0.0692695826} fall {delay 0.0602650866 slew 0.0475601256}}}

test sta-5.3 {a Warning line in the output fails} -body {
    set text [string map $repair [garbled_text]]
    append text "Warning: two_cells.lib line 12, library has no default_max_transition.\n"
    ::hedrift::sta::parse $text $xnorName [list $fixtureRun]
} -returnCodes error -match glob -result {*OpenSTA complained:*Warning: two_cells.lib line 12*}

test sta-5.4 {an arc without its Slew line fails} -body {
    set text [string map $repair [garbled_text]]
    regsub -line {^Slew = 0.0662695915$} $text "" text
    ::hedrift::sta::parse $text $xnorName [list $fixtureRun]
} -returnCodes error -match glob -result {*arc A v -> Y ^ has no output slew}

test sta-5.5 {a run missing from the output fails} -body {
    set text [string map $repair [garbled_text]]
    ::hedrift::sta::parse $text $xnorName [list $fixtureRun [dict merge $fixtureRun {id r1}]]
} -returnCodes error -match glob -result {*no report for run r1*}

test sta-5.6 {an arc set missing from the report fails} -body {
    set text [string map $repair [garbled_text]]
    set start [string first "Library:" $text]
    set next  [string first "Library:" $text [expr {$start + 1}]]
    set text  [string replace $text $start [expr {$next - 1}]]
    ::hedrift::sta::parse $text $xnorName [list $fixtureRun]
} -returnCodes error -match glob -result {*printed 1 arc sets for 2 edges*}

test sta-5.7 {a report at another point than the one set fails} -body {
    set text [string map $repair [garbled_text]]
    ::hedrift::sta::parse $text $xnorName [list [dict merge $fixtureRun {slew 0.2}]]
} -returnCodes error -match glob -result {*input_net_transition is 0.0999999940, 0.2 was set*}

test sta-5.8 {a report value that is not a decimal number fails, naming the line} -body {
    set result {}
    foreach {from to} {
        {Delay = 0.0697419047}                      {Delay = 010}
        {Delay = 0.0697419047}                      {Delay = 00.0697419047}
        {------- input_net_transition = 0.0999999940} {------- input_net_transition = 00.0999999940}
    } {
        set text [string map [list $from $to] [string map $repair [garbled_text]]]
        catch {::hedrift::sta::parse $text $xnorName [list $fixtureRun]} message
        lappend result $message
    }
    set result
} -result {{sta: output line 100: delay is not a decimal number: '010'} {sta: output line 100: delay is not a decimal number: '00.0697419047'} {sta: output line 13: input_net_transition is not a decimal number: '00.0999999940'}}

# ------------------------------------------------------------------
# report_checks paths
# ------------------------------------------------------------------
# Rising path of chain_two as OpenSTA prints it with -format full
set chainReport {Startpoint: in (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: max

          Delay            Time   Description
-------------------------------------------------------------------------
   0.0000000000    0.0000000000 ^ input external delay
   0.0000000000    0.0000000000 ^ in (in)
   0.0264807120    0.0264807120 v U1/Y (sky130_fd_sc_hd__clkinv_8)
   0.1248453707    0.1513260752 ^ U2/Y (sky130_fd_sc_hd__xnor2_1)
   0.0000000000    0.1513260752 ^ out (out)
                   0.1513260752   data arrival time
-------------------------------------------------------------------------
(Path is unconstrained)

}

# Second path, as report_checks prints one a path group
set shortReport {Startpoint: a[0] (input port)
Endpoint: cout (output port)
Path Group: unconstrained
Path Type: max

   0.0000    0.0000 v a[0] (in)
   0.4120    0.4120 ^ cout (out)
             0.4120   data arrival time
}

proc path_fields {path} {
    set result [lmap key {start start_kind end end_kind group type arrival unconstrained line} {
        dict get $path $key
    }]
    lappend result [lmap point [dict get $path points] {
        lmap key {delay time edge name type line} {dict get $point $key}
    }]
    return $result
}

test sta-7.1 {a report_checks path is read with its exact values} -body {
    path_fields [lindex [::hedrift::sta::report_paths $chainReport test] 0]
} -result {in {input port} out {output port} unconstrained max 0.1513260752 1 1 {{0.0000000000 0.0000000000 rise {} {} 8} {0.0000000000 0.0000000000 rise in in 9} {0.0264807120 0.0264807120 fall U1/Y sky130_fd_sc_hd__clkinv_8 10} {0.1248453707 0.1513260752 rise U2/Y sky130_fd_sc_hd__xnor2_1 11} {0.0000000000 0.1513260752 rise out out 12}}}

test sta-7.2 {two paths in one text are read in their order} -body {
    lmap path [::hedrift::sta::report_paths "$chainReport\n$shortReport" test] {
        list [dict get $path start] [dict get $path end] [dict get $path arrival] \
            [llength [dict get $path points]] [dict get $path line]
    }
} -result {{in out 0.1513260752 5 1} {{a[0]} cout 0.4120 2 18}}

test sta-7.3 {a path without its arrival line fails, naming its Startpoint line} -body {
    set text [regsub -line {^.*data arrival time.*$} $chainReport ""]
    list [catch {::hedrift::sta::report_paths $text test} message] $message \
        [catch {::hedrift::sta::report_paths "$text\n$shortReport" test} message] $message
} -result {1 {test line 1: the path has no data arrival time} 1 {test line 1: the path has no data arrival time}}

test sta-7.4 {a garbled line fails, naming the line} -body {
    set result {}
    foreach {from to} {
        {0.0264807120 v U1/Y}   {0.02648O7120 v U1/Y}
        {U2/Y (sky130_fd_sc_hd__xnor2_1)} {U2/Y (sky130_fd_sc_hd__xnor2_1) extra}
        {(Path is unconstrained)} {(Path is constrained)}
        {0.1513260752   data}  {0.15132607.52   data}
    } {
        catch {::hedrift::sta::report_paths [string map [list $from $to] $chainReport] test} message
        lappend result $message
    }
    set result
} -result {{test line 10: cannot read '   0.0264807120    0.02648O7120 v U1/Y (sky130_fd_sc_hd__clkinv_8)'} {test line 11: cannot read '   0.1248453707    0.1513260752 ^ U2/Y (sky130_fd_sc_hd__xnor2_1) extra'} {test line 15: cannot read '(Path is constrained)'} {test line 13: data arrival time is not a decimal number: '0.15132607.52'}}

test sta-7.5 {an empty text or one of blank lines fails} -body {
    lmap text [list "" "\n   \n\n"] {
        list [catch {::hedrift::sta::report_paths $text test} message] $message
    }
} -result {{1 {test: no report_checks output}} {1 {test: no report_checks output}}}

test sta-7.6 {no path found gives an empty list, which the callers refuse} -body {
    ::hedrift::sta::report_paths "No paths found.\n" test
} -result {}

test sta-7.7 {a point after the arrival, a second endpoint or a line before any path fails} -body {
    set result {}
    foreach text [list \
            [string map {"(Path is unconstrained)" "   0.0000000000    0.1513260752 ^ out (out)"} $chainReport] \
            [string map {"Path Group:" "Endpoint: other (output port)\nPath Group:"} $chainReport] \
            "Warn nothing\n$chainReport"] {
        catch {::hedrift::sta::report_paths $text test} message
        lappend result $message
    }
    set result
} -result {{test line 15: point after the data arrival time of the path from line 1} {test line 3: second endpoint of the path from line 1} {test line 1: cannot read 'Warn nothing' outside a path}}

# ------------------------------------------------------------------
# agreement limits
# ------------------------------------------------------------------
# At 0.1 ns the 0.1% share (0.1 ps) is above the 0.01 ps floor; at
# 2 ps it is below, so the floor decides.
test sta-6.1 {0.1% of a large value: 0.0999% agrees and 0.1001% does not, either sign} -body {
    lmap difference {0.0000999 0.0001001 -0.0000999 -0.0001001} {
        ::hedrift::sta::within [expr {0.1 + $difference}] 0.1
    }
} -result {1 0 1 0}

test sta-6.2 {0.01 ps floor on a small value: 0.0099 ps agrees and 0.0101 ps does not, either sign} -body {
    lmap difference {0.0000099 0.0000101 -0.0000099 -0.0000101} {
        ::hedrift::sta::within [expr {0.002 + $difference}] 0.002
    }
} -result {1 0 1 0}

test sta-6.3 {the gate names the largest % and the largest ps difference in either order} -body {
    set common {related A when "" edge rise kind delay slew 0.1 load 0.01 pass 1}
    set share [dict merge $common {cell share calculator 0.01000099 sta 0.01 difference_ns 0.00000099 difference_pct 0.0099}]
    set time  [dict merge $common {cell time calculator 10.000009 sta 10 difference_ns 0.000009 difference_pct 0.00009}]
    set pattern {largest differences \S+% \((\S+) .*\) and \S+ ps \((\S+) }
    set result {}
    foreach rows [list [list $share $time] [list $time $share]] {
        regexp $pattern [::hedrift::sta::gate $rows] -> percent picos
        lappend result $percent $picos
    }
    set result
} -result {share time share time}

# ------------------------------------------------------------------
# run markers
# ------------------------------------------------------------------
test sta-runs-read {two runs come back in order with their numbered lines} -body {
    ::hedrift::sta::run_blocks "\nhedrift run b\none\nhedrift done b\nhedrift run a\ntwo\nthree\nhedrift done a\n" out
} -result {b 2 {{3 one}} a 5 {{6 two} {7 three}}}

test sta-runs-twice {a run given twice fails at its second marker} -body {
    ::hedrift::sta::parse "hedrift run r1\nhedrift done r1\nhedrift run r1\nhedrift done r1\n" sky130_fd_sc_hd__clkinv_8 {}
} -returnCodes error -result {sta: output line 3: run r1 given twice}

test sta-runs-inside {a run that starts inside another fails} -body {
    ::hedrift::sta::run_blocks "hedrift run r1\nhedrift run r2\n" out
} -returnCodes error -result {out line 2: run r2 starts inside run r1}

test sta-runs-end-outside {the end of another run fails} -body {
    ::hedrift::sta::run_blocks "hedrift run r1\nhedrift done r2\n" out
} -returnCodes error -result {out line 2: end of run r2 outside it}

test sta-runs-stray {text outside any run fails} -body {
    ::hedrift::sta::run_blocks "stray\n" out
} -returnCodes error -result {out line 1: cannot read 'stray' outside any run}

test sta-runs-cut {output that ends inside a run fails} -body {
    ::hedrift::sta::run_blocks "hedrift run r1\nline\n" out
} -returnCodes error -result {out: output ends inside run r1}

cleanupTests
