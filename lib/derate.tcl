# ------------------------------------------------------------------
# derate.tcl  per-cell late derates of a stress age
# ------------------------------------------------------------------

namespace eval ::hedrift::derate {
    # fresh delays below the floor (ns) give no ratio
    variable floor     0.005

    # significant digits of a written derate, rounded up
    variable digits    7

    # largest derate OpenSTA reads without a warning: set_timing_derate
    # warns (469, "derating factor greater than 2.0") above it. A cell
    # and input edge whose derate exceeds it gets no line.
    variable sta_limit 2.0

    # report_checks digits; unit roundoff of OpenSTA's 32-bit floats
    variable report    10
    variable roundoff  5.9604644775390625e-8
}

# ------------------------------------------------------------------
# arcs and edges
# ------------------------------------------------------------------
# Input edges behind one output edge of an arc
proc ::hedrift::derate::input_edges {sense output what} {
    switch -- $sense {
        positive_unate { return [list $output] }
        negative_unate { return [list [expr {$output eq "rise" ? "fall" : "rise"}]] }
        non_unate      { return {rise fall} }
    }
    ::hedrift::fail "derate: $what has timing_sense '$sense', expected positive_unate, negative_unate or non_unate"
}

proc ::hedrift::derate::describe {cell pin related when} {
    set text "$cell $related to $pin"
    if {$when ne ""} {
        append text " when '$when'"
    }
    return $text
}

# delay arcs by {pin related when}
proc ::hedrift::derate::arcs {library cell what} {
    if {![dict exists $library cells $cell]} {
        ::hedrift::fail "derate: cell $cell is not in the $what library"
    }
    set found [dict create]
    foreach timing [dict get $library cells $cell timing] {
        set pin  [dict get $timing pin]
        set when [dict get $timing when]
        if {[dict get $timing timing_type] ni {"" combinational}} {
            ::hedrift::fail "derate: $cell pin $pin has a [dict get $timing timing_type] timing group in the $what library, only combinational arcs take a derate"
        }
        if {[catch {llength [dict get $timing related_pin]} count] || !$count} {
            ::hedrift::fail "derate: $cell pin $pin has a timing group without a related_pin in the $what library"
        }
        foreach related [dict get $timing related_pin] {
            set key [list $pin $related $when]
            if {[dict exists $found $key]} {
                ::hedrift::fail "derate: [describe $cell $pin $related $when] is given twice in the $what library"
            }
            dict set found $key $timing
        }
    }
    return $found
}

# Tables on the same points, compared as numbers so that 0.0050 and
# 0.005 are one point
proc ::hedrift::derate::same_axes {fresh aged what} {
    foreach key {index_1 index_2} {
        set first  [dict get $fresh $key]
        set second [dict get $aged $key]
        set same [expr {[llength $first] == [llength $second]}]
        foreach a $first b $second {
            if {!$same || $a != $b} {
                set same 0
                break
            }
        }
        if {!$same} {
            ::hedrift::fail "derate: $what $key differs between the libraries (fresh {$first}, aged {$second}), so no point is shared"
        }
    }
}

# ------------------------------------------------------------------
# ratios
# ------------------------------------------------------------------
# Aged over fresh delay at every shared point of every arc and output
# edge of a cell, or at the points of each table inside WINDOW (see
# table_window). Returns {points P excluded E}: each entry a dict of
# cell pin related when sense output inputs slew load fresh aged row
# column, and ratio for the points at or above the floor.
proc ::hedrift::derate::ratios {fresh aged cell floor {window ""}} {
    ::hedrift::number $floor "derate: floor" above 0
    set freshArcs [arcs $fresh $cell fresh]
    set agedArcs  [arcs $aged  $cell aged]

    # both libraries hold the same arcs
    foreach {first second name} [list $freshArcs $agedArcs aged $agedArcs $freshArcs fresh] {
        foreach key [dict keys $first] {
            if {![dict exists $second $key]} {
                ::hedrift::fail "derate: the $name library has no [describe $cell {*}$key]"
            }
        }
    }
    if {![dict size $freshArcs]} {
        ::hedrift::fail "derate: $cell has no timing arcs"
    }

    set points   {}
    set excluded {}
    dict for {key timing} $freshArcs {
        lassign $key pin related when
        set arc   [describe $cell $pin $related $when]
        set other [dict get $agedArcs $key]
        set sense [dict get $timing timing_sense]
        if {[dict get $other timing_sense] ne $sense} {
            ::hedrift::fail "derate: $arc is $sense in the fresh library, [dict get $other timing_sense] in the aged one"
        }

        set tables 0
        foreach output {rise fall} {
            set name cell_$output
            set inFresh [dict exists $timing $name]
            set inAged  [dict exists $other $name]
            if {$inFresh != $inAged} {
                ::hedrift::fail "derate: $arc has a $name table in only the [expr {$inFresh ? "fresh" : "aged"}] library"
            }
            if {!$inFresh} continue
            incr tables

            set freshTable [dict get $timing $name]
            set agedTable  [dict get $other $name]
            same_axes $freshTable $agedTable "$arc $name"
            set inputs [input_edges $sense $output $arc]
            set inside [table_window $freshTable $window]

            set row -1
            foreach slew [dict get $freshTable index_1] freshRow [dict get $freshTable values] \
                    agedRow [dict get $agedTable values] {
                incr row
                set column -1
                foreach load [dict get $freshTable index_2] freshDelay $freshRow agedDelay $agedRow {
                    incr column
                    if {$inside ne "" && ![in_window $inside $slew $load]} continue
                    set point [dict create cell $cell pin $pin related $related when $when \
                        sense $sense output $output inputs $inputs slew $slew load $load \
                        fresh $freshDelay aged $agedDelay row $row column $column]
                    if {$freshDelay < $floor} {
                        lappend excluded $point
                        continue
                    }
                    dict set point ratio [expr {double($agedDelay) / $freshDelay}]
                    lappend points $point
                }
            }
        }
        if {!$tables} {
            ::hedrift::fail "derate: $arc has neither a cell_rise nor a cell_fall table"
        }
    }
    return [dict create points $points excluded $excluded]
}

# Both libraries in ns and pF, the units the floor and the file use
proc ::hedrift::derate::check_units {library what} {
    set header [dict get $library header]
    if {![dict exists $header time_unit] || [string tolower [dict get $header time_unit]] ne "1ns"} {
        ::hedrift::fail "derate: the $what library's time_unit is not 1ns"
    }
    set load ""
    if {[dict exists $header capacitive_load_unit]} {
        set load [dict get $header capacitive_load_unit]
    }
    if {[llength $load] != 2 || ![::hedrift::is_number [lindex $load 0]] || [lindex $load 0] != 1
            || [string tolower [lindex $load 1]] ne "pf"} {
        ::hedrift::fail "derate: the $what library's capacitive_load_unit is not (1, pf)"
    }
}

# OpenSTA derates a cell delay by the edge of the arc's input pin
# (Search::timingDerate takes the arc's from edge), so each input edge
# takes the largest ratio over every arc and output edge it drives.
# WINDOWS gives a cell's window (see cell_windows), and a cell without
# one takes the whole grid. INSTANCES holds the design's own instance
# ratios (see instance_ratios), which count beside the grid points of
# their cell. Returns {values {CELL {rise R fall F}} excluded E worst
# {CELL {rise POINT fall POINT}}}; worst holds the first point of the
# largest ratio, grid points before instance ratios.
proc ::hedrift::derate::values {fresh aged cells floor {windows {}} {instances {}}} {
    check_units $fresh fresh
    check_units $aged aged
    if {![llength $cells]} {
        ::hedrift::fail "derate: no cells to derate"
    }

    set values   [dict create]
    set worst    [dict create]
    set excluded {}
    foreach cell $cells {
        set window [expr {[dict exists $windows $cell] ? [dict get $windows $cell] : ""}]
        set found [ratios $fresh $aged $cell $floor $window]
        lappend excluded {*}[dict get $found excluded]
        set candidates [dict get $found points]
        foreach ratio $instances {
            if {[dict get $ratio cell] eq $cell} {
                lappend candidates $ratio
            }
        }
        foreach edge {rise fall} {
            set best ""
            foreach point $candidates {
                if {$edge in [dict get $point inputs]
                        && ($best eq "" || [dict get $point ratio] > [dict get $best ratio])} {
                    set best $point
                }
            }
            if {$best eq ""} {
                set where [expr {$window eq "" ? "" : " inside its window"}]
                ::hedrift::fail "derate: $cell has no delay at or above the [expr {1000.0 * $floor}] ps floor behind a $edge input$where"
            }
            dict set values $cell $edge [dict get $best ratio]
            dict set worst  $cell $edge $best
        }
    }
    return [dict create values $values excluded $excluded worst $worst]
}

# Cell input edges whose written derate exceeds OpenSTA's limit, as
# {CELL {EDGE VALUE ...} ...}
proc ::hedrift::derate::left_out {values} {
    variable sta_limit
    set result [dict create]
    dict for {cell edges} $values {
        foreach edge {rise fall} {
            if {[dict exists $edges $edge] && [written [dict get $edges $edge]] > $sta_limit} {
                dict set result $cell $edge [dict get $edges $edge]
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------
# design windows
# ------------------------------------------------------------------
# Enclosing grid interval of LOW to HIGH on an ascending index vector:
# the last index at or below LOW and the first at or above HIGH, or the
# value itself where the vector ends before it
proc ::hedrift::derate::widen {indices low high} {
    set from $low
    set to   $high
    foreach index $indices {
        if {$index <= $low} {
            set from $index
        }
    }
    foreach index [lreverse $indices] {
        if {$index >= $high} {
            set to $index
        }
    }
    return [list $from $to]
}

# A cell's window widened on one table's index vectors, as {SLEWLOW
# SLEWHIGH LOADLOW LOADHIGH}; empty for the whole grid
proc ::hedrift::derate::table_window {table window} {
    if {$window eq ""} {
        return ""
    }
    return [concat [widen [dict get $table index_1] {*}[dict get $window slew]] \
                   [widen [dict get $table index_2] {*}[dict get $window load]]]
}

proc ::hedrift::derate::in_window {bounds slew load} {
    lassign $bounds slewLow slewHigh loadLow loadHigh
    return [expr {$slew >= $slewLow && $slew <= $slewHigh && $load >= $loadLow && $load <= $loadHigh}]
}

# Range of input slew and load over the instance arcs of each cell, as
# {CELL {slew {LOW HIGH} load {LOW HIGH} instances N arcs N}}
proc ::hedrift::derate::instance_ranges {arcs} {
    set ranges [dict create]
    set seen   [dict create]
    foreach arc $arcs {
        set cell [dict get $arc cell]
        set slew [dict get $arc slew]
        set load [dict get $arc load]
        if {![dict exists $ranges $cell]} {
            dict set ranges $cell [dict create slew [list $slew $slew] load [list $load $load] instances 0 arcs 0]
        }
        foreach key {slew load} value [list $slew $load] {
            lassign [dict get $ranges $cell $key] low high
            dict set ranges $cell $key [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
        }
        dict set ranges $cell arcs [expr {[dict get $ranges $cell arcs] + 1}]
        if {![dict exists $seen [dict get $arc instance]]} {
            dict set seen [dict get $arc instance] 1
            dict set ranges $cell instances [expr {[dict get $ranges $cell instances] + 1}]
        }
    }
    return $ranges
}

# Window of each cell that has instances: its instance range, and as
# bounds the part of it that every table of the cell covers once
# widened, the narrowest widening, to which -check holds the instances
# of a later run. Returns {CELL {slew {L H} load {L H} bounds {SLEWLOW
# SLEWHIGH LOADLOW LOADHIGH} instances N arcs N}}.
proc ::hedrift::derate::cell_windows {fresh ranges} {
    set windows [dict create]
    dict for {cell range} $ranges {
        if {![dict exists $fresh cells $cell]} {
            ::hedrift::fail "derate: the design's cell $cell is not in the fresh library"
        }
        set bounds ""
        foreach timing [dict get $fresh cells $cell timing] {
            foreach name {cell_rise cell_fall} {
                if {![dict exists $timing $name]} continue
                set widened [table_window [dict get $timing $name] $range]
                if {$bounds eq ""} {
                    set bounds $widened
                    continue
                }
                set bounds [lmap now $bounds new $widened pick {max min max min} {
                    expr {$pick eq "max" ? max($now, $new) : min($now, $new)}
                }]
            }
        }
        if {$bounds eq ""} {
            ::hedrift::fail "derate: the design's cell $cell has no delay table in the fresh library"
        }
        dict set windows $cell [dict merge $range [dict create bounds $bounds]]
    }
    return $windows
}

proc ::hedrift::derate::arc_key {arc} {
    return [lmap key {instance from to set from_edge to_edge} {dict get $arc $key}]
}

proc ::hedrift::derate::arc_words {arc} {
    return "[dict get $arc instance] ([dict get $arc cell]) [dict get $arc from] [dict get $arc from_edge] to [dict get $arc to] [dict get $arc to_edge][expr {[dict get $arc when] eq "" ? "" : " when [dict get $arc when]"}]"
}

# Aged over fresh delay of every instance arc, each at its own run's
# slew and load, because OpenSTA derates delays but not slews. Returns
# a list of points as ratios gives them, with kind instance, the
# instance and the aged run's slew and load.
proc ::hedrift::derate::instance_ratios {freshArcs agedArcs} {
    set fresh [dict create]
    foreach arc $freshArcs {
        set key [arc_key $arc]
        if {[dict exists $fresh $key]} {
            ::hedrift::fail "derate: the fresh run gives [arc_words $arc] twice"
        }
        dict set fresh $key $arc
    }

    set ratios {}
    set seen [dict create]
    foreach arc $agedArcs {
        set key [arc_key $arc]
        if {![dict exists $fresh $key] || [dict exists $seen $key]} {
            ::hedrift::fail "derate: the aged run gives [arc_words $arc], which the fresh run gives [expr {[dict exists $seen $key] ? "once" : "not"}]"
        }
        dict set seen $key 1
        set other [dict get $fresh $key]
        foreach field {cell role sense when} {
            if {[dict get $other $field] ne [dict get $arc $field]} {
                ::hedrift::fail "derate: [arc_words $arc] has $field '[dict get $arc $field]' in the aged run, '[dict get $other $field]' in the fresh one"
            }
        }
        set freshDelay [dict get $other delay]
        set agedDelay  [dict get $arc delay]
        if {$freshDelay <= 0} {
            ::hedrift::fail "derate: [arc_words $arc] has a fresh delay of [expr {1000.0 * $freshDelay}] ps, which no derate scales up to its aged [expr {1000.0 * $agedDelay}] ps"
        }
        lappend ratios [dict create kind instance instance [dict get $arc instance] \
            cell [dict get $arc cell] pin [dict get $arc to] related [dict get $arc from] \
            when [dict get $arc when] sense [dict get $arc sense] output [dict get $arc to_edge] \
            inputs [list [dict get $arc from_edge]] slew [dict get $other slew] load [dict get $other load] \
            aged_slew [dict get $arc slew] aged_load [dict get $arc load] \
            fresh $freshDelay aged $agedDelay ratio [expr {double($agedDelay) / $freshDelay}]]
    }
    dict for {key arc} $fresh {
        if {![dict exists $seen $key]} {
            ::hedrift::fail "derate: the fresh run gives [arc_words $arc], which the aged run does not"
        }
    }
    return $ratios
}

# Instance arcs whose input slew or load lies outside the window of
# their cell, one message each, naming the instance
proc ::hedrift::derate::window_problems {arcs windows} {
    set problems {}
    foreach arc $arcs {
        set cell [dict get $arc cell]
        if {![dict exists $windows $cell bounds]} {
            lappend problems "[arc_words $arc]: the cell has no window of this design"
            continue
        }
        lassign [dict get $windows $cell bounds] slewLow slewHigh loadLow loadHigh
        set slew [dict get $arc slew]
        set load [dict get $arc load]
        if {$slew < $slewLow || $slew > $slewHigh} {
            lappend problems "[arc_words $arc]: input slew $slew ns outside the window $slewLow to $slewHigh ns"
        }
        if {$load < $loadLow || $load > $loadHigh} {
            lappend problems "[arc_words $arc]: load $load pF outside the window $loadLow to $loadHigh pF"
        }
    }
    return $problems
}

# Netlist, top and SDC of a design with the sha256 of both files
proc ::hedrift::derate::design_inputs {netlist top sdc} {
    foreach {path what} [list $netlist "design netlist" $sdc "design SDC"] {
        ::hedrift::require_file $path $what
        if {[string trim [::hedrift::read_text $path]] eq ""} {
            ::hedrift::fail "derate: the $what $path is empty"
        }
    }
    if {![regexp {^\S+$} $top]} {
        ::hedrift::fail "derate: the design's top takes one word, not '$top'"
    }
    return [dict create netlist $netlist top $top sdc $sdc \
        netlist_sha [::hedrift::models::sha256_file $netlist] sdc_sha [::hedrift::models::sha256_file $sdc]]
}

# ------------------------------------------------------------------
# libraries from files
# ------------------------------------------------------------------
# Cells of one or more Liberty files as one library; a cell given in
# two files is refused. The header is that of the first file, and the
# others must agree in their units.
proc ::hedrift::derate::merged {paths} {
    if {![llength $paths]} {
        ::hedrift::fail "derate: no aged Liberty file"
    }
    set result ""
    foreach path $paths {
        set library [::hedrift::calculator::library $path]
        check_units $library "aged ($path)"
        if {$result eq ""} {
            set result [dict create library [dict get $library library] \
                header [dict get $library header] cells [dict create]]
        }
        dict for {cell data} [dict get $library cells] {
            if {[dict exists $result cells $cell]} {
                ::hedrift::fail "derate: cell $cell is in two aged Liberty files, the second $path"
            }
            dict set result cells $cell $data
        }
    }
    return $result
}

# cell by name or cell-list key
proc ::hedrift::derate::cell_name {library cell} {
    if {[dict exists $library cells $cell]} {
        return $cell
    }
    set name [dict get [::hedrift::cell $cell] name]
    if {![dict exists $library cells $name]} {
        ::hedrift::fail "derate: cell $name is not in the fresh library"
    }
    return $name
}

proc ::hedrift::derate::compare {freshPath agedPaths cells floor} {
    set fresh [::hedrift::calculator::library $freshPath]
    set aged  [merged $agedPaths]
    if {$cells eq ""} {
        set cells [lsort [dict keys [dict get $fresh cells]]]
    }
    set names [lmap cell $cells {cell_name $fresh $cell}]
    return [values $fresh $aged $names $floor]
}

# ------------------------------------------------------------------
# SDC text
# ------------------------------------------------------------------
# Rounded up at the last written digit, so that the written derate is
# never below the ratio it stands for
proc ::hedrift::derate::written {value} {
    variable digits
    if {![::hedrift::is_number $value] || $value <= 0} {
        ::hedrift::fail "derate: $value is not a positive derate"
    }
    set text [format %.*g $digits $value]
    if {$text < $value} {
        set step [expr {10.0 ** (floor(log10($value)) - $digits + 1)}]
        set text [format %.*g $digits [expr {$text + $step}]]
    }
    return $text
}

proc ::hedrift::derate::span {low high} {
    if {$low == $high} {
        return [format %g $low]
    }
    return [format "%g to %g" $low $high]
}

# excluded points by cell and input edge
proc ::hedrift::derate::excluded_lines {excluded} {
    set summary [dict create]
    foreach point $excluded {
        foreach edge [dict get $point inputs] {
            set key [list [dict get $point cell] $edge]
            set slew [dict get $point slew]
            set load [dict get $point load]
            if {![dict exists $summary $key]} {
                dict set summary $key [list 0 $slew $slew $load $load]
            }
            lassign [dict get $summary $key] count slewLow slewHigh loadLow loadHigh
            dict set summary $key [list [incr count] [expr {min($slewLow, $slew)}] [expr {max($slewHigh, $slew)}] \
                                       [expr {min($loadLow, $load)}] [expr {max($loadHigh, $load)}]]
        }
    }
    set lines {}
    foreach key [lsort [dict keys $summary]] {
        lassign $key cell edge
        lassign [dict get $summary $key] count slewLow slewHigh loadLow loadHigh
        lappend lines [format "#   %-26s %-4s input %4d points, slew %s ns, load %s pF" \
                           $cell $edge $count [span $slewLow $slewHigh] [span $loadLow $loadHigh]]
    }
    return $lines
}

# Point of the largest ratio of a cell input edge, where WORST gives it
proc ::hedrift::derate::point_text {cell edge worst} {
    if {![dict exists $worst $cell $edge]} {
        return ""
    }
    set point [dict get $worst $cell $edge]
    if {[dict exists $point instance]} {
        return [format "instance %s %s to %s %s, slew %s ns (aged %s ns), load %s pF (aged %s pF), fresh %.4g ps, aged %.4g ps" \
            [dict get $point instance] [dict get $point related] [dict get $point pin] [dict get $point output] \
            [dict get $point slew] [dict get $point aged_slew] [dict get $point load] [dict get $point aged_load] \
            [expr {1000.0 * [dict get $point fresh]}] [expr {1000.0 * [dict get $point aged]}]]
    }
    return [format "%s to %s %s, slew %s ns, load %s pF, fresh %.4g ps, aged %.4g ps" \
        [dict get $point related] [dict get $point pin] [dict get $point output] \
        [dict get $point slew] [dict get $point load] \
        [expr {1000.0 * [dict get $point fresh]}] [expr {1000.0 * [dict get $point aged]}]]
}

# A left-out edge keeps its fresh delays, so its analysis falls short
# of the aged delay by the ratio; the words give that shortfall at the
# point of the largest ratio
proc ::hedrift::derate::left_out_words {cell edge value worst} {
    variable sta_limit
    set words [format "derate %s above OpenSTA's limit of %.1f, so the edge has no line and its analysis is optimistic" \
                   [written $value] $sta_limit]
    if {![dict exists $worst $cell $edge]} {
        return "$words, the aged delay up to [format %.4g $value] times the fresh one"
    }
    set point [dict get $worst $cell $edge]
    return [format "%s, by %.4g ps (the aged delay %.4g times the fresh one) at its largest ratio, %s" $words \
                [expr {1000.0 * ([dict get $point aged] - [dict get $point fresh])}] [dict get $point ratio] \
                [point_text $cell $edge $worst]]
}

proc ::hedrift::derate::left_out_line {cell edge value worst} {
    return [format "#   %-26s %-4s input %s" $cell $edge [left_out_words $cell $edge $value $worst]]
}

# -rise and -fall of set_timing_derate -cell_delay select the edge of
# the arc's input pin in OpenSTA (Search::timingDerate takes the arc's
# from edge); derate-design-hand checks this on the mapped design. A
# cell input edge whose derate exceeds OpenSTA's limit is named in the
# comment and gets no line. DESIGN, when given, holds the design's
# inputs as design_inputs gives them and its windows as cell_windows
# gives them; each line's comment states its window.
proc ::hedrift::derate::file_text {values libraryName law schedule shifts excluded {floor ""} {worst ""} {design ""}} {
    variable sta_limit
    if {$floor eq ""} {
        set floor $::hedrift::derate::floor
    }
    set leftOut [left_out $values]
    set count 0
    dict for {cell edges} $leftOut {
        incr count [dict size $edges]
    }
    set lines [list \
        "# Late cell-delay derates of a stress age, written by hedrift derate." \
        "#" \
        [format "# %-10s %s" law $law] \
        [format "# %-10s %s" schedule $schedule] \
        [format "# %-10s pmos %.6g mV, nmos %.6g mV" shifts \
             [expr {1000.0 * [dict get $shifts pmos]}] [expr {1000.0 * [dict get $shifts nmos]}]] \
        [format "# %-10s %g ns of fresh delay; points below it give no ratio" floor $floor]]
    set windows {}
    if {$design ne ""} {
        set windows [dict get $design windows]
        lappend lines \
            [format "# %-10s %s" design [dict get $design top]] \
            [format "# %-10s %s sha256 %s" netlist [dict get $design netlist] [dict get $design netlist_sha]] \
            [format "# %-10s %s sha256 %s" sdc [dict get $design sdc] [dict get $design sdc_sha]] \
            "#            The window of a cell is the range of input slew and load at its" \
            "#            instances, in the design timed on the aged and on the fresh library," \
            "#            widened to the enclosing grid intervals of every table of the cell." \
            "#            Its derate is the largest ratio at the grid points inside the window" \
            "#            and over its instance arcs, each at its own run's slew and load." \
            "#            A cell without instances takes the whole grid."
    }
    lappend lines [format "# %-10s %d grid points below the floor" excluded [llength $excluded]]
    lappend lines {*}[excluded_lines $excluded]
    lappend lines [format "# %-10s %d cell input edges above %.1f, the largest derate OpenSTA reads without a warning" \
                       "left out" $count $sta_limit]
    if {$count} {
        lappend lines "#            These get no line and keep their fresh delays, so the analysis" \
                      "#            of each is optimistic."
    }
    dict for {cell edges} $leftOut {
        dict for {edge value} $edges {
            lappend lines [left_out_line $cell $edge $value $worst]
        }
    }
    lappend lines \
        "#" \
        "# Each value is the largest aged-to-fresh delay ratio over the arcs and" \
        "# output edges that one input edge drives, rounded up at the last digit." \
        "# -rise and -fall name the edge of the arc's input pin, as OpenSTA" \
        "# applies a cell-delay derate." \
        ""
    dict for {cell edges} $values {
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                ::hedrift::fail "derate: $cell has no $edge input value"
            }
            if {[dict exists $leftOut $cell $edge]} {
                continue
            }
            lappend lines [window_line $windows $cell] \
                [format "set_timing_derate -cell_delay -late -%s %s \[get_lib_cells %s/%s\]" \
                     $edge [written [dict get $edges $edge]] $libraryName $cell]
        }
    }
    return "[join $lines \n]\n"
}

proc ::hedrift::derate::window_line {windows cell} {
    if {![dict exists $windows $cell]} {
        return [format "# %-10s whole grid" window]
    }
    set window [dict get $windows $cell]
    lassign [dict get $window bounds] slewLow slewHigh loadLow loadHigh
    return [format "# %-10s slew %s to %s ns, load %s to %s pF (instances: slew %s to %s ns, load %s to %s pF)" \
                window $slewLow $slewHigh $loadLow $loadHigh {*}[dict get $window slew] {*}[dict get $window load]]
}

# ------------------------------------------------------------------
# design-window files
# ------------------------------------------------------------------
# Design, hashes and windows of a design-window file. Returns {top T
# netlist N netlist_sha H sdc S sdc_sha H library L windows {CELL
# {bounds B}} lines N}, a cell of a whole-grid line without bounds.
# A missing, empty or garbled file fails.
proc ::hedrift::derate::read_window_file {path} {
    ::hedrift::require_file $path "derate file"
    set text [::hedrift::read_text $path]
    if {[string trim $text] eq ""} {
        ::hedrift::fail "derate: the derate file $path is empty"
    }
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set found   [dict create windows [dict create] library "" lines 0]
    set window  ""
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set at "derate: $path line $lineNumber"
        if {$window ne "" && ![string match set_timing_derate* $line]} {
            ::hedrift::fail "$at: a window comment without its set_timing_derate line"
        }

        # header
        if {[regexp {^# (design|netlist|sdc) } $line -> key]} {
            if {[dict exists $found $key]} {
                ::hedrift::fail "$at: second $key line"
            }
            if {$key eq "design"} {
                if {![regexp {^# design +(\S+)$} $line -> top]} {
                    ::hedrift::fail "$at: cannot read '$line'"
                }
                dict set found design $top
                dict set found top $top
            } elseif {[regexp "^# $key +(\\S.*) sha256 (\[0-9a-f\]{64})\$" $line -> file hash]} {
                dict set found $key $file
                dict set found ${key}_sha $hash
            } else {
                ::hedrift::fail "$at: cannot read '$line'"
            }
            continue
        }

        # windows and lines
        if {[string match "# window *" $line]} {
            if {[regexp {^# window +whole grid$} $line]} {
                set window whole
            } elseif {[regexp "^# window +slew ($number) to ($number) ns, load ($number) to ($number) pF \\(instances: slew $number to $number ns, load $number to $number pF\\)\$" \
                           $line -> slewLow slewHigh loadLow loadHigh]} {
                foreach value [list $slewLow $slewHigh $loadLow $loadHigh] {
                    ::hedrift::number $value "$at: window"
                }
                if {$slewLow > $slewHigh || $loadLow > $loadHigh} {
                    ::hedrift::fail "$at: window from high to low"
                }
                set window [list $slewLow $slewHigh $loadLow $loadHigh]
            } else {
                ::hedrift::fail "$at: cannot read '$line'"
            }
            continue
        }
        if {[string match set_timing_derate* $line]} {
            if {![regexp {^set_timing_derate -cell_delay -late -(rise|fall) (\S+) \[get_lib_cells ([^/\s]+)/(\S+)\]$} \
                      $line -> edge value library cell]} {
                ::hedrift::fail "$at: cannot read '$line'"
            }
            ::hedrift::number $value "$at: derate" above 0
            if {$window eq ""} {
                ::hedrift::fail "$at: a set_timing_derate line without its window comment"
            }
            if {[dict get $found library] ni [list "" $library]} {
                ::hedrift::fail "$at: library $library, the lines before name [dict get $found library]"
            }
            dict set found library $library
            set entry [expr {$window eq "whole" ? {} : [dict create bounds $window]}]
            if {[dict exists $found windows $cell] && [dict get $found windows $cell] ne $entry} {
                ::hedrift::fail "$at: $cell has another window on its other line"
            }
            dict set found windows $cell $entry
            dict incr found lines
            set window ""
            continue
        }
        if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
            ::hedrift::fail "$at: cannot read '$line'"
        }
    }
    if {$window ne ""} {
        ::hedrift::fail "derate: $path ends after a window comment"
    }
    foreach key {design netlist sdc} {
        if {![dict exists $found $key]} {
            ::hedrift::fail "derate: $path has no $key line, so it was not made for a design"
        }
    }
    if {![dict get $found lines]} {
        ::hedrift::fail "derate: $path has no set_timing_derate line"
    }
    return $found
}

# ------------------------------------------------------------------
# OpenSTA runs
# ------------------------------------------------------------------
# Lines naming a warning or an error before the marker line fail the
# run, and so does an output without the marker, as a script that
# OpenSTA stopped part way leaves. Returns the lines after the marker.
proc ::hedrift::derate::clean_output {text marker what} {
    set lines [split $text \n]
    set index [lsearch -exact $lines $marker]
    set before [expr {$index < 0 ? $lines : [lrange $lines 0 $index-1]}]
    set complaints [lsearch -all -inline -regexp -nocase $before {\m(?:warning|error)\M}]
    if {[llength $complaints]} {
        ::hedrift::fail "derate: OpenSTA complained $what:\n[join $complaints \n]"
    }
    if {$index < 0} {
        ::hedrift::fail "derate: OpenSTA stopped $what, before '$marker':\n[join [lrange $lines end-10 end] \n]"
    }
    return [join [lrange $lines $index+1 end] \n]
}

proc ::hedrift::derate::sta_read {libertyPath sdcPath} {
    ::hedrift::require_file $libertyPath "Liberty file"
    ::hedrift::require_file $sdcPath "derate file"
    set script [::hedrift::build derate [file rootname [file tail $sdcPath]].read.sta.tcl]
    ::hedrift::write_text $script [join [list \
        [list read_liberty [file normalize $libertyPath]] \
        [list read_sdc [file normalize $sdcPath]] \
        {puts "hedrift sdc read"}] \n]\n
    clean_output [::hedrift::sta::execute $script] "hedrift sdc read" "reading $sdcPath"
    return $sdcPath
}

# side state of an arc's group
proc ::hedrift::derate::ties {cell pin related when} {
    regsub {^sky130_fd_sc_hd__} $cell {} key
    set cellDef [::hedrift::cell $key]
    set group [::hedrift::calculator::arc_group $cellDef $related $pin $when]
    return [dict get $group state]
}

proc ::hedrift::derate::script {liberty verilog sdc arcs} {
    variable report
    set template [::hedrift::read_text [::hedrift::root templates derate_sta.tcl]]
    set text [string map [list \
        @LIBERTY@ [list [file normalize $liberty]] \
        @VERILOG@ [list [file normalize $verilog]] \
        @SDC@     [list [file normalize $sdc]] \
        @TOP@     $::hedrift::sta::top \
        @DIGITS@  $report \
        @ARCS@    [list $arcs]] $template]
    if {[regexp {@[A-Z]+@} $text field]} {
        ::hedrift::fail "derate: template field $field is not filled in"
    }
    return $text
}

# Cell delay of one report_checks block, the arc from RELATED to
# OUTPUT with the edges of the run
proc ::hedrift::derate::path_delay {lines run} {
    set what "[dict get $run cell] [dict get $run related] [dict get $run from] to [dict get $run pin] [dict get $run to] at slew [dict get $run slew] load [dict get $run load]"
    set paths [::hedrift::sta::report_paths [join $lines \n] "derate: report_checks for $what"]
    set input ""
    set cells {}
    if {[llength $paths] == 1} {
        foreach point [dict get [lindex $paths 0] points] {
            if {[dict get $point type] eq "in"} {
                set input $point
            } elseif {[string match u1/* [dict get $point name]]} {
                lappend cells $point
            }
        }
    }
    if {$input eq "" || [llength $cells] != 1} {
        ::hedrift::fail "derate: report_checks gives no path for $what:\n[join $lines \n]"
    }
    set port [dict get $input name]
    set edge [dict get $input edge]
    set time [dict get $input time]
    if {$port ne [dict get $run related] || $edge ne [dict get $run from] || $time != 0} {
        ::hedrift::fail "derate: report_checks for $what starts at $port $edge, time $time"
    }
    set point [lindex $cells 0]
    set pin   [string range [dict get $point name] 3 end]
    set edge  [dict get $point edge]
    set cell  [dict get $point type]
    if {$pin ne [dict get $run pin] || $edge ne [dict get $run to] || $cell ne [dict get $run cell]} {
        ::hedrift::fail "derate: report_checks for $what goes through $cell $pin $edge"
    }
    return [dict get $point delay]
}

# report blocks by run marker
proc ::hedrift::derate::blocks {text} {
    set blocks [dict create]
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^hedrift run (\S+)$} $line -> id]} {
            if {$current ne "" || [dict exists $blocks $id]} {
                ::hedrift::fail "derate: OpenSTA output opens run $id twice or inside another"
            }
            set current $id
            set lines {}
        } elseif {[regexp {^hedrift done (\S+)$} $line -> id]} {
            if {$id ne $current} {
                ::hedrift::fail "derate: OpenSTA output closes run $id outside it"
            }
            dict set blocks $id $lines
            set current ""
        } elseif {$current ne ""} {
            lappend lines $line
        }
    }
    if {$current ne ""} {
        ::hedrift::fail "derate: OpenSTA output ends inside run $current"
    }
    return $blocks
}

# Change of a table's value over a small relative move of its point:
# slew times the steeper slope of the two neighbouring slew intervals,
# plus the same for load
proc ::hedrift::derate::sensitivity {table row column} {
    set slews  [dict get $table index_1]
    set loads  [dict get $table index_2]
    set values [dict get $table values]
    set value  [lindex $values $row $column]

    set slopeSlew 0.0
    foreach other [list [expr {$row - 1}] [expr {$row + 1}]] {
        if {$other >= 0 && $other < [llength $slews]} {
            set slope [expr {([lindex $values $other $column] - $value) / ([lindex $slews $other] - [lindex $slews $row])}]
            set slopeSlew [expr {max($slopeSlew, abs($slope))}]
        }
    }
    set slopeLoad 0.0
    foreach other [list [expr {$column - 1}] [expr {$column + 1}]] {
        if {$other >= 0 && $other < [llength $loads]} {
            set slope [expr {([lindex $values $row $other] - $value) / ([lindex $loads $other] - [lindex $loads $column])}]
            set slopeLoad [expr {max($slopeLoad, abs($slope))}]
        }
    }
    return [expr {abs([lindex $slews $row]) * $slopeSlew + abs([lindex $loads $column]) * $slopeLoad}]
}

# How far a derated delay may fall short of the aged one at a grid
# point (ns). OpenSTA parses and scales the set slew and load to 32-bit
# floats apart from the Liberty's indices, so the point it looks up can
# sit up to four unit roundoffs (2^-24 each) of its value off the grid
# line, and the delay moves by that share times the table's slope. The
# table value, its scaling to seconds and back, the derate and the
# product round once each. Eight roundoffs of the derated delay and of
# its sensitivity to the point bound both, and half the last printed
# digit is added.
proc ::hedrift::derate::tolerance {derated derate sensitivity} {
    variable roundoff
    variable report
    return [expr {8 * $roundoff * (abs($derated) + $derate * $sensitivity) + 0.5 * 10.0 ** -$report}]
}

# Fresh Liberty with the derate file against the aged Liberty at every
# grid point at or above the floor, on a one-instance design for each
# cell, every arc and input edge that has a line. A cell with a window
# in WINDOWS is checked at the grid points inside it, and VALUES, when
# given, are the derates written, which decide the left-out edges.
# Returns {runs N excess
# {value V run R} margin {value V run R} tolerance T edges {CELL {rise
# {runs N margin M} ...}} left_out {CELL {EDGE VALUE}}}, T the widest
# tolerance of any run.
proc ::hedrift::derate::sta_check {freshPath agedPaths sdcPath cells floor {windows {}} {values {}}} {
    ::hedrift::require_file $freshPath "fresh Liberty file"
    ::hedrift::require_file $sdcPath "derate file"
    set fresh [::hedrift::calculator::library $freshPath]
    set aged  [merged $agedPaths]
    check_units $fresh fresh
    if {![llength $cells]} {
        ::hedrift::fail "derate: no cells to check"
    }

    set all      {}
    set failures {}
    set edges    [dict create]
    set leftOut  [dict create]
    foreach cell [lmap cell $cells {cell_name $fresh $cell}] {
        # input edges left out of the file are not checked
        set window [expr {[dict exists $windows $cell] ? [dict get $windows $cell] : ""}]
        if {[dict exists $values $cell]} {
            set cellLeft [left_out [dict create $cell [dict get $values $cell]]]
        } else {
            set cellLeft [left_out [dict get [values $fresh $aged [list $cell] $floor [dict create $cell $window]] values]]
        }
        set leftEdges {}
        if {[dict exists $cellLeft $cell]} {
            set leftEdges [dict keys [dict get $cellLeft $cell]]
            dict set leftOut $cell [dict get $cellLeft $cell]
        }

        lassign [check_runs $fresh $aged $cell $floor $leftEdges $window] arcList runs
        if {![dict size $runs]} {
            if {[llength $leftEdges] == 2} continue
            ::hedrift::fail "derate: $cell has no grid point at or above the floor to check"
        }
        set blocks [check_output $fresh $freshPath $sdcPath $cell $arcList]

        # derated against aged
        set freshArcs [arcs $fresh $cell fresh]
        dict for {id run} $runs {
            if {![dict exists $blocks $id]} {
                ::hedrift::fail "derate: OpenSTA printed no report for $cell run $id"
            }
            set run [checked_run $run [dict get $blocks $id] $freshArcs]
            lappend all $run
            if {[dict get $run margin] < -[dict get $run tolerance]} {
                lappend failures $run
            }

            set from   [dict get $run from]
            set margin [dict get $run margin]
            if {![dict exists $edges $cell $from]} {
                dict set edges $cell $from [dict create runs 0 margin $margin]
            }
            dict set edges $cell $from runs [expr {[dict get $edges $cell $from runs] + 1}]
            dict set edges $cell $from margin [expr {min([dict get $edges $cell $from margin], $margin)}]
        }
        if {[dict size $blocks] != [dict size $runs]} {
            ::hedrift::fail "derate: OpenSTA printed [dict size $blocks] reports for the [dict size $runs] runs of $cell"
        }
    }
    return [check_summary $all $failures $cells $edges $leftOut]
}

# Runs of one cell grouped by arc, each arc with its side ties, but the
# input edges left out. Returns {ARCS RUNS}: ARCS as the script takes
# them, RUNS a dict of run id to its grid point, from and to.
proc ::hedrift::derate::check_runs {fresh aged cell floor leftEdges {window ""}} {
    set found [ratios $fresh $aged $cell $floor $window]
    set arcs  [dict create]
    set runs  [dict create]
    set index 0
    foreach point [dict get $found points] {
        set key [list [dict get $point pin] [dict get $point related] [dict get $point when]]
        if {![dict exists $arcs $key]} {
            dict set arcs $key [list [ties $cell {*}$key] {}]
        }
        foreach from [dict get $point inputs] {
            if {$from in $leftEdges} continue
            set id r$index
            incr index
            dict set runs $id [dict merge $point [dict create from $from to [dict get $point output]]]
            lassign [dict get $arcs $key] tied steps
            lappend steps [list $id $from [dict get $point output] [dict get $point slew] [dict get $point load]]
            dict set arcs $key [list $tied $steps]
        }
    }
    set arcList {}
    dict for {key entry} $arcs {
        lassign $key pin related
        lappend arcList [list $related $pin {*}$entry]
    }
    return [list $arcList $runs]
}

# OpenSTA run of one cell, blocks by run id
proc ::hedrift::derate::check_output {fresh freshPath sdcPath cell arcList} {
    lassign [::hedrift::sta::ports $fresh $cell] inputs outputs
    set verilogPath [::hedrift::build derate check $cell.v]
    set scriptPath  [::hedrift::build derate check $cell.sta.tcl]
    ::hedrift::write_text $verilogPath [::hedrift::sta::verilog $cell $inputs $outputs]
    ::hedrift::write_text $scriptPath [script $freshPath $verilogPath $sdcPath $arcList]
    set text [::hedrift::sta::execute $scriptPath]
    set rest [clean_output $text "hedrift sdc read" "reading $sdcPath for $cell"]
    clean_output $rest "hedrift checks done" "checking $cell"
    return [blocks $rest]
}

# derated delay, margin and tolerance of a run
proc ::hedrift::derate::checked_run {run lines freshArcs} {
    set derated [path_delay $lines $run]
    set margin  [expr {$derated - [dict get $run aged]}]
    set table   [dict get $freshArcs [list [dict get $run pin] [dict get $run related] [dict get $run when]] \
                     cell_[dict get $run to]]
    set allowed [tolerance $derated [expr {$derated / [dict get $run fresh]}] \
                     [sensitivity $table [dict get $run row] [dict get $run column]]]
    dict set run derated   $derated
    dict set run margin    $margin
    dict set run tolerance $allowed
    return $run
}

# largest excess and smallest margin; the first of equals
proc ::hedrift::derate::check_summary {all failures cells edges leftOut} {
    set high [lindex $all 0]
    set low  [lindex $all 0]
    set widest 0.0
    foreach run $all {
        set widest [expr {max($widest, [dict get $run tolerance])}]
        if {[dict get $run margin] > [dict get $high margin]} {
            set high $run
        }
        if {[dict get $run margin] < [dict get $low margin]} {
            set low $run
        }
    }
    if {![llength $all]} {
        ::hedrift::fail "derate: every input edge of [join $cells {, }] is left out, so nothing was checked"
    }
    if {[llength $failures]} {
        set shown [lmap run [lrange $failures 0 9] {run_text $run}]
        ::hedrift::fail "derate: [llength $failures] of [llength $all] derated delays fall below the aged Liberty's:\n[join $shown \n]"
    }
    return [dict create runs [llength $all] \
        excess [dict create value [dict get $high margin] run $high] \
        margin [dict create value [dict get $low margin] run $low] \
        tolerance $widest edges $edges left_out $leftOut]
}

proc ::hedrift::derate::run_text {run} {
    return [format "%s %s %s to %s %s at slew %s load %s: fresh %s, derated %s, aged %s ns (margin %.4g ps, tolerance %.3g ps)" \
        [dict get $run cell] [dict get $run related] [dict get $run from] [dict get $run pin] [dict get $run to] \
        [dict get $run slew] [dict get $run load] [dict get $run fresh] [dict get $run derated] \
        [dict get $run aged] [expr {1000.0 * [dict get $run margin]}] [expr {1000.0 * [dict get $run tolerance]}]]
}

# ------------------------------------------------------------------
# pending list
# ------------------------------------------------------------------
proc ::hedrift::derate::pending_key {cell edge state} {
    return derate:$cell/$edge/$state
}

# pending rows of the left-out edges
proc ::hedrift::derate::pending_lines {leftOut state {worst ""}} {
    set lines {}
    dict for {cell edges} $leftOut {
        dict for {edge value} $edges {
            lappend lines [format "%-74s %s" [pending_key $cell $edge $state] \
                               [left_out_words $cell $edge $value $worst]]
        }
    }
    return $lines
}

# The figure after 'derate' in the reason of each derate row, by key;
# empty where the reason does not start with one
proc ::hedrift::derate::pending_figures {pendingPath} {
    set figures [dict create]
    foreach line [split [::hedrift::read_text $pendingPath] \n] {
        set line [string trim $line]
        if {![string match derate:* $line]} continue
        set figure ""
        regexp {^(\S+)\s+derate (\S+)} $line -> key figure
        dict set figures [lindex [split $line] 0] $figure
    }
    return $figures
}

# Every left-out cell input edge of the state must stand on the pending
# list with the derate of the run, and no row of the state may name an
# edge that has a line
proc ::hedrift::derate::pending_problems {leftOut state cells pendingPath} {
    ::hedrift::require_file $pendingPath "pending list"
    set keys [::hedrift::validate::pending_keys $pendingPath]
    set figures [pending_figures $pendingPath]
    set name [file tail $pendingPath]
    set problems {}
    foreach cell $cells {
        foreach edge {rise fall} {
            set key [pending_key $cell $edge $state]
            set listed [expr {$key in $keys}]
            set left [dict exists $leftOut $cell $edge]
            if {$left && !$listed} {
                lappend problems "$cell $edge input is left out of the derate file, and $name has no $key row"
            } elseif {$listed && !$left} {
                lappend problems "$name holds $key, but the $cell $edge input has a derate line"
            } elseif {$left} {
                set figure [dict get $figures $key]
                set value [written [dict get $leftOut $cell $edge]]
                if {![::hedrift::is_number $figure] || $figure != $value} {
                    lappend problems "$name gives $key the derate '$figure', the run gives $value"
                }
            }
        }
    }
    foreach key $keys {
        if {![string match derate:*/$state $key]} continue
        if {![regexp {^derate:([^/]+)/(rise|fall)/} $key -> cell edge] || $cell ni $cells} {
            lappend problems "$name holds $key, which names no cell input edge of the derated cells"
        }
    }
    return $problems
}

# ------------------------------------------------------------------
# mapped design
# ------------------------------------------------------------------
# The one path of a report_checks text with input pins: {start S end
# E arrival A points {{NAME EDGE DELAY} ...}}, the ports first and last
proc ::hedrift::derate::design_path {text what} {
    if {[string trim $text] eq ""} {
        ::hedrift::fail "derate: report_checks of $what has no path"
    }
    set paths [::hedrift::sta::report_paths $text "derate: report_checks of $what"]
    if {![llength $paths]} {
        ::hedrift::fail "derate: report_checks of $what has no path"
    }
    if {[llength $paths] > 1} {
        ::hedrift::fail "derate: report_checks of $what gives more than one path"
    }
    set path   [lindex $paths 0]
    set points [lmap point [dict get $path points] {
        if {[dict get $point name] eq ""} continue
        set point
    }]
    if {[llength $points] < 2
            || [dict get [lindex $points 0] type] ne "in" || [dict get [lindex $points end] type] ne "out"} {
        ::hedrift::fail "derate: report_checks of $what gives no whole path from an input to an output"
    }
    return [dict create start [dict get [lindex $points 0] name] end [dict get [lindex $points end] name] \
                arrival [dict get $path arrival] \
                points [lmap point $points {list [dict get $point name] [dict get $point edge] [dict get $point delay]}]]
}

# longest path, or PATH's pins and edges
proc ::hedrift::derate::report_command {path} {
    variable report
    set words {report_checks}
    if {$path ne ""} {
        set points [dict get $path points]
        lassign [lindex $points 0] name edge
        lappend words -${edge}_from "\[get_ports [list $name]\]"
        foreach point [lrange $points 1 end-1] {
            lassign $point name edge
            lappend words -${edge}_through "\[get_pins [list $name]\]"
        }
        lassign [lindex $points end] name edge
        lappend words -${edge}_to "\[get_ports [list $name]\]"
    }
    lappend words -unconstrained -path_delay max -fields {{input_pin}} -digits $report
    return [join $words " "]
}

proc ::hedrift::derate::design_run {name liberties netlist sdcs path} {
    set folder [::hedrift::build derate design]
    set text [string map [list \
        @LIBERTIES@ [list [lmap liberty $liberties {file normalize $liberty}]] \
        @NETLIST@   [list [file normalize $netlist]] \
        @TOP@       [::hedrift::synth::top_of $netlist] \
        @SLEW@      $::hedrift::synth::slew \
        @LOAD@      $::hedrift::synth::load \
        @SDC@       [list [lmap sdc $sdcs {file normalize $sdc}]] \
        @REPORT@    [report_command $path]] \
        [::hedrift::read_text [::hedrift::root templates derate_design.sta.tcl]]]
    if {[regexp {@[A-Z]+@} $text field]} {
        ::hedrift::fail "derate: template field $field is not filled in"
    }
    set script [::hedrift::write_text [file join $folder $name.sta.tcl] $text]
    set output [::hedrift::sta::execute $script]
    set rest [clean_output $output "hedrift design read" "reading the design for $name"]
    clean_output $rest "hedrift checks done" "timing the design for $name"
    set lines [split $rest \n]
    set found [design_path [join [lrange $lines 0 [lsearch -exact $lines "hedrift checks done"]-1] \n] $name]
    if {$path ne ""} {
        set expected [lmap point [dict get $path points] {lrange $point 0 1}]
        set got      [lmap point [dict get $found points] {lrange $point 0 1}]
        if {$got ne $expected} {
            ::hedrift::fail "derate: OpenSTA timed another path for $name:\n$got\nagainst\n$expected"
        }
    }
    return $found
}

# Longest paths of the design mapped on the fresh library: derated,
# aged and fresh, each timed along its pins and edges with the other
# two. Returns {derated {derated P fresh P aged P} aged {...} fresh
# {...} cells C}, each P a path as design_path gives it.
proc ::hedrift::derate::design_paths {freshPath agedPaths sdcPath name {design ""}} {
    ::hedrift::require_file $sdcPath "derate file"
    set mapped  [::hedrift::synth::map $freshPath $design]
    set netlist [dict get $mapped netlist]
    set views [dict create \
        derated [list [list $freshPath] [list $sdcPath]] \
        aged    [list $agedPaths {}] \
        fresh   [list [list $freshPath] {}]]

    set result [dict create cells [dict get $mapped cells]]
    dict for {longest view} $views {
        lassign $view liberties sdcs
        set path [design_run ${name}_$longest $liberties $netlist $sdcs ""]
        dict set result $longest $longest $path
        dict for {other otherView} $views {
            if {$other ne $longest} {
                lassign $otherView liberties sdcs
                dict set result $longest $other [design_run ${name}_${longest}_$other $liberties $netlist $sdcs $path]
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------
# design form
# ------------------------------------------------------------------
# One OpenSTA run of a design: the report_dcalc of every instance arc,
# and with THROUGH the path through each arc edge pair, the latest
# arrival of each output edge and the longest path. A warning, an
# error or any line after the last marker fails the run. Returns the
# report as ::hedrift::sta::design_report reads it.
proc ::hedrift::derate::window_view {name liberties netlist top sdcs through} {
    variable report
    set text [string map [list \
        @LIBERTIES@ [list [lmap liberty $liberties {file normalize $liberty}]] \
        @NETLIST@   [list [file normalize $netlist]] \
        @TOP@       [list $top] \
        @SDC@       [list [lmap sdc $sdcs {file normalize $sdc}]] \
        @DIGITS@    $report \
        @THROUGH@   [expr {$through ? 1 : 0}]] \
        [::hedrift::read_text [::hedrift::root templates derate_window.sta.tcl]]]
    if {[regexp {@[A-Z]+@} $text field]} {
        ::hedrift::fail "derate: template field $field is not filled in"
    }
    set script [::hedrift::write_text [::hedrift::build derate window $name.sta.tcl] $text]
    set output [::hedrift::sta::execute $script]
    set rest [clean_output $output "hedrift design read" "reading the design for $name"]
    set after [clean_output $rest "hedrift checks done" "timing the design for $name"]
    if {[string trim $after] ne ""} {
        ::hedrift::fail "derate: OpenSTA printed after the end of the $name run:\n[string range $after 0 999]"
    }
    set lines [split $rest \n]
    set body [join [lrange $lines 0 [lsearch -exact $lines "hedrift checks done"]-1] \n]
    set found [::hedrift::sta::design_report $body "derate: OpenSTA output of the $name run"]
    if {![llength [dict get $found arcs]]} {
        ::hedrift::fail "derate: the $name run of $netlist gives no instance arc"
    }
    return $found
}

# The design timed on the aged and on the fresh library, its instance
# ranges, the windows and the instance ratios. Returns {aged VIEW fresh
# VIEW windows W instances I}.
proc ::hedrift::derate::design_windows {fresh freshPath agedPaths design} {
    set netlist [dict get $design netlist]
    set top     [dict get $design top]
    set sdcs    [list [dict get $design sdc]]
    set agedView  [window_view aged $agedPaths $netlist $top $sdcs 1]
    set freshView [window_view fresh [list $freshPath] $netlist $top $sdcs 0]
    set arcs [concat [dict get $agedView arcs] [dict get $freshView arcs]]
    return [dict create aged $agedView fresh $freshView \
        windows [cell_windows $fresh [instance_ranges $arcs]] \
        instances [instance_ratios [dict get $freshView arcs] [dict get $agedView arcs]]]
}

# How far a derated arc delay may fall short of the aged one (ns): eight
# roundoffs of OpenSTA's 32-bit floats on the derated delay, as on the
# grid, and half the last printed digit of each printed value behind
# the comparison (the aged and the fresh delay of the ratio, the fresh
# one scaled by a derate of at most OpenSTA's limit, and the derated
# delay)
proc ::hedrift::derate::arc_tolerance {derated} {
    variable roundoff
    variable report
    variable sta_limit
    return [expr {8 * $roundoff * abs($derated) + (2 + $sta_limit) * 0.5 * 10.0 ** -$report}]
}

# An arrival sums the delays of its stages: each stage's tolerance, and
# one roundoff of the sum for each stage
proc ::hedrift::derate::arrival_tolerance {arrival stages} {
    variable roundoff
    variable report
    variable sta_limit
    return [expr {(8 + $stages) * $roundoff * abs($arrival) + $stages * (2 + $sta_limit) * 0.5 * 10.0 ** -$report}]
}

# instances a path passes
proc ::hedrift::derate::path_stages {path} {
    set instances {}
    foreach point [dict get $path points] {
        if {[dict get $point type] ni {"" in out}} {
            set instance [file dirname [dict get $point name]]
            if {$instance ni $instances} {
                lappend instances $instance
            }
        }
    }
    return [llength $instances]
}

# Derated against aged delay of every instance arc edge pair, each the
# delay of its output on a path through it. Returns a list of runs
# {kind arc instance from from_edge to to_edge derated aged margin
# tolerance}.
proc ::hedrift::derate::arc_runs {derated aged} {
    set derThrough  [dict get $derated through]
    set agedThrough [dict get $aged through]
    if {[lsort [dict keys $derThrough]] ne [lsort [dict keys $agedThrough]]} {
        ::hedrift::fail "derate: the derated and the aged run time different instance arcs"
    }
    if {![dict size $agedThrough]} {
        ::hedrift::fail "derate: the design runs time no instance arc"
    }
    set runs {}
    dict for {key entry} $agedThrough {
        lassign $key instance from fromEdge to toEdge
        set derDelay  [dict get $derThrough $key delay]
        set agedDelay [dict get $entry delay]
        lappend runs [dict create kind arc instance $instance from $from from_edge $fromEdge to $to to_edge $toEdge \
            derated $derDelay aged $agedDelay margin [expr {$derDelay - $agedDelay}] \
            tolerance [arc_tolerance $derDelay]]
    }
    return $runs
}

# Derated against aged latest arrival of every output edge. Returns a
# list of runs {kind endpoint port edge derated aged margin tolerance
# stages}.
proc ::hedrift::derate::endpoint_runs {derated aged} {
    set derEnds  [dict get $derated endpoints]
    set agedEnds [dict get $aged endpoints]
    if {[lsort [dict keys $derEnds]] ne [lsort [dict keys $agedEnds]]} {
        ::hedrift::fail "derate: the derated and the aged run time different endpoints"
    }
    if {![dict size $agedEnds]} {
        ::hedrift::fail "derate: the design runs time no endpoint"
    }
    set runs {}
    dict for {key path} $agedEnds {
        lassign $key port edge
        set derPath    [dict get $derEnds $key]
        set derArrival [dict get $derPath arrival]
        set stages     [path_stages $derPath]
        lappend runs [dict create kind endpoint port $port edge $edge \
            derated $derArrival aged [dict get $path arrival] stages $stages \
            margin [expr {$derArrival - [dict get $path arrival]}] \
            tolerance [arrival_tolerance $derArrival $stages]]
    }
    return $runs
}

# Run with the least and with the greatest KEY; the first of equals
proc ::hedrift::derate::least {runs key} {
    set found [lindex $runs 0]
    foreach run [lrange $runs 1 end] {
        if {[dict get $run $key] < [dict get $found $key]} {
            set found $run
        }
    }
    return $found
}

proc ::hedrift::derate::greatest {runs key} {
    set found [lindex $runs 0]
    foreach run [lrange $runs 1 end] {
        if {[dict get $run $key] > [dict get $found $key]} {
            set found $run
        }
    }
    return $found
}

proc ::hedrift::derate::design_run_text {run} {
    if {[dict get $run kind] eq "arc"} {
        set what "[dict get $run instance] [dict get $run from] [dict get $run from_edge] to [dict get $run to] [dict get $run to_edge]"
    } else {
        set what "[dict get $run port] [dict get $run edge]"
    }
    return [format "%s: derated %s, aged %s ns (margin %.4g ps, tolerance %.3g ps)" $what \
        [dict get $run derated] [dict get $run aged] \
        [expr {1000.0 * [dict get $run margin]}] [expr {1000.0 * [dict get $run tolerance]}]]
}

# Never below: every run's margin at least minus its tolerance. Returns
# {runs N margin RUN excess RUN}.
proc ::hedrift::derate::never_below {runs what} {
    if {![llength $runs]} {
        ::hedrift::fail "derate: no $what to compare"
    }
    set failures {}
    foreach run $runs {
        if {[dict get $run margin] < -[dict get $run tolerance]} {
            lappend failures $run
        }
    }
    if {[llength $failures]} {
        set shown [lmap run [lrange $failures 0 9] {design_run_text $run}]
        ::hedrift::fail "derate: [llength $failures] of [llength $runs] derated $what fall below the aged ones:\n[join $shown \n]"
    }
    return [dict create runs [llength $runs] margin [least $runs margin] excess [greatest $runs margin]]
}

# Gates of the design form: every instance arc and every endpoint of
# the derated run at least the aged one. The pessimism of the worst
# path is the derated run's longest arrival over the aged run's, and
# that of the worst endpoint its largest excess.
proc ::hedrift::derate::design_gates {derated aged} {
    set arcs      [never_below [arc_runs $derated $aged] "instance arc delays"]
    set endpoints [never_below [endpoint_runs $derated $aged] "endpoint arrivals"]
    set derPath  [dict get $derated longest]
    set agedPath [dict get $aged longest]
    if {$derPath eq "" || $agedPath eq ""} {
        ::hedrift::fail "derate: a design run gives no longest path"
    }
    set excess [expr {[dict get $derPath arrival] - [dict get $agedPath arrival]}]
    return [dict create arcs $arcs endpoints $endpoints \
        worst [dict create derated $derPath aged $agedPath excess $excess \
                   share [expr {$excess / [dict get $agedPath arrival]}]]]
}

# A design-window file held to the design it is used with: the same
# netlist, top and SDC by hash, and every instance arc of the design
# timed on the fresh library with the file inside its cell's window.
# Returns {file F arcs N instances N}.
proc ::hedrift::derate::check {path netlist top sdc freshPath} {
    set file   [read_window_file $path]
    set inputs [design_inputs $netlist $top $sdc]
    foreach {key what} {netlist_sha netlist sdc_sha SDC} {
        if {[dict get $file $key] ne [dict get $inputs $key]} {
            set given [dict get $inputs [string map {_sha ""} $key]]
            ::hedrift::fail "derate: $path was made for the $what [dict get $file [string map {_sha ""} $key]] (sha256 [dict get $file $key]), and $given differs (sha256 [dict get $inputs $key])"
        }
    }
    if {[dict get $file top] ne $top} {
        ::hedrift::fail "derate: $path was made for top [dict get $file top], not $top"
    }
    ::hedrift::require_file $freshPath "fresh Liberty file"
    set library [dict get [::hedrift::calculator::library $freshPath] library]
    if {[dict get $file library] ne $library} {
        ::hedrift::fail "derate: $path derates library [dict get $file library], the corner's library is $library"
    }

    set view [window_view check [list $freshPath] $netlist $top [list $sdc $path] 0]
    set problems [window_problems [dict get $view arcs] [dict get $file windows]]
    if {[llength $problems]} {
        ::hedrift::fail "derate: [llength $problems] instance arcs lie outside the windows of $path:\n[join [lrange $problems 0 19] \n]"
    }
    set instances [lsort -unique [lmap arc [dict get $view arcs] {dict get $arc instance}]]
    return [dict create file $file arcs [llength [dict get $view arcs]] instances [llength $instances]]
}

# ------------------------------------------------------------------
# derates of a stress age
# ------------------------------------------------------------------
# The aged state of a fresh corner is characterised on demand, one
# Liberty file a cell, on the fresh corner's grid. DESIGN, when given,
# is a dict of netlist, top and sdc: the derates then cover the
# design's windows, and its gates must pass. Without it the mapped
# design is timed when every cell is derated. The pending list is
# checked when PENDINGPATH is given. Returns a dict of path state
# shifts values excluded worst left_out check design window gates law
# schedule corner.
proc ::hedrift::derate::make {law schedule cornerName {path ""} {cells ""} {pendingPath ""} {design ""}} {
    variable floor
    set corner [::hedrift::corner $cornerName]
    if {[dict get $corner dvth_p] != 0 || [dict get $corner dvth_n] != 0} {
        ::hedrift::fail "derate: -corner must be a fresh corner, not $cornerName"
    }
    set shifts [::hedrift::stress::uniform [::hedrift::stress::read_law $law] \
                    [::hedrift::stress::parse_schedule $schedule]]
    if {$pendingPath ne ""} {
        ::hedrift::require_file $pendingPath "pending list"
    }
    if {$design ne ""} {
        set design [design_inputs [dict get $design netlist] [dict get $design top] [dict get $design sdc]]
    }
    set freshPath [::hedrift::build lib hedrift_$cornerName.lib]
    ::hedrift::require_file $freshPath "Liberty file of corner $cornerName (run hedrift characterise -corner $cornerName)"
    set whole [expr {$cells eq ""}]
    if {$whole} {
        set cells [dict keys [::hedrift::cells]]
    }

    # aged state, one library a cell
    set state [::hedrift::calculator::state [dict get $corner process] [dict get $corner vdd] \
                   [dict get $corner temp] [dict get $shifts pmos] [dict get $shifts nmos]]
    set header [::hedrift::kit::header]
    set agedPaths {}
    foreach key $cells {
        regsub {^sky130_fd_sc_hd__} $key {} key
        set agedPath [lindex [::hedrift::calculator::library_path $state $key $header] 0]
        if {$agedPath ni $agedPaths} {
            lappend agedPaths $agedPath
        }
    }

    # windows of the design
    set fresh [::hedrift::calculator::library $freshPath]
    set aged  [merged $agedPaths]
    set names [lmap key $cells {cell_name $fresh $key}]
    set window {}
    set windows {}
    set instances {}
    if {$design ne ""} {
        set window [design_windows $fresh $freshPath $agedPaths $design]
        set windows [dict filter [dict get $window windows] script {cell entry} {expr {$cell in $names}}]
        set instances [dict get $window instances]
        foreach cell [dict keys [dict get $window windows]] {
            if {$cell ni $names} {
                ::hedrift::fail "derate: the design uses $cell, which is not among the derated cells"
            }
        }
        dict set design windows $windows
    }

    # values, file and checks
    set found [values $fresh $aged $names $floor $windows $instances]
    set stateName [dict get $state name]
    set stem derate_$stateName
    if {$design ne ""} {
        append stem __[dict get $design top]
    }
    if {$path eq ""} {
        set path [::hedrift::build derate $stem.sdc]
    }
    ::hedrift::write_text $path [file_text [dict get $found values] [dict get $fresh library] \
                                     $law $schedule $shifts [dict get $found excluded] $floor \
                                     [dict get $found worst] $design]
    sta_read $freshPath $path
    set leftOut [left_out [dict get $found values]]
    set check [sta_check $freshPath $agedPaths $path $names $floor $windows [dict get $found values]]
    set mapped {}
    set gates {}
    if {$design ne ""} {
        set gates [design_form_gates $freshPath $path $design $window $leftOut [dict get $found worst]]
    } elseif {$whole} {
        set mapped [design_paths $freshPath $agedPaths $path $stateName]
    }
    set result [dict merge $found [dict create path $path state $stateName shifts $shifts \
        fresh $freshPath aged $agedPaths check $check design $mapped left_out $leftOut \
        window $window windows $windows inputs $design gates $gates \
        law $law schedule $schedule corner $cornerName]]
    ::hedrift::write_text [::hedrift::build reports $stem.txt] "[join [report $result] \n]\n"

    # left-out edges stand on the pending list
    if {$pendingPath ne ""} {
        set problems [pending_problems $leftOut $stateName $names $pendingPath]
        if {[llength $problems]} {
            set rows [pending_lines $leftOut $stateName [dict get $found worst]]
            ::hedrift::fail "derate: [join $problems \n]\nRows of the left-out edges:\n[join $rows \n]"
        }
    }
    return $result
}

# The design timed on the fresh library with the written file, held to
# the windows it was made with and to the aged run. A failed gate names
# the left-out edges too, whose instances it may be.
proc ::hedrift::derate::design_form_gates {freshPath path design window leftOut worst} {
    set derated [window_view derated [list $freshPath] [dict get $design netlist] [dict get $design top] \
                     [list [dict get $design sdc] $path] 1]
    if {[catch {
        set problems [window_problems [dict get $derated arcs] [dict get $design windows]]
        if {[llength $problems]} {
            ::hedrift::fail "derate: the design's own instances lie outside the windows written:\n[join [lrange $problems 0 19] \n]"
        }
        set gates [dict merge [design_gates $derated [dict get $window aged]] [dict create view $derated]]
    } message options]} {
        set lines {}
        dict for {cell edges} $leftOut {
            dict for {edge value} $edges {
                lappend lines "$cell $edge input: [left_out_words $cell $edge $value $worst]"
            }
        }
        if {[llength $lines]} {
            append message "\nLeft-out edges:\n[join $lines \n]"
        }
        return -options $options $message
    }
    return $gates
}

proc ::hedrift::derate::report {result} {
    variable floor
    variable sta_limit
    set shifts [dict get $result shifts]
    set lines [list \
        "# derates of a stress age, written by hedrift derate" \
        [format "%-10s %s" law [dict get $result law]] \
        [format "%-10s %s" schedule [dict get $result schedule]] \
        [format "%-10s %s" corner [dict get $result corner]] \
        [format "%-10s %s" state [dict get $result state]] \
        [format "%-10s pmos %.4f mV, nmos %.4f mV" shifts \
             [expr {1000.0 * [dict get $shifts pmos]}] [expr {1000.0 * [dict get $shifts nmos]}]] \
        [format "%-10s %s" file [dict get $result path]] \
        [format "%-10s %d grid points below the %g ps floor" excluded [llength [dict get $result excluded]] \
             [expr {1000.0 * $floor}]] \
        "" \
        "The derate of each cell and input edge, the grid points checked in OpenSTA and the" \
        "smallest margin of the derated over the aged delay:" \
        "" \
        [format "%-26s %-5s %-9s %7s %11s  %s" cell input derate checked "margin ps" "largest ratio at"]]
    set check [dict get $result check]
    dict for {cell edges} [dict get $result values] {
        foreach edge {rise fall} {
            set value [written [dict get $edges $edge]]
            set where [point_text $cell $edge [dict get $result worst]]
            if {[dict exists $result left_out $cell $edge]} {
                lappend lines [format "%-26s %-5s %-9s %7s %11s  %s" $cell $edge $value "left out" \
                                   "above [format %.1f $sta_limit]" $where]
                continue
            }
            if {![dict exists $check edges $cell $edge]} {
                lappend lines [format "%-26s %-5s %-9s %7d %11s  %s" $cell $edge $value 0 - $where]
                continue
            }
            set edgeCheck [dict get $check edges $cell $edge]
            lappend lines [format "%-26s %-5s %-9s %7d %11.4f  %s" $cell $edge $value \
                               [dict get $edgeCheck runs] [expr {1000.0 * [dict get $edgeCheck margin]}] $where]
        }
    }
    lappend lines "" \
        [format "%-10s %d derated delays, none below the aged Liberty's (widest tolerance %.3g ps)" checked \
             [dict get $check runs] [expr {1000.0 * [dict get $check tolerance]}]] \
        [format "%-10s %s" excess [run_text [dict get $check excess run]]]
    if {[dict exists $result gates] && [llength [dict get $result gates]]} {
        lappend lines {*}[design_report $result]
    }

    set design [dict get $result design]
    if {[llength $design]} {
        set counts {}
        set total 0
        dict for {type number} [dict get $design cells] {
            incr total $number
            lappend counts "$number [string map {sky130_fd_sc_hd__ {}} $type]"
        }
        lappend lines "" \
            [format "%-10s %d cells mapped on the fresh library ([join $counts {, }])." design $total] \
            "Each view's longest path, timed along its pins and edges in the other two views. The" \
            "excess is the derated arrival less the aged one:" "" \
            [format "%-8s %-26s %9s %11s %8s %10s %9s" longest path "fresh ns" "derated ns" "aged ns" "excess ps" "excess %"]
        foreach longest {derated aged fresh} {
            set paths [dict get $design $longest]
            set points [dict get $paths $longest points]
            set agedArrival [dict get $paths aged arrival]
            set excess [expr {[dict get $paths derated arrival] - $agedArrival}]
            lappend lines [format "%-8s %-26s %9.4f %11.4f %8.4f %+10.2f %+9.2f" $longest \
                "[lindex $points 0 0] [lindex $points 0 1] to [lindex $points end 0] [lindex $points end 1]" \
                [dict get $paths fresh arrival] [dict get $paths derated arrival] $agedArrival \
                [expr {1000.0 * $excess}] [expr {100.0 * $excess / $agedArrival}]]
        }
    }

    # left-out edges are never silent
    dict for {cell edges} [dict get $result left_out] {
        dict for {edge value} $edges {
            lappend lines [format "%-10s %s %s input: %s" "left out" $cell $edge \
                               [left_out_words $cell $edge $value [dict get $result worst]]]
        }
    }
    return $lines
}

# Report lines of the design form: windows, gates and pessimism
proc ::hedrift::derate::design_report {result} {
    set inputs  [dict get $result inputs]
    set windows [dict get $result windows]
    set gates   [dict get $result gates]
    set lines [list "" \
        [format "%-10s %s" design [dict get $inputs top]] \
        [format "%-10s %s (sha256 %s)" netlist [dict get $inputs netlist] [dict get $inputs netlist_sha]] \
        [format "%-10s %s (sha256 %s)" sdc [dict get $inputs sdc] [dict get $inputs sdc_sha]] \
        "" \
        "The window of each cell with instances: the range of input slew and load over its" \
        "instance arcs in the design timed on the aged and on the fresh library, and that" \
        "range widened to the enclosing grid intervals of every table of the cell:" \
        "" \
        [format "%-26s %5s %5s  %-24s %-24s %-24s %-24s" cell inst arcs "instance slew ns" "window slew ns" \
             "instance load pF" "window load pF"]]
    dict for {cell window} $windows {
        lassign [dict get $window bounds] slewLow slewHigh loadLow loadHigh
        lappend lines [format "%-26s %5d %5d  %-24s %-24s %-24s %-24s" $cell [dict get $window instances] \
            [dict get $window arcs] [span {*}[lmap value [dict get $window slew] {format %.6g $value}]] \
            [span [format %.6g $slewLow] [format %.6g $slewHigh]] \
            [span {*}[lmap value [dict get $window load] {format %.6g $value}]] \
            [span [format %.6g $loadLow] [format %.6g $loadHigh]]]
    }
    set unused [lmap cell [dict keys [dict get $result values]] {
        if {[dict exists $windows $cell]} continue
        set cell
    }]
    lappend lines "" [format "%-10s %s" "whole grid" \
        [expr {[llength $unused] ? "[join $unused {, }] (no instance in the design)" : "none"}]]

    # gates
    foreach {key words} {arcs "instance arc edge pairs" endpoints "output edges"} {
        set gate [dict get $gates $key]
        lappend lines "" \
            [format "%-10s %d %s, derated never below aged" $key [dict get $gate runs] $words] \
            [format "%-10s %s" margin [design_run_text [dict get $gate margin]]] \
            [format "%-10s %s" excess [design_run_text [dict get $gate excess]]]
    }

    # pessimism
    set worst [dict get $gates worst]
    set endpoint [dict get $gates endpoints excess]
    lappend lines "" \
        [format "%-10s derated %.4f ns (%s) against aged %.4f ns (%s): %+.2f ps (%+.2f%%)" "worst path" \
             [dict get $worst derated arrival] [path_ends [dict get $worst derated]] \
             [dict get $worst aged arrival] [path_ends [dict get $worst aged]] \
             [expr {1000.0 * [dict get $worst excess]}] [expr {100.0 * [dict get $worst share]}]] \
        [format "%-10s %s %s, derated %.4f ns against aged %.4f ns: %+.2f ps (%+.2f%%)" "endpoint" \
             [dict get $endpoint port] [dict get $endpoint edge] [dict get $endpoint derated] \
             [dict get $endpoint aged] [expr {1000.0 * [dict get $endpoint margin]}] \
             [expr {100.0 * [dict get $endpoint margin] / [dict get $endpoint aged]}]]
    return $lines
}

# start and end of a path as report_paths reads it
proc ::hedrift::derate::path_ends {path} {
    set named [lmap point [dict get $path points] {
        if {[dict get $point name] eq ""} continue
        set point
    }]
    return "[dict get [lindex $named 0] name] [dict get [lindex $named 0] edge] to [dict get [lindex $named end] name] [dict get [lindex $named end] edge]"
}
