# ------------------------------------------------------------------
# models.tcl  kit model cards and aged wrapper devices
# ------------------------------------------------------------------

namespace eval ::hedrift::models {
    # The one place that says how a shift enters each device type.
    # A positive dvth always raises the threshold magnitude, so the
    # PMOS wrapper subtracts it from delvto (its vth0 is negative).
    variable wrappers {
        pmos {kit sky130_fd_pr__pfet_01v8_hvt wrapper hedrift_pfet_01v8_hvt sign -}
        nmos {kit sky130_fd_pr__nfet_01v8     wrapper hedrift_nfet_01v8     sign +}
    }
}

# ------------------------------------------------------------------
# kit folders
# ------------------------------------------------------------------
proc ::hedrift::models::combined {args} {
    return [file join [::hedrift::kit::root] libs.tech combined {*}$args]
}

# ------------------------------------------------------------------
# model cards of a process corner
# ------------------------------------------------------------------
# The .lib section is written out as its .param and .include cards,
# each include with a whole path, because `.lib sky130.lib.spice tt`
# parses every section of the library and costs 8 s a run. A section
# holds only comments, .param, .include and nested .lib cards, and any
# other line fails, so that no card is dropped without notice.
proc ::hedrift::models::section_lines {process {path ""} {within {}}} {
    if {$path eq ""} {
        set path [combined sky130.lib.spice]
    }
    ::hedrift::require_file $path "model library"

    # a whole section is read once a run
    variable sections
    set stamp [list $process [file normalize $path] [file size $path] [file mtime $path]]
    if {![llength $within] && [info exists sections] && [dict exists $sections $stamp]} {
        return [dict get $sections $stamp]
    }
    if {![llength $within]} {
        set lines [section_lines $process $path [list [list $path ""]]]
        dict set sections $stamp $lines
        return $lines
    }
    if {[list $path $process] in $within} {
        ::hedrift::fail "section $process of $path includes itself"
    }
    lappend within [list $path $process]

    set folder [file dirname $path]
    set lines {}
    foreach {number line} [section $path $process] {
        set words [regexp -all -inline {\S+} [string map {\" "" ' ""} $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        switch -- [string tolower [lindex $words 0]]/[llength $words] {
            .lib/3 {
                lappend lines {*}[section_lines [lindex $words 2] \
                                      [file join $folder [lindex $words 1]] $within]
            }
            .include/2 {
                set file [file join $folder [lindex $words 1]]
                if {![file isfile $file]} {
                    ::hedrift::fail "$path line $number: model file not found: $file"
                }
                lappend lines ".include $file"
            }
            default {
                if {[string tolower [lindex $words 0]] ne ".param"} {
                    ::hedrift::fail "$path line $number: section $process: cannot read '[string trim $line]'"
                }
                lappend lines $line
            }
        }
    }
    return $lines
}

# Line numbers and lines between the `.lib PROCESS` card and its
# .endl. A section cut short runs into the next `.lib NAME` card or
# the end of the file, and either fails.
proc ::hedrift::models::section {path process} {
    set body   {}
    set start  0
    set number 0
    foreach line [split [::hedrift::read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set card  [string tolower [lindex $words 0]]
        if {!$start} {
            if {$card eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $process} {
                set start $number
            }
            continue
        }
        if {$card eq ".endl"} {
            if {[llength $words] > 1 && [lindex $words 1] ne $process} {
                ::hedrift::fail "$path line $number: section $process of line $start ends with '[string trim $line]'"
            }
            return $body
        }
        if {$card eq ".lib" && [llength $words] == 2} {
            ::hedrift::fail "$path: section $process of line $start has no .endl before section [lindex $words 1] at line $number"
        }
        lappend body $number $line
    }
    if {$start} {
        ::hedrift::fail "$path: section $process of line $start has no .endl"
    }
    ::hedrift::fail "process $process has no section in $path"
}

proc ::hedrift::models::included_files {lines} {
    set files {}
    foreach line $lines {
        if {[regexp {^\.include\s+"?([^"]+)"?\s*$} $line -> file]} {
            lappend files $file
        }
    }
    return $files
}

# Lines from the first that matches start up to the first after it
# that matches end, both included; empty when there is none.
proc ::hedrift::models::block {text start end} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -- $start $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[llength $lines] > 1 && [regexp -- $end $line]} {
                return [join $lines \n]
            }
        }
    }
    return ""
}

# The `.subckt NAME` block of TEXT up to its .ends. WHAT and PATH
# name the block and the file in errors.
proc ::hedrift::models::subckt {text name what path} {
    set quoted [regsub -all {[][{}()*+?.\\^$|]} $name {\\&}]
    set card "^\\.subckt\\s+$quoted\\s"
    set count [regexp -all -line $card $text]
    if {$count == 0} {
        ::hedrift::fail "$what $name not found in $path"
    }
    if {$count > 1} {
        ::hedrift::fail "$what $name is defined $count times in $path"
    }
    set body [block $text $card {^\.ends}]
    if {$body eq ""} {
        ::hedrift::fail "$what $name in $path has no .ends"
    }
    if {[regexp -all -line {^\.subckt\s} $body] != 1} {
        ::hedrift::fail "$what $name in $path has no .ends before the next .subckt"
    }
    return $body
}

# ------------------------------------------------------------------
# file hashes
# ------------------------------------------------------------------
# Each file is hashed once a run, again only when its size or time
# of change moves.
proc ::hedrift::models::sha256_file {path} {
    variable fileHashes
    ::hedrift::require_file $path "file to hash"
    set stamp [list [file size $path] [file mtime $path]]
    set key [file normalize $path]
    if {![info exists fileHashes] || ![dict exists $fileHashes $key]
            || [lindex [dict get $fileHashes $key] 0] ne $stamp} {
        dict set fileHashes $key [list $stamp [lindex [exec sha256sum $path] 0]]
    }
    return [lindex [dict get $fileHashes $key] 1]
}

proc ::hedrift::models::sha256_text {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# Hashes of many texts by one sha256sum run for each 200 of them
proc ::hedrift::models::sha256_texts {texts} {
    set folder [::hedrift::build runs process[pid] hashes]
    file mkdir $folder
    set hashes {}
    for {set first 0} {$first < [llength $texts]} {incr first 200} {
        set paths {}
        foreach text [lrange $texts $first [expr {$first + 199}]] {
            set path [file join $folder [llength $paths]]
            set channel [open $path w]
            fconfigure $channel -translation lf
            puts -nonewline $channel $text
            close $channel
            lappend paths $path
        }
        set lines [split [string trim [exec sha256sum {*}$paths]] \n]
        if {[llength $lines] != [llength $paths]} {
            ::hedrift::fail "sha256sum gave [llength $lines] hashes for [llength $paths] texts"
        }
        foreach line $lines path $paths {
            if {![regexp {^([0-9a-f]{64})\s+\*?(\S+)$} $line -> hash named] || $named ne $path} {
                ::hedrift::fail "sha256sum line not understood: $line"
            }
            lappend hashes $hash
        }
        file delete {*}$paths
    }
    return $hashes
}

# ------------------------------------------------------------------
# wrapper devices
# ------------------------------------------------------------------
proc ::hedrift::models::wrapper_name {type} {
    variable wrappers
    if {![dict exists $wrappers $type]} {
        ::hedrift::fail "unknown device type $type (pmos or nmos)"
    }
    return [dict get $wrappers $type wrapper]
}

proc ::hedrift::models::kit_device {type} {
    variable wrappers
    return [dict get $wrappers $type kit]
}

# Each wrapper is the kit subcircuit with one more instance parameter,
# dvth, added to the delvto expression with the sign of its type.
proc ::hedrift::models::wrapper_text {{path ""}} {
    variable wrappers
    if {$path eq ""} {
        set path [combined continuous models_fet.spice]
    }
    ::hedrift::require_file $path "kit model file"

    # the kit file is long, so its wrappers are made once a run
    variable wrapperTexts
    set stamp [list [file normalize $path] [file size $path] [file mtime $path]]
    if {[info exists wrapperTexts] && [dict exists $wrapperTexts $stamp]} {
        return [dict get $wrapperTexts $stamp]
    }
    set text [::hedrift::read_text $path]

    set out "* hedrift wrapper devices, generated by hedrift from\n* $path\n"
    foreach type {nmos pmos} {
        set kit     [dict get $wrappers $type kit]
        set wrapper [dict get $wrappers $type wrapper]
        set sign    [dict get $wrappers $type sign]
        set body [subckt $text $kit subcircuit $path]

        # header and parameter
        if {![regsub "^\\.subckt\\s+$kit\\s" $body ".subckt $wrapper " body]} {
            ::hedrift::fail "cannot rename $kit"
        }
        if {[regsub -all {(?n)^\.param\s} $body {.param dvth = 0 } body] != 1} {
            ::hedrift::fail "$kit: expected exactly one .param card"
        }

        # delvto gets the shift
        set count [regsub -all {(?n)^(\+\s*delvto\s*=\s*)\{(.*)\}\s*$} $body "\\1{\\2 ${sign} dvth}" body]
        if {$count != 1} {
            ::hedrift::fail "$kit: expected exactly one delvto expression, found $count"
        }
        append out "\n$body\n"
    }
    dict set wrapperTexts $stamp $out
    return $out
}

proc ::hedrift::models::wrapper_file {} {
    return hedrift_wrappers.spice
}

# The file is read back only when its size or time of change differs
# from the last write, so a hand edit is still written over.
proc ::hedrift::models::wrapper_path {} {
    variable wrapperStamp
    set path [::hedrift::build models [wrapper_file]]
    set text [wrapper_text]
    set stamp [expr {[file exists $path] ? [list $path [file size $path] [file mtime $path] $text] : ""}]
    if {[info exists wrapperStamp] && $stamp eq $wrapperStamp} {
        return $path
    }
    if {![file exists $path] || [::hedrift::read_text $path] ne $text} {
        ::hedrift::write_text $path $text
    }
    set wrapperStamp [list $path [file size $path] [file mtime $path] $text]
    return $path
}
