# ------------------------------------------------------------------
# sta.tcl  calculator against OpenSTA report_dcalc
# ------------------------------------------------------------------

namespace eval ::hedrift::sta {
    variable command sta
    variable digits  10
    variable top     hedrift_dcalc

    # agreement limits: share of the OpenSTA value, floor in ns
    variable share   0.001
    variable floor   1e-5

    variable number  {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    variable kinds   {delay slew}
    variable edges   {^ rise v fall}
}

# ------------------------------------------------------------------
# comparison points
# ------------------------------------------------------------------
proc ::hedrift::sta::middle {low high} {
    if {$low > 0} {
        return [expr {sqrt($low * $high)}]
    }
    return [expr {($low + $high) / 2.0}]
}

# comparison points of one timing group
proc ::hedrift::sta::points {timing} {
    if {![dict exists $timing cell_rise]} {
        ::hedrift::fail "sta: timing group has no cell_rise table"
    }
    set table [dict get $timing cell_rise]
    foreach key {index_1 index_2} {
        set axis  [dict get $table $key]
        set count [llength $axis]
        if {$count < 2} {
            ::hedrift::fail "sta: cell_rise $key has $count point, two or more are needed"
        }
        set lower [expr {($count - 2) / 2}]
        set grid($key)   [lindex $axis $lower+1]
        set inner($key)  [middle [lindex $axis $lower] [lindex $axis $lower+1]]
        set last($key)   [middle [lindex $axis end-1] [lindex $axis end]]
        set beyond($key) [expr {1.2 * [lindex $axis end]}]
    }

    set points {}
    foreach {name slew load} [list \
            middle    $inner(index_1)  $inner(index_2) \
            last      $last(index_1)   $last(index_2) \
            beyond    $beyond(index_1) $beyond(index_2) \
            slew_only $inner(index_1)  $grid(index_2) \
            load_only $grid(index_1)   $inner(index_2)] {
        lappend points [dict create name $name \
            slew [format %.6g $slew] load [format %.6g $load]]
    }
    return $points
}

# ------------------------------------------------------------------
# conditions
# ------------------------------------------------------------------
# OpenSTA prints a when condition in its own syntax (A0*!A1 for
# A0&!A1), so conditions are compared by their truth tables.
proc ::hedrift::sta::truth_table {condition names} {
    if {[catch {::hedrift::synth::truth_table $condition $names "condition"} table]} {
        ::hedrift::fail "sta: cannot read condition '$condition'"
    }
    return $table
}

proc ::hedrift::sta::same_condition {first second} {
    if {$first eq "" || $second eq ""} {
        return [expr {$first eq $second}]
    }
    set names [lsort -unique [concat \
        [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $first] \
        [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $second]]]
    return [expr {[truth_table $first $names] eq [truth_table $second $names]}]
}

# ------------------------------------------------------------------
# report_dcalc output
# ------------------------------------------------------------------
proc ::hedrift::sta::close_to {printed wanted} {
    return [expr {abs($printed - $wanted) <= 1e-6 * abs($wanted) + 1e-8}]
}

# ------------------------------------------------------------------
# report_dcalc
# ------------------------------------------------------------------
# The one reader of report_dcalc output. ENTRIES are numbered lines:
# `hedrift edge ROLE SENSE CONDITION` lines that the script prints for
# the edges it asks about, then the report of every arc set. Returns
# {edges E sets S}: E the listed {role sense condition}, S a list of
# {library cell sense type arcs}, each arc {from from_edge to to_edge
# delay output_slew slew load} with the edges as ^ and v, slew and load
# the axes of the delay table, which the slew table must repeat.
proc ::hedrift::sta::dcalc_report {entries where} {
    set listed  {}
    set sets    {}
    set current ""
    set arc     ""
    foreach entry $entries {
        lassign $entry lineNumber line
        set at "$where line $lineNumber"
        if {[string trim $line] eq ""} {
            continue
        }

        # OpenSTA edges, before the report
        if {[string match "hedrift edge *" $line]} {
            if {[llength $sets] || $current ne "" || [catch {llength $line} count] || $count != 5} {
                ::hedrift::fail "$at: cannot read '$line'"
            }
            lappend listed [lrange $line 2 end]
            continue
        }

        # arc set headers
        if {[regexp {^Library: (\S+)$} $line -> library]} {
            if {$arc ne ""} {
                ::hedrift::fail "$at: new arc set before the last arc ended"
            }
            if {$current ne ""} {
                lappend sets $current
            }
            set current [dict create library $library cell "" sense "" type "" arcs {}]
            continue
        }
        if {$current eq ""} {
            ::hedrift::fail "$at: cannot read '$line' outside an arc set"
        }
        if {$arc eq "" && [regexp {^(Cell|Arc sense|Arc type): (\S+)$} $line -> key value]} {
            set key [dict get {Cell cell {Arc sense} sense {Arc type} type} $key]
            if {[dict get $current $key] ne ""} {
                ::hedrift::fail "$at: second '$key' line of one arc set"
            }
            dict set current $key $value
            continue
        }

        # arc start and end
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> from fromEdge to toEdge]} {
            if {$arc ne ""} {
                ::hedrift::fail "$at: arc starts before the last one ended"
            }
            set arc [dict create from $from from_edge $fromEdge to $to to_edge $toEdge table delay]
            continue
        }
        if {[regexp {^\.+$} $line]} {
            if {$arc eq ""} {
                ::hedrift::fail "$at: arc end without an arc"
            }
            foreach key {delay output_slew slew load} {
                if {![dict exists $arc $key]} {
                    ::hedrift::fail "$at: arc [dict get $arc from] [dict get $arc from_edge] -> [dict get $arc to]\
                        [dict get $arc to_edge] has no [string map {_ " "} $key]"
                }
            }
            dict lappend current arcs [dict remove $arc table]
            set arc ""
            continue
        }
        if {$arc eq ""} {
            ::hedrift::fail "$at: cannot read '$line' outside an arc"
        }
        set arc [dcalc_line $arc $line $at]
    }
    if {$arc ne ""} {
        ::hedrift::fail "$where: the report ends inside an arc"
    }
    if {$current ne ""} {
        lappend sets $current
    }
    return [dict create edges $listed sets $sets]
}

# One line inside an arc: a result, a table axis, whose value must be
# the same in the delay and the slew table, or a line read and left.
# Returns the arc.
proc ::hedrift::sta::dcalc_line {arc line at} {
    variable number

    # results; the slew table follows the delay
    if {[regexp "^(Delay|Slew) = ($number)\$" $line -> kind value]} {
        set key [expr {$kind eq "Delay" ? "delay" : "output_slew"}]
        if {[dict exists $arc $key]} {
            ::hedrift::fail "$at: second [string tolower $kind] in one arc"
        }
        dict set arc $key [::hedrift::number $value "$at: [string tolower $kind]"]
        if {$key eq "delay"} {
            dict set arc table slew
        }
        return $arc
    }

    # table axes
    if {[regexp "^(?:-------|\\|)\\s+(\\w+) = ($number)\$" $line -> axis value]} {
        set axes {input_net_transition slew total_output_net_capacitance load}
        if {![dict exists $axes $axis]} {
            ::hedrift::fail "$at: unknown table axis $axis"
        }
        set key [dict get $axes $axis]
        ::hedrift::number $value "$at: $axis"
        if {[dict get $arc table] eq "delay"} {
            if {[dict exists $arc $key]} {
                ::hedrift::fail "$at: second $axis of the delay table"
            }
            dict set arc $key $value
        } elseif {![dict exists $arc $key] || [dict get $arc $key] != $value} {
            ::hedrift::fail "$at: $axis of the slew table is $value, not that of the delay table"
        }
        return $arc
    }

    # lines read and left
    set patterns [list \
        "^P = $number V = $number T = $number\$" \
        "^\\|(\\s+$number)+\$" \
        {^v\s+-+$} \
        "^$number \\|(\\s+$number)+\$" \
        "^Table value = $number\$" \
        "^PVT scale factor = $number\$" \
        "^Driver waveform slew = $number\$"]
    foreach pattern $patterns {
        if {[regexp $pattern $line]} {
            return $arc
        }
    }
    ::hedrift::fail "$at: cannot read '$line'"
}

# Delay and slew of each output edge for one run, at the slew and load
# that the run set
proc ::hedrift::sta::read_run {lines cell run} {
    variable edges
    set report [dcalc_report $lines "sta: output"]
    set listed [dict get $report edges]
    set sets   [dict get $report sets]
    foreach arcSet $sets {
        foreach arc [dict get $arcSet arcs] {
            foreach {key axis} {slew input_net_transition load total_output_net_capacitance} {
                if {![close_to [dict get $arc $key] [dict get $run $key]]} {
                    ::hedrift::fail "sta: run [dict get $run id]: $axis is [dict get $arc $key], [dict get $run $key] was set"
                }
            }
        }
    }

    set related [dict get $run related]
    set output  [dict get $run output]
    set when    [dict get $run when]
    set arcName "$cell $related to $output"
    if {$when ne ""} {
        append arcName " when '$when'"
    }
    if {![llength $sets] || [llength $sets] != [llength $listed]} {
        ::hedrift::fail "sta: report_dcalc of $arcName printed [llength $sets] arc sets for [llength $listed] edges"
    }

    # arc sets against the edge list
    set chosen {}
    foreach arcSet $sets edge $listed {
        lassign $edge role sense condition
        if {[dict get $arcSet cell] ne $cell} {
            ::hedrift::fail "sta: report_dcalc of $arcName names cell '[dict get $arcSet cell]'"
        }
        if {[dict get $arcSet type] ne $role || [dict get $arcSet sense] ne $sense} {
            ::hedrift::fail "sta: report_dcalc of $arcName prints a [dict get $arcSet sense] [dict get $arcSet type] arc set where the edge is $sense $role"
        }
        foreach arc [dict get $arcSet arcs] {
            if {[dict get $arc from] ne $related || [dict get $arc to] ne $output} {
                ::hedrift::fail "sta: report_dcalc of $arcName prints an arc from [dict get $arc from] to [dict get $arc to]"
            }
        }
        if {[same_condition $condition $when]} {
            lappend chosen [list $arcSet $sense $condition]
        }
    }
    if {[llength $chosen] != 1} {
        set conditions [lmap edge $listed {format '%s' [lindex $edge 2]}]
        ::hedrift::fail "sta: [llength $chosen] OpenSTA edges match $arcName (edge conditions [join $conditions {, }])"
    }
    lassign [lindex $chosen 0] arcSet sense condition
    if {[dict exists $run sense] && [dict get $run sense] ne $sense} {
        ::hedrift::fail "sta: $arcName is [dict get $run sense] in the Liberty file, OpenSTA has $sense"
    }

    # values by output edge; a non-unate set gives each edge twice
    set result {}
    foreach arc [dict get $arcSet arcs] {
        set edge [dict get $edges [dict get $arc to_edge]]
        set values [dict create delay [dict get $arc delay] slew [dict get $arc output_slew]]
        if {[dict exists $result $edge] && [dict get $result $edge] ne $values} {
            ::hedrift::fail "sta: report_dcalc of $arcName gives two different $edge results"
        }
        dict set result $edge $values
    }
    set ordered {}
    foreach edge {rise fall} {
        if {![dict exists $result $edge]} {
            ::hedrift::fail "sta: report_dcalc of $arcName has no output $edge arc"
        }
        dict set ordered $edge [dict get $result $edge]
    }
    return $ordered
}

# Lines between `hedrift run ID` and `hedrift done ID` markers, as a
# flat list of ID, the number of the marker line and the numbered lines
# between, in the order of the output. Any other text outside a run
# fails.
proc ::hedrift::sta::run_blocks {text where} {
    set blocks  {}
    set current ""
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[regexp {^hedrift run (\S+)$} $line -> id]} {
            if {$current ne ""} {
                ::hedrift::fail "$where line $lineNumber: run $id starts inside run $current"
            }
            set current $id
            set marker $lineNumber
            set lines {}
            continue
        }
        if {[regexp {^hedrift done (\S+)$} $line -> id]} {
            if {$id ne $current} {
                ::hedrift::fail "$where line $lineNumber: end of run $id outside it"
            }
            lappend blocks $id $marker $lines
            set current ""
            continue
        }
        if {$current eq ""} {
            if {[string trim $line] ne ""} {
                ::hedrift::fail "$where line $lineNumber: cannot read '$line' outside any run"
            }
            continue
        }
        lappend lines [list $lineNumber $line]
    }
    if {$current ne ""} {
        ::hedrift::fail "$where: output ends inside run $current"
    }
    return $blocks
}

# Output of one sta run against its runs. Returns a dict of run id to
# {rise {delay D slew S} fall {delay D slew S}}.
proc ::hedrift::sta::parse {text cell runs} {
    set complaints [regexp -all -inline -line -nocase {^.*\m(?:warning|error)\M.*$} $text]
    if {[llength $complaints]} {
        ::hedrift::fail "sta: OpenSTA complained:\n[join $complaints \n]"
    }

    # blocks between run markers
    set blocks [dict create]
    foreach {id marker lines} [run_blocks $text "sta: output"] {
        if {[dict exists $blocks $id]} {
            ::hedrift::fail "sta: output line $marker: run $id given twice"
        }
        dict set blocks $id $lines
    }

    set result [dict create]
    foreach run $runs {
        set id [dict get $run id]
        if {![dict exists $blocks $id]} {
            ::hedrift::fail "sta: no report for run $id ($cell [dict get $run related] to [dict get $run output], slew [dict get $run slew] load [dict get $run load])"
        }
        dict set result $id [read_run [dict get $blocks $id] $cell $run]
    }
    foreach id [dict keys $blocks] {
        if {![dict exists $result $id]} {
            ::hedrift::fail "sta: output holds run $id, which was not asked for"
        }
    }
    return $result
}

# ------------------------------------------------------------------
# report_checks output
# ------------------------------------------------------------------
# report_checks text, its lines numbered from 1
proc ::hedrift::sta::report_paths {text where} {
    set entries {}
    set lineNumber 0
    foreach line [split $text \n] {
        lappend entries [list [incr lineNumber] $line]
    }
    return [read_paths $entries $where]
}

# Paths of report_checks lines, each line {NUMBER TEXT}. A path is a
# dict of start, end, start_kind and end_kind (the words in brackets),
# group, type, points, arrival, unconstrained and line (that of its
# Startpoint); a point is {delay D time T edge E name N type T
# description D line L}, name and type empty for the input external
# delay. Only unconstrained paths are read, as no script sets a clock.
proc ::hedrift::sta::read_paths {entries where} {
    set paths {}
    set path  ""
    set blank 1
    foreach entry $entries {
        lassign $entry lineNumber line
        if {[string trim $line] eq ""} {
            continue
        }
        set blank 0
        set at "$where line $lineNumber"

        # path headers
        if {[regexp {^Startpoint: (\S+)(?: \((.+)\))?$} $line -> name kind]} {
            if {$path ne ""} {
                lappend paths [path_end $path $where]
            }
            set path [dict create start $name start_kind $kind end "" end_kind "" \
                group "" type "" points {} arrival "" unconstrained 0 line $lineNumber]
            continue
        }
        if {$line eq "No paths found." && $path eq ""} {
            continue
        }
        if {$path eq ""} {
            ::hedrift::fail "$at: cannot read '$line' outside a path"
        }
        if {[regexp {^Endpoint: (\S+)(?: \((.+)\))?$} $line -> name kind]} {
            path_once $path end $at
            dict set path end $name
            dict set path end_kind $kind
            continue
        }
        if {[regexp {^Path (Group|Type): (\S.*)$} $line -> key value]} {
            set key [string tolower $key]
            path_once $path $key $at
            dict set path $key $value
            continue
        }

        # column titles and rules
        if {[regexp {^\s*Delay\s+Time\s+Description\s*$} $line] || [regexp {^\s*-+\s*$} $line]} {
            continue
        }

        # points, arrival and the closing line
        set point [report_point $line $lineNumber]
        if {$point ne ""} {
            if {[dict get $path arrival] ne ""} {
                ::hedrift::fail "$at: point after the data arrival time of the path from line [dict get $path line]"
            }
            dict lappend path points $point
            continue
        }
        if {[regexp {^\s*(\S+)\s+data arrival time\s*$} $line -> arrival]} {
            path_once $path arrival $at "data arrival time"
            dict set path arrival [::hedrift::number $arrival "$at: data arrival time"]
            continue
        }
        if {$line eq "(Path is unconstrained)"} {
            dict set path unconstrained 1
            continue
        }
        ::hedrift::fail "$at: cannot read '$line'"
    }

    if {$blank} {
        ::hedrift::fail "$where: no report_checks output"
    }
    if {$path ne ""} {
        lappend paths [path_end $path $where]
    }
    return $paths
}

# each header line and the arrival once a path
proc ::hedrift::sta::path_once {path key at {words ""}} {
    if {[dict get $path $key] ne ""} {
        if {$words eq ""} {
            set words [string map {end endpoint group {path group} type {path type}} $key]
        }
        ::hedrift::fail "$at: second $words of the path from line [dict get $path line]"
    }
}

# point of a line, empty for another line
proc ::hedrift::sta::report_point {line lineNumber} {
    variable number
    if {![regexp "^\\s*($number)\\s+($number)\\s+(\[\\^v\])\\s+(\\S.*?)\\s*\$" $line -> delay time symbol description]} {
        return ""
    }
    if {![::hedrift::is_number $delay] || ![::hedrift::is_number $time]} {
        return ""
    }
    set name ""
    set type ""
    if {$description ne "input external delay"
            && ![regexp {^(\S+) \(([^()\s]+)\)$} $description -> name type]} {
        return ""
    }
    return [dict create delay $delay time $time edge [expr {$symbol eq "^" ? "rise" : "fall"}] \
        name $name type $type description $description line $lineNumber]
}

# a whole path: endpoint, points and arrival
proc ::hedrift::sta::path_end {path where} {
    set at "$where line [dict get $path line]"
    if {[dict get $path end] eq ""} {
        ::hedrift::fail "$at: the path has no endpoint"
    }
    if {![llength [dict get $path points]]} {
        ::hedrift::fail "$at: the path has no points"
    }
    if {[dict get $path arrival] eq ""} {
        ::hedrift::fail "$at: the path has no data arrival time"
    }
    return $path
}

# ------------------------------------------------------------------
# sta runs
# ------------------------------------------------------------------
proc ::hedrift::sta::verilog {cell inputs outputs} {
    variable top
    set ports [concat $inputs $outputs]
    set lines [list "module $top ([join $ports {, }]);"]
    foreach pin $inputs {
        lappend lines "  input $pin;"
    }
    foreach pin $outputs {
        lappend lines "  output $pin;"
    }
    set connections [lmap pin $ports {format .%s(%s) $pin $pin}]
    lappend lines "  $cell u1 ([join $connections {, }]);" "endmodule"
    return "[join $lines \n]\n"
}

proc ::hedrift::sta::script {liberty verilog runs} {
    variable top
    variable digits
    set template [::hedrift::read_text [::hedrift::root templates dcalc.sta.tcl]]
    set steps [lmap run $runs {
        list [dict get $run id] [dict get $run related] [dict get $run output] \
            [dict get $run slew] [dict get $run load]
    }]
    set text [string map [list \
        @LIBERTY@ [list [file normalize $liberty]] \
        @VERILOG@ [list [file normalize $verilog]] \
        @TOP@     $top \
        @DIGITS@  $digits \
        @RUNS@    [list $steps]] $template]
    if {[regexp {@[A-Z]+@} $text field]} {
        ::hedrift::fail "sta: template field $field is not filled in"
    }
    return $text
}

# Merged output of sta; a tool that cannot start or exits badly is an
# error, never a skip.
proc ::hedrift::sta::execute {path} {
    variable command
    set status [catch {exec $command -no_init -no_splash -exit $path 2>@1} output options]
    if {!$status} {
        return $output
    }
    set errorCode [dict get $options -errorcode]
    if {[lindex $errorCode 0] eq "CHILDSTATUS"} {
        ::hedrift::fail "sta: $command exited with status [lindex $errorCode 2] on $path:\n[join [lrange [split $output \n] end-20 end] \n]"
    }
    ::hedrift::fail "sta: cannot run OpenSTA ($command): $output"
}

# Input and output pins of a cell of a read library, as {INPUTS OUTPUTS}
proc ::hedrift::sta::ports {liberty cell} {
    set inputs  {}
    set outputs {}
    dict for {pin attributes} [dict get $liberty cells $cell pins] {
        switch -- [dict get $attributes direction] {
            input  { lappend inputs  $pin }
            output { lappend outputs $pin }
        }
    }
    return [list $inputs $outputs]
}

# ARCS is a list of {pin related when points ?sense?}, points as made
# by points. Returns, for each arc, a list of
# {slew S load L rise {delay D slew S} fall {delay D slew S}} a point.
proc ::hedrift::sta::dcalc {path cell arcs} {
    set liberty [::hedrift::calculator::library $path]
    if {![dict exists $liberty cells $cell]} {
        ::hedrift::fail "sta: cell $cell is not in $path"
    }
    lassign [ports $liberty $cell] inputs outputs

    # one run for each arc and point
    set runs {}
    set index 0
    foreach arc $arcs {
        foreach key {pin related when points} {
            if {![dict exists $arc $key]} {
                ::hedrift::fail "sta: arc of $cell lacks $key"
            }
        }
        if {[dict get $arc related] ni $inputs || [dict get $arc pin] ni $outputs} {
            ::hedrift::fail "sta: $cell has no arc from [dict get $arc related] to [dict get $arc pin]"
        }
        foreach point [dict get $arc points] {
            set run [dict create id r$index related [dict get $arc related] \
                output [dict get $arc pin] when [dict get $arc when] \
                slew [dict get $point slew] load [dict get $point load]]
            if {[dict exists $arc sense]} {
                dict set run sense [dict get $arc sense]
            }
            lappend runs $run
            incr index
        }
    }
    if {![llength $runs]} {
        ::hedrift::fail "sta: no points to run for $cell"
    }

    # design and script
    set verilogPath [::hedrift::build sta $cell.v]
    set scriptPath  [::hedrift::build sta $cell.sta.tcl]
    ::hedrift::write_text $verilogPath [verilog $cell $inputs $outputs]
    ::hedrift::write_text $scriptPath [script $path $verilogPath $runs]

    set found [parse [execute $scriptPath] $cell $runs]

    set result {}
    set index 0
    foreach arc $arcs {
        set values {}
        foreach point [dict get $arc points] {
            lappend values [dict merge \
                [dict create slew [dict get $point slew] load [dict get $point load]] \
                [dict get $found r$index]]
            incr index
        }
        lappend result $values
    }
    return $result
}

# ------------------------------------------------------------------
# comparison and gate
# ------------------------------------------------------------------
proc ::hedrift::sta::within {calculator sta} {
    variable share
    variable floor
    set limit [expr {max($share * abs($sta), $floor)}]
    return [expr {abs($calculator - $sta) <= $limit}]
}

# Calculator values from one Liberty file against OpenSTA reading
# another; compare gives both the same file.
proc ::hedrift::sta::rows {calculatorPath staPath {cells ""}} {
    variable kinds
    set liberty [::hedrift::calculator::library $calculatorPath]
    if {$cells eq ""} {
        set cells [lsort [dict keys [dict get $liberty cells]]]
    }

    set rows {}
    foreach cell $cells {
        if {![dict exists $liberty cells $cell]} {
            ::hedrift::fail "sta: cell $cell is not in $calculatorPath"
        }

        # one arc for each timing group and related pin
        set arcs {}
        foreach timing [dict get $liberty cells $cell timing] {
            foreach related [dict get $timing related_pin] {
                lappend arcs [dict create pin [dict get $timing pin] related $related \
                    when [dict get $timing when] sense [dict get $timing timing_sense] \
                    points [points $timing]]
            }
        }
        if {![llength $arcs]} {
            continue
        }

        foreach arc $arcs values [dcalc $staPath $cell $arcs] {
            dict with arc {}
            foreach value $values {
                set slew [dict get $value slew]
                set load [dict get $value load]
                foreach edge {rise fall} {
                    set expected [::hedrift::calculator::lookup $calculatorPath \
                        $cell $pin $related $edge $slew $load $when]
                    foreach kind $kinds {
                        set calculator [dict get $expected $kind]
                        set sta        [dict get $value $edge $kind]
                        set difference [expr {$calculator - $sta}]
                        lappend rows [dict create \
                            cell           $cell \
                            related        $related \
                            when           $when \
                            edge           $edge \
                            kind           $kind \
                            slew           $slew \
                            load           $load \
                            calculator     $calculator \
                            sta            $sta \
                            difference_ns  $difference \
                            difference_pct [expr {100.0 * $difference / max(abs($sta), 1e-12)}] \
                            pass           [within $calculator $sta]]
                    }
                }
            }
        }
    }
    return $rows
}

proc ::hedrift::sta::compare {path {cells ""}} {
    return [rows $path $path $cells]
}

proc ::hedrift::sta::describe {row} {
    set text "[dict get $row cell] arc [dict get $row related]"
    if {[dict get $row when] ne ""} {
        append text " when '[dict get $row when]'"
    }
    append text " [dict get $row edge] [dict get $row kind]" \
        " at slew [dict get $row slew] load [dict get $row load]"
    return $text
}

# Row with the largest magnitude of KEY; the first of equals
proc ::hedrift::sta::largest {rows key} {
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([dict get $row $key]) > abs([dict get $worst $key])} {
            set worst $row
        }
    }
    return $worst
}

proc ::hedrift::sta::gate {rows} {
    variable share
    variable floor
    if {![llength $rows]} {
        ::hedrift::fail "sta: no comparisons with OpenSTA, so nothing passes"
    }
    set failures {}
    foreach row $rows {
        if {![dict get $row pass]} {
            lappend failures [format "%s: calculator %.8g ns, OpenSTA %.8g ns, difference %.4g ps (%.4g%%)" \
                [describe $row] [dict get $row calculator] [dict get $row sta] \
                [expr {1000.0 * [dict get $row difference_ns]}] [dict get $row difference_pct]]
        }
    }
    set worstShare [largest $rows difference_pct]
    set worstTime  [largest $rows difference_ns]
    if {[llength $failures]} {
        ::hedrift::fail [format "sta: %d of %d comparisons differ from OpenSTA by more than %g%% and %g ps:\n%s" \
            [llength $failures] [llength $rows] [expr {100.0 * $share}] [expr {1000.0 * $floor}] [join $failures \n]]
    }
    return [format "%d comparisons agree with OpenSTA report_dcalc, largest differences %.3g%% (%s) and %.3g ps (%s)" \
        [llength $rows] \
        [expr {abs([dict get $worstShare difference_pct])}] [describe $worstShare] \
        [expr {1000.0 * abs([dict get $worstTime difference_ns])}] [describe $worstTime]]
}

proc ::hedrift::sta::check_corner {corner} {
    set path [::hedrift::build lib hedrift_$corner.lib]
    ::hedrift::require_file $path "Liberty file of corner $corner"
    return [gate [compare $path]]
}

# ------------------------------------------------------------------
# design report
# ------------------------------------------------------------------
# Output of a design run between its read and done markers: blocks
# opened by 'hedrift run ID' and closed by 'hedrift done ID', each
# headed by one line that names it. An arc block holds the arc's
# OpenSTA edges and its report_dcalc; a through, endpoint or longest
# block one report_checks path. Returns {arcs A through T endpoints E
# longest P}: A a list of arcs {instance cell from to set role sense
# when from_edge to_edge slew load delay output_slew library}, T a
# dict {INSTANCE FROM FROM_EDGE TO TO_EDGE} to {delay D path P}, E a
# dict {PORT EDGE} to a path, P the longest path or empty.
proc ::hedrift::sta::design_report {text where} {
    set blocks [lmap {id marker lines} [run_blocks $text $where] {set lines}]

    set arcs      {}
    set through   [dict create]
    set endpoints [dict create]
    set longest   ""
    foreach lines $blocks {
        lassign [lindex $lines 0] first head
        set at "$where line $first"
        if {[catch {llength $head} count] || [lindex $head 0] ne "hedrift"} {
            ::hedrift::fail "$at: cannot read the run's heading '$head'"
        }
        set rest [lrange $lines 1 end]
        switch -- [lindex $head 1] {
            arc {
                if {$count != 6} {
                    ::hedrift::fail "$at: cannot read the run's heading '$head'"
                }
                lassign $head - - instance cell from to
                lappend arcs {*}[instance_arcs $rest $instance $cell $from $to $where]
            }
            through {
                if {$count != 7} {
                    ::hedrift::fail "$at: cannot read the run's heading '$head'"
                }
                set key [lrange $head 2 end]
                if {[dict exists $through $key]} {
                    ::hedrift::fail "$at: second path through [join $key]"
                }
                dict set through $key [through_point $rest {*}$key $where]
            }
            endpoint {
                if {$count != 4} {
                    ::hedrift::fail "$at: cannot read the run's heading '$head'"
                }
                lassign $head - - port edge
                if {[dict exists $endpoints [list $port $edge]]} {
                    ::hedrift::fail "$at: second path to $port $edge"
                }
                set path [one_path $rest "$where, path to $port $edge"]
                set last [lindex [dict get $path points] end]
                if {[dict get $path end] ne $port || [dict get $last edge] ne $edge} {
                    ::hedrift::fail "$at: the path to $port $edge ends at [dict get $path end] [dict get $last edge]"
                }
                dict set endpoints [list $port $edge] $path
            }
            longest {
                if {$count != 2 || $longest ne ""} {
                    ::hedrift::fail "$at: cannot read the run's heading '$head'"
                }
                set longest [one_path $rest "$where, longest path"]
            }
            default {
                ::hedrift::fail "$at: cannot read the run's heading '$head'"
            }
        }
    }
    return [dict create arcs $arcs through $through endpoints $endpoints longest $longest]
}

# the one path of a report_checks block
proc ::hedrift::sta::one_path {lines where} {
    set paths [read_paths $lines $where]
    if {[llength $paths] != 1} {
        ::hedrift::fail "$where: [llength $paths] paths, one was asked for"
    }
    return [lindex $paths 0]
}

# Delay of the output pin's point on a path through one instance arc,
# whose point before it must be the arc's input pin
proc ::hedrift::sta::through_point {lines instance from fromEdge to toEdge where} {
    set what "path through $instance $from $fromEdge to $to $toEdge"
    set path [one_path $lines "$where, $what"]
    set before ""
    foreach point [dict get $path points] {
        if {[dict get $point name] eq "$instance/$to" && [dict get $point edge] eq $toEdge
                && $before ne "" && [dict get $before name] eq "$instance/$from"
                && [dict get $before edge] eq $fromEdge} {
            return [dict create delay [dict get $point delay] path $path]
        }
        set before $point
    }
    ::hedrift::fail "$where: the $what does not pass $instance/$from $fromEdge then $instance/$to $toEdge"
}

# Arcs of one instance input to output: the edge lines, then the
# report_dcalc of every arc set in the same order
proc ::hedrift::sta::instance_arcs {lines instance cell from to where} {
    set what "$where, $instance $from to $to"
    set report [dcalc_report $lines $where]
    set listed [dict get $report edges]
    set sets   [dict get $report sets]

    # arc sets against the edge list
    if {![llength $sets] || [llength $sets] != [llength $listed]} {
        ::hedrift::fail "$what: report_dcalc printed [llength $sets] arc sets for [llength $listed] edges"
    }
    set result {}
    set index 0
    foreach arcSet $sets edge $listed {
        lassign $edge role sense condition
        if {[dict get $arcSet cell] ne $cell} {
            ::hedrift::fail "$what: report_dcalc names cell '[dict get $arcSet cell]', the instance is a $cell"
        }
        if {[dict get $arcSet type] ne $role || [dict get $arcSet sense] ne $sense} {
            ::hedrift::fail "$what: report_dcalc prints a [dict get $arcSet sense] [dict get $arcSet type] arc set where the edge is $sense $role"
        }
        if {![llength [dict get $arcSet arcs]]} {
            ::hedrift::fail "$what: an arc set without arcs"
        }
        foreach arc [dict get $arcSet arcs] {
            if {[dict get $arc from] ne $from || [dict get $arc to] ne $to} {
                ::hedrift::fail "$what: an arc from [dict get $arc from] to [dict get $arc to] in the report of $instance $from to $to"
            }
            lappend result [dict merge [dict create instance $instance cell $cell from $from to $to \
                set $index role $role sense $sense when $condition library [dict get $arcSet library]] \
                [dict remove $arc from to] \
                [dict create from_edge [expr {[dict get $arc from_edge] eq "^" ? "rise" : "fall"}] \
                             to_edge   [expr {[dict get $arc to_edge] eq "^" ? "rise" : "fall"}]]]
        }
        incr index
    }
    return $result
}
