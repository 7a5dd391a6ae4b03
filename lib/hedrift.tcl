# ------------------------------------------------------------------
# hedrift.tcl  package hedrift, shared helpers and stage loader
# ------------------------------------------------------------------
package require Tcl 8.6

namespace eval ::hedrift {
    variable lib  [file normalize [file dirname [info script]]]
    variable root [file dirname $lib]
    # folders this process has written temporary files into, and its
    # lists of them
    variable written {}
    variable lists   {}
}

# ------------------------------------------------------------------
# paths
# ------------------------------------------------------------------
proc ::hedrift::root {args} {
    variable root
    return [file join $root {*}$args]
}

proc ::hedrift::build {args} {
    if {[info exists ::env(HEDRIFT_BUILD)]} {
        return [file join [file normalize $::env(HEDRIFT_BUILD)] {*}$args]
    }
    return [root build {*}$args]
}

# The deck cache sits in the build folder unless HEDRIFT_CACHE names
# another, so that the tests can take the build's runs and the build
# the tests' while each writes its own libraries.
proc ::hedrift::cache {args} {
    if {[info exists ::env(HEDRIFT_CACHE)] && $::env(HEDRIFT_CACHE) ne ""} {
        return [file join [file normalize $::env(HEDRIFT_CACHE)] {*}$args]
    }
    return [build cache {*}$args]
}

# ------------------------------------------------------------------
# errors and small helpers
# ------------------------------------------------------------------
proc ::hedrift::fail {message} {
    return -code error -errorcode HEDRIFT $message
}

proc ::hedrift::read_text {path} {
    if {![file readable $path]} {
        fail "file not found or unreadable: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Written to a temporary name in the same folder and renamed, so that
# a run ended part way leaves the old file or none, never half a file.
# A target that is a folder is refused first, because file rename
# would move the temporary file into it and report success.
proc ::hedrift::write_text {path text} {
    if {[file isdirectory $path]} {
        fail "cannot write $path: it is a folder"
    }
    set folder [file dirname $path]
    file mkdir $folder
    note_folder $folder
    set temporary [file join $folder .[file tail $path].[pid].tmp]
    set channel [open $temporary w]
    if {[catch {puts -nonewline $channel $text; close $channel} message]} {
        catch {close $channel}
        file delete -- $temporary
        fail "cannot write $path: $message"
    }
    if {[catch {file rename -force -- $temporary $path} message]} {
        file delete -- $temporary
        fail "cannot write $path: $message"
    }
    return $path
}

# ------------------------------------------------------------------
# temporary files of ended processes
# ------------------------------------------------------------------
# A signal can end a process between the write of a temporary file and
# its rename, and Tcl cannot catch one. Each process therefore lists in
# build/temporaries/PID every folder it writes temporary files into,
# before the first one, and every command starts by sweeping the
# folders listed by processes that have ended.

# Without /proc no process can be judged, so each counts as running.
proc ::hedrift::ended {pid} {
    return [expr {[file isdirectory /proc/[pid]] && ![file exists /proc/$pid]}]
}

# The temporary files of write_text (.NAME.PID.tmp) in a folder whose
# process has ended
proc ::hedrift::sweep_folder {folder} {
    foreach path [glob -nocomplain -types f -directory $folder .*.tmp] {
        if {[regexp {^\..+\.([1-9][0-9]*)\.tmp$} [file tail $path] -> pid] && [ended $pid]} {
            file delete -- $path
        }
    }
}

# The first write into a folder sweeps it and adds it to the list. The
# list goes when the process calls exit, as no temporary file is left
# open then.
proc ::hedrift::note_folder {folder} {
    variable written
    variable lists
    set list [build temporaries [pid]]
    if {[dict exists $written [list $list $folder]]} {
        return
    }
    sweep_folder $folder
    if {$list ni $lists} {
        file mkdir [file dirname $list]
        trace add execution exit enter [list ::hedrift::drop_list $list]
        lappend lists $list
    }
    set channel [open $list a]
    puts $channel [file normalize $folder]
    close $channel
    dict set written [list $list $folder] 1
}

proc ::hedrift::drop_list {list args} {
    file delete -- $list
}

# Temporary files listed by processes that have ended, and the ngspice
# run folders (build/runs/processPID) those processes left. Another
# command may sweep at the same time, so a list or folder that has
# just gone is passed over.
proc ::hedrift::sweep {} {
    foreach list [glob -nocomplain -types f -directory [build temporaries] *] {
        if {![regexp {^[1-9][0-9]*$} [file tail $list]] || ![ended [file tail $list]]} continue
        if {[catch {read_text $list} text]} {
            if {[file exists $list]} {
                fail $text
            }
            continue
        }
        foreach folder [split $text \n] {
            if {$folder ne "" && [file isdirectory $folder]} {
                sweep_folder $folder
            }
        }
        file delete -- $list
    }
    foreach folder [glob -nocomplain -types d -directory [build runs] process*] {
        if {[regexp {^process([1-9][0-9]*)$} [file tail $folder] -> pid] && [ended $pid]} {
            if {[catch {file delete -force -- $folder} message] && [file exists $folder]} {
                fail "cannot remove the run folder $folder of ended process $pid: $message"
            }
        }
    }
}

# ------------------------------------------------------------------
# numbers
# ------------------------------------------------------------------
# Decimal numbers only. Tcl's own readers also take 0x10, 1_000, Inf
# and NaN, and expr reads 0125 as octal 85, so every number hedrift
# reads from a file, an option or a log passes this pattern first.
proc ::hedrift::is_number {value} {
    set pattern {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    return [expr {[regexp -- $pattern $value] && [string is double -strict $value]
                  && abs($value) <= 1.7976931348623157e308}]
}

# A number with optional bounds (above, atleast, below, atmost),
# returned as written
proc ::hedrift::number {value what args} {
    if {![is_number $value]} {
        fail "$what is not a decimal number: '$value'"
    }
    foreach {bound limit} $args {
        switch -- $bound {
            above   { set good [expr {$value >  $limit}]; set words "above $limit" }
            atleast { set good [expr {$value >= $limit}]; set words "at least $limit" }
            below   { set good [expr {$value <  $limit}]; set words "below $limit" }
            atmost  { set good [expr {$value <= $limit}]; set words "at most $limit" }
            default { fail "unknown bound $bound" }
        }
        if {!$good} {
            fail "$what must be $words: $value"
        }
    }
    return $value
}

# A whole decimal count with a lower bound
proc ::hedrift::count {value what {least 0}} {
    if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
        fail "$what is not a whole decimal number: '$value'"
    }
    return [number $value $what atleast $least]
}

# Supply and temperature of any run, checked before it starts
proc ::hedrift::conditions {vdd temp {where ""}} {
    set prefix [expr {$where eq "" ? "" : "$where: "}]
    number $vdd "${prefix}vdd" above 0
    number $temp "${prefix}temp" above -273.15
    return [list $vdd $temp]
}

# A Tcl dict in a file, with # comment lines
proc ::hedrift::read_dict {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        fail "$path is not a list of names and values"
    }
    return $text
}

# ------------------------------------------------------------------
# CSV files
# ------------------------------------------------------------------
# Rows of a CSV file as dicts by header name. Returns {rows problems}:
# a line that cannot be read or has the wrong field count is a problem
# and gives no row. A missing column or a repeated one fails at once.
proc ::hedrift::csv_rows {path columns what} {
    package require csv
    set field {(?:"(?:[^"]|"")*"|[^",]*)}
    set shape "^${field}(?:,${field})*\$"

    set lines [split [read_text $path] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} {
        fail "$what $path is empty"
    }
    set header [::csv::split [string trimright [lindex $lines 0] \r]]
    set missing [lmap column $columns {expr {$column in $header ? [continue] : $column}}]
    if {[llength $missing]} {
        fail "$what $path lacks the columns [join $missing {, }]"
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        fail "$what $path repeats a column in its header"
    }

    set rows {}
    set problems {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {$line eq "" || ![regexp $shape $line]} {
            lappend problems [list $number "line $number cannot be read: '[string range $line 0 79]'"]
            continue
        }
        set values [::csv::split $line]
        if {[llength $values] != [llength $header]} {
            lappend problems [list $number "line $number has [llength $values] fields, the header [llength $header]"]
            continue
        }
        set row {}
        foreach column $header value $values {
            dict set row $column $value
        }
        lappend rows [list $number $row]
    }
    return [list $rows $problems]
}

proc ::hedrift::corner {name {folder ""}} {
    if {$folder eq ""} {
        set folder [root corners]
    }
    set path [file join $folder $name.tcl]
    if {![regexp {^[A-Za-z0-9_]+$} $name] || ![file exists $path]} {
        fail "unknown corner '$name' (no $name.tcl in [file tail $folder]/)"
    }
    set corner [read_dict $path]
    foreach key {name process vdd temp dvth_p dvth_n grid} {
        if {![dict exists $corner $key]} {
            fail "corner $name lacks $key"
        }
    }
    foreach key {dvth_p dvth_n} {
        number [dict get $corner $key] "corner $name: $key"
    }
    conditions [dict get $corner vdd] [dict get $corner temp] "corner $name"
    check_corner_name $corner $name
    return $corner
}

# Process, supply, temperature and shifts that a corner name gives
# (tt_025C_1v80, ff_n40C_1v95, or tt_025C_1v80_aged_p50_n20 with shifts
# in mV), or "" for a name of another form
proc ::hedrift::corner_name_state {name} {
    if {![regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)(?:_aged_p([0-9]+)_n([0-9]+))?$} $name \
              -> process minus degrees volts hundredths shiftP shiftN]} {
        return ""
    }

    # scan %d reads 025 as decimal, where expr would take it as octal
    scan $degrees %d degrees
    scan $volts %d volts
    scan $hundredths %d hundredths
    set named [dict create process $process temp [expr {$minus eq "n" ? -$degrees : $degrees}] \
                   vdd [expr {$volts + $hundredths / 100.0}] dvth_p 0 dvth_n 0]
    if {$shiftP ne ""} {
        scan $shiftP %d shiftP
        scan $shiftN %d shiftN
        dict set named dvth_p [expr {$shiftP / 1000.0}]
        dict set named dvth_n [expr {$shiftN / 1000.0}]
    }
    return $named
}

# The name line equals the file name, and the process, supply,
# temperature and shifts agree with the name.
proc ::hedrift::check_corner_name {corner file} {
    set name [dict get $corner name]
    if {$name ne $file} {
        fail "corners/$file.tcl names itself $name; the name line must equal the file name"
    }
    set expected [corner_name_state $name]
    if {$expected eq ""} {
        fail "corner name $name is not of the form tt_025C_1v80 or tt_025C_1v80_aged_p50_n20"
    }
    dict for {key value} $expected {
        set actual [dict get $corner $key]
        if {$key eq "process" ? $actual ne $value : abs($actual - $value) > 1e-9} {
            fail "corner $name: $key is $actual, but the name says $value"
        }
    }
}

# read once a run, again when the file's size or time of change moves
proc ::hedrift::cells {} {
    variable cellFile
    set path [root cells sky130_fd_sc_hd.tcl]
    set stamp [list [file size $path] [file mtime $path]]
    if {![info exists cellFile] || [lindex $cellFile 0] ne $stamp} {
        set cells [read_dict $path]
        check_cells $cells
        set cellFile [list $stamp $cells]
    }
    return [lindex $cellFile 1]
}

# when and sdf_cond of a side state, in the state's pin order
proc ::hedrift::state_when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc ::hedrift::state_sdf_cond {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms "$pin == 1'b$level"
    }
    return [join $terms " && "]
}

# Every group holds one side state that sets every other input to 0 or
# 1. A pin with several groups gives each a when and an sdf_cond equal
# to its state's, so that no two groups of a pin share a state.
proc ::hedrift::check_cells {cells} {
    dict for {key cellDef} $cells {
        foreach field {name inputs output function groups ring} {
            if {![dict exists $cellDef $field]} {
                fail "cell $key lacks $field"
            }
        }
        set inputs [dict get $cellDef inputs]
        set counts {}
        set ids {}
        foreach group [dict get $cellDef groups] {
            foreach field {id related sense state} {
                if {![dict exists $group $field]} {
                    fail "cell $key: a group lacks $field"
                }
            }
            set id [dict get $group id]
            if {$id in $ids} {
                fail "cell $key: group $id is given twice"
            }
            lappend ids $id
            set related [dict get $group related]
            if {$related ni $inputs} {
                fail "cell $key group $id: related pin $related is not an input"
            }
            set state [dict get $group state]
            if {[llength $state] % 2} {
                fail "cell $key group $id: state {$state} is not pin and level pairs"
            }
            set others [lsearch -all -inline -exact -not $inputs $related]
            if {[lsort [dict keys $state]] ne [lsort $others] || [llength [dict keys $state]] != [llength $others]} {
                fail "cell $key group $id: state {$state} must set exactly the side inputs {$others}"
            }
            dict for {pin level} $state {
                if {$level ni {0 1}} {
                    fail "cell $key group $id: $pin is $level in its state, not 0 or 1"
                }
            }
            dict incr counts $related
        }
        foreach group [dict get $cellDef groups] {
            set id [dict get $group id]
            set state [dict get $group state]
            if {[dict get $counts [dict get $group related]] == 1} {
                if {[dict exists $group when] || [dict exists $group sdf_cond]} {
                    fail "cell $key group $id: the only group of its pin takes no when or sdf_cond"
                }
                continue
            }
            foreach {field expected} [list when [state_when $state] sdf_cond [state_sdf_cond $state]] {
                if {![dict exists $group $field]} {
                    fail "cell $key group $id: its pin has several groups, so it needs $field \"$expected\""
                }
                if {[dict get $group $field] ne $expected} {
                    fail "cell $key group $id: $field \"[dict get $group $field]\" differs from its state's \"$expected\""
                }
            }
        }
    }
}

proc ::hedrift::cell {key} {
    set cells [cells]
    if {![dict exists $cells $key]} {
        fail "unknown cell $key (known: [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $key]
}

# Tcl's own [file exists] accepts an empty string as a folder on some
# systems, so kit paths go through this check.
proc ::hedrift::require_file {path what} {
    if {$path eq "" || ![file isfile $path]} {
        fail "$what not found: $path"
    }
    return $path
}

# ------------------------------------------------------------------
# stages
# ------------------------------------------------------------------
# A stage without its file fails, so that a lost or misspelt stage
# never leaves its procs out unnoticed.
proc ::hedrift::load_stages {folder names} {
    foreach name $names {
        set path [file join $folder $name.tcl]
        if {![file isfile $path]} {
            fail "stage $name has no file $path"
        }
        uplevel #0 [list source $path]
    }
}

::hedrift::load_stages $::hedrift::lib {
    stress kit nldm models netlist duty edge deck pool grid characterise liberty validate
    calculator sta synth ring ringsim paths sense inverse plant derate pending
}

package provide hedrift 0.1
