# ------------------------------------------------------------------
# liberty.tcl  NLDM Liberty writer
# ------------------------------------------------------------------
namespace eval ::hedrift::liberty {
    variable unit_keys {
        time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit
    }
    variable percent_keys {
        input_threshold_pct_fall  input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
    }
    variable receiver_tables {
        receiver_capacitance1_rise receiver_capacitance2_rise
        receiver_capacitance1_fall receiver_capacitance2_fall
    }
    variable timing_tables [concat {cell_rise cell_fall rise_transition fall_transition} $receiver_tables]
    variable power_tables  {rise_power fall_power}
    variable senses        {positive_unate negative_unate non_unate}

    # pg pins of every sky130_fd_sc_hd cell: type, bias pin, rail
    variable pg_pins {
        VGND {primary_ground VNB  0}
        VNB  {pwell          {}   0}
        VPB  {nwell          {}   vdd}
        VPWR {primary_power  VPB  vdd}
    }

    variable template_file [file join [file dirname [file dirname \
        [file normalize [info script]]]] templates read_liberty.sta.tcl]
}

# ------------------------------------------------------------------
# value checks
# ------------------------------------------------------------------
proc ::hedrift::liberty::need {values key where} {
    if {[catch {dict size $values}]} {
        ::hedrift::fail "$where: not a key and value list"
    }
    if {![dict exists $values $key]} {
        ::hedrift::fail "$where: $key is missing"
    }
    return [dict get $values $key]
}

# Plain decimal notation only. Tcl also reads hex, Inf and leading
# zeros (as octal) as numbers, which no Liberty reader does.
proc ::hedrift::liberty::number {value where} {
    if {![::hedrift::is_number $value]} {
        ::hedrift::fail "$where: not a number: \"$value\""
    }
    set text [format %.10g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc ::hedrift::liberty::need_number {values key where} {
    return [number [need $values $key $where] "$where: $key"]
}

# Quoted strings must not break the Liberty lexer, so quotes,
# backslashes and line breaks are refused.
proc ::hedrift::liberty::string_value {value where} {
    if {[string trim $value] eq ""} {
        ::hedrift::fail "$where: empty string"
    }
    if {[regexp {["\\\n\r]} $value]} {
        ::hedrift::fail "$where: quote, backslash or line break in \"$value\""
    }
    return $value
}

proc ::hedrift::liberty::name_value {value where} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        ::hedrift::fail "$where: bad name \"$value\""
    }
    return $value
}

proc ::hedrift::liberty::index_vector {vector where} {
    if {[catch {llength $vector} count] || $count == 0} {
        ::hedrift::fail "$where: empty or malformed index"
    }
    set result {}
    set previous ""
    foreach value $vector {
        set text [number $value $where]
        if {$text < 0} {
            ::hedrift::fail "$where: negative index value $text"
        }
        if {$previous ne "" && $text <= $previous} {
            ::hedrift::fail "$where: index not strictly increasing at $text"
        }
        lappend result $text
        set previous $text
    }
    return $result
}

proc ::hedrift::liberty::table_rows {rows count1 count2 where} {
    if {[catch {llength $rows} length] || $length != $count1} {
        ::hedrift::fail "$where: expected $count1 rows to match index_1"
    }
    set result {}
    set number 0
    foreach row $rows {
        incr number
        if {[catch {llength $row} length] || $length != $count2} {
            ::hedrift::fail "$where: row $number should hold $count2 entries to match index_2"
        }
        set entries {}
        foreach value $row {
            lappend entries [number $value "$where row $number"]
        }
        lappend result $entries
    }
    return $result
}

proc ::hedrift::liberty::nonnegative_rows {rows where} {
    set number 0
    foreach row $rows {
        incr number
        foreach value $row {
            if {$value < 0} {
                ::hedrift::fail "$where row $number: negative entry $value"
            }
        }
    }
    return $rows
}

# ------------------------------------------------------------------
# header and corner
# ------------------------------------------------------------------
proc ::hedrift::liberty::check_header {header} {
    variable unit_keys
    variable percent_keys

    set where "Liberty header"
    set result {}
    set model [string_value [need $header delay_model $where] "$where: delay_model"]
    if {$model ne "table_lookup"} {
        ::hedrift::fail "$where: delay_model \"$model\" is not table_lookup"
    }
    dict set result delay_model $model

    foreach key $unit_keys {
        set unit [need $header $key $where]
        if {![regexp {^([0-9.]+)[A-Za-z]+$} $unit -> scale] || ![::hedrift::is_number $scale] || $scale <= 0} {
            ::hedrift::fail "$where: $key \"$unit\" is not a unit"
        }
        dict set result $key $unit
    }

    set load [need $header capacitive_load_unit $where]
    if {[catch {llength $load} count] || $count != 2
            || [lindex $load 1] ni {pf ff}} {
        ::hedrift::fail "$where: capacitive_load_unit \"$load\" is not {scale pf|ff}"
    }
    set scale [number [lindex $load 0] "$where: capacitive_load_unit"]
    if {$scale <= 0} {
        ::hedrift::fail "$where: capacitive_load_unit scale $scale is not positive"
    }
    dict set result capacitive_load_unit [list $scale [lindex $load 1]]

    foreach key $percent_keys {
        set value [need_number $header $key $where]
        if {$value < 0 || $value > 100} {
            ::hedrift::fail "$where: $key $value is not a percentage from 0 to 100"
        }
        dict set result $key $value
    }
    set derate [need_number $header slew_derate_from_library $where]
    if {$derate <= 0 || $derate > 1} {
        ::hedrift::fail "$where: slew_derate_from_library $derate is not above 0 and at most 1"
    }
    dict set result slew_derate_from_library $derate
    return $result
}

proc ::hedrift::liberty::check_corner {corner} {
    set where "corner"
    set name [need $corner name $where]
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        ::hedrift::fail "$where: bad corner name \"$name\""
    }
    set vdd  [need_number $corner vdd $where]
    set temp [need_number $corner temp $where]
    ::hedrift::conditions $vdd $temp "$where $name"
    set checked [dict create name $name vdd $vdd temp $temp]
    if {[dict exists $corner library]} {
        dict set checked library [dict get $corner library]
    }
    return $checked
}

# ------------------------------------------------------------------
# cells
# ------------------------------------------------------------------
proc ::hedrift::liberty::check_pin {cell pin values} {
    set where "cell $cell pin $pin"
    set direction [need $values direction $where]
    set result [dict create direction $direction]
    switch -- $direction {
        input {
            foreach key {capacitance rise_capacitance fall_capacitance} {
                set value [need_number $values $key $where]
                if {$value < 0} {
                    ::hedrift::fail "$where: negative $key $value"
                }
                dict set result $key $value
            }
        }
        output {
            dict set result function [string_value \
                [need $values function $where] "$where: function"]
            foreach key {max_capacitance max_transition} {
                set value [need_number $values $key $where]
                if {$value <= 0} {
                    ::hedrift::fail "$where: $key $value is not positive"
                }
                dict set result $key $value
            }
        }
        default {
            ::hedrift::fail "$where: direction \"$direction\" is not input or output"
        }
    }
    return $result
}

# Checks one timing or power group and returns it with formatted
# numbers; kind is timing or power.
proc ::hedrift::liberty::check_arc {cell pins kind group tables} {
    variable senses
    variable receiver_tables

    set where "cell $cell $kind group"
    set pin [need $group pin $where]
    append where " pin $pin"
    set related [need $group related_pin $where]
    append where " related_pin $related"
    if {[dict exists $group when]} {
        append where " when \"[dict get $group when]\""
    }

    if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne "output"} {
        ::hedrift::fail "$where: $pin is not an output pin of the cell"
    }
    if {![dict exists $pins $related] || [dict get $pins $related direction] ne "input"} {
        ::hedrift::fail "$where: $related is not an input pin of the cell"
    }

    set result [dict create pin $pin related_pin $related]
    if {$kind eq "timing"} {
        set sense [need $group timing_sense $where]
        if {$sense ni $senses} {
            ::hedrift::fail "$where: timing_sense \"$sense\" is not one of [join $senses {, }]"
        }
        dict set result timing_sense $sense
    }
    foreach key {when sdf_cond} {
        if {[dict exists $group $key]} {
            dict set result $key [string_value [dict get $group $key] "$where: $key"]
        }
    }
    if {$kind eq "power" && [dict exists $result sdf_cond]} {
        ::hedrift::fail "$where: sdf_cond belongs to timing groups only"
    }

    set index1 [index_vector [need $group index_1 $where] "$where: index_1"]
    set index2 [index_vector [need $group index_2 $where] "$where: index_2"]
    dict set result index_1 $index1
    dict set result index_2 $index2
    foreach table $tables {
        set rows [table_rows [need $group $table $where] \
            [llength $index1] [llength $index2] "$where: $table"]
        if {$table in $receiver_tables} {
            nonnegative_rows $rows "$where: $table"
        }
        dict set result $table $rows
    }
    return $result
}

proc ::hedrift::liberty::check_cell {values} {
    variable timing_tables
    variable power_tables

    set name [name_value [need $values name "cell"] "cell name"]
    set where "cell $name"
    set result [dict create name $name]
    set area [need_number $values area $where]
    if {$area < 0} {
        ::hedrift::fail "$where: negative area $area"
    }
    dict set result area $area
    dict set result cell_leakage_power [need_number $values cell_leakage_power $where]

    set leakage {}
    foreach group [need $values leakage $where] {
        set when  [string_value [need $group when "$where leakage_power"] "$where leakage_power when"]
        set value [need_number $group value "$where leakage_power when \"$when\""]
        lappend leakage [list $when $value]
    }
    dict set result leakage $leakage

    set pins {}
    dict for {pin pinValues} [need $values pins $where] {
        name_value $pin "$where pin name"
        dict set pins $pin [check_pin $name $pin $pinValues]
    }
    if {[dict size $pins] == 0} {
        ::hedrift::fail "$where: no pins"
    }
    dict set result pins $pins

    foreach {kind tables} [list timing $timing_tables power $power_tables] {
        set arcs {}
        set seen {}
        foreach group [need $values $kind $where] {
            set arc [check_arc $name $pins $kind $group $tables]
            set key [list [dict get $arc pin] [dict get $arc related_pin] \
                [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]]
            if {$key in $seen} {
                ::hedrift::fail "$where: duplicate $kind group pin [lindex $key 0] related_pin [lindex $key 1] when \"[lindex $key 2]\""
            }
            lappend seen $key
            lappend arcs $arc
        }
        dict set result $kind $arcs
    }
    return $result
}

# ------------------------------------------------------------------
# text helpers
# ------------------------------------------------------------------
proc ::hedrift::liberty::placeholders {count} {
    set points {}
    for {set point 1} {$point <= $count} {incr point} {
        lappend points $point
    }
    return [join $points {, }]
}

proc ::hedrift::liberty::size_name {arc} {
    return "[llength [dict get $arc index_1]]x[llength [dict get $arc index_2]]"
}

proc ::hedrift::liberty::table_text {pad group template arc table} {
    set lines [list "$pad$group (\"$template\") \{"]
    lappend lines "$pad    index_1(\"[join [dict get $arc index_1] {, }]\");"
    lappend lines "$pad    index_2(\"[join [dict get $arc index_2] {, }]\");"
    set rows {}
    foreach row [dict get $arc $table] {
        lappend rows "\"[join $row {, }]\""
    }
    lappend lines "$pad    values([join $rows ", \\\n$pad           "]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

proc ::hedrift::liberty::cell_text {cell} {
    variable pg_pins
    variable timing_tables
    variable power_tables

    set lines [list "    cell (\"[dict get $cell name]\") \{"]

    # leakage and area
    foreach group [dict get $cell leakage] {
        lassign $group when value
        lappend lines "        leakage_power () \{" \
                      "            value : $value;" \
                      "            when : \"$when\";" \
                      "        \}"
    }
    lappend lines "        area : [dict get $cell area];" \
                  "        cell_leakage_power : [dict get $cell cell_leakage_power];"

    # power and ground
    dict for {pin properties} $pg_pins {
        lassign $properties type bias
        lappend lines "        pg_pin (\"$pin\") \{" \
                      "            pg_type : \"$type\";"
        if {$bias eq ""} {
            lappend lines "            physical_connection : \"device_layer\";"
        } else {
            lappend lines "            related_bias_pin : \"$bias\";"
        }
        lappend lines "            voltage_name : \"$pin\";" \
                      "        \}"
    }

    # signal pins, sorted as in the kit
    set pins [dict get $cell pins]
    foreach pin [lsort [dict keys $pins]] {
        set values [dict get $pins $pin]
        lappend lines "        pin (\"$pin\") \{" \
                      "            direction : \"[dict get $values direction]\";"
        if {[dict get $values direction] eq "input"} {
            foreach key {capacitance rise_capacitance fall_capacitance} {
                lappend lines "            $key : [dict get $values $key];"
            }
        } else {
            lappend lines "            function : \"[dict get $values function]\";" \
                          "            max_capacitance : [dict get $values max_capacitance];" \
                          "            max_transition : [dict get $values max_transition];" \
                          "            power_down_function : \"(!VPWR + VGND)\";"
        }
        lappend lines "            related_power_pin : \"VPWR\";" \
                      "            related_ground_pin : \"VGND\";"

        foreach arc [dict get $cell power] {
            if {[dict get $arc pin] ne $pin} continue
            lappend lines "            internal_power () \{" \
                          "                related_pin : \"[dict get $arc related_pin]\";"
            if {[dict exists $arc when]} {
                lappend lines "                when : \"[dict get $arc when]\";"
            }
            foreach table $power_tables {
                lappend lines [table_text "                " $table \
                    "power_[size_name $arc]" $arc $table]
            }
            lappend lines "            \}"
        }

        foreach arc [dict get $cell timing] {
            if {[dict get $arc pin] ne $pin} continue
            lappend lines "            timing () \{" \
                          "                related_pin : \"[dict get $arc related_pin]\";" \
                          "                timing_sense : \"[dict get $arc timing_sense]\";" \
                          "                timing_type : \"combinational\";"
            foreach key {when sdf_cond} {
                if {[dict exists $arc $key]} {
                    lappend lines "                $key : \"[dict get $arc $key]\";"
                }
            }
            foreach table $timing_tables {
                lappend lines [table_text "                " $table \
                    "del_[size_name $arc]" $arc $table]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

# ------------------------------------------------------------------
# library
# ------------------------------------------------------------------
proc ::hedrift::liberty::text {header corner cells {comment ""}} {
    # checks first, so nothing is written from bad data
    set header [check_header $header]
    set corner [check_corner $corner]
    if {[string first */ $comment] >= 0} {
        ::hedrift::fail "comment holds \"*/\""
    }
    set checked [checked_cells $cells]

    set lines {}
    if {[string trim $comment] ne ""} {
        lappend lines "/*"
        foreach line [split [string trim $comment] \n] {
            lappend lines [string trimright " * $line"]
        }
        lappend lines " */"
    }
    lappend lines {*}[library_lines $header $corner]
    lappend lines {*}[template_lines $checked]

    # declared input edge over the library's slews
    lappend lines {*}[driver_waveform_lines $header $checked]

    # cells, sorted by name as in the kit
    foreach name [lsort [dict keys $checked]] {
        lappend lines "" [cell_text [dict get $checked $name]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Checked cells by name
proc ::hedrift::liberty::checked_cells {cells} {
    if {[catch {llength $cells} count] || $count == 0} {
        ::hedrift::fail "no cells to write"
    }
    set checked {}
    foreach cell $cells {
        set cell [check_cell $cell]
        set name [dict get $cell name]
        if {[dict exists $checked $name]} {
            ::hedrift::fail "cell $name appears twice"
        }
        dict set checked $name $cell
    }
    return $checked
}

# Opening of the library group: units, conditions and thresholds
proc ::hedrift::liberty::library_lines {header corner} {
    variable unit_keys
    variable percent_keys
    variable pg_pins

    # units and conditions; a corner may name its library itself
    set cornerName [dict get $corner name]
    set library hedrift_sky130_fd_sc_hd__$cornerName
    if {[dict exists $corner library]} {
        set library [dict get $corner library]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $library]} {
            ::hedrift::fail "liberty: library name must be a word of letters, digits and _: '$library'"
        }
    }
    set lines [list "library (\"$library\") \{" \
                    "    technology (\"cmos\");" \
                    "    delay_model : \"[dict get $header delay_model]\";"]
    foreach key $unit_keys {
        lappend lines "    $key : \"[dict get $header $key]\";"
    }
    lassign [dict get $header capacitive_load_unit] scale unit
    lappend lines "    capacitive_load_unit ($scale, \"$unit\");" \
                  "" \
                  "    nom_process : 1;" \
                  "    nom_temperature : [dict get $corner temp];" \
                  "    nom_voltage : [dict get $corner vdd];" \
                  "    operating_conditions (\"$cornerName\") \{" \
                  "        voltage : [dict get $corner vdd];" \
                  "        process : 1;" \
                  "        temperature : [dict get $corner temp];" \
                  "        tree_type : \"balanced_tree\";" \
                  "    \}" \
                  "    default_operating_conditions : \"$cornerName\";" \
                  ""
    dict for {pin properties} $pg_pins {
        set rail [lindex $properties 2]
        set voltage [expr {$rail eq "vdd" ? [dict get $corner vdd] : 0}]
        lappend lines "    voltage_map (\"$pin\", $voltage);"
    }
    lappend lines ""

    # thresholds
    foreach key $percent_keys {
        lappend lines "    $key : [dict get $header $key];"
    }
    lappend lines "    slew_derate_from_library : [dict get $header slew_derate_from_library];" ""
    return $lines
}

# Delay and power templates of the table sizes in use
proc ::hedrift::liberty::template_lines {checked} {
    set delaySizes {}
    set powerSizes {}
    dict for {name cell} $checked {
        foreach arc [dict get $cell timing] {
            dict set delaySizes [size_name $arc] [list \
                [llength [dict get $arc index_1]] [llength [dict get $arc index_2]]]
        }
        foreach arc [dict get $cell power] {
            dict set powerSizes [size_name $arc] [list \
                [llength [dict get $arc index_1]] [llength [dict get $arc index_2]]]
        }
    }

    set lines {}
    foreach size [lsort -integer -index 0 [lsort -integer -index 1 [dict values $delaySizes]]] {
        lassign $size count1 count2
        lappend lines "    lu_table_template (\"del_${count1}x${count2}\") \{" \
                      "        variable_1 : \"input_net_transition\";" \
                      "        variable_2 : \"total_output_net_capacitance\";" \
                      "        index_1(\"[placeholders $count1]\");" \
                      "        index_2(\"[placeholders $count2]\");" \
                      "    \}"
    }
    foreach size [lsort -integer -index 0 [lsort -integer -index 1 [dict values $powerSizes]]] {
        lassign $size count1 count2
        lappend lines "    power_lut_template (\"power_${count1}x${count2}\") \{" \
                      "        variable_1 : \"input_transition_time\";" \
                      "        variable_2 : \"total_output_net_capacitance\";" \
                      "        index_1(\"[placeholders $count1]\");" \
                      "        index_2(\"[placeholders $count2]\");" \
                      "    \}"
    }
    return $lines
}

# The edge every arc deck drives, as Liberty's normalized_driver_waveform:
# the time (library units) at which an edge of each slew reaches each
# share of the swing. The times scale with the slew, so the first and
# last slew of the library describe every slew between them. A library
# without timing groups drives no edge and gets none.
proc ::hedrift::liberty::driver_waveform_lines {header cells} {
    set slews {}
    dict for {name cell} $cells {
        foreach arc [dict get $cell timing] {
            lappend slews {*}[dict get $arc index_1]
        }
    }
    if {![llength $slews]} {
        return {}
    }
    set slews [lsort -real -unique $slews]
    set slews [list [lindex $slews 0] [lindex $slews end]]
    if {[lindex $slews 0] == [lindex $slews 1] || [lindex $slews 0] <= 0} {
        ::hedrift::fail "liberty: the driver waveform needs two positive slews, not $slews"
    }
    set points [::hedrift::edge::points]
    lassign [::hedrift::edge::thresholds $header rise] lower upper
    set shares [lmap point $points {lindex $point 1}]
    set rows {}
    foreach slew $slews {
        set times [lmap point [::hedrift::edge::scaled $points $slew $lower $upper] {format %.6g [lindex $point 0]}]
        lappend rows "\"[join $times {, }]\""
    }
    set size "2x[llength $shares]"
    return [list \
        "    lu_table_template (\"driver_waveform_$size\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"normalized_voltage\";" \
        "        index_1(\"[placeholders 2]\");" \
        "        index_2(\"[placeholders [llength $shares]]\");" \
        "    \}" \
        "    normalized_driver_waveform (\"driver_waveform_$size\") \{" \
        "        index_1(\"[join $slews {, }]\");" \
        "        index_2(\"[join $shares {, }]\");" \
        "        values([join $rows ", \\\n               "]);" \
        "    \}"]
}

proc ::hedrift::liberty::write {path header corner cells {comment ""}} {
    return [::hedrift::write_text $path [text $header $corner $cells $comment]]
}

# ------------------------------------------------------------------
# OpenSTA read script
# ------------------------------------------------------------------
proc ::hedrift::liberty::read_script {liberty} {
    variable template_file
    set template [::hedrift::read_text $template_file]
    return [string map [list @LIBERTY@ [list [file normalize $liberty]]] $template]
}
