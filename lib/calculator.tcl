# ------------------------------------------------------------------
# calculator.tcl  delay and slew of one arc from Liberty
# ------------------------------------------------------------------

namespace eval ::hedrift::calculator {
    variable libraries {}
    variable processes {tt ss ff sf fs}
    # folder of the corner files, corners/ when empty
    variable cornerFolder ""
    # dependency inputs and keys of on-demand libraries, made once a run
    variable inputs {}
    variable keys   {}
}

# ------------------------------------------------------------------
# libraries
# ------------------------------------------------------------------
# The delay and slew tables of one edge of an arc as {missing parts}.
# missing names the first table the arc lacks, or is empty. Each part
# is {keys index_1 index_2 tables}, tables on the same axes sharing
# one part so that the interval is found once.
proc ::hedrift::calculator::edge_tables {arc edge} {
    set parts {}
    foreach {key name} [list delay cell_$edge slew ${edge}_transition] {
        if {![dict exists $arc $name]} {
            return [list $name {}]
        }
        lassign [::hedrift::nldm::prepare [dict get $arc $name]] index_1 index_2 values
        lassign [lindex $parts end] keys shared_1 shared_2 tables
        if {[llength $parts] && $shared_1 eq $index_1 && $shared_2 eq $index_2} {
            lset parts end [list [linsert $keys end $key] $index_1 $index_2 [linsert $tables end $values]]
        } else {
            lappend parts [list [list $key] $index_1 $index_2 [list $values]]
        }
    }
    return [list "" $parts]
}

# Arcs of a library under {cell pin related when}, each key holding the
# arcs that [::hedrift::nldm::find_arc] matches. An empty when holds
# every arc of the pin pair, as find_arc without a state does. An arc is
# {when W sense S rise EDGE fall EDGE} with EDGE from [edge_tables].
proc ::hedrift::calculator::arcs {liberty} {
    set index [dict create]
    dict for {cell data} [dict get $liberty cells] {
        foreach arc [dict get $data timing] {
            set when  [dict get $arc when]
            set entry [dict create when $when sense [dict get $arc timing_sense] \
                           rise [edge_tables $arc rise] fall [edge_tables $arc fall]]
            set pin [dict get $arc pin]
            foreach related [lsort -unique [dict get $arc related_pin]] {
                dict lappend index [list $cell $pin $related ""] $entry
                if {$when ne ""} {
                    dict lappend index [list $cell $pin $related $when] $entry
                }
            }
        }
    }
    return $index
}

# Liberty files are read once a process, and again when the file on
# disk changes size or time. Each is held as {stamp liberty arcs}.
proc ::hedrift::calculator::held {path} {
    variable libraries
    set path [file normalize $path]
    if {![catch {list [file mtime $path] [file size $path]} stamp] && [dict exists $libraries $path]} {
        set held [dict get $libraries $path]
        if {[lindex $held 0] eq $stamp} {
            return $held
        }
    }

    ::hedrift::require_file $path "Liberty file"
    set stamp [list [file mtime $path] [file size $path]]
    dict unset libraries $path
    set liberty [::hedrift::nldm::read_liberty $path]
    set held [list $stamp $liberty [arcs $liberty]]
    dict set libraries $path $held
    return $held
}

proc ::hedrift::calculator::library {path} {
    return [lindex [held $path] 1]
}

proc ::hedrift::calculator::forget {path} {
    variable libraries
    dict unset libraries [file normalize $path]
}

proc ::hedrift::calculator::check_point {slew load} {
    ::hedrift::number $slew slew atleast 0
    ::hedrift::number $load load atleast 0
}

# edge is the output edge. Returns {delay D slew S when W sense T}
# in the library's units, interpolated as OpenSTA does.
proc ::hedrift::calculator::lookup {path cell pin related edge slew load {when ""}} {
    # point tested in line, check_point only words a refusal
    if {!([::hedrift::is_number $slew] && $slew >= 0 && [::hedrift::is_number $load] && $load >= 0)} {
        check_point $slew $load
    }
    if {$edge ni {rise fall}} {
        ::hedrift::fail "edge must be rise or fall (the output edge), not '$edge'"
    }

    # arc, or the reader's own error when none or several match
    lassign [held $path] stamp liberty arcs
    set key [list $cell $pin $related $when]
    set matches [expr {[dict exists $arcs $key] ? [dict get $arcs $key] : {}}]
    if {[llength $matches] != 1} {
        if {![dict exists $liberty cells $cell]} {
            ::hedrift::fail "cell $cell is not in $path"
        }
        ::hedrift::nldm::find_arc $liberty $cell $pin $related {*}[expr {$when eq "" ? {} : [list $when]}]
        ::hedrift::fail "arc index of $path disagrees with the library for $cell $related to $pin"
    }
    set arc [lindex $matches 0]

    lassign [dict get $arc $edge] missing parts
    if {$missing ne ""} {
        ::hedrift::fail "$cell $related to $pin has no $missing table"
    }
    set result [dict create when [dict get $arc when] sense [dict get $arc sense]]
    foreach part $parts {
        lassign $part keys index_1 index_2 tables
        foreach key $keys value [::hedrift::nldm::interpolate $index_1 $index_2 $tables $slew $load] {
            dict set result $key $value
        }
    }
    return $result
}

# edge is the input edge, as in the Liberty table names, unlike the
# output edge of lookup. Returns {first C1 second C2}, the receiver
# capacitance before and after the input threshold in the library's
# capacitance unit, interpolated as lookup does.
proc ::hedrift::calculator::receiver {path cell pin related edge slew load {when ""}} {
    if {!([::hedrift::is_number $slew] && $slew >= 0 && [::hedrift::is_number $load] && $load >= 0)} {
        check_point $slew $load
    }
    if {$edge ni {rise fall}} {
        ::hedrift::fail "edge must be rise or fall (the input edge), not '$edge'"
    }

    lassign [held $path] stamp liberty
    if {![dict exists $liberty cells $cell]} {
        ::hedrift::fail "cell $cell is not in $path"
    }
    set arc [::hedrift::nldm::find_arc $liberty $cell $pin $related {*}[expr {$when eq "" ? {} : [list $when]}]]

    set result {}
    foreach {key name} [list first receiver_capacitance1_$edge second receiver_capacitance2_$edge] {
        if {![dict exists $arc $name]} {
            set where "$cell $related to $pin"
            if {$when ne ""} {
                append where " when '$when'"
            }
            ::hedrift::fail "$where has no $name table in $path"
        }
        lassign [::hedrift::nldm::prepare [dict get $arc $name]] index_1 index_2 values
        dict set result $key [lindex [::hedrift::nldm::interpolate $index_1 $index_2 [list $values] $slew $load] 0]
    }
    return $result
}

# ------------------------------------------------------------------
# arguments of a query
# ------------------------------------------------------------------
proc ::hedrift::calculator::group_when {group} {
    return [expr {[dict exists $group when] ? [dict get $group when] : ""}]
}

# The timing group of an arc in the cell list. A pin whose groups carry
# when states needs -when, and a pin without them takes none.
proc ::hedrift::calculator::arc_group {cellDef related pin when} {
    set cellName [dict get $cellDef name]
    set candidates {}
    foreach group [dict get $cellDef groups] {
        if {[dict get $group related] eq $related} {
            lappend candidates $group
        }
    }
    set states [lmap group $candidates {group_when $group}]
    set index [lsearch -exact $states $when]
    if {$index >= 0} {
        return [lindex $candidates $index]
    }
    set listed [join [lmap state $states {format '%s' $state}] {, }]
    if {$when eq ""} {
        ::hedrift::fail "$cellName $related-$pin depends on the side inputs; give -when as one of $listed"
    }
    if {[lsort -unique $states] eq [list ""]} {
        ::hedrift::fail "$cellName $related-$pin has no when states, so it takes no -when (given '$when')"
    }
    ::hedrift::fail "$cellName $related-$pin has no state -when '$when' (states $listed)"
}

# Every argument of a query, checked before any deck is simulated.
# Returns {key cell group related pin}.
proc ::hedrift::calculator::check_query {options} {
    variable processes
    foreach key {cell arc edge slew load when process vdd temp dvth_p dvth_n} {
        if {![dict exists $options $key]} {
            ::hedrift::fail "query lacks $key"
        }
    }

    # cell and arc
    set cellKey [dict get $options cell]
    regsub {^sky130_fd_sc_hd__} $cellKey {} cellKey
    set cellDef [::hedrift::cell $cellKey]
    if {![regexp {^([A-Za-z0-9_]+)-([A-Za-z0-9_]+)$} [dict get $options arc] -> related pin]} {
        ::hedrift::fail "arc must be written INPUT-OUTPUT (e.g. A-Y), not '[dict get $options arc]'"
    }
    if {$pin ne [dict get $cellDef output] || $related ni [dict get $cellDef inputs]} {
        ::hedrift::fail "[dict get $cellDef name] has no arc $related-$pin (inputs [dict get $cellDef inputs], output [dict get $cellDef output])"
    }
    if {[dict get $options edge] ni {rise fall}} {
        ::hedrift::fail "edge must be rise or fall (the output edge), not '[dict get $options edge]'"
    }
    set group [arc_group $cellDef $related $pin [dict get $options when]]

    # point and state
    check_point [dict get $options slew] [dict get $options load]
    if {[dict get $options process] ni $processes} {
        ::hedrift::fail "unknown process '[dict get $options process]' ([join $processes {, }])"
    }
    ::hedrift::conditions [dict get $options vdd] [dict get $options temp]
    ::hedrift::number [dict get $options dvth_p] dvth_p
    ::hedrift::number [dict get $options dvth_n] dvth_n
    return [dict create key $cellKey cell $cellDef group $group related $related pin $pin]
}

# ------------------------------------------------------------------
# state of a query
# ------------------------------------------------------------------
proc ::hedrift::calculator::same {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

# Names of the corner files a state can need, in the order they are
# read: the one named after the state, any whose name is not of the
# corner form, as it could hold any state, then the fresh corner of the
# same process, supply and temperature for its grid. Files named after
# other states are left unread, so that a bad one fails only the
# queries that need it.
proc ::hedrift::calculator::corners {process vdd temp dvthP dvthN} {
    variable cornerFolder
    set folder [expr {$cornerFolder eq "" ? [::hedrift::root corners] : $cornerFolder}]
    set exact   {}
    set unknown {}
    set fresh   {}
    foreach path [lsort [glob -nocomplain -directory $folder *.tcl]] {
        set name [file rootname [file tail $path]]
        if {$name eq "built"} continue
        set named [::hedrift::corner_name_state $name]
        if {$named eq ""} {
            lappend unknown $name
        } elseif {[dict get $named process] ne $process || ![same [dict get $named vdd] $vdd]
                  || ![same [dict get $named temp] $temp]} {
            continue
        } elseif {[same [dict get $named dvth_p] $dvthP] && [same [dict get $named dvth_n] $dvthN]} {
            lappend exact $name
        } elseif {[dict get $named dvth_p] == 0 && [dict get $named dvth_n] == 0} {
            lappend fresh $name
        }
    }
    return [concat $exact $unknown $fresh]
}

# Plain decimal text without trailing zeros (25, 1.805, 0.0025). Nine
# places keep apart any two values that [same] tells apart.
proc ::hedrift::calculator::decimal {value} {
    set text [string trimright [string trimright [format %.9f $value] 0] .]
    if {$text in {"" -0}} {
        return 0
    }
    return $text
}

# Named as the corners are (tt_025C_1v80), shifts in mV, with p for a
# decimal point: state_tt_025C_1v80_p30_n10. Every digit of the value
# goes into the name, so that 1.805 V never shares the 1.80 V library.
proc ::hedrift::calculator::state_name {process vdd temp dvthP dvthN} {
    set degrees [decimal [expr {abs($temp)}]]
    regexp {^([0-9]+)(.*)$} $degrees -> whole fraction
    if {$temp < 0 && $degrees ne "0"} {
        set temperature n[string repeat 0 [expr {2 - [string length $whole]}]]$whole$fraction
    } else {
        set temperature [string repeat 0 [expr {3 - [string length $whole]}]]$whole$fraction
    }

    set supply [decimal $vdd]
    if {[string first . $supply] < 0} {
        append supply .
    }
    while {[string length $supply] - [string first . $supply] < 3} {
        append supply 0
    }

    set shifts {}
    foreach value [list $dvthP $dvthN] {
        lappend shifts [string map {. p - m} [decimal [expr {$value * 1000.0}]]]
    }
    return [format "state_%s_%sC_%s_p%s_n%s" $process [string map {. p} $temperature] \
                [string map {. v} $supply] {*}$shifts]
}

# The corner that holds a state, or a new on-demand corner. Its grid is
# that of the fresh corner with the same process, supply and
# temperature, or, when there is none, one named after the fresh state.
proc ::hedrift::calculator::state {process vdd temp dvthP dvthN} {
    variable processes
    variable cornerFolder
    if {$process ni $processes} {
        ::hedrift::fail "unknown process '$process' ([join $processes {, }])"
    }
    ::hedrift::conditions $vdd $temp
    ::hedrift::number $dvthP dvth_p
    ::hedrift::number $dvthN dvth_n

    set grid ""
    foreach name [corners $process $vdd $temp $dvthP $dvthN] {
        set corner [::hedrift::corner $name $cornerFolder]
        if {[dict get $corner process] ne $process || ![same [dict get $corner vdd] $vdd]
                || ![same [dict get $corner temp] $temp]} continue
        if {[same [dict get $corner dvth_p] $dvthP] && [same [dict get $corner dvth_n] $dvthN]} {
            return $corner
        }
        if {[dict get $corner dvth_p] == 0 && [dict get $corner dvth_n] == 0} {
            set grid [dict get $corner name]
        }
    }
    set name [state_name $process $vdd $temp $dvthP $dvthN]
    if {$grid eq ""} {
        set grid [state_name $process $vdd $temp 0 0]
    }
    return [dict create name $name process $process vdd $vdd temp $temp dvth_p $dvthP dvth_n $dvthN grid $grid]
}

# The grid of a cell at a state: the committed grid of its fresh
# corner, or else one chosen on demand under the fresh state's name.
proc ::hedrift::calculator::grid_name {corner cellKey} {
    set grid [dict get $corner grid]
    if {![string match state_* $grid] && [::hedrift::characterise::find_grid $grid $cellKey] ne ""} {
        return $grid
    }
    return [state_name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] 0 0]
}

# ------------------------------------------------------------------
# validation rows of a library
# ------------------------------------------------------------------
proc ::hedrift::calculator::group_rows {rows cornerName cellName groupId} {
    set found {}
    foreach row $rows {
        if {[dict get $row corner] eq $cornerName && [dict get $row cell] eq $cellName
                && [dict get $row group] eq $groupId} {
            lappend found $row
        }
    }
    return $found
}

proc ::hedrift::calculator::failed_rows {rows} {
    set failed {}
    foreach row $rows {
        if {![dict get $row pass]} {
            lappend failed $row
        }
    }
    return $failed
}

# the row furthest outside its bound; the first one on a tie
proc ::hedrift::calculator::worst_row {rows} {
    set worst ""
    foreach row $rows {
        if {$worst eq "" || [::hedrift::validate::share_of $row] > [::hedrift::validate::share_of $worst]} {
            set worst $row
        }
    }
    return $worst
}

# Why a library and its validation rows cannot be served for a cell,
# or "" when every group of the cell has rows and the library holds
# exactly the groups that passed.
# The answer for files that have not changed is kept for the run.
proc ::hedrift::calculator::library_problem {path csv cornerName cellDef} {
    variable problems
    set key [list $path $csv $cornerName [dict get $cellDef name]]
    foreach file [list $path $csv] {
        lappend key [expr {[file exists $file] ? [list [file size $file] [file mtime $file]] : ""}]
    }
    if {![info exists problems] || ![dict exists $problems $key]} {
        dict set problems $key [find_problem $path $csv $cornerName $cellDef]
    }
    return [dict get $problems $key]
}

proc ::hedrift::calculator::find_problem {path csv cornerName cellDef} {
    set cellName [dict get $cellDef name]
    if {![file exists $path]} {
        return "$path is missing"
    }
    if {[catch {library $path} liberty]} {
        return $liberty
    }
    if {![dict exists $liberty cells $cellName]} {
        return "$path holds no $cellName"
    }
    if {![file exists $csv]} {
        return "its validation rows $csv are missing"
    }
    if {[catch {csv_rows $csv} rows]} {
        return $rows
    }
    foreach group [dict get $cellDef groups] {
        set id [dict get $group id]
        set groupRows [group_rows $rows $cornerName $cellName $id]
        if {![llength $groupRows]} {
            return "$csv has no rows for $cellName group $id at $cornerName"
        }
        set passed [expr {![llength [failed_rows $groupRows]]}]
        set held 0
        foreach arc [dict get $liberty cells $cellName timing] {
            if {[dict get $group related] in [dict get $arc related_pin]
                    && [dict get $arc when] eq [group_when $group]} {
                set held 1
            }
        }
        if {$passed && !$held} {
            return "$cellName group $id passed validation but $path leaves it out"
        }
        if {!$passed && $held} {
            return "$cellName group $id missed validation but $path holds it"
        }
    }
    return ""
}

# Validation rows are read once a run, again when the file's size or
# time of change moves.
proc ::hedrift::calculator::csv_rows {csv} {
    variable csvFiles
    set stamp [list [file size $csv] [file mtime $csv]]
    set key [file normalize $csv]
    if {![info exists csvFiles] || ![dict exists $csvFiles $key]
            || [lindex [dict get $csvFiles $key] 0] ne $stamp} {
        dict set csvFiles $key [list $stamp [::hedrift::validate::read_csv $csv]]
    }
    return [lindex [dict get $csvFiles $key] 1]
}

# A group that missed validation is not served; the error gives its
# worst measured miss.
proc ::hedrift::calculator::check_served {csv cornerName cellDef group pin} {
    variable served
    set cellName [dict get $cellDef name]
    set key [list [file normalize $csv] [file size $csv] [file mtime $csv] $cornerName $cellName [dict get $group id]]
    if {[info exists served] && [dict exists $served $key]} {
        return
    }
    set groupRows [group_rows [csv_rows $csv] $cornerName $cellName [dict get $group id]]
    set failed [failed_rows $groupRows]
    if {![llength $failed]} {
        dict set served $key 1
        return
    }
    set arc "$cellName [dict get $group related]-$pin"
    if {[group_when $group] ne ""} {
        append arc " when [group_when $group]"
    }
    ::hedrift::fail [format "%s missed validation at %s, so it is not served: %d of %d values outside the bound, worst %s (rows in %s)" \
        $arc $cornerName [llength $failed] [llength $groupRows] [::hedrift::validate::describe [worst_row $failed]] $csv]
}

# ------------------------------------------------------------------
# declared edge of a library
# ------------------------------------------------------------------
# Numbers of one quoted Liberty list ("0.005, 1.5")
proc ::hedrift::calculator::waveform_numbers {text what} {
    set numbers {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![::hedrift::is_number $word]} {
            ::hedrift::fail "its normalized_driver_waveform $what holds '$word', not a number"
        }
        lappend numbers $word
    }
    return $numbers
}

# The normalized_driver_waveform of a Liberty file as {slews shares
# rows}, read from the text, as the table reader passes it over
proc ::hedrift::calculator::stated_waveform {path} {
    set text [::hedrift::read_text $path]
    set starts [regexp -all -indices -inline {\mnormalized_driver_waveform\s*\(} $text]
    if {![llength $starts]} {
        ::hedrift::fail "it states no normalized_driver_waveform"
    }
    if {[llength $starts] > 1} {
        ::hedrift::fail "it states [llength $starts] normalized_driver_waveform groups, not one"
    }
    set start [lindex $starts 0 0]
    if {![regexp -start $start {\A[^{}]*\{([^{}]*)\}} $text -> body]} {
        ::hedrift::fail "its normalized_driver_waveform group is not closed"
    }
    set found {}
    foreach name {index_1 index_2} {
        if {![regexp [format {\m%s\s*\(\s*"([^"]*)"\s*\)\s*;} $name] $body -> list]} {
            ::hedrift::fail "its normalized_driver_waveform has no $name"
        }
        lappend found [waveform_numbers $list $name]
    }
    if {![regexp {\mvalues\s*\(([^()]*)\)\s*;} $body -> values]} {
        ::hedrift::fail "its normalized_driver_waveform has no values"
    }
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {waveform_numbers [string trim $row \"] values}]
    lassign $found slews shares
    if {[llength $rows] != [llength $slews]} {
        ::hedrift::fail "its normalized_driver_waveform has [llength $rows] rows of values for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $shares]} {
            ::hedrift::fail "its normalized_driver_waveform has a row of [llength $row] times for [llength $shares] shares"
        }
    }
    return [list $slews $shares $rows]
}

# Why the normalized_driver_waveform of a library is not the declared
# edge of templates/edge.tcl scaled to each slew it states, or "". The
# times are compared as the writer prints them, to six digits. The
# answer is kept for the run while the library and the edge stay.
proc ::hedrift::calculator::edge_problem {path} {
    variable edgeProblems
    set points [::hedrift::edge::points]
    set key [list [file normalize $path] [file size $path] [file mtime $path] $points]
    if {![info exists edgeProblems] || ![dict exists $edgeProblems $key]} {
        if {[catch {find_edge_problem $path $points} problem options]} {
            if {[dict get $options -errorcode] ne "HEDRIFT"} {
                return -options $options $problem
            }
        }
        dict set edgeProblems $key $problem
    }
    return [dict get $edgeProblems $key]
}

proc ::hedrift::calculator::find_edge_problem {path points} {
    set edgeFile [relative [::hedrift::root] $::hedrift::edge::file]
    lassign [stated_waveform $path] slews shares rows

    # slew thresholds of the library's own header
    set header [dict get [library $path] header]
    foreach edge {rise fall} {
        foreach bound {lower upper} {
            set name slew_${bound}_threshold_pct_$edge
            if {![dict exists $header $name] || ![::hedrift::is_number [dict get $header $name]]} {
                return "it states no $name, so its waveform cannot be scaled"
            }
        }
    }
    lassign [::hedrift::edge::thresholds $header rise] lower upper

    set declared [lmap point $points {lindex $point 1}]
    if {[llength $shares] != [llength $declared]} {
        return "its normalized_driver_waveform has [llength $shares] shares, the declared edge of $edgeFile [llength $declared]"
    }
    foreach share $shares wanted $declared {
        if {$share != $wanted} {
            return "its normalized_driver_waveform has share $share where the declared edge of $edgeFile has $wanted"
        }
    }
    foreach slew $slews row $rows {
        if {$slew <= 0} {
            return "its normalized_driver_waveform states slew $slew, not above 0"
        }
        set scaled [::hedrift::edge::scaled $points $slew $lower $upper]
        foreach time $row point $scaled share $declared {
            set wanted [format %.6g [lindex $point 0]]
            if {[format %.6g $time] ne $wanted} {
                return "its normalized_driver_waveform reaches share $share at $time for slew $slew, the declared edge of $edgeFile at $wanted"
            }
        }
    }
    return ""
}

# ------------------------------------------------------------------
# dependency key of an on-demand library
# ------------------------------------------------------------------
# Files and settings that the decks and tables of an on-demand library
# are made from. OVERRIDES names other files or folders under the same
# keys, and the grid file and the ngspice version as grid and version.
proc ::hedrift::calculator::sources {{overrides {}}} {
    set sources [dict create \
        models    [::hedrift::models::combined sky130.lib.spice] \
        wrapper   [::hedrift::models::combined continuous models_fet.spice] \
        netlist   [::hedrift::netlist::kit_spice] \
        lef       [::hedrift::kit::library_dir lef $::hedrift::kit::library.lef] \
        templates $::hedrift::deck::templates \
        spiceinit [::hedrift::root templates spiceinit] \
        edge      $::hedrift::edge::file \
        cells     [::hedrift::root cells sky130_fd_sc_hd.tcl] \
        code      $::hedrift::lib \
        grid      "" \
        version   ""]
    dict for {key value} $overrides {
        if {![dict exists $sources $key]} {
            ::hedrift::fail "unknown input $key of a dependency key ([join [dict keys $sources] {, }])"
        }
        dict set sources $key $value
    }
    if {[dict get $sources version] eq ""} {
        dict set sources version [::hedrift::deck::ngspice_version]
    }
    return $sources
}

# sha256 of each file by one sha256sum run
proc ::hedrift::calculator::file_hashes {paths} {
    foreach path $paths {
        ::hedrift::require_file $path "input of an on-demand library"
    }
    set lines [split [string trim [exec sha256sum -- {*}$paths]] \n]
    if {[llength $lines] != [llength $paths]} {
        ::hedrift::fail "sha256sum gave [llength $lines] hashes for [llength $paths] files"
    }
    set hashes {}
    foreach line $lines path $paths {
        if {![regexp {^([0-9a-f]{64}) [ *](.*)$} $line -> hash named] || $named ne $path} {
            ::hedrift::fail "sha256sum line not understood: $line"
        }
        lappend hashes $hash
    }
    return $hashes
}

proc ::hedrift::calculator::relative {folder path} {
    set path [file normalize $path]
    if {[string first $folder/ $path] == 0} {
        return [string range $path [string length $folder/] end]
    }
    return $path
}

# Every file of a folder that matches PATTERN, at least one
proc ::hedrift::calculator::folder_files {folder pattern what} {
    set files [lsort [glob -nocomplain -types f -directory $folder $pattern]]
    if {![llength $files]} {
        ::hedrift::fail "no $what in $folder"
    }
    return $files
}

# Input lines that every cell of a process shares, each a name and a
# value. The model library is hashed whole, and every file its section
# includes on its own. The wrapper text is made by models.tcl from the
# kit's models_fet.spice, so the file and the code stand for it; making
# the text itself takes 130 ms.
proc ::hedrift::calculator::shared_inputs {process header sources} {
    variable inputs
    set cacheKey [list $process $header $sources]
    if {[dict exists $inputs $cacheKey]} {
        return [dict get $inputs $cacheKey]
    }

    # files, each under the name it is listed by
    set models [dict get $sources models]
    set folder [file dirname [file normalize $models]]
    set names  [list "models [file tail $models]"]
    set paths  [list $models]
    foreach file [::hedrift::models::included_files [::hedrift::models::section_lines $process $models]] {
        lappend names "model [relative $folder $file]"
        lappend paths $file
    }
    foreach key {wrapper netlist lef spiceinit edge cells} {
        lappend names "$key [file tail [dict get $sources $key]]"
        lappend paths [dict get $sources $key]
    }
    foreach file [folder_files [dict get $sources templates] * "deck templates"] {
        lappend names "template [file tail $file]"
        lappend paths $file
    }
    foreach file [folder_files [dict get $sources code] *.tcl "code files"] {
        lappend names "code [file tail $file]"
        lappend paths $file
    }

    set lines [list "ngspice [dict get $sources version]" \
                    "header [::hedrift::models::sha256_text $header]"]
    foreach name $names hash [file_hashes $paths] {
        lappend lines "$name $hash"
    }
    dict set inputs $cacheKey $lines
    return $lines
}

# Input lines of the library of a cell at a state: the shared ones,
# then the state, the cell and the grid. The grid is hashed again when
# its file changes, because the first query at a state writes it.
proc ::hedrift::calculator::dependency_inputs {corner cellKey header {overrides {}}} {
    set sources [sources $overrides]
    set lines [shared_inputs [dict get $corner process] $header [dict remove $sources grid]]

    set grid [grid_name $corner $cellKey]
    set path [dict get $sources grid]
    if {$path eq ""} {
        set path [::hedrift::characterise::find_grid $grid $cellKey]
    }
    set hash [expr {$path eq "" ? "none" : [::hedrift::models::sha256_file $path]}]
    lappend lines "state [dict get $corner name]" "cell $cellKey" "grid $grid/$cellKey.tcl $hash"
    return $lines
}

proc ::hedrift::calculator::dependency_key {lines} {
    variable keys
    set text [join $lines \n]
    if {![dict exists $keys $text]} {
        dict set keys $text [::hedrift::models::sha256_text $text]
    }
    return [dict get $keys $text]
}

# Lines of a library's header comment that carry its key and inputs
proc ::hedrift::calculator::key_comment {inputs} {
    set lines [list "dependency key [dependency_key $inputs]"]
    foreach line $inputs {
        lappend lines "input $line"
    }
    return [join $lines \n]
}

# Key lines and input lines of a library's header comment, which is
# read on every query, because a key rewritten within the same second
# keeps the file's size and time. closed is 0 when the comment has no
# end in the first 64 kB.
proc ::hedrift::calculator::stored_inputs {path} {
    set channel [open $path r]
    set head ""
    set end -1
    while {$end < 0 && [string length $head] < 65536 && ![eof $channel]} {
        append head [read $channel 8192]
        set end [string first "\n */\n" $head]
    }
    close $channel
    set found [dict create keys {} inputs {} closed [expr {$end >= 0}]]
    if {[string range $head 0 2] ne "/*\n"} {
        return $found
    }
    if {$end >= 0} {
        set head [string range $head 0 $end]
    }
    # string match, as a regexp on every line takes 0.6 ms
    foreach line [lrange [split $head \n] 1 end] {
        if {[string match { \* dependency key*} $line]} {
            dict lappend found keys [string range $line 17 end]
        } elseif {[string match { \* input *} $line]} {
            dict lappend found inputs [string range $line 9 end]
        }
    }
    return $found
}

# Inputs by name, the value being the last word of each line
proc ::hedrift::calculator::input_values {lines} {
    set values [dict create]
    foreach line $lines {
        set split [string last " " $line]
        dict set values [string range $line 0 [expr {$split - 1}]] [string range $line [expr {$split + 1}] end]
    }
    return $values
}

# Why a library's stored key does not stand for these inputs, or ""
proc ::hedrift::calculator::key_problem {path key lines} {
    set stored [stored_inputs $path]
    set found [dict get $stored keys]
    if {![llength $found]} {
        return "it carries no dependency key"
    }
    if {[llength $found] > 1 || ![regexp {^ ([0-9a-f]{64})$} [lindex $found 0] -> storedKey]
            || ![dict get $stored closed]} {
        return "its dependency key is garbled ('[string range [string trim [lindex $found 0]] 0 79]')"
    }
    if {$storedKey eq $key} {
        if {[dict get $stored inputs] ne $lines} {
            return "its input lines do not match its dependency key"
        }
        return ""
    }

    # the inputs that differ, named
    set before [input_values [dict get $stored inputs]]
    set now [input_values $lines]
    set changes {}
    dict for {name value} $now {
        if {![dict exists $before $name]} {
            lappend changes "$name is new"
        } elseif {[dict get $before $name] ne $value} {
            lappend changes "$name changed"
        }
    }
    foreach name [dict keys $before] {
        if {![dict exists $now $name]} {
            lappend changes "$name is gone"
        }
    }
    if {![llength $changes]} {
        return "its dependency key differs from that of its own input lines"
    }
    if {[llength $changes] > 4} {
        set changes [linsert [lrange $changes 0 3] end "[expr {[llength $changes] - 4}] more"]
    }
    return "its dependency key differs: [join $changes {, }]"
}

# ------------------------------------------------------------------
# library of a state
# ------------------------------------------------------------------
# The cell characterised at an on-demand state and validated off the
# grid as a built corner is; a group that misses is left out.
proc ::hedrift::calculator::build_library {corner cellKey header path csv} {
    set name [dict get $corner name]
    set grid [grid_name $corner $cellKey]
    set corner [dict replace $corner grid $grid]
    if {[::hedrift::characterise::find_grid $grid $cellKey] eq ""} {
        set fresh [dict merge $corner [dict create name $grid dvth_p 0 dvth_n 0]]
        set chosen [::hedrift::grid::choose $fresh [list $cellKey] $header]
        ::hedrift::grid::write $grid $chosen "hedrift delay (on-demand state $name)" [::hedrift::build grids]
    }

    set inputs [dependency_inputs $corner $cellKey $header]

    lassign [::hedrift::characterise::corner $corner [list $cellKey] $header] cells results
    lassign [::hedrift::characterise::validation $corner [list $cellKey] $cells $header $results] cells rows
    ::hedrift::validate::write_csv $csv $rows
    # one library name a file, so that OpenSTA can read several cells
    # of one state together
    set comment "Generated on demand by `hedrift delay` for state $name, validated in [file tail $csv]; do not edit."
    append comment \n[key_comment $inputs]
    ::hedrift::liberty::write $path $header [dict merge $corner [dict create library [ondemand_name $name $cellKey]]] \
        $cells $comment
    forget $path
}

proc ::hedrift::calculator::ondemand_name {stateName cellKey} {
    return hedrift_sky130_fd_sc_hd__${stateName}__$cellKey
}

# A built corner's Liberty when it holds the cell; otherwise the
# on-demand library of the state, built when it is missing, when its
# dependency key differs from that of today's inputs, when it does not
# read back with its validation rows, or when its waveform is not the
# declared edge. A built library of another edge is refused, as only
# hedrift characterise writes one. A rebuild takes its runs from the
# deck cache, so only a deck whose text changed is simulated.
# Returns {library csv}.
proc ::hedrift::calculator::library_path {corner cellKey header} {
    set name [dict get $corner name]
    set cellDef [::hedrift::cell $cellKey]
    set built [::hedrift::build lib hedrift_$name.lib]
    if {[file exists $built] && [dict exists [library $built] cells [dict get $cellDef name]]} {
        set csv [::hedrift::build reports validation_$name.csv]
        set problem [library_problem $built $csv $name $cellDef]
        if {$problem eq ""} {
            set problem [edge_problem $built]
        }
        if {$problem ne ""} {
            ::hedrift::fail "built library $built cannot be served: $problem; run hedrift characterise -corner $name"
        }
        return [list $built $csv]
    }

    set path [::hedrift::build lib ondemand hedrift_${name}__$cellKey.lib]
    set csv [file rootname $path].csv
    set libraryName [ondemand_name $name $cellKey]
    if {[file exists $path]} {
        set inputs [dependency_inputs $corner $cellKey $header]
        set problem [key_problem $path [dependency_key $inputs] $inputs]
        set words "is out of date"
        if {$problem eq ""} {
            set words "does not read back"
            set problem [string range [regsub -all {\s+} [library_problem $path $csv $name $cellDef] " "] 0 199]
        }
        if {$problem eq ""} {
            set words "is out of date"
            set problem [edge_problem $path]
        }

        # a file of an older build may carry another library name, and
        # OpenSTA refuses two libraries of one name
        if {$problem eq "" && [set held [dict get [library $path] library]] ne $libraryName} {
            set problem "its library is named $held, not $libraryName"
        }
        if {$problem eq ""} {
            return [list $path $csv]
        }
        puts stderr "hedrift: on-demand library $path $words ($problem); building it again"
        file delete -- $path $csv
        forget $path
    }
    build_library $corner $cellKey $header $path $csv
    set inputs [dependency_inputs $corner $cellKey $header]
    set problem [key_problem $path [dependency_key $inputs] $inputs]
    if {$problem eq ""} {
        set problem [library_problem $path $csv $name $cellDef]
    }
    if {$problem eq ""} {
        set problem [edge_problem $path]
    }
    if {$problem ne ""} {
        ::hedrift::fail "on-demand library $path does not read back after it was built: $problem"
    }
    return [list $path $csv]
}

# ------------------------------------------------------------------
# query
# ------------------------------------------------------------------
# options: cell arc edge dvth_p dvth_n vdd temp process slew load when
proc ::hedrift::calculator::query {options header} {
    set checked [check_query $options]
    set cellDef [dict get $checked cell]
    set related [dict get $checked related]
    set pin [dict get $checked pin]
    set corner [state [dict get $options process] [dict get $options vdd] [dict get $options temp] \
                    [dict get $options dvth_p] [dict get $options dvth_n]]
    lassign [library_path $corner [dict get $checked key] $header] path csv
    check_served $csv [dict get $corner name] $cellDef [dict get $checked group] $pin
    set result [lookup $path [dict get $cellDef name] $pin $related [dict get $options edge] \
                    [dict get $options slew] [dict get $options load] [dict get $options when]]
    return [dict merge $result [dict create library $path validation $csv corner [dict get $corner name] \
                cell [dict get $cellDef name] related $related pin $pin]]
}
