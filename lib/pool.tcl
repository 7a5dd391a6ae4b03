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
    variable rejected 0
    variable fatal   ""
    variable total   0
    variable done    0
    variable reported 0
    variable quiet   10
    variable durations {}

    # Seconds a run may give no output before the watchdog ends it. The
    # longest deck of `hedrift characterise -corner tt_025C_1v80` at
    # 7910515 (123 decks, two workers, empty cache) took 8.74 s, the
    # a21oi_2 B1 arc; 300 s is 34 times that, for slower machines and
    # longer decks, because ngspice may print nothing before its end.
    variable silence 300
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
    return [::hedrift::cache [string range $key 0 1] $key.out]
}

# A cache entry holds the measured lines under a header with their
# CRC-32 and length, so that a changed or cut entry is found on read.
proc ::hedrift::pool::cache_text {values} {
    set body ""
    dict for {name value} $values {
        append body "$name = $value\n"
    }
    set bytes [encoding convertto utf-8 $body]
    return "hedrift-cache crc32 [zlib crc32 $bytes] bytes [string length $bytes]\n$body"
}

# Values of a cache entry, or an error naming what is wrong with it
proc ::hedrift::pool::cache_values {path} {
    set text [::hedrift::read_text $path]
    set newline [string first \n $text]
    if {$newline < 0 || ![regexp {^hedrift-cache crc32 ([0-9]+) bytes ([0-9]+)$} \
                              [string range $text 0 [expr {$newline - 1}]] -> crc length]} {
        ::hedrift::fail "cache entry $path has no checksum line"
    }
    set bytes [encoding convertto utf-8 [string range $text [expr {$newline + 1}] end]]
    if {[string length $bytes] != $length || [zlib crc32 $bytes] != $crc} {
        ::hedrift::fail "cache entry $path does not match its checksum"
    }
    # one pattern over all lines, since an entry can hold 400 of them
    set body [string trimright [encoding convertfrom utf-8 $bytes] \n]
    set lines [expr {$body eq "" ? 0 : [llength [split $body \n]]}]
    set number {[+-]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}
    set pairs [regexp -all -inline -line "^(\[a-z_\]\[a-z0-9_\]*) = ($number)\$" $body]
    if {[llength $pairs] != 3 * $lines} {
        ::hedrift::fail "cache entry $path has a garbled line"
    }
    set values {}
    foreach {line name value} $pairs {
        dict set values $name $value
    }
    return $values
}

# ngspice ends a batch run that reaches `quit` with this line
proc ::hedrift::pool::closed {output} {
    set lines [split [string trimright $output] \n]
    return [regexp {^ngspice-[0-9]+ done$} [string trim [lindex $lines end]]]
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
    variable fatal    ""
    variable hits
    variable rejected
    if {$count eq ""} {
        set count $workers
    }
    ::hedrift::count $count workers 1

    set texts [lmap job $jobs {dict get $job text}]
    foreach text $texts job $jobs {
        if {$text eq ""} {
            ::hedrift::fail "job [dict get $job name] has no deck text"
        }
    }
    # a job may come with the hash of its text already made
    set unhashed [lsearch -all -exact [lmap job $jobs {dict exists $job key}] 0]
    set hashes [::hedrift::models::sha256_texts [lmap index $unhashed {lindex $texts $index}]]
    foreach index $unhashed hash $hashes {
        lset jobs $index [dict replace [lindex $jobs $index] key $hash]
    }
    foreach job $jobs {
        set key [dict get $job key]
        set cached [cache_path $key]
        if {[file exists $cached]} {
            if {[catch {cache_values $cached} values]} {
                puts stderr "hedrift: $values; simulating it again"
                incr rejected
            } elseif {![llength [missing $values [dict get $job expect]]]} {
                dict set results [dict get $job name] $values
                incr hits
                continue
            }
        }
        lappend queue $job
    }

    # Run folders belong to this process, so that two runs sharing a
    # build folder never touch each other's decks.
    set spiceinit [::hedrift::root templates spiceinit]
    set wrapper [wrapper_needed $queue]
    set own [::hedrift::build runs process[pid]]
    for {set index 0} {$index < $count} {incr index} {
        set folder [file join $own worker$index]
        file mkdir $folder
        file copy -force $spiceinit [file join $folder .spiceinit]
        if {$wrapper ne ""} {
            file copy -force $wrapper [file join $folder [file tail $wrapper]]
        }
        dict set busy $index ""
    }
    variable quiet
    variable total [llength $queue]
    variable done 0
    variable reported 0
    if {$total >= $quiet} {
        say [format "ngspice: %d decks to run, %d cache hits" $total [expr {[llength $jobs] - $total}]]
    }
    dict for {index job} $busy {
        start $index
    }
    while {[active] && $fatal eq ""} {
        vwait ::hedrift::pool::finished
    }
    if {$fatal ne ""} {
        stop_all
        file delete -force $own
        ::hedrift::fail "ngspice pool stopped: $fatal"
    }
    file delete -force $own

    if {[llength $failures]} {
        ::hedrift::fail "[llength $failures] ngspice run(s) failed:\n[join $failures \n]"
    }
    return $results
}

# The wrapper file when a deck includes it by its bare name
proc ::hedrift::pool::wrapper_needed {jobs} {
    set card "^\\.include [string map {. \\.} [::hedrift::models::wrapper_file]]\\s*\$"
    foreach job $jobs {
        if {[regexp -line -- $card [dict get $job text]]} {
            return [::hedrift::models::wrapper_path]
        }
    }
    return ""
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

# runs still going when the pool stops on an error
proc ::hedrift::pool::stop_all {} {
    variable busy
    variable queue {}
    dict for {index job} $busy {
        if {$job eq "" || ![dict exists $job channel]} continue
        after cancel [dict get $job watch]
        set channel [dict get $job channel]
        catch {exec kill -TERM {*}[pid $channel]}
        catch {close $channel}
        dict set busy $index ""
    }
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
    set folder [::hedrift::build runs process[pid] worker$index]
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
    dict set job started [clock milliseconds]
    dict set job watch [watch $index]
    dict set busy $index $job
    incr runs
    fileevent $channel readable [list ::hedrift::pool::guarded collect_run $index]
}

# ------------------------------------------------------------------
# watchdog
# ------------------------------------------------------------------
# The one limit by time: a run that gives no output for the silence is
# ended and fails, so that a hung ngspice becomes a named failure. It
# never changes a result, because a run ended so is never stored or
# retried.
proc ::hedrift::pool::watch {index} {
    variable silence
    return [after [expr {round($silence * 1000)}] [list ::hedrift::pool::guarded silent_run $index]]
}

# Only the ngspice process is killed, not a process group, so that it
# stays in hedrift's group and an interrupt at the terminal still
# reaches it. The channel is closed without waiting for the process.
proc ::hedrift::pool::silent_run {index} {
    variable busy
    variable silence
    set job [dict get $busy $index]
    set channel [dict get $job channel]
    fileevent $channel readable {}
    catch {exec kill -KILL {*}[pid $channel]}
    catch {dict append job output [read $channel]}
    catch {close $channel}
    dict unset job channel
    dict set busy $index $job
    settle $index $job [list "no output from ngspice for $silence s, ended by the watchdog"] 0
}

# Seconds of silence before a run is ended, or the present value when
# none is given
proc ::hedrift::pool::silence {{seconds ""}} {
    variable silence
    if {$seconds ne ""} {
        set silence [::hedrift::number $seconds "watchdog silence (s)" above 0]
    }
    return $silence
}

# An error inside an event handler would otherwise go to bgerror and
# leave vwait waiting for ever, so it ends the run instead.
proc ::hedrift::pool::guarded {step index} {
    variable fatal
    variable finished
    if {[catch {$step $index} message options]} {
        set fatal "[dict get $options -errorinfo]"
        if {[dict get $options -errorcode] eq "HEDRIFT"} {
            set fatal $message
        }
        incr finished
    }
}

proc ::hedrift::pool::collect_run {index} {
    variable busy
    set job [dict get $busy $index]
    set channel [dict get $job channel]
    set text [read $channel]
    dict append job output $text
    if {![eof $channel]} {
        if {$text ne ""} {
            after cancel [dict get $job watch]
            dict set job watch [watch $index]
        }
        dict set busy $index $job
        return
    }
    after cancel [dict get $job watch]
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    dict unset job channel
    dict set busy $index $job
    set output [dict get $job output]

    # A run counts only when ngspice exited by itself with status 0
    # and printed its closing line; a run ended by a signal may have
    # printed every value, the last one cut.
    set problems {}
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { lappend problems "exit code [lindex $code 2]" }
            CHILDKILLED { lappend problems "ended by signal [lindex $code 2]" }
            default     { lappend problems "ended abnormally: $message" }
        }
    }
    if {![closed $output]} {
        lappend problems "no closing line from ngspice"
    }
    lappend problems {*}[lrange [log_errors $output] 0 2]
    set absent [missing [parse $output] [dict get $job expect]]
    if {[llength $absent]} {
        lappend problems "[llength $absent] measurement(s) missing, first [lindex $absent 0]"
    }
    settle $index $job $problems 1
}

# Stores a good run or keeps the deck of a failed one, then starts the
# next deck on the worker. A job may offer a changed deck for some
# failures (retry 1), which then runs next on this worker.
proc ::hedrift::pool::settle {index job problems retry} {
    variable busy
    variable results
    variable failures
    variable finished
    variable durations
    set name [dict get $job name]
    set deck [dict get $job deck]
    set output [dict get $job output]
    lappend durations [list $name [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]]

    if {$retry && [llength $problems] && [dict exists $job retry]} {
        set again [{*}[dict get $job retry] $job $problems]
        if {$again ne ""} {
            say "hedrift: $name: [lindex $problems 0]; running a changed deck"
            set taken [retry $again]
            if {$taken ne ""} {
                file delete $deck
                dict set busy $index ""
                if {$taken eq "cached"} {
                    progress
                }
                start $index
                incr finished
                return
            }
        }
    }

    if {[llength $problems]} {
        set kept [::hedrift::build runs failed [file tail $deck]]
        file mkdir [file dirname $kept]
        file rename -force $deck $kept
        ::hedrift::write_text [file rootname $kept].log $output
        lappend failures "$name: [join $problems {; }]; deck $kept"
    } else {
        set values [parse $output]
        ::hedrift::write_text [cache_path [dict get $job key]] [cache_text $values]
        dict set results $name $values
        file delete $deck
    }
    dict set busy $index ""
    progress
    start $index
    incr finished
}

proc ::hedrift::pool::say {line} {
    puts stderr $line
}

# A line at each fifth of a call's decks, and none for small calls
proc ::hedrift::pool::progress {} {
    variable total
    variable done
    variable reported
    variable quiet
    incr done
    if {$total < $quiet} return
    set fifth [expr {$done * 5 / $total}]
    if {$fifth > $reported} {
        set reported $fifth
        say [format "ngspice: %d of %d decks done" $done $total]
    }
}

# Takes a changed deck from the cache or queues it first, in place of
# the deck that failed. Returns cached, queued, or nothing.
proc ::hedrift::pool::retry {job} {
    variable queue
    variable results
    variable hits
    if {[dict get $job text] eq ""} {
        return ""
    }
    set key [::hedrift::models::sha256_text [dict get $job text]]
    dict set job key $key
    set cached [cache_path $key]
    if {[file exists $cached] && ![catch {cache_values $cached} values]
            && ![llength [missing $values [dict get $job expect]]]} {
        dict set results [dict get $job name] $values
        incr hits
        return cached
    }
    set queue [linsert $queue 0 $job]
    return queued
}

proc ::hedrift::pool::counts {} {
    variable runs
    variable hits
    variable rejected
    return [dict create runs $runs hits $hits rejected $rejected]
}

# name and seconds of every run since the last reset
proc ::hedrift::pool::durations {} {
    variable durations
    return $durations
}

proc ::hedrift::pool::reset_counts {} {
    variable durations {}
    variable runs 0
    variable hits 0
    variable rejected 0
}

proc ::hedrift::pool::configure {count} {
    variable workers
    set workers [::hedrift::count $count workers 1]
}
