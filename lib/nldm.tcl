# ------------------------------------------------------------------
# nldm.tcl  NLDM table lookup and Liberty reader
# ------------------------------------------------------------------

namespace eval ::hedrift::nldm {
    variable item {(?:"[^"]*"|[^",\s()]+)}

    # keys every pin and timing dict carries, empty when the file has none
    variable pin_keys    {direction capacitance rise_capacitance fall_capacitance function}
    variable timing_keys {related_pin timing_sense timing_type when sdf_cond}
}

# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------
proc ::hedrift::nldm::check_axis {table key} {
    set axis [dict get $table $key]
    if {[llength $axis] < 1} {
        ::hedrift::fail "nldm: table $key is empty"
    }
    set previous ""
    set position 0
    foreach point $axis {
        incr position
        if {![::hedrift::is_number $point]} {
            ::hedrift::fail "nldm: table $key point $position is not a number: '$point'"
        }
        if {$previous ne "" && $point <= $previous} {
            ::hedrift::fail "nldm: table $key is not strictly increasing at point $position ($point after $previous)"
        }
        set previous $point
    }
}

proc ::hedrift::nldm::check {table} {
    if {[catch {dict size $table}]} {
        ::hedrift::fail "nldm: table is not a dict"
    }
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            ::hedrift::fail "nldm: table has no $key"
        }
    }
    check_axis $table index_1
    check_axis $table index_2

    set rows    [dict get $table values]
    set columns [llength [dict get $table index_2]]
    if {[llength $rows] != [llength [dict get $table index_1]]} {
        ::hedrift::fail "nldm: table values has [llength $rows] rows, index_1 has [llength [dict get $table index_1]] points"
    }
    set row_number 0
    foreach row $rows {
        incr row_number
        if {[llength $row] != $columns} {
            ::hedrift::fail "nldm: table values row $row_number has [llength $row] entries, index_2 has $columns points"
        }
        set column 0
        foreach entry $row {
            incr column
            if {![::hedrift::is_number $entry]} {
                ::hedrift::fail "nldm: table values row $row_number entry $column is not a number: '$entry'"
            }
        }
    }
    return $table
}

# Lower point of the interval used for VALUE. Outside the axis the first
# or last interval is kept, so the same straight line extrapolates.
proc ::hedrift::nldm::interval {axis value} {
    set last [expr {[llength $axis] - 2}]
    if {$last < 0 || $value <= [lindex $axis 0]} {
        return 0
    }
    if {$value >= [lindex $axis $last]} {
        return $last
    }
    set lower 0
    while {[lindex $axis $lower+1] <= $value} {
        incr lower
    }
    return $lower
}

# Bilinear on tables already checked, extrapolated linearly past
# either end as OpenSTA does. TABLES holds the values of one or more
# tables on the same axes, and one value is returned for each. The
# bisection, held to the first and last interval, finds the interval
# that [interval] finds. min() and max() are left out because each
# costs microseconds in Tcl 8.6.
proc ::hedrift::nldm::interpolate {index_1 index_2 tables x1 x2} {
    if {[llength $index_1] == 1} {
        set row0      0
        set row1      0
        set fraction1 0.0
    } else {
        set row0 [lsearch -sorted -real -bisect $index_1 $x1]
        if {$row0 < 0} {
            set row0 0
        } elseif {$row0 > [llength $index_1] - 2} {
            set row0 [expr {[llength $index_1] - 2}]
        }
        set row1 [expr {$row0 + 1}]
        set low  [lindex $index_1 $row0]
        set fraction1 [expr {($x1 - $low) / double([lindex $index_1 $row1] - $low)}]
    }
    if {[llength $index_2] == 1} {
        set column0   0
        set column1   0
        set fraction2 0.0
    } else {
        set column0 [lsearch -sorted -real -bisect $index_2 $x2]
        if {$column0 < 0} {
            set column0 0
        } elseif {$column0 > [llength $index_2] - 2} {
            set column0 [expr {[llength $index_2] - 2}]
        }
        set column1 [expr {$column0 + 1}]
        set low     [lindex $index_2 $column0]
        set fraction2 [expr {($x2 - $low) / double([lindex $index_2 $column1] - $low)}]
    }

    lmap values $tables {
        set v00 [lindex $values $row0 $column0]
        set v10 [lindex $values $row1 $column0]
        set v01 [lindex $values $row0 $column1]
        set v11 [lindex $values $row1 $column1]
        expr {
            (1.0 - $fraction1) * (1.0 - $fraction2) * $v00
            + $fraction1 * (1.0 - $fraction2) * $v10
            + (1.0 - $fraction1) * $fraction2 * $v01
            + $fraction1 * $fraction2 * $v11
        }
    }
}

# a table given as a dict, checked before use
proc ::hedrift::nldm::lookup {table x1 x2} {
    check $table
    foreach {name value} [list X1 $x1 X2 $x2] {
        if {![::hedrift::is_number $value]} {
            ::hedrift::fail "nldm: lookup $name is not a number: '$value'"
        }
    }
    set values [list [dict get $table values]]
    return [lindex [interpolate [dict get $table index_1] [dict get $table index_2] $values $x1 $x2] 0]
}

# A table of a read library as {index_1 index_2 values} in doubles.
# The reader has checked it, so it is not checked again.
proc ::hedrift::nldm::prepare {table} {
    set index_1 [lmap point [dict get $table index_1] {expr {double($point)}}]
    set index_2 [lmap point [dict get $table index_2] {expr {double($point)}}]
    set values  [lmap row [dict get $table values] {
        lmap entry $row {expr {double($entry)}}
    }]
    return [list $index_1 $index_2 $values]
}

# ------------------------------------------------------------------
# Liberty statements
# ------------------------------------------------------------------
proc ::hedrift::nldm::unquote {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\"" && [string index $text end] eq "\""
            && [string length $text] > 1} {
        return [string range $text 1 end-1]
    }
    return $text
}

# Quoted strings are set aside before the shape check, because the
# regexp engine slows badly on long table rows.
proc ::hedrift::nldm::arguments {path line text} {
    variable item
    set words [regexp -all -inline $item $text]
    regsub -all {"[^"]*"} $text {""} shape
    if {![regexp "^\\s*(?:${item}\\s*(?:,\\s*${item}\\s*)*)?\$" $shape]} {
        ::hedrift::fail "nldm: $path line $line: cannot read arguments ($text)"
    }
    return $words
}

# NAME KIND VALUE of one statement, or an empty list. String searches
# stand in for regexp captures, which cost tens of microseconds a line.
proc ::hedrift::nldm::classify {text} {
    set text [string trim $text]
    if {$text eq "\}" || $text eq "\};"} {
        return [list "" close ""]
    }
    set colon [string first : $text]
    set open  [string first ( $text]

    # simple attribute
    if {$colon > 0 && ($open < 0 || $colon < $open)} {
        set name  [string trimright [string range $text 0 $colon-1]]
        set value [string trim [string range $text $colon+1 end-1]]
        if {[string index $text end] ne ";" || ![string is wordchar -strict $name]} {
            return {}
        }
        if {![regexp {^"[^"]*"$} $value] && ($value eq "" || [regexp {[";]} $value])} {
            return {}
        }
        return [list $name simple [unquote $value]]
    }

    # complex attribute or group
    set close [string last ) $text]
    set name  [string trimright [string range $text 0 $open-1]]
    set tail  [string trim [string range $text $close+1 end]]
    if {$open < 1 || $close < $open || ![string is wordchar -strict $name]} {
        return {}
    }
    switch -- $tail {
        "\{"   { set kind open }
        ";"     { set kind complex }
        default { return {} }
    }
    return [list $name $kind [string range $text $open+1 $close-1]]
}

# One statement a line as the kit writes, with a trailing backslash
# joining the next line. Each statement is {line kind name value pieces},
# where pieces holds the line and text of every joined line.
proc ::hedrift::nldm::statements {path text} {
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set scanned [scan_lines $path $lines]
    set pieces  [dict get $scanned pieces]
    set number  [llength $lines]
    if {[dict get $scanned unread] ne ""} {
        lassign [dict get $scanned unread] first text
        ::hedrift::fail "nldm: $path line $first: cannot read '$text'"
    }
    if {[llength $pieces]} {
        ::hedrift::fail "nldm: $path line $number: file ends inside a statement continued from line [lindex $pieces 0 0]"
    }
    if {[dict get $scanned comment]} {
        ::hedrift::fail "nldm: $path line $number: file ends inside a comment"
    }
    return [dict get $scanned statements]
}

# Statements of LINES, the first line 1, up to the first line that
# cannot be read. Returns {statements S unread U comment C pieces P}:
# U is {LINE TEXT} of that line or empty, C is 1 when the lines end
# inside a comment, P the joined lines of a statement still continued
# at the end.
proc ::hedrift::nldm::scan_lines {path lines} {
    set result  {}
    set number  0
    set comment 0
    set pieces  {}

    foreach line $lines {
        incr number

        # comments, possibly spread over lines
        if {$comment} {
            set end [string first */ $line]
            if {$end < 0} {
                continue
            }
            set line [string range $line $end+2 end]
            set comment 0
        }
        if {[string first /* $line] >= 0} {
            regsub -all {/\*.*?\*/} $line { } line
            set start [string first /* $line]
            if {$start >= 0} {
                set line [string range $line 0 $start-1]
                set comment 1
            }
        }

        # backslash continuation
        set line [string trimright $line]
        if {[string index $line end] eq "\\"} {
            lappend pieces [list $number [string range $line 0 end-1]]
            continue
        }
        if {[llength $pieces]} {
            lappend pieces [list $number $line]
            set first [lindex $pieces 0 0]
            set joined ""
            foreach piece $pieces {
                append joined [lindex $piece 1] " "
            }
            set line $joined
        } else {
            if {[string trim $line] eq ""} {
                continue
            }
            set first  $number
            set pieces [list [list $number $line]]
        }

        lassign [classify $line] name kind value
        switch -- $kind {
            "" {
                return [dict create statements $result unread [list $first [string trim $line]] \
                    comment $comment pieces {}]
            }
            close {
                lappend result [list $first close "" "" {}]
            }
            simple {
                lappend result [list $first simple $name $value {}]
            }
            open {
                set words [lmap word [arguments $path $first $value] {unquote $word}]
                lappend result [list $first open $name $words {}]
            }
            complex {
                arguments $path $first $value
                lappend result [list $first complex $name $value $pieces]
            }
        }
        set pieces {}
    }
    return [dict create statements $result unread "" comment $comment pieces $pieces]
}

# Groups as nested dicts {name args line attributes complex groups};
# complex keeps {name text pieces line} of each complex attribute.
proc ::hedrift::nldm::tree {path text} {
    set stack [list [dict create name "" args {} line 0 attributes {} complex {} groups {}]]

    foreach statement [statements $path $text] {
        lassign $statement line kind name value pieces
        if {$kind eq "open"} {
            lappend stack [dict create name $name args $value line $line \
                attributes {} complex {} groups {}]
            continue
        }

        set node  [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        switch -- $kind {
            simple {
                dict set node attributes $name $value
            }
            complex {
                dict lappend node complex [list $name $value $pieces $line]
            }
            close {
                if {![llength $stack]} {
                    ::hedrift::fail "nldm: $path line $line: closing brace without an open group"
                }
                set parent [lindex $stack end]
                set stack  [lrange $stack 0 end-1]
                dict lappend parent groups $node
                set node $parent
                unset parent
            }
        }
        lappend stack $node
        unset node
    }

    if {[llength $stack] > 1} {
        set open [lindex $stack end]
        ::hedrift::fail "nldm: $path: file ends with [expr {[llength $stack] - 1}] groups open, innermost '[dict get $open name]' opened at line [dict get $open line]"
    }
    return [lindex $stack 0]
}

# ------------------------------------------------------------------
# Liberty groups
# ------------------------------------------------------------------
proc ::hedrift::nldm::numbers {path line text what} {
    set result {}
    foreach entry [split $text ,] {
        set entry [string trim $entry]
        if {![::hedrift::is_number $entry]} {
            ::hedrift::fail "nldm: $path line $line: $what entry is not a number: '$entry'"
        }
        lappend result $entry
    }
    return $result
}

proc ::hedrift::nldm::template {path node} {
    set template [dict create]
    foreach entry [dict get $node complex] {
        lassign $entry name text pieces line
        if {$name in {index_1 index_2 index_3}} {
            set words [arguments $path $line $text]
            dict set template $name [numbers $path $line [unquote [lindex $words 0]] $name]
            if {[catch {check_axis $template $name} message]} {
                ::hedrift::fail "nldm: $path line $line: [dict get $node name] [lindex [dict get $node args] 0]:\
                    [string range $message 6 end]"
            }
        }
    }
    return $template
}

# Number attributes of a cell or pin group, where the file gives them
proc ::hedrift::nldm::check_numbers {path node attributes names} {
    foreach name $names {
        if {[dict exists $attributes $name] && [dict get $attributes $name] ne ""} {
            ::hedrift::number [dict get $attributes $name] "nldm: $path line [dict get $node line]:\
                [dict get $node name] [join [dict get $node args] ,] $name"
        }
    }
}

# One- and two-axis tables and scalars. A missing axis gets the single
# point 0, along which lookup is constant.
proc ::hedrift::nldm::table {path templates node} {
    set line  [dict get $node line]
    set group [dict get $node name]
    set name  [lindex [dict get $node args] 0]

    set axes [dict create]
    if {$name ne "" && $name ne "scalar"} {
        if {![dict exists $templates $name]} {
            ::hedrift::fail "nldm: $path line $line: $group uses undefined template '$name'"
        }
        set axes [dict get $templates $name]
    }
    set rows {}
    foreach entry [dict get $node complex] {
        lassign $entry key text pieces entry_line
        if {$key in {index_1 index_2 index_3}} {
            set words [arguments $path $entry_line $text]
            dict set axes $key [numbers $path $entry_line [unquote [lindex $words 0]] $key]
        } elseif {$key eq "values"} {
            set values_line $entry_line
            foreach piece $pieces {
                lassign $piece piece_line piece_text
                foreach row [regexp -all -inline {"[^"]*"} $piece_text] {
                    lappend rows [list $piece_line [numbers $path $piece_line [unquote $row] values]]
                }
            }
        }
    }
    if {![info exists values_line]} {
        ::hedrift::fail "nldm: $path line $line: $group has no values"
    }
    if {[dict exists $axes index_3]} {
        ::hedrift::fail "nldm: $path line $line: $group has three axes"
    }
    if {[dict exists $axes index_2] && ![dict exists $axes index_1]} {
        ::hedrift::fail "nldm: $path line $line: $group has index_2 without index_1"
    }

    # shape of values against the axes
    if {[dict exists $axes index_2]} {
        set index_1 [dict get $axes index_1]
        set index_2 [dict get $axes index_2]
        if {[llength $rows] != [llength $index_1]} {
            ::hedrift::fail "nldm: $path line $values_line: $group values has [llength $rows] rows, index_1 has [llength $index_1] points"
        }
        set values {}
        foreach row $rows {
            lassign $row row_line entries
            if {[llength $entries] != [llength $index_2]} {
                ::hedrift::fail "nldm: $path line $row_line: $group values row has [llength $entries] entries, index_2 has [llength $index_2] points"
            }
            lappend values $entries
        }
    } else {
        set index_1 {0}
        if {[dict exists $axes index_1]} {
            set index_1 [dict get $axes index_1]
        }
        set index_2 {0}
        lassign [lindex $rows 0] row_line entries
        if {[llength $rows] != 1 || [llength $entries] != [llength $index_1]} {
            ::hedrift::fail "nldm: $path line $values_line: $group values must be one row of [llength $index_1] entries"
        }
        set values [lmap entry $entries {list $entry}]
    }

    set result [dict create index_1 $index_1 index_2 $index_2 values $values]
    if {[catch {check $result} message]} {
        ::hedrift::fail "nldm: $path line $line: $group: [string range $message 6 end]"
    }
    return $result
}

proc ::hedrift::nldm::timing {path templates pin node} {
    variable timing_keys
    set result [dict create pin $pin]
    foreach key $timing_keys {
        dict set result $key ""
    }
    set result [dict merge $result [dict get $node attributes]]
    foreach group [dict get $node groups] {
        set has_values 0
        foreach entry [dict get $group complex] {
            if {[lindex $entry 0] eq "values"} {
                set has_values 1
            }
        }
        if {$has_values} {
            dict set result [dict get $group name] [table $path $templates $group]
        }
    }
    return $result
}

proc ::hedrift::nldm::cell {path templates node} {
    variable pin_keys
    set result [dict merge {area "" cell_leakage_power ""} [dict get $node attributes]]
    check_numbers $path $node $result {area cell_leakage_power}
    set pins    [dict create]
    set timings {}
    set leakage {}

    foreach group [dict get $node groups] {
        switch -- [dict get $group name] {
            leakage_power {
                set attributes [dict get $group attributes]
                if {![dict exists $attributes value] || ![::hedrift::is_number [dict get $attributes value]]} {
                    ::hedrift::fail "nldm: $path line [dict get $group line]: leakage_power without a numeric value"
                }
                set when ""
                if {[dict exists $attributes when]} {
                    set when [dict get $attributes when]
                }
                lappend leakage [dict create when $when value [dict get $attributes value]]
            }
            pin {
                set attributes [dict create]
                foreach key $pin_keys {
                    dict set attributes $key ""
                }
                set attributes [dict merge $attributes [dict get $group attributes]]
                check_numbers $path $group $attributes \
                    {capacitance rise_capacitance fall_capacitance max_capacitance}
                foreach pin [dict get $group args] {
                    dict set pins $pin $attributes
                    foreach child [dict get $group groups] {
                        if {[dict get $child name] eq "timing"} {
                            lappend timings [timing $path $templates $pin $child]
                        }
                    }
                }
            }
        }
    }

    dict set result pins    $pins
    dict set result timing  $timings
    dict set result leakage $leakage
    return $result
}

# ------------------------------------------------------------------
# Liberty file
# ------------------------------------------------------------------
proc ::hedrift::nldm::read_liberty {path} {
    set root [tree $path [::hedrift::read_text $path]]
    set libraries [dict get $root groups]
    if {[llength $libraries] != 1 || [dict get [lindex $libraries 0] name] ne "library"} {
        ::hedrift::fail "nldm: $path: expected exactly one library group"
    }
    set library [lindex $libraries 0]

    set header [dict get $library attributes]
    foreach entry [dict get $library complex] {
        lassign $entry name text pieces line
        if {$name eq "capacitive_load_unit"} {
            dict set header $name [lmap word [arguments $path $line $text] {unquote $word}]
        }
    }

    set templates [dict create]
    set cells     [dict create]
    foreach group [dict get $library groups] {
        set name [lindex [dict get $group args] 0]
        if {[string match *_template [dict get $group name]]} {
            dict set templates $name [template $path $group]
        } elseif {[dict get $group name] eq "cell"} {
            if {[dict exists $cells $name]} {
                ::hedrift::fail "nldm: $path line [dict get $group line]: cell $name given twice"
            }
            dict set cells $name [cell $path $templates $group]
        }
    }

    return [dict create \
        library [lindex [dict get $library args] 0] \
        header  $header \
        cells   $cells]
}

# ------------------------------------------------------------------
# timing arcs
# ------------------------------------------------------------------
proc ::hedrift::nldm::find_arc {library cell pin related args} {
    if {[llength $args] > 1} {
        ::hedrift::fail "nldm: find_arc takes at most one WHEN"
    }
    if {![dict exists $library cells $cell]} {
        ::hedrift::fail "nldm: no cell $cell in the library"
    }

    set matches {}
    foreach arc [dict get $library cells $cell timing] {
        if {[dict get $arc pin] ne $pin || $related ni [dict get $arc related_pin]} {
            continue
        }
        if {[llength $args] && [dict get $arc when] ne [lindex $args 0]} {
            continue
        }
        lappend matches $arc
    }

    set arc "$cell pin $pin from $related"
    if {[llength $args]} {
        append arc " when '[lindex $args 0]'"
    }
    if {![llength $matches]} {
        ::hedrift::fail "nldm: no timing arc for $arc"
    }
    if {[llength $matches] > 1} {
        set states [lmap match $matches {format '%s' [dict get $match when]}]
        ::hedrift::fail "nldm: [llength $matches] timing arcs for $arc, give one of the when states [join $states {, }]"
    }
    return [lindex $matches 0]
}
