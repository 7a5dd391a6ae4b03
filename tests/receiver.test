# ------------------------------------------------------------------
# receiver.test  receiver capacitance of both halves of the input edge
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set ::env(HEDRIFT_BUILD) [file join [file dirname [file dirname [file normalize [info script]]]] build tests receiver]

set kitHeader [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
set case      [source [case_path liberty_cells.tcl]]

# ------------------------------------------------------------------
# point values
# ------------------------------------------------------------------
# Thresholds of 40% (rise) and 70% (fall) at 1.8 V put the rising
# input's threshold at 0.72 V and the falling input's at 1.26 V, so the
# steps are 0.72 V and 1.08 V on a rise and 0.54 V and 1.26 V on a
# fall. The charges give 0.002 and 0.03 pF on the rise and 0.4 and
# 5 pF on the fall, each a decade from the others.
set madeHeader [dict merge $kitHeader {input_threshold_pct_rise 40 input_threshold_pct_fall 70}]
set madeCorner {name made vdd 1.8 temp 25}
set madePoints {
    {id r_0_0 edge rise slew 1e-10 load 1e-14}
    {id f_0_0 edge fall slew 1e-10 load 1e-14}
}
set madeValues {
    d_r_0_0 4e-11 s_r_0_0 3e-11 q_r_0_0 1e-14  qi_r_0_0 -3.384e-14 qh_r_0_0 -1.44e-15 ia_r_0_0 0 ib_r_0_0 0 w_r_0_0 1e-9
    d_f_0_0 5e-11 s_f_0_0 3e-11 q_f_0_0 -4e-14 qi_f_0_0 6.516e-12  qh_f_0_0 2.16e-13  ia_f_0_0 0 ib_f_0_0 0 w_f_0_0 1e-9
}
set inverterGroup {id A related A sense negative_unate state {}}

proc made_receivers {header {values ""}} {
    if {$values eq ""} {
        set values $::madeValues
    }
    set found [::hedrift::characterise::point_values $values $::madePoints $::madeCorner $::inverterGroup $header]
    lmap id {r_0_0 f_0_0} {
        list [format %.6g [dict get $found $id receiver1]] [format %.6g [dict get $found $id receiver2]]
    }
}

test receiver-point-halves {both halves of a rising and a falling input, each over its own step} -body {
    made_receivers $madeHeader
} -result {{0.002 0.03} {0.4 5}}

test receiver-point-threshold-low {an input threshold at 0% of the swing fails} -body {
    made_receivers [dict merge $madeHeader {input_threshold_pct_rise 0}]
} -returnCodes error -result {point r_0_0: input threshold 0.0 V does not lie inside the swing 0 to 1.8 V}

test receiver-point-threshold-high {an input threshold at 100% of the swing fails} -body {
    made_receivers [dict merge $madeHeader {input_threshold_pct_fall 100}]
} -returnCodes error -result {point f_0_0: input threshold 1.8 V does not lie inside the swing 0 to 1.8 V}

test receiver-point-missing {a point without its half-edge charge fails} -body {
    made_receivers $madeHeader [dict remove $madeValues qh_f_0_0]
} -returnCodes error -match glob -result {*qh_f_0_0*}

# ------------------------------------------------------------------
# tables of a group
# ------------------------------------------------------------------
proc entry {slews loads} {
    set rows [lrepeat [llength $slews] [lrepeat [llength $loads] 0.05]]
    return [dict create index_1 $slews index_2 $loads expected [dict create rise $rows fall $rows] \
                delay [dict create rise $rows fall $rows]]
}

# point values whose every entry differs: input edge digit, kind digit, row, column
proc made_values {rows columns} {
    set found {}
    foreach edge {r f} edgeDigit {1 2} {
        for {set i 0} {$i < $rows} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                foreach kind {delay slew energy receiver1 receiver2} kindDigit {1 2 3 4 5} {
                    dict set found ${edge}_${i}_$j $kind $edgeDigit$kindDigit$i$j
                }
            }
        }
    }
    return $found
}

proc group_receivers {group} {
    set tables [::hedrift::characterise::group_tables [entry {0.01 1.0} {0.002 0.2 0.5}] $group [made_values 2 3]]
    lmap table {receiver_capacitance1_rise receiver_capacitance2_rise receiver_capacitance1_fall
                receiver_capacitance2_fall cell_rise} {
        dict get $tables $table
    }
}

test receiver-tables-negative {a negative-unate group takes its rising-input points into the rise receiver tables} -body {
    group_receivers {id A related A sense negative_unate state {}}
} -result {{{1400 1401 1402} {1410 1411 1412}} {{1500 1501 1502} {1510 1511 1512}} {{2400 2401 2402} {2410 2411 2412}} {{2500 2501 2502} {2510 2511 2512}} {{2100 2101 2102} {2110 2111 2112}}}

test receiver-tables-positive {a positive-unate group takes its rising-input points into the rise receiver tables} -body {
    group_receivers {id S_A0 related S sense positive_unate when "A0&!A1" state {A0 1 A1 0}}
} -result {{{1400 1401 1402} {1410 1411 1412}} {{1500 1501 1502} {1510 1511 1512}} {{2400 2401 2402} {2410 2411 2412}} {{2500 2501 2502} {2510 2511 2512}} {{1100 1101 1102} {1110 1111 1112}}}

# ------------------------------------------------------------------
# writer
# ------------------------------------------------------------------
# The clkinv_8 case cell on a 3x3 grid whose four receiver tables are
# not planar and differ in every entry
set gridCell [lindex [dict get $case cells] 0]
set gridArc  [lindex [dict get $gridCell timing] 0]
dict set gridArc index_1 {0.01 0.1 0.5}
dict set gridArc index_2 {0.001 0.01 0.1}
foreach table {cell_rise cell_fall rise_transition fall_transition} {
    dict set gridArc $table [lmap row [dict get $gridArc $table] {lrange $row 0 2}]
}
dict set gridArc receiver_capacitance1_rise {{0.001 0.002 0.004} {0.008 0.016 0.032} {0.064 0.128 0.256}}
dict set gridArc receiver_capacitance2_rise {{0.003 0.005 0.011} {0.017 0.029 0.047} {0.071 0.113 0.173}}
dict set gridArc receiver_capacitance1_fall {{0.01 0.03 0.07} {0.13 0.19 0.31} {0.43 0.61 0.97}}
dict set gridArc receiver_capacitance2_fall {{0.2 0.3 0.5} {0.7 1.1 1.3} {1.7 1.9 2.3}}
dict set gridCell timing [list $gridArc]

# lset on one table of the arc in grid_text
proc replace {table args} {
    upvar 1 arc arc
    set rows [dict get $arc $table]
    lset rows {*}$args
    dict set arc $table $rows
}

proc grid_text {script} {
    set arc $::gridArc
    eval $script
    set cell [dict replace $::gridCell timing [list $arc]]
    return [::hedrift::liberty::text [dict get $::case header] [dict get $::case corner] [list $cell]]
}

test receiver-writer-written {the four tables are written in the timing group on the delay template} -body {
    regexp -all -inline {receiver_capacitance[12]_(?:rise|fall) \("[^"]*"\)} [grid_text {}]
} -result {{receiver_capacitance1_rise ("del_3x3")} {receiver_capacitance2_rise ("del_3x3")} {receiver_capacitance1_fall ("del_3x3")} {receiver_capacitance2_fall ("del_3x3")}}

test receiver-writer-missing {a timing group without a receiver table is refused} -body {
    grid_text {dict unset arc receiver_capacitance2_fall}
} -returnCodes error -result {cell sky130_fd_sc_hd__clkinv_8 timing group pin Y related_pin A: receiver_capacitance2_fall is missing}

test receiver-writer-shape {a receiver table one row short is refused} -body {
    grid_text {dict set arc receiver_capacitance1_rise [lrange [dict get $arc receiver_capacitance1_rise] 0 end-1]}
} -returnCodes error -result {cell sky130_fd_sc_hd__clkinv_8 timing group pin Y related_pin A: receiver_capacitance1_rise: expected 3 rows to match index_1}

test receiver-writer-row {a receiver row one entry short is refused} -body {
    grid_text {replace receiver_capacitance2_rise 2 {0.071 0.113}}
} -returnCodes error -result {cell sky130_fd_sc_hd__clkinv_8 timing group pin Y related_pin A: receiver_capacitance2_rise: row 3 should hold 3 entries to match index_2}

test receiver-writer-garbled {a receiver entry that is not a number is refused} -body {
    grid_text {replace receiver_capacitance1_fall 1 1 0.19pf}
} -returnCodes error -result {cell sky130_fd_sc_hd__clkinv_8 timing group pin Y related_pin A: receiver_capacitance1_fall row 2: not a number: "0.19pf"}

test receiver-writer-negative {a receiver entry just below zero is refused, zero is written} -body {
    set zero [grid_text {replace receiver_capacitance2_fall 0 0 0}]
    list [regexp {receiver_capacitance2_fall \("del_3x3"\) \{[^\}]*values\("0, 0.3, 0.5"} $zero] \
        [catch {grid_text {replace receiver_capacitance2_fall 0 0 -1e-9}} message] $message
} -result {1 1 {cell sky130_fd_sc_hd__clkinv_8 timing group pin Y related_pin A: receiver_capacitance2_fall row 1: negative entry -1e-09}}

# ------------------------------------------------------------------
# calculator
# ------------------------------------------------------------------
set gridPath [::hedrift::build grid_receiver.lib]
::hedrift::liberty::write $gridPath [dict get $case header] [dict get $case corner] [list $gridCell]
set gridName sky130_fd_sc_hd__clkinv_8

proc receivers {args} {
    set result {}
    foreach {edge slew load} $args {
        set found [::hedrift::calculator::receiver $::gridPath $::gridName Y A $edge $slew $load]
        lappend result [format %.6g [dict get $found first]] [format %.6g [dict get $found second]]
    }
    return $result
}

# At 0.2 ns and 0.04 pF the point lies in the last interval of both
# axes, a quarter and a third of the way. The weights of the four
# corners (0.1, 0.01), (0.5, 0.01), (0.1, 0.1), (0.5, 0.1) are 1/2,
# 1/6, 1/4 and 1/12, so the first rise table gives
# 0.016/2 + 0.128/6 + 0.032/4 + 0.256/12 = 0.0586667.
test receiver-lookup-inside {off the grid in both axes, last interval, both edges} -body {
    receivers rise 0.2 0.04 fall 0.2 0.04
} -result {0.0586667 0.0595 0.355 1.38333}

# At 0.7 ns and 0.13 pF the fractions are 1.5 and 4/3, the weights
# 1/6, -1/2, -2/3 and 2: 0.016/6 - 0.064 - 0.0213333 + 0.512 = 0.429333.
test receiver-lookup-beyond {beyond the last point of both axes, straight on from the last interval} -body {
    receivers rise 0.7 0.13 fall 0.7 0.13
} -result {0.429333 0.263 1.46 2.96667}

test receiver-lookup-grid {a grid point gives its entries} -body {
    receivers rise 0.1 0.01 fall 0.5 0.001
} -result {0.016 0.029 0.43 1.7}

test receiver-lookup-edge {an edge other than rise or fall fails} -body {
    ::hedrift::calculator::receiver $gridPath $gridName Y A up 0.2 0.04
} -returnCodes error -result {edge must be rise or fall (the input edge), not 'up'}

test receiver-lookup-slew {a negative slew fails} -body {
    ::hedrift::calculator::receiver $gridPath $gridName Y A rise -0.01 0.04
} -returnCodes error -result {slew must be at least 0: -0.01}

test receiver-lookup-load {a load that is not a number fails} -body {
    ::hedrift::calculator::receiver $gridPath $gridName Y A rise 0.2 0x10
} -returnCodes error -result {load is not a decimal number: '0x10'}

test receiver-lookup-no-tables {a library without receiver tables fails naming the arc and the table} -body {
    set kit [fixture_path sky130_fd_sc_hd__tt_025C_1v80_clkinv_8.lib]
    ::hedrift::calculator::receiver $kit $gridName Y A fall 0.2 0.04
} -returnCodes error -match glob -result {sky130_fd_sc_hd__clkinv_8 A to Y has no receiver_capacitance1_fall table in *}

# ------------------------------------------------------------------
# second simulation
# ------------------------------------------------------------------
# clkinv_8 at one point, both input edges. The product's arc deck
# measures the charge of the input source; the second deck drives the
# same edge through 1 mOhm and integrates the drop across it.
set secondCorner  tt_025C_1v80
set secondCell    clkinv_8
set secondSlew    0.1e-9
set secondLoad    0.01e-12
set resistance    1e-3
set secondStep    0.5e-12
set agreement     0.02
set edgeMargin    0.10

# expected output slew and delay (s) of the committed grid at the point
proc grid_hint {group kind edge header} {
    set entry [dict get [::hedrift::characterise::read_grid $::secondCorner $::secondCell] [dict get $group id]]
    set table [dict create index_1 [dict get $entry index_1] index_2 [dict get $entry index_2] \
                   values [dict get $entry $kind $edge]]
    set time [dict get $header time_scale]
    set value [::hedrift::nldm::lookup $table [expr {$::secondSlew / $time}] \
                   [expr {$::secondLoad / [dict get $header cap_scale]}]]
    return [expr {max(0.0, $value) * $time}]
}

# Returns {product {r C f C} second {r C f C}}, receiver1 in pF
proc second_figures {} {
    global secondFigures secondCorner secondCell secondSlew secondLoad resistance secondStep
    if {[info exists secondFigures]} {
        return $secondFigures
    }
    require_tool ngspice
    set header  [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path $secondCorner]]
    set corner  [::hedrift::corner $secondCorner]
    set cellDef [::hedrift::cell $secondCell]
    set group   [lindex [dict get $cellDef groups] 0]
    set related [dict get $group related]
    set vdd     [dict get $corner vdd]
    set cap     [dict get $header cap_scale]

    # product arc deck
    set points {}
    foreach id {r f} edge {rise fall} {
        lappend points [dict create id $id edge $edge slew $secondSlew load $secondLoad \
            expected [grid_hint $group expected $edge $header] delay [grid_hint $group delay $edge $header]]
    }
    set arcJob [::hedrift::characterise::arc_job receiver/arc $corner $cellDef $group {} $points $header]

    # second decks on the arc deck's own edges, in the order of the points
    set edges [regexp -all -inline {alter @vin\[pwl\] = \[([^\]]*)\]} [dict get $arcJob text]]
    if {[llength $edges] != 2 * [llength $points]} {
        error "arc deck holds [expr {[llength $edges] / 2}] input edges, not [llength $points]"
    }
    set setting [::hedrift::deck::setting $corner [dict get $cellDef name]]
    set nodes [::hedrift::deck::nodes [dict get $setting ports] $related [dict get $cellDef output] {}]
    set template [::hedrift::read_text [case_path receiver_second.sp]]
    set jobs [list $arcJob]
    foreach {-> pwl} $edges point $points {
        set id   [dict get $point id]
        set edge [dict get $point edge]
        set pwl  [string trim $pwl]
        set threshold [expr {$vdd * [dict get $header input_threshold_pct_$edge] / 100.0}]
        lappend jobs [dict create name receiver/$id expect [list qh_$id] text [::hedrift::deck::fill $template [list \
            @CELL@ [dict get $cellDef name] @RELATED@ $related @CORNER@ [dict get $corner name] \
            @HASHES@ [dict get $setting hashes] @MODELS@ [dict get $setting models] \
            @TEMP@ [dict get $corner temp] @VDD@ $vdd @NETLIST@ [string trimright [dict get $setting netlist]] \
            @NODES@ $nodes @LOAD@ $secondLoad @PWL@ $pwl @RESISTANCE@ $resistance \
            @STEP@ $secondStep @STOP@ [lindex $pwl end-1] \
            @VIN@ [::hedrift::deck::num $threshold] @INEDGE@ $edge @ID@ $id] [case_path receiver_second.sp]]]
        dict set steps $id [expr {abs($threshold - ($edge eq "rise" ? 0.0 : $vdd))}]
    }
    set results [::hedrift::pool::run $jobs 2]

    set found [::hedrift::characterise::point_values [dict get $results receiver/arc] $points $corner $group $header]
    set secondFigures {}
    foreach id {r f} {
        dict set secondFigures product $id [dict get $found $id receiver1]
        dict set secondFigures second $id \
            [expr {abs([dict get $results receiver/$id qh_$id]) / [dict get $steps $id] / $cap}]
    }
    foreach id {r f} edge {rise fall} {
        puts [format "receiver1 %s input: arc deck %.5g pF, series resistor %.5g pF" $edge \
                  [dict get $secondFigures product $id] [dict get $secondFigures second $id]]
    }
    return $secondFigures
}

test receiver-second-match {clkinv_8: first-half receiver capacitance of the arc deck against the series resistor} -body {
    set figures [second_figures]
    set problems {}
    foreach id {r f} {
        set product [dict get $figures product $id]
        set second  [dict get $figures second $id]
        if {!(abs($product - $second) <= $agreement * abs($second))} {
            lappend problems [format "input %s: %.6g pF against %.6g pF (%+.2f%%)" $id $product $second \
                                  [expr {100.0 * ($product / $second - 1.0)}]]
        }
    }
    return $problems
} -result {}

test receiver-second-edges {clkinv_8: a rising input draws more before its threshold than a falling one} -body {
    set figures [second_figures]
    set problems {}
    foreach kind {product second} {
        set rise [dict get $figures $kind r]
        set fall [dict get $figures $kind f]
        if {!($rise > (1.0 + $edgeMargin) * $fall)} {
            lappend problems [format "%s: rise %.6g pF is not %.0f%% above fall %.6g pF" \
                                  $kind $rise [expr {100.0 * $edgeMargin}] $fall]
        }
    }
    return $problems
} -result {}

# ------------------------------------------------------------------
# OpenSTA and the receiver tables
# ------------------------------------------------------------------
# A clkinv_8 driving a clkinv_8, in a library whose receiver tables are
# as built or three times as large. OpenSTA 3.1.0 takes the receiving
# pin's capacitance with NLDM delay tables under both its default and
# its ccs_ceff delay calculator, so the driver's delay is the same in
# all four runs and equals the calculator's lookup at that pin
# capacitance (a two-stage check of the calculator against OpenSTA).
# Should a later OpenSTA use the receiver tables, this test fails and
# the ring walk's model and OpenSTA's must be brought together again.
# The delays are read from report_checks, because report_dcalc under
# ccs_ceff ends OpenSTA 3.1.0 with a segmentation fault on these
# libraries.
proc scaled_receivers {text factor} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*receiver_capacitance[12]_(rise|fall) \(} $line]} {
            set inside 1
        }
        if {$inside && [regexp {^(\s*(?:values\()?\s*)"([^"]*)"(.*)$} $line -> head numbers tail]} {
            set numbers [join [lmap value [split $numbers ,] {format %.6g [expr {[string trim $value] * $factor}]}] ", "]
            set line "$head\"$numbers\"$tail"
        }
        if {$inside && [string match "*\}*" $line]} {
            set inside 0
        }
        lappend lines $line
    }
    return [join $lines \n]
}

test receiver-sta-two-stage {OpenSTA times a driver into a receiving pin at its pin capacitance of each edge, whatever the receiver tables} -body {
    require_tool sta
    lassign [built_corner_library tt_025C_1v80] library
    set text [::hedrift::read_text $library]
    set folder [::hedrift::build sta_receiver]
    file mkdir $folder
    set verilog [::hedrift::write_text [file join $folder two.v] [join {
        "module two (in, out);"
        "  input in;"
        "  output out;"
        "  wire n1;"
        "  sky130_fd_sc_hd__clkinv_8 U1 (.A(in), .Y(n1));"
        "  sky130_fd_sc_hd__clkinv_8 U2 (.A(n1), .Y(out));"
        "endmodule"} \n]\n]
    set delays {}
    foreach factor {1 3} {
        set scaled [scaled_receivers $text $factor]
        if {$factor != 1 && $scaled eq $text} {
            error "no receiver table was scaled"
        }
        set path [::hedrift::write_text [file join $folder receivers_$factor.lib] $scaled]
        foreach calculator {dmp_ceff_elmore ccs_ceff} {
            set script [::hedrift::write_text [file join $folder run_${factor}_$calculator.tcl] [join [list \
                "read_liberty [list $path]" "read_verilog [list $verilog]" "link_design two" \
                "set_delay_calculator $calculator" "set_input_transition 0.1 \[get_ports in\]" \
                "set_load 0.005 \[get_ports out\]" \
                "report_checks -unconstrained -rise_from \[get_ports in\] -to \[get_ports out\] -digits 8" \
                "report_checks -unconstrained -fall_from \[get_ports in\] -to \[get_ports out\] -digits 8"] \n]\n]
            set output [::hedrift::sta::execute $script]
            if {[regexp -nocase {warning|error} $output]} {
                error "OpenSTA complained: $output"
            }
            set found [lmap {line value} [regexp -all -inline -line {^\s*([0-9.]+)\s+[0-9.]+ [v^] U1/Y } $output] {set value}]
            if {[llength $found] != 2} {
                error "OpenSTA gave [llength $found] U1/Y delays: $output"
            }
            lappend delays $found
        }
    }
    set liberty [::hedrift::calculator::library $library]
    set pin [dict get $liberty cells sky130_fd_sc_hd__clkinv_8 pins A]
    set fall [dict get [::hedrift::calculator::lookup $library sky130_fd_sc_hd__clkinv_8 Y A fall 0.1 \
                            [dict get $pin fall_capacitance]] delay]
    set rise [dict get [::hedrift::calculator::lookup $library sky130_fd_sc_hd__clkinv_8 Y A rise 0.1 \
                            [dict get $pin rise_capacitance]] delay]
    list [llength [lsort -unique $delays]] [llength [lindex $delays 0]] \
        [expr {abs([lindex $delays 0 0] - $fall) <= max(1e-3 * $fall, 1e-5)}] \
        [expr {abs([lindex $delays 0 1] - $rise) <= max(1e-3 * $rise, 1e-5)}]
} -result {1 2 1 1}

# The rise and fall capacitance of every input of the built tt library,
# again from the Liberty text alone: the median over every grid point
# of the pin's groups of (C1r - C1f) / (C1r + C1f), from the
# receiver_capacitance1 tables, parts the stated capacitance by half of
# it. clkinv_8 A must take more on a rising input, as its receiver
# tables do at almost every point, so that a swapped edge fails.
proc hand_median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

test receiver-edge-capacitance-hand {every input's rise and fall capacitance follow from its own receiver tables} -body {
    lassign [built_corner_library tt_025C_1v80] library
    set liberty [::hedrift::calculator::library $library]
    set problems {}
    dict for {cell entry} [dict get $liberty cells] {
        dict for {pin values} [dict get $entry pins] {
            if {[dict get $values capacitance] eq "" || [dict get $values rise_capacitance] eq ""} continue
            set asymmetries {}
            foreach timing [dict get $entry timing] {
                if {$pin ni [dict get $timing related_pin]} continue
                foreach riseRow [dict get $timing receiver_capacitance1_rise values] \
                        fallRow [dict get $timing receiver_capacitance1_fall values] {
                    foreach rise $riseRow fall $fallRow {
                        lappend asymmetries [expr {($rise - $fall) / ($rise + $fall)}]
                    }
                }
            }
            set mean [dict get $values capacitance]
            set part [expr {0.5 * [hand_median $asymmetries]}]
            foreach edge {rise fall} sign {1 -1} {
                set expected [expr {$mean * (1.0 + $sign * $part)}]
                set stated [dict get $values ${edge}_capacitance]
                if {abs($stated - $expected) > 1e-4 * $expected} {
                    lappend problems "$cell/$pin ${edge}_capacitance $stated, by hand $expected"
                }
            }
        }
    }
    set inverter [dict get $liberty cells sky130_fd_sc_hd__clkinv_8 pins A]
    list $problems [expr {[dict get $inverter rise_capacitance] > 1.05 * [dict get $inverter fall_capacitance]}]
} -result {{} 1}

# OpenSTA 3.1.0 ends with a segmentation fault when report_dcalc runs
# under ccs_ceff on these libraries, which is why the project's runs
# keep the default delay calculator and the test above reads
# report_checks. Should a later OpenSTA report the arc, this test
# fails and that choice can be made again.
test receiver-sta-dcalc-ccs-crash {report_dcalc under ccs_ceff ends OpenSTA 3.1.0 by a signal, under the default it reports} -body {
    require_tool sta
    lassign [built_corner_library tt_025C_1v80] library
    set folder [::hedrift::build sta_ccs]
    file mkdir $folder
    set verilog [::hedrift::write_text [file join $folder one.v] [join {
        "module one (in, out);"
        "  input in;"
        "  output out;"
        "  sky130_fd_sc_hd__clkinv_8 U1 (.A(in), .Y(out));"
        "endmodule"} \n]\n]
    set result {}
    foreach calculator {dmp_ceff_elmore ccs_ceff} {
        set script [::hedrift::write_text [file join $folder dcalc_$calculator.tcl] [join [list \
            "read_liberty [list $library]" "read_verilog [list $verilog]" "link_design one" \
            "set_delay_calculator $calculator" "set_input_transition 0.1 \[get_ports in\]" \
            "set_load 0.005 \[get_ports out\]" \
            "report_dcalc -from \[get_pins U1/A\] -to \[get_pins U1/Y\] -digits 6"] \n]\n]
        set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output options]
        if {!$status} {
            lappend result [expr {[regexp -line {^Delay = [0-9.]+$} $output] ? "reported" : "no delay"}]
        } else {
            set code [dict get $options -errorcode]
            lappend result [lrange $code 0 0] [lindex $code end-1]
        }
    }
    set result
} -result {reported CHILDKILLED SIGSEGV}

cleanupTests
