# ------------------------------------------------------------------
# cli.test  command table, parser, help and error numbers
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(HEDRIFT_BUILD) [file join $root build tests cli]
file delete -force $::env(HEDRIFT_BUILD)
set outDir $::env(HEDRIFT_BUILD)
set bin [file join $root bin hedrift]

# The table and procs of bin/hedrift without its last line, which
# runs the command line and exits.
set text [::hedrift::read_text $bin]
set last [string last "\nexit \[::hedrift::cli::main \$argv\]" $text]
if {$last < 0} {
    error "bin/hedrift does not end in its call of ::hedrift::cli::main"
}
set saved [info script]
info script $bin
eval [string range $text 0 $last]
info script $saved
set commands $::hedrift::cli::commands

# bin/hedrift in a build folder of its own. Returns {STATUS STDOUT
# STDERR RAN}, where RAN is 1 when a runs or cache folder was made.
proc hedrift {folder args} {
    set build [file join $::outDir $folder]
    file delete -force $build
    set out [file join $::outDir $folder.stdout]
    set err [file join $::outDir $folder.stderr]
    file mkdir $::outDir
    set saved $::env(HEDRIFT_BUILD)
    set ::env(HEDRIFT_BUILD) $build
    set status [catch {exec [info nameofexecutable] $::bin {*}$args > $out 2> $err} message options]
    set ::env(HEDRIFT_BUILD) $saved
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "bin/hedrift did not run: $message"
        }
        set status [lindex $code 2]
    }
    set ran [expr {[llength [glob -nocomplain -types d [file join $build runs] [file join $build cache]]] > 0}]
    return [list $status [string trimright [::hedrift::read_text $out]] \
                 [string trimright [::hedrift::read_text $err]] $ran]
}

# Options of the parser, or {NUMBER MESSAGE} of a refusal
proc parsed {name arguments} {
    if {[catch {::hedrift::cli::parse $name $arguments} result options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] ne {HEDRIFT CLI}} {
            return -options $options $result
        }
        return [list [lindex $code 2] $result]
    }
    return $result
}

# Key and flag names of an entry, without the dash
proc entry_names {name} {
    set entry [dict get $::commands $name]
    set names {}
    foreach {key type default need} [dict get $entry keys] {
        lappend names [string range $key 1 end]
    }
    foreach flag [dict get $entry flags] {
        lappend names [string range $flag 1 end]
    }
    return $names
}

set delay {-cell clkinv_8 -arc A-Y -edge rise -dvth_p 0.04 -dvth_n 0.01 -vdd 1.8 -temp 25 -slew 0.1 -load 0.01}

# ------------------------------------------------------------------
# table
# ------------------------------------------------------------------
test cli-table-form {every entry holds a summary, key rows of four fields and flags} -body {
    set faults {}
    dict for {name entry} $commands {
        if {[lsort [dict keys $entry]] ne {flags keys summary}} {
            lappend faults "$name: fields [dict keys $entry]"
            continue
        }
        if {[string trim [dict get $entry summary]] eq "" || [llength [split [dict get $entry summary] \n]] != 1} {
            lappend faults "$name: summary is not one line"
        }
        if {[llength [dict get $entry keys]] % 4} {
            lappend faults "$name: key rows are not of four fields"
            continue
        }
        foreach {key type default need} [dict get $entry keys] {
            if {![regexp {^-[a-z][a-z0-9_]*$} $key]} {
                lappend faults "$name: key $key"
            }
            if {[info commands ::hedrift::cli::type::[lindex $type 0]] eq ""} {
                lappend faults "$name: $key has no check for type $type"
            }
            if {$need ni {required optional}} {
                lappend faults "$name: $key is $need"
            }
            if {$need eq "required" && $default ne ""} {
                lappend faults "$name: required $key has the default $default"
            }
            if {$need eq "optional" && $default ne ""
                && [catch {::hedrift::cli::check_type $type $default $key} message]} {
                lappend faults "$name: default of $key fails its type: $message"
            }
        }
        foreach flag [dict get $entry flags] {
            if {![regexp {^-[a-z][a-z0-9_]*$} $flag]} {
                lappend faults "$name: flag $flag"
            }
        }
        set names [entry_names $name]
        if {[llength [lsort -unique $names]] != [llength $names]} {
            lappend faults "$name: a name stands twice"
        }
    }
    set faults
} -result {}

test cli-table-commands {the present commands have entries} -body {
    lmap name {build grid characterise netlists gate dcalc map delay} {
        if {[dict exists $commands $name]} continue
        set name
    }
} -result {}

test cli-table-procs {every entry has its proc, taking options, and every proc its entry} -body {
    set procs [lsort [lmap command [info commands ::hedrift::cli::command::*] {namespace tail $command}]]
    set faults {}
    if {$procs ne [lsort [dict keys $commands]]} {
        lappend faults "procs {$procs} against entries {[lsort [dict keys $commands]]}"
    }
    foreach name [dict keys $commands] {
        if {$name in $procs && [info args ::hedrift::cli::command::$name] ne "options"} {
            lappend faults "$name takes [info args ::hedrift::cli::command::$name]"
        }
    }
    set faults
} -result {}

test cli-table-reads {each proc reads exactly the keys and flags of its entry} -body {
    set faults {}
    dict for {name entry} $commands {
        set body [info body ::hedrift::cli::command::$name]
        set read [lsort -unique [lmap {match word} [regexp -all -inline -- {dict get \$options (\w+)} $body] {set word}]]
        set names [lsort [entry_names $name]]
        foreach word $read {
            if {$word ni $names} {
                lappend faults "$name reads $word, which its entry lacks"
            }
        }
        foreach word $names {
            if {$word ni $read} {
                lappend faults "$name never reads $word of its entry"
            }
        }

        # options a proc hands on to another command
        foreach {match other keys} [regexp -all -inline -- {parse (\w+) \[list ([^\]]*)} $body] {
            foreach key [regexp -all -inline -- {-\w+} $keys] {
                if {[string range $key 1 end] ni [entry_names $other]} {
                    lappend faults "$name hands $key to $other, whose entry lacks it"
                }
            }
        }
    }
    set faults
} -result {}

test cli-table-errors {error numbers are three digits, each once, with exit 1 or 2} -body {
    set numbers {}
    set faults {}
    foreach {number exit kind} $::hedrift::cli::errors {
        if {![regexp {^[0-9]{3}$} $number] || $number in $numbers} {
            lappend faults "number $number"
        }
        if {$exit ni {1 2}} {
            lappend faults "$number exits $exit"
        }
        lappend numbers $number
    }
    list $numbers $faults
} -result {{001 002 003 004 005 006 007} {}}

# ------------------------------------------------------------------
# help
# ------------------------------------------------------------------
test cli-help-list {hedrift help lists every command with its summary and exits 0} -body {
    lassign [hedrift help help] status output errors ran
    set missing {}
    dict for {name entry} $commands {
        set summary [regsub -all {\W} [dict get $entry summary] {\\&}]
        if {![regexp -line -- "^\\s+$name\\s+$summary\$" $output]} {
            lappend missing $name
        }
    }
    list $status $missing $errors $ran
} -result {0 {} {} 0}

test cli-help-bare {hedrift with no arguments prints the list on stderr and exits 2} -body {
    lassign [hedrift bare] status output errors ran
    list $status $output [expr {$errors eq [lindex [hedrift help help] 1]}] $ran
} -result {2 {} 1 0}

test cli-help-command {hedrift help COMMAND shows its summary and every key and flag, and exits 0} -body {
    set faults {}
    dict for {name entry} $commands {
        lassign [hedrift help_$name help $name] status output errors ran
        if {$status != 0 || $errors ne "" || $ran} {
            lappend faults "$name: status $status, stderr '$errors'"
        }
        if {[string first [dict get $entry summary] $output] < 0} {
            lappend faults "$name: no summary"
        }
        foreach word [entry_names $name] {
            if {![regexp -- "(^|\[\\s?\])-${word}(\[\\s?\]|\$)" $output]} {
                lappend faults "$name: no -$word"
            }
        }

        # required keys bare on the usage lines, the rest in ?...?
        regexp {usage:.*?\n\n} "$output\n\n" usage
        foreach {key type default need} [dict get $entry keys] {
            set optional [regexp -- "\\?$key \[^?\]+\\?" $usage]
            if {$optional != ($need eq "optional")} {
                lappend faults "$name: $key shown as [expr {$optional ? "optional" : "required"}]"
            }
        }
    }
    set faults
} -result {}

test cli-help-delay {the usage of delay lists -workers, which the old usage left out} -body {
    lassign [hedrift help_delay help delay] status output
    list $status [regexp {\?-workers N\?} $output] [regexp -line {^  -workers .*default 2$} $output]
} -result {0 1 1}

test cli-help-unknown {hedrift help NOSUCH is error 001 and exits 2} -body {
    hedrift help_unknown help nosuch
} -match glob -result {2 {} {hedrift-001: unknown command 'nosuch' (commands: build grid *)} 0}

test cli-help-two {hedrift help with two names is error 002} -body {
    hedrift help_two help grid delay
} -result {1 {} {hedrift-002: unknown option: delay (help takes one command name)} 0}

# ------------------------------------------------------------------
# numbered errors
# ------------------------------------------------------------------
test cli-error-001 {an unknown command is error 001 and exits 2} -body {
    hedrift unknown nosuch -corner tt_025C_1v80
} -match glob -result {2 {} {hedrift-001: unknown command 'nosuch' (commands: *)} 0}

test cli-error-002 {an unknown option, or a word that is no option, is error 002} -body {
    list [hedrift option grid -corner tt_025C_1v80 -colour red] [hedrift word build 2]
} -result {{1 {} {hedrift-002: unknown option: -colour (options: -corner -cells -workers)} 0} {1 {} {hedrift-002: unknown option: 2 (options: -workers)} 0}}

test cli-error-003 {an option given twice is error 003} -body {
    hedrift twice netlists -corner tt_025C_1v80 -corner tt_025C_1v40
} -result {1 {} {hedrift-003: option -corner given twice} 0}

test cli-error-004 {an option without its value, at the end or before a key, is error 004} -body {
    list [hedrift end delay {*}$delay -when] [hedrift before delay {*}[lreplace $delay 5 5]]
} -result {{1 {} {hedrift-004: option -when has no value} 0} {1 {} {hedrift-004: option -edge has no value} 0}}

test cli-error-005 {a missing required key is error 005, naming the key} -body {
    list [hedrift required grid -cells clkinv_8] [hedrift required delay {*}[lrange $delay 0 13]]
} -result {{1 {} {hedrift-005: grid needs -corner} 0} {1 {} {hedrift-005: delay needs -slew} 0}}

test cli-error-006 {a value of the wrong type is error 006, for every type in the table} -body {
    list [hedrift corner grid -corner tt_999C_9v99] \
         [hedrift corners gate -corner {tt_025C_1v80 nokit_025C_1v80}] \
         [hedrift cells netlists -corner tt_025C_1v80 -cells {clkinv_8 nokit_1}] \
         [hedrift number delay {*}[lreplace $delay 11 11 1,8]] \
         [hedrift count characterise -corner tt_025C_1v80 -workers 0x2] \
         [hedrift least build -workers 0] \
         [hedrift word delay {*}[lreplace $delay 3 3 {A Y}]] \
         [hedrift edge delay {*}[lreplace $delay 5 5 sideways]]
} -match glob -result {{1 {} {hedrift-006: unknown corner 'tt_999C_9v99' (no tt_999C_9v99.tcl in corners/)} 0} {1 {} {hedrift-006: unknown corner 'nokit_025C_1v80' *} 0} {1 {} {hedrift-006: unknown cell nokit_1 *} 0} {1 {} {hedrift-006: -vdd is not a decimal number: '1,8'} 0} {1 {} {hedrift-006: -workers is not a whole decimal number: '0x2'} 0} {1 {} {hedrift-006: -workers must be at least 1: 0} 0} {1 {} {hedrift-006: -arc takes one word, not 'A Y'} 0} {1 {} {hedrift-006: -edge must be rise or fall, not 'sideways'} 0}}

test cli-error-007 {a hedrift error in the run keeps its message under 007} -body {
    list [hedrift run delay {*}[lreplace $delay 3 3 AY]] [hedrift cold delay {*}[lreplace $delay 13 13 -300]]
} -result {{1 {} {hedrift-007: arc must be written INPUT-OUTPUT (e.g. A-Y), not 'AY'} 0} {1 {} {hedrift-007: temp must be above -273.15: -300} 0}}

test cli-error-internal {an internal error stays one line with its trace in the build folder, exit 1} -body {
    set folder [file join $outDir internal]
    file delete -force $folder
    set saved $::env(HEDRIFT_BUILD)
    set ::env(HEDRIFT_BUILD) $folder
    set code [catch {exec [info nameofexecutable] [case_path internal_error.tcl]} output options]
    set ::env(HEDRIFT_BUILD) $saved
    list $code [lindex [dict get $options -errorcode] end] [lindex [split $output \n] 0] \
         [file exists [file join $folder hedrift-error.log]]
} -result {1 1 {hedrift: internal error: query broke on purpose} 1}

# ------------------------------------------------------------------
# output paths that are folders
# ------------------------------------------------------------------
# An empty folder, made afresh, for -out
proc out_folder {name} {
    set folder [file join $::outDir $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Temporary files of write_text left in a folder
proc temporary_files {folder} {
    lsort [glob -nocomplain -tails -directory $folder .*.tmp *.tmp]
}

test cli-ringsim-out-folder {ringsim refuses a folder as -out before any ngspice run} -body {
    set folder [out_folder ringsim_out]
    lassign [hedrift ringsim_folder ringsim -rings [case_path ringsim_ring3.tcl] -corner tt_025C_1v80 \
                 -dvth_p 0.05 -dvth_n 0.02 -stress_voltage 2.0 -stress_temp 125 -out $folder -workers 1] \
        status out err ran
    list $status $out $err $ran [string match *ngspice:* $out$err] [glob -nocomplain -directory $folder * .*.tmp]
} -result [list 1 {} "hedrift-007: -out [file join $outDir ringsim_out] is a folder, not a file" 0 0 {}]

test cli-derate-out-folder {derate refuses a folder as -out before any ngspice run} -body {
    set folder [out_folder derate_out]
    lassign [hedrift derate_folder derate -law [case_path law_example.txt] -schedule {constant 1.8 25 1} \
                 -out $folder -workers 1] status out err ran
    list $status $out $err $ran [string match *ngspice:* $out$err] [glob -nocomplain -directory $folder * .*.tmp]
} -result [list 1 {} "hedrift-007: -out [file join $outDir derate_out] is a folder, not a file" 0 0 {}]

# ------------------------------------------------------------------
# values checked before any run
# ------------------------------------------------------------------
# ringsim of the three-stage case ring at one stress temperature, with
# a file as -out, or a folder, which stops a value that passes before
# any run
proc ringsim_at {folder temp out} {
    if {$out eq "folder"} {
        set out [out_folder ${folder}_out]
    } else {
        set out [file join $::outDir $folder.csv]
    }
    lassign [hedrift $folder ringsim -rings [case_path ringsim_ring3.tcl] -corner tt_025C_1v80 \
                 -dvth_p 0.05 -dvth_n 0.02 -stress_voltage 2.0 -stress_temp $temp -out $out -workers 1] \
        status output errors ran
    list $status [string map [list $::outDir OUT] $errors] $ran [string match *ngspice:* $output$errors] \
        [file exists [file join $::outDir $folder.csv]]
}

# inverse with planted pairs and a law file, or a missing one, which
# stops a value that passes before any run
proc inverse_at {folder law args} {
    if {$law eq "missing"} {
        set law [file join $::outDir no_law.txt]
    } else {
        set law [case_path law_example.txt]
    }
    lassign [hedrift $folder inverse -law $law -workers 1 {*}$args] status output errors ran
    list $status [string map [list $::outDir OUT] $errors] $ran [string match *ngspice:* $output$errors]
}

test cli-ringsim-stress-temp {ringsim refuses a stress temperature outside the stress model's limits before any run} -body {
    list [ringsim_at temp_cold -300 file] [ringsim_at temp_hot 500 file]
} -result {{1 {hedrift-006: -stress_temp must be above -273.15: -300} 0 0 0} {1 {hedrift-006: -stress_temp must be at most 400: 500} 0 0 0}}

test cli-ringsim-stress-temp-limits {stress temperatures just inside and just past both limits} -body {
    lmap {name temp} {temp_zero -273.15 temp_above -273.149 temp_top 400 temp_past 400.001} {
        ringsim_at $name $temp folder
    }
} -result [list \
    {1 {hedrift-006: -stress_temp must be above -273.15: -273.15} 0 0 0} \
    {1 {hedrift-007: -out OUT/temp_above_out is a folder, not a file} 0 0 0} \
    {1 {hedrift-007: -out OUT/temp_top_out is a folder, not a file} 0 0 0} \
    {1 {hedrift-006: -stress_temp must be at most 400: 400.001} 0 0 0}]

# ringsim of the three-stage case ring at one stress voltage with a
# folder as -out, which stops a value that passes before any run
proc ringsim_volts {folder volts} {
    set out [out_folder ${folder}_out]
    lassign [hedrift $folder ringsim -rings [case_path ringsim_ring3.tcl] -corner tt_025C_1v80 \
                 -dvth_p 0.05 -dvth_n 0.02 -stress_voltage $volts -stress_temp 125 -out $out -workers 1] \
        status output errors ran
    list $status [string map [list $::outDir OUT] $errors] $ran [string match *ngspice:* $output$errors]
}

test cli-ringsim-stress-voltage-limits {stress voltages just inside and just past both limits of the stress model} -body {
    lmap {name volts} {volts_zero 0 volts_above 0.001 volts_top 10 volts_past 10.001 volts_eleven 11} {
        ringsim_volts $name $volts
    }
} -result [list \
    {1 {hedrift-006: -stress_voltage must be above 0: 0} 0 0} \
    {1 {hedrift-007: -out OUT/volts_above_out is a folder, not a file} 0 0} \
    {1 {hedrift-007: -out OUT/volts_top_out is a folder, not a file} 0 0} \
    {1 {hedrift-006: -stress_voltage must be at most 10: 10.001} 0 0} \
    {1 {hedrift-006: -stress_voltage must be at most 10: 11} 0 0}]

test cli-inverse-planted {inverse refuses a -planted other than fixed or a count of at least 1 before any run} -body {
    lmap {name value} {planted_zero 0 planted_negative -1 planted_fraction 2.5 planted_word Fixed} {
        inverse_at $name law -planted $value
    }
} -result [list \
    {1 {hedrift-006: -planted must be fixed or a whole number of at least 1, not '0'} 0 0} \
    {1 {hedrift-006: -planted must be fixed or a whole number of at least 1, not '-1'} 0 0} \
    {1 {hedrift-006: -planted must be fixed or a whole number of at least 1, not '2.5'} 0 0} \
    {1 {hedrift-006: -planted must be fixed or a whole number of at least 1, not 'Fixed'} 0 0}]

test cli-inverse-seed {inverse refuses a seed past the generator's modulus before any run} -body {
    inverse_at seed_past law -planted 3 -seed 2147483647
} -result {1 {hedrift-007: inverse: seed must be below 2147483647: 2147483647} 0 0}

test cli-inverse-planted-accepted {-planted 1, fixed and the highest seed pass on to the law file, read before any run} -body {
    list [inverse_at planted_one missing -planted 1] [inverse_at planted_fixed missing -planted fixed] \
         [inverse_at seed_top missing -planted 3 -seed 2147483646]
} -result [list \
    {1 {hedrift-007: file not found or unreadable: OUT/no_law.txt} 0 0} \
    {1 {hedrift-007: file not found or unreadable: OUT/no_law.txt} 0 0} \
    {1 {hedrift-007: file not found or unreadable: OUT/no_law.txt} 0 0}]

# ------------------------------------------------------------------
# files of the command line read before any run
# ------------------------------------------------------------------
test cli-ringsim-second-ring-cut {ringsim refuses a cut second ring before the first ring runs} -body {
    set out [file join $outDir ring_cut.csv]
    lassign [hedrift ring_cut ringsim -rings [list [case_path ringsim_ring3.tcl] [case_path ring_cut.tcl]] \
                 -corner tt_025C_1v80 -dvth_p 0.05 -dvth_n 0.02 -stress_voltage 2.0 -stress_temp 125 \
                 -out $out -workers 1] status output errors ran
    list $status $output [string map [list [case_path {}] CASES] $errors] $ran \
        [string match *ngspice:* $output$errors] [file exists $out]
} -result {1 {} {hedrift-007: CASES/ring_cut.tcl: no closing 'end' line, the description may be cut short} 0 0 0}

test cli-inverse-second-file-garbled {inverse refuses a garbled second frequency file before any run} -body {
    lassign [hedrift frequencies_garbled inverse -law [case_path law_example.txt] -workers 1 \
                 -frequencies [list [case_path inverse_frequencies_good.csv] [case_path ringsim_frequencies_garbled.csv]]] \
        status output errors ran
    list $status $output [string map [list [case_path {}] CASES] $errors] $ran [string match *ngspice:* $output$errors]
} -result {1 {} {hedrift-007: frequency file CASES/ringsim_frequencies_garbled.csv, line 2: fresh_frequency is not a decimal number: '1234.5.0'} 0 0}

test cli-inverse-other-rings {inverse refuses a frequency file of rings outside its set before any run} -body {
    lassign [hedrift frequencies_other inverse -law [case_path law_example.txt] -workers 1 \
                 -frequencies [case_path ringsim_frequencies_good.csv]] status output errors ran
    list $status $output [string map [list [case_path {}] CASES] $errors] $ran [string match *ngspice:* $output$errors]
} -result {1 {} {hedrift-007: CASES/ringsim_frequencies_good.csv measures ring_nand3_1, which is not a ring of the inverse set (inverse_clkinv_8, inverse_nand3_1, inverse_nand3_clkinv_load, inverse_nand3_load, inverse_o211ai_1, inverse_o211ai_clkinv, inverse_xnor2_1)} 0 0}

test cli-inverse-projection-voltages {inverse refuses files at fewer stress voltages than the projection needs before any run} -body {
    set good [case_path inverse_frequencies_good.csv]
    lassign [hedrift frequencies_two inverse -law [case_path law_example.txt] -workers 1 \
                 -frequencies [list $good $good]] status output errors ran
    list $status $output $errors $ran [string match *ngspice:* $output$errors]
} -result {1 {} {hedrift-007: inverse: the projection needs frequency files at 3 or more stress voltages, not 1} 0 0}

test cli-write-text-folder {write_text refuses a folder and leaves no temporary file beside it or in it} -body {
    set parent [out_folder write_parent]
    set folder [file join $parent target]
    file mkdir $folder
    set code [catch {::hedrift::write_text $folder "text\n"} message]
    list $code $message [temporary_files $folder] [temporary_files $parent] [file isdirectory $folder]
} -result [list 1 "cannot write [file join $outDir write_parent target]: it is a folder" {} {} 1]

test cli-write-text-file {write_text writes a file and leaves no temporary file} -body {
    set parent [out_folder write_file]
    set path [::hedrift::write_text [file join $parent data.csv] "a,b\n"]
    list [::hedrift::read_text $path] [temporary_files $parent]
} -result [list "a,b\n" {}]

# ------------------------------------------------------------------
# temporary files of ended processes
# ------------------------------------------------------------------
# the pid of a shell that has exited
proc ended_pid {} {
    return [exec sh -c {echo $$}]
}

# Files of a folder, the pids shown as DEAD, LIVE and CHILD
proc files_in {folder pids} {
    set names [glob -nocomplain -tails -types {f d} -directory $folder * .*]
    lsort [string map $pids [lsearch -all -inline -not -regexp $names {^\.\.?$}]]
}

test cli-sweep-folder {a sweep removes the temporary files of ended processes and leaves those of running ones and names without a pid} -body {
    set folder [out_folder sweep_folder]
    set dead [ended_pid]
    foreach name [list .a.lib.$dead.tmp .b.csv.[pid].tmp .c.tmp .d.lib.tmp .e.lib.x$dead.tmp \
                      .f.lib.0$dead.tmp g.lib.$dead.tmp .h.lib.$dead.tmp.x] {
        close [open [file join $folder $name] w]
    }
    ::hedrift::sweep_folder $folder
    files_in $folder [list $dead DEAD [pid] LIVE]
} -result {.b.csv.LIVE.tmp .c.tmp .d.lib.tmp .e.lib.xDEAD.tmp .f.lib.0DEAD.tmp .h.lib.DEAD.tmp.x g.lib.DEAD.tmp}

# A child process killed by SIGTERM half way through write_text, then
# a refused delay command in the same build folder
test cli-sweep-killed {a write ended by SIGTERM leaves its temporary file, and the next command removes it and the process's run folder} -setup {
    set build [file join $outDir sweep_killed]
    file delete -force $build
    set folder [file join $build lib ondemand]
    file mkdir $folder [file join $build runs process[pid]]
    close [open [file join $folder .kept.lib.[pid].tmp] w]
    set saved $::env(HEDRIFT_BUILD)
    set ::env(HEDRIFT_BUILD) $build
} -body {
    catch {exec [info nameofexecutable] [case_path write_killed.tcl] [file join $folder hedrift_x.lib]} message options
    lassign [dict get $options -errorcode] kind child signal
    set pids [list $child CHILD [pid] LIVE]
    set killed [list $kind $signal [file size [file join $folder .hedrift_x.lib.$child.tmp]] [files_in $folder $pids] \
                    [files_in [file join $build temporaries] $pids] [files_in [file join $build runs] $pids]]

    set code [catch {exec [info nameofexecutable] $bin delay -cell clkinv_8} message]
    list $killed [list $code $message [files_in $folder $pids] [files_in [file join $build temporaries] $pids] \
                      [files_in [file join $build runs] $pids]]
} -cleanup {
    set ::env(HEDRIFT_BUILD) $saved
    file delete -force $build
} -result {{CHILDKILLED SIGTERM 8192 {.hedrift_x.lib.CHILD.tmp .kept.lib.LIVE.tmp} CHILD {processCHILD processLIVE}} {1 {hedrift-005: delay needs -arc} .kept.lib.LIVE.tmp {} processLIVE}}

test cli-sweep-list-dropped {a command that writes and ends normally leaves no list of its folders} -setup {
    set build [file join $outDir sweep_list]
    file delete -force $build
    set saved $::env(HEDRIFT_BUILD)
    set ::env(HEDRIFT_BUILD) $build
} -body {
    exec [info nameofexecutable] $bin netlists -corner tt_025C_1v80 -cells clkinv_8
    list [llength [glob -nocomplain -directory [file join $build netlists tt_025C_1v80] -types f *]] \
         [file isdirectory [file join $build temporaries]] [glob -nocomplain -directory [file join $build temporaries] *]
} -cleanup {
    set ::env(HEDRIFT_BUILD) $saved
    file delete -force $build
} -result {1 1 {}}

# ------------------------------------------------------------------
# built list
# ------------------------------------------------------------------
# bin/hedrift COMMAND with HEDRIFT_BUILT naming a list of no corner
proc empty_built {command} {
    set path [::hedrift::write_text [file join $::outDir empty_built.tcl] "# no corner is built\n"]
    set ::env(HEDRIFT_BUILT) $path
    try {
        lassign [hedrift empty_$command $command] status output errors ran
    } finally {
        unset ::env(HEDRIFT_BUILT)
    }
    list $status $output [string map [list $path EMPTY] $errors] $ran
}

test cli-built-gate {gate with an empty built list fails, as no corner was checked} -body {
    empty_built gate
} -result {1 {} {hedrift-007: no corner was checked, because EMPTY lists none} 0}

test cli-built-dcalc {dcalc with an empty built list fails, as no corner was checked} -body {
    empty_built dcalc
} -result {1 {} {hedrift-007: no corner was checked, because EMPTY lists none} 0}

test cli-built-map {map with an empty built list fails, as no corner was checked} -body {
    empty_built map
} -result {1 {} {hedrift-007: no corner was checked, because EMPTY lists none} 0}

test cli-built-chosen {the corners given stand, else those of the list HEDRIFT_BUILT names} -setup {
    set ::env(HEDRIFT_BUILT) [::hedrift::write_text [file join $outDir one_built.tcl] "tt_025C_1v80 {clkinv_8}\n"]
} -body {
    list [::hedrift::cli::chosen_corners ""] [::hedrift::cli::chosen_corners {ff_n40C_1v95}] \
         [::hedrift::validate::built_cells tt_025C_1v80]
} -cleanup {
    unset ::env(HEDRIFT_BUILT)
} -result {tt_025C_1v80 ff_n40C_1v95 clkinv_8}

# ------------------------------------------------------------------
# built list read by build
# ------------------------------------------------------------------
# build with HEDRIFT_BUILT naming a list of the test's own; returns
# the status, the error with the list's folder left out, whether a run
# or cache folder was made and whether any netlist was written
proc build_with {name text} {
    set path [::hedrift::write_text [file join $::outDir $name.tcl] $text]
    set ::env(HEDRIFT_BUILT) $path
    try {
        lassign [hedrift $name build -workers 1] status output errors ran
    } finally {
        unset ::env(HEDRIFT_BUILT)
    }
    set netlists [file exists [file join $::outDir $name netlists]]
    list $status $output $errors $ran $netlists
}

test cli-build-unknown-corner {build refuses a list whose last corner is unknown before any netlist or run} -body {
    build_with built_unknown "tt_025C_1v80 {clkinv_8}\nnocorner {clkinv_8}\n"
} -result {1 {} {hedrift-007: built_unknown.tcl names what cannot be built, so nothing was built:
nocorner: unknown corner 'nocorner' (no nocorner.tcl in corners/)} 0 0}

test cli-build-every-problem {build names every unknown cell, unknown corner and empty cell list of the list before any netlist or run} -body {
    build_with built_several "tt_025C_1v80 {clkinv_8}\nff_n40C_1v95 {clkinv_8 nocell}\nnocorner {clkinv_8}\nss_100C_1v60 {}\n"
} -result {1 {} {hedrift-007: built_several.tcl names what cannot be built, so nothing was built:
ff_n40C_1v95: unknown cell nocell (known: clkinv_8, nand3_1, a21oi_2, o211ai_1, mux2i_1, xnor2_1)
nocorner: unknown corner 'nocorner' (no nocorner.tcl in corners/)
ss_100C_1v60: validate: built_several.tcl lists no cells for ss_100C_1v60} 0 0}

# ------------------------------------------------------------------
# pending list
# ------------------------------------------------------------------
# The check of a pending list of the test's own LINES: {ok COUNTS} or
# {error MESSAGE}
proc pending_of {name lines} {
    set path [::hedrift::write_text [file join $::outDir pending $name] [join $lines \n]\n]
    if {[catch {::hedrift::pending::check $path} result options]} {
        if {[dict get $options -errorcode] ne "HEDRIFT"} {
            return -options $options $result
        }
        return [list error $result]
    }
    return [list ok $result]
}

test cli-pending-forms {one key of each form passes, each counted by its form} -body {
    pending_of forms {
        "# comment"
        ""
        "plan:hot-carrier                 hot-carrier ageing is not built yet"
        "goal:ring-stage                  every ring within 3%, beyond the 10% gate that is met"
        "derate:sky130_fd_sc_hd__nand3_1/rise/state_tt_025C_1v80_p14p7_n12p06  derate 2.05 above 2.0"
        "arc:sky130_fd_sc_hd__o211ai_1/B1_0/ss_100C_1v60  worst 5.4% off the grid, left out of the library"
        "hedrift:liberty:sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/present  tool: the cell is read as absent"
        "hedrift_sg13g2:lock              the locked files of sg13g2 are not there yet"
    }
} -result {ok {plan 1 goal 1 derate 1 arc 1 signoff 2}}

test cli-pending-no-form {keys of no known form fail, each named with its line} -body {
    pending_of no_form {
        "plan:hot-carrier     not built yet"
        "paths:ring_x         a ring past its bound"
        "ring-stage           no colon"
        "hedrift:drc          no check of the models kind"
        "hedrift:liberty:     an empty item"
        "plan:Ring_Stage      not lower-case words"
        "derate:nocell/rise/state_tt_025C_1v80_p1_n1  no such cell"
        "derate:sky130_fd_sc_hd__nand3_1/up/state_x   no such edge"
        "arc:nocell/A/tt_025C_1v80                     no such cell"
        "arc:sky130_fd_sc_hd__clkinv_8/A               no corner"
    }
} -result {error {no_form: 9 of 10 rows refused
no_form line 2: paths:ring_x: 'paths' is no signoff configuration (hedrift, hedrift_sg13g2) and no form of the list (plan:, goal:, derate:, arc:)
no_form line 3: ring-stage: no form of the list (plan:NAME, goal:NAME, derate:CELL/EDGE/STATE, arc:CELL/GROUP/CORNER, or NAME:CHECK and NAME:CHECK:ITEM as signoff prints them)
no_form line 4: hedrift:drc: 'drc' is no check of signoff's models kind (lock, logic, liberty, arcs, reference, spec, rebuilt, goals, faults)
no_form line 5: hedrift:liberty:: no form of the list (plan:NAME, goal:NAME, derate:CELL/EDGE/STATE, arc:CELL/GROUP/CORNER, or NAME:CHECK and NAME:CHECK:ITEM as signoff prints them)
no_form line 6: plan:Ring_Stage: a plan: key names its part in lower-case words joined by hyphens, not 'Ring_Stage'
no_form line 7: derate:nocell/rise/state_tt_025C_1v80_p1_n1: nocell is not a cell of the cell list
no_form line 8: derate:sky130_fd_sc_hd__nand3_1/up/state_x: a derate: key is derate:CELL/rise|fall/STATE, not 'derate:sky130_fd_sc_hd__nand3_1/up/state_x'
no_form line 9: arc:nocell/A/tt_025C_1v80: nocell is not a cell of the cell list
no_form line 10: arc:sky130_fd_sc_hd__clkinv_8/A: an arc: key is arc:CELL/GROUP/CORNER, not 'arc:sky130_fd_sc_hd__clkinv_8/A'}}

test cli-pending-gates {an accuracy gate fails under plan:, goal: and signoff's keys, and a goal under plan: fails} -body {
    pending_of gates {
        "plan:kit-median                  a"
        "goal:validation-off-grid         a"
        "plan:timed-paths                 a"
        "goal:report-dcalc                a"
        "plan:inverse-planted             a"
        "goal:projection                  a"
        "plan:beta                        a"
        "goal:inverse-uncertainty         a"
        "plan:chi-square                  a"
        "goal:never-below-derates         a"
        "plan:sense-sweep                 a"
        "goal:ring-shift                  a"
        "hedrift:arcs:sky130_fd_sc_hd__clkinv_8/tt_025C_1v80  a"
        "hedrift:reference                a"
        "plan:ring-stage-goal             a"
        "goal:inverse-mode-residual       a"
        "plan:derate-design-window        a"
    }
} -result {error {gates: 15 of 17 rows refused
gates line 1: plan:kit-median: names an accuracy gate (kit median), which never stands on the list
gates line 2: goal:validation-off-grid: names an accuracy gate (validation off the grid), which never stands on the list
gates line 3: plan:timed-paths: names an accuracy gate (timed paths), which never stands on the list
gates line 4: goal:report-dcalc: names an accuracy gate (report_dcalc), which never stands on the list
gates line 5: plan:inverse-planted: names an accuracy gate (inverse planted shifts), which never stands on the list
gates line 6: goal:projection: names an accuracy gate (stress-voltage projection), which never stands on the list
gates line 7: plan:beta: names an accuracy gate (beta against gamma), which never stands on the list
gates line 8: goal:inverse-uncertainty: names an accuracy gate (inverse uncertainty), which never stands on the list
gates line 9: plan:chi-square: names an accuracy gate (chi-square of the residual), which never stands on the list
gates line 10: goal:never-below-derates: names an accuracy gate (never-below derates), which never stands on the list
gates line 11: plan:sense-sweep: names an accuracy gate (sense sweep), which never stands on the list
gates line 12: goal:ring-shift: names an accuracy gate (ageing shift), which never stands on the list
gates line 13: hedrift:arcs:sky130_fd_sc_hd__clkinv_8/tt_025C_1v80: names an accuracy gate (validation off the grid), which never stands on the list
gates line 14: hedrift:reference: names an accuracy gate (kit median), which never stands on the list
gates line 15: plan:ring-stage-goal: a goal beyond a gate that is met takes the goal: form, not plan:}}

test cli-pending-garbled {a row without its reason and a key listed twice fail} -body {
    pending_of garbled {
        "plan:hot-carrier"
        "plan:relaxation      not built yet"
        "plan:relaxation      listed again"
    }
} -result {error {garbled: 2 of 3 rows refused
garbled line 1: plan:hot-carrier: no reason
garbled line 3: plan:relaxation: listed before on line 2}}

test cli-pending-empty {a list of no row, empty or of comments only, passes as the list of a release} -body {
    list [pending_of empty {}] [pending_of comments {"# nothing is pending"}]
} -result {{ok {plan 0 goal 0 derate 0 arc 0 signoff 0}} {ok {plan 0 goal 0 derate 0 arc 0 signoff 0}}}

test cli-pending-missing {a missing pending list fails} -body {
    set path [file join $outDir pending no_such_file]
    file delete $path
    list [catch {::hedrift::pending::check $path} message] [string map [list $path MISSING] $message]
} -result {1 {file not found or unreadable: MISSING}}

test cli-pending-command {hedrift pending passes the committed list and refuses one of no known form with error 007} -body {
    set bad [::hedrift::write_text [file join $outDir pending command_bad] "paths:ring_x  a ring past its bound\n"]
    lassign [hedrift pending_committed pending] status output errors ran
    lassign [hedrift pending_bad pending -file $bad] badStatus badOutput badErrors
    list $status [regexp {^pending: [0-9]+ rows \([0-9]+ plan, [0-9]+ goal, [0-9]+ derate, [0-9]+ arc, [0-9]+ signoff\), each key in its form, none an accuracy gate$} $output] \
         $errors $badStatus $badOutput [lindex [split $badErrors \n] 0]
} -result {0 1 {} 1 {} {hedrift-007: command_bad: 1 of 1 rows refused}}

# ------------------------------------------------------------------
# stage loader
# ------------------------------------------------------------------
test cli-stages-missing {a stage without its file fails, naming the file} -setup {
    set folder [file join $outDir stages_missing]
    file delete -force $folder
    ::hedrift::write_text [file join $folder first.tcl] "lappend ::stageProbe first\n"
    set ::stageProbe {}
} -body {
    list [catch {::hedrift::load_stages $folder {first second}} message] \
         [string map [list $folder FOLDER] $message] $::stageProbe
} -cleanup {
    unset -nocomplain ::stageProbe
} -result {1 {stage second has no file FOLDER/second.tcl} first}

test cli-stages-present {every stage with its file is sourced in order at the global level} -setup {
    set folder [file join $outDir stages_present]
    file delete -force $folder
    foreach name {first second} {
        ::hedrift::write_text [file join $folder $name.tcl] "lappend ::stageProbe $name \[info level\]\n"
    }
    set ::stageProbe {}
} -body {
    ::hedrift::load_stages $folder {first second}
    set ::stageProbe
} -cleanup {
    unset -nocomplain ::stageProbe
} -result {first 0 second 0}

test cli-no-runs {no test of this file started ngspice} -body {
    glob -nocomplain -types d -directory $outDir */runs */cache
} -result {}

# ------------------------------------------------------------------
# parser
# ------------------------------------------------------------------
test cli-parse-defaults {keys not given take their defaults, checked values are kept as written} -body {
    parsed delay $delay
} -result {cell clkinv_8 arc A-Y edge rise dvth_p 0.04 dvth_n 0.01 law {} schedule {} vdd 1.8 temp 25 slew 0.1 load 0.01 when {} process tt workers 2}

test cli-parse-negative {a negative value is a value, not a missing one} -body {
    dict get [parsed delay [lreplace $delay 13 13 -40]] temp
} -result -40

test cli-parse-workers {-workers 1 is taken and 0 refused} -body {
    list [dict get [parsed grid {-corner tt_025C_1v80 -workers 1}] workers] [parsed grid {-corner tt_025C_1v80 -workers 0}]
} -result {1 {006 {-workers must be at least 1: 0}}}

test cli-parse-corners {gate takes a list of corners, or none for the built ones} -body {
    list [parsed gate {-corner {tt_025C_1v80 ff_n40C_1v95}}] [parsed gate {}] [parsed gate {-corner {}}]
} -result {{corner {tt_025C_1v80 ff_n40C_1v95}} {corner {}} {006 {-corner is not a list of corners: ''}}}

test cli-parse-flags {a flag reads 1 when given and 0 when not, takes no value and stands once} -setup {
    dict set ::hedrift::cli::commands probe {
        summary {probe of the parser}
        keys {
            -count  {count 1}  3  optional
        }
        flags {-quiet}
    }
} -body {
    list [parsed probe {}] [parsed probe {-quiet -count 4}] [parsed probe {-count -quiet}] \
         [parsed probe {-quiet -quiet}] [parsed probe {-quiet 1}] \
         [string match "*?-count N? ?-quiet?*-quiet *a flag, no value*optional" [::hedrift::cli::usage probe]]
} -cleanup {
    dict unset ::hedrift::cli::commands probe
} -result {{count 3 quiet 0} {count 4 quiet 1} {004 {option -count has no value}} {003 {option -quiet given twice}} {002 {unknown option: 1 (options: -count -quiet)}} 1}

# ------------------------------------------------------------------
# stress of a ringsim file and frequency files of the inverse
# ------------------------------------------------------------------
# ringsim of the three-stage case ring with planted shifts and the
# stress options ARGS, into a frequency file of its own
proc ringsim_stress_at {folder args} {
    set out [file join $::outDir $folder.csv]
    file delete $out
    lassign [hedrift $folder ringsim -rings [case_path ringsim_ring3.tcl] -corner tt_025C_1v80 \
                 -dvth_p 0.05 -dvth_n 0.02 {*}$args -out $out -workers 1] status output errors ran
    list $status $errors $ran [string match *ngspice:* $output$errors] [file exists $out]
}

# inverse of one frequency file
proc inverse_file {folder name} {
    lassign [hedrift $folder inverse -law [case_path law_example.txt] -workers 1 -frequencies [case_path $name]] \
        status output errors ran
    list $status $output [string map [list [case_path {}] CASES] $errors] $ran [string match *ngspice:* $output$errors]
}

test cli-ringsim-schedule-voltage {ringsim refuses a -stress_voltage of 2.0 V against a constant schedule at 2.2 V before any run} -body {
    ringsim_stress_at schedule_voltage -schedule {constant 2.2 125 3600} -stress_voltage 2.0 -stress_temp 125
} -result {1 {hedrift-007: -stress_voltage 2.0 V disagrees with -schedule 'constant 2.2 125 3600', whose highest step voltage is 2.2 V} 0 0 0}

test cli-ringsim-schedule-temperature {ringsim refuses a -stress_temp of 124.9 C against a constant schedule at 125 C before any run} -body {
    ringsim_stress_at schedule_temperature -schedule {constant 2.2 125 3600} -stress_voltage 2.2 -stress_temp 124.9
} -result {1 {hedrift-007: -stress_temp 124.9 C disagrees with -schedule 'constant 2.2 125 3600', whose highest step temperature is 125 C} 0 0 0}

test cli-ringsim-stress-needed {planted shifts without a schedule need -stress_voltage and -stress_temp} -body {
    list [ringsim_stress_at no_voltage -stress_temp 125] [ringsim_stress_at no_temperature -stress_voltage 2.0]
} -result {{1 {hedrift-005: ringsim needs -stress_voltage when no -schedule is given} 0 0 0} {1 {hedrift-005: ringsim needs -stress_temp when no -schedule is given} 0 0 0}}

# The highest step voltage and the highest step temperature of steps
# in either order; a ramp's START or a step's lower temperature is
# refused.
test cli-ringsim-stress-rule {the stress of a constant, a ramp and a steps schedule, given, left out or disagreeing} -body {
    set result {}
    foreach {schedule volts tempC} {
        {constant 2.2 125 3600}                  {}   {}
        {constant 2.2 125 3600}                  2.2  125
        {ramp 2.0 2.4 0.1 10 100}                {}   {}
        {ramp 2.0 2.4 0.1 10 100}                2.4  100
        {ramp 2.0 2.4 0.1 10 100}                2.0  {}
        {steps {{2.0 150 10} {2.4 100 10}}}      2.4  150
        {steps {{2.4 100 10} {2.0 150 10}}}      2.4  150
        {steps {{2.4 100 10} {2.0 150 10}}}      {}   100
        {steps {{2.0 150 10} {2.4 100 10}}}      {}   100
    } {
        if {[catch {::hedrift::cli::ringsim_stress $schedule $volts $tempC} message]} {
            lappend result [regsub { disagrees with -schedule '[^']*',} $message { disagrees:}]
        } else {
            lappend result $message
        }
    }
    set result
} -result {{2.2 125} {2.2 125} {2.4 100} {2.4 100} {-stress_voltage 2.0 V disagrees: whose highest step voltage is 2.4 V} {2.4 150} {2.4 150} {-stress_temp 100 C disagrees: whose highest step temperature is 150 C} {-stress_temp 100 C disagrees: whose highest step temperature is 150 C}}

test cli-ringsim-schedule-written {ngspice: ringsim writes the ramp's end voltage and temperature, then the closing line} -body {
    require_tool ngspice
    set status [ringsim_stress_at schedule_written -schedule {ramp 2.0 2.2 0.1 10 125}]
    set path [file join $outDir schedule_written.csv]
    set row [lindex [::hedrift::ringsim::read_frequencies $path] 0]
    list $status [dict get $row stress_voltage] [dict get $row stress_temperature] [dict get $row schedule] \
        [lindex [split [string trimright [::hedrift::read_text $path]] \n] end]
} -result {{0 {} 1 0 1} 2.2 125 {ramp 2.0 2.2 0.1 10 125} end}

test cli-inverse-cut-file {inverse refuses a file cut inside its last value (0.0003 cut to 0.000) before any run} -body {
    inverse_file frequencies_cut inverse_frequencies_cut.csv
} -result {1 {} {hedrift-007: frequency file CASES/inverse_frequencies_cut.csv: no closing 'end' line, the file may be cut short} 0 0}

test cli-inverse-faster-one {inverse refuses a file with one ring faster when aged, naming the file and the ring, before any run} -body {
    inverse_file frequencies_faster_one inverse_frequencies_faster_one.csv
} -result {1 {} {hedrift-007: CASES/inverse_frequencies_faster_one.csv: ring inverse_nand3_1: aged frequency 1520 MHz is not below its fresh frequency 1500 MHz} 0 0}

test cli-inverse-faster-all {inverse refuses a file with every ring faster when aged before any run} -body {
    inverse_file frequencies_faster_all inverse_frequencies_faster_all.csv
} -result {1 {} {hedrift-007: CASES/inverse_frequencies_faster_all.csv: ring inverse_clkinv_8: aged frequency 2510 MHz is not below its fresh frequency 2500 MHz} 0 0}

test cli-inverse-sense-temperature {inverse refuses a file measured at 85 C for the corner at 25 C before any run} -body {
    inverse_file frequencies_hot inverse_frequencies_sense_85.csv
} -result {1 {} {hedrift-007: CASES/inverse_frequencies_sense_85.csv: ring inverse_clkinv_8 was measured at 85 C, the corner tt_025C_1v80 runs at 25 C (tolerance 1.0 C)} 0 0}

test cli-inverse-stages {inverse refuses a file whose nand3_1 ring has 3 stages against its description's 5 before any run} -body {
    inverse_file frequencies_stages inverse_frequencies_stages.csv
} -result {1 {} {hedrift-007: CASES/inverse_frequencies_stages.csv: ring inverse_nand3_1 lists 3 stages of {nand3_1 nand3_1 nand3_1}, the ring set's description 5 stages of {nand3_1 nand3_1 nand3_1 nand3_1 nand3_1}} 0 0}

cleanupTests
