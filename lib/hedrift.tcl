# ------------------------------------------------------------------
# hedrift.tcl  package hedrift, shared helpers and stage loader
# ------------------------------------------------------------------
package require Tcl 8.6

namespace eval ::hedrift {
    variable lib  [file normalize [file dirname [info script]]]
    variable root [file dirname $lib]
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

proc ::hedrift::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# finite numbers only: Tcl also takes Inf and NaN as doubles
proc ::hedrift::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value
                  && abs($value) <= 1.7976931348623157e308}]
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

proc ::hedrift::corner {name} {
    set path [root corners $name.tcl]
    if {![file exists $path]} {
        fail "unknown corner $name (no [file tail $path] in corners/)"
    }
    set corner [read_dict $path]
    foreach key {name process vdd temp dvth_p dvth_n grid} {
        if {![dict exists $corner $key]} {
            fail "corner $name lacks $key"
        }
    }
    foreach key {vdd temp dvth_p dvth_n} {
        if {![is_number [dict get $corner $key]]} {
            fail "corner $name: $key is not a number"
        }
    }
    return $corner
}

proc ::hedrift::cells {} {
    return [read_dict [root cells sky130_fd_sc_hd.tcl]]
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
foreach stage {stress kit nldm models netlist deck pool measure grid characterise liberty validate calculator sta synth} {
    set path [file join $::hedrift::lib $stage.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset -nocomplain stage path

package provide hedrift 0.1
