# ------------------------------------------------------------------
# pool.tcl  two-worker ngspice pool with a deck-hash cache
# ------------------------------------------------------------------

namespace eval ::hedrift::pool {
    variable workers 2
    variable queue   {}
    variable busy    {}
    variable results {}
    variable failures {}
    variable finished 0
    variable runs    0
    variable hits    0
}

# Lines of an ngspice log that make its results worthless. A failed
# measure is caught later as a missing value.
proc ::hedrift::pool::log_errors {text} {
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\M|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit}
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- $pattern $line]} {
            lappend found [string range [string trim $line] 0 199]
        }
    }
    return $found
}

# name = value lines; a value that is not a number is left out so that
# the missing name is reported
proc ::hedrift::pool::parse {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [::hedrift::is_number $value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc ::hedrift::pool::cache_path {key} {
    return [::hedrift::build cache [string range $key 0 1] $key.out]
}

# ------------------------------------------------------------------
# run a list of jobs
# ------------------------------------------------------------------
# jobs: list of dicts {name NAME text DECK expect NAMES}. Returns a
# dict name -> {name value ...}. Every job runs or hits the cache, and
# the call fails after all have finished when any of them failed.
proc ::hedrift::pool::run {jobs {count ""}} {
    variable workers
    variable queue    {}
    variable busy     {}
    variable results  {}
    variable failures {}
    variable hits
    if {$count eq ""} {
        set count $workers
    }

    foreach job $jobs {
        set text [dict get $job text]
        set key [::hedrift::models::sha256_text $text]
        dict set job key $key
        set cached [cache_path $key]
        if {[file exists $cached]} {
            set values [parse [::hedrift::read_text $cached]]
            if {![llength [missing $values [dict get $job expect]]]} {
                dict set results [dict get $job name] $values
                incr hits
                continue
            }
        }
        lappend queue $job
    }

    set spiceinit [::hedrift::root templates spiceinit]
    for {set index 0} {$index < $count} {incr index} {
        set folder [::hedrift::build runs worker$index]
        file mkdir $folder
        file copy -force $spiceinit [file join $folder .spiceinit]
        dict set busy $index ""
    }
    dict for {index job} $busy {
        start $index
    }
    while {[active]} {
        vwait ::hedrift::pool::finished
    }

    if {[llength $failures]} {
        ::hedrift::fail "[llength $failures] ngspice run(s) failed:\n[join $failures \n]"
    }
    return $results
}

proc ::hedrift::pool::active {} {
    variable busy
    dict for {index job} $busy {
        if {$job ne ""} {
            return 1
        }
    }
    return 0
}

proc ::hedrift::pool::missing {values expect} {
    set absent {}
    foreach name $expect {
        if {![dict exists $values [string tolower $name]]} {
            lappend absent $name
        }
    }
    return $absent
}

proc ::hedrift::pool::start {index} {
    variable queue
    variable busy
    variable runs
    if {![llength $queue]} {
        dict set busy $index ""
        return
    }
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set folder [::hedrift::build runs worker$index]
    set deck [file join $folder [dict get $job key].sp]
    ::hedrift::write_text $deck [dict get $job text]
    dict set job deck $deck
    dict set job output ""

    # One thread a run; the start-up file of the worker's own folder is
    # the only one read, so HOME plays no part.
    set command [list env SPICE_USERINIT_DIR=$folder OMP_NUM_THREADS=1 \
                     sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh $folder [file tail $deck]]
    set channel [open "|$command" r]
    fconfigure $channel -blocking 0 -translation auto
    dict set job channel $channel
    dict set busy $index $job
    incr runs
    fileevent $channel readable [list ::hedrift::pool::collect $index]
}

proc ::hedrift::pool::collect {index} {
    variable busy
    variable results
    variable failures
    variable finished
    set job [dict get $busy $index]
    set channel [dict get $job channel]
    dict append job output [read $channel]
    if {![eof $channel]} {
        dict set busy $index $job
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set output [dict get $job output]
    set name [dict get $job name]
    set deck [dict get $job deck]

    set problems {}
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            lappend problems "exit code [lindex [dict get $options -errorcode] 2]"
        }
    }
    lappend problems {*}[lrange [log_errors $output] 0 2]
    set values [parse $output]
    set absent [missing $values [dict get $job expect]]
    if {[llength $absent]} {
        lappend problems "[llength $absent] measurement(s) missing, first [lindex $absent 0]"
    }

    if {[llength $problems]} {
        set kept [::hedrift::build runs failed [file tail $deck]]
        file mkdir [file dirname $kept]
        file rename -force $deck $kept
        ::hedrift::write_text [file rootname $kept].log $output
        lappend failures "$name: [join $problems {; }]; deck $kept"
    } else {
        ::hedrift::write_text [cache_path [dict get $job key]] $output
        dict set results $name $values
        file delete $deck
    }
    dict set busy $index ""
    start $index
    incr finished
}

proc ::hedrift::pool::counts {} {
    variable runs
    variable hits
    return [dict create runs $runs hits $hits]
}

proc ::hedrift::pool::reset_counts {} {
    variable runs 0
    variable hits 0
}

proc ::hedrift::pool::configure {count} {
    variable workers
    if {![string is integer -strict $count] || $count < 1} {
        ::hedrift::fail "workers must be a whole number of at least 1: $count"
    }
    set workers $count
}
