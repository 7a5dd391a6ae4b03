# ------------------------------------------------------------------
# synth.tcl  Yosys mapping and OpenSTA read-back of a design
# ------------------------------------------------------------------

namespace eval ::hedrift::synth {
    # program run for each tool
    variable tools {yosys yosys sta sta}

    # boundary of the timing check (ns, pF)
    variable slew 0.05
    variable load 0.005

    # Yosys gate types of abc -g: inputs and function in Liberty form
    variable gates {
        NOT    {{A}       {!A}}
        AND    {{A B}     {A & B}}
        NAND   {{A B}     {!(A & B)}}
        OR     {{A B}     {A | B}}
        NOR    {{A B}     {!(A | B)}}
        XOR    {{A B}     {A ^ B}}
        XNOR   {{A B}     {!(A ^ B)}}
        ANDNOT {{A B}     {A & !B}}
        ORNOT  {{A B}     {A | !B}}
        MUX    {{A B S}   {(A & !S) | (B & S)}}
        NMUX   {{A B S}   {!((A & !S) | (B & S))}}
        AOI3   {{A B C}   {!((A & B) | C)}}
        OAI3   {{A B C}   {!((A | B) & C)}}
        AOI4   {{A B C D} {!((A & B) | (C & D))}}
        OAI4   {{A B C D} {!((A | B) & (C | D))}}
    }

    # one of these makes the gate set complete together with NOT
    variable two_input {AND NAND OR NOR ANDNOT ORNOT}
}

# ------------------------------------------------------------------
# Liberty functions
# ------------------------------------------------------------------
proc ::hedrift::synth::tokens {text where} {
    set tokens {}
    set rest $text
    while {[string trim $rest] ne ""} {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])(.*)$} $rest -> token rest]} {
            ::hedrift::fail "$where: cannot read function \"$text\""
        }
        lappend tokens $token
    }

    # a space between two operands is an AND
    set result {}
    set previous ""
    foreach token $tokens {
        if {[regexp {^([A-Za-z_0-9]+|\)|')$} $previous]
                && [regexp {^([A-Za-z_0-9]+|\(|!)$} $token]} {
            lappend result &
        }
        lappend result $token
        set previous $token
    }
    return $result
}

# Recursive descent over the tokens, with the Liberty order of
# operators: inversion, then XOR, then AND, then OR. The result is a
# Tcl expression over the array "in".
proc ::hedrift::synth::parse {kind tokensName positionName pins where} {
    upvar $tokensName tokens $positionName position
    switch -- $kind {
        or  { set next and;   set operators {| +} }
        and { set next xor;   set operators {& *} }
        xor { set next unary; set operators {^} }
        unary {
            set token [lindex $tokens $position]
            if {$token eq "!"} {
                incr position
                return "(![parse unary tokens position $pins $where])"
            }
            incr position
            if {$token eq "("} {
                set text [parse or tokens position $pins $where]
                if {[lindex $tokens $position] ne ")"} {
                    ::hedrift::fail "$where: unbalanced parentheses in function"
                }
                incr position
            } elseif {$token in {0 1}} {
                set text $token
            } elseif {$token in $pins} {
                set text "\$in($token)"
            } elseif {$token eq ""} {
                ::hedrift::fail "$where: function ends early"
            } else {
                ::hedrift::fail "$where: \"$token\" in function is not an input pin"
            }
            while {[lindex $tokens $position] eq "'"} {
                incr position
                set text "(!$text)"
            }
            return $text
        }
    }
    set text [parse $next tokens position $pins $where]
    while {[lindex $tokens $position] in $operators} {
        set operator [string map {+ | * &} [lindex $tokens $position]]
        incr position
        set text "($text $operator [parse $next tokens position $pins $where])"
    }
    return $text
}

# Output bits for every input row; bit k of the row number is the
# value of pin k.
proc ::hedrift::synth::truth_table {function pins where} {
    set tokens [tokens $function $where]
    set position 0
    set expression [parse or tokens position $pins $where]
    if {$position != [llength $tokens]} {
        ::hedrift::fail "$where: unexpected \"[lindex $tokens $position]\" in function"
    }

    set table {}
    for {set row 0} {$row < (1 << [llength $pins])} {incr row} {
        set index 0
        foreach pin $pins {
            set in($pin) [expr {($row >> $index) & 1}]
            incr index
        }
        lappend table [expr {[expr $expression] ? 1 : 0}]
    }
    return $table
}

# ------------------------------------------------------------------
# library cells and gate matches
# ------------------------------------------------------------------
# Single-output cells with a function: name -> {area inputs output table}
proc ::hedrift::synth::logic_cells {library} {
    set result {}
    dict for {name cell} [dict get $library cells] {
        set inputs  {}
        set outputs {}
        dict for {pin values} [dict get $cell pins] {
            switch -- [dict get $values direction] {
                input  { lappend inputs $pin }
                output { lappend outputs $pin }
            }
        }
        if {[llength $outputs] != 1} continue
        set function [dict get $cell pins [lindex $outputs 0] function]
        if {$function eq "" || [llength $inputs] == 0} continue

        # a cell without a readable area would win every tie on area
        set area [::hedrift::number [dict get $cell area] "yosys mapping: cell $name area" atleast 0]
        dict set result $name [dict create area $area inputs $inputs \
            output [lindex $outputs 0] \
            table [truth_table $function $inputs "cell $name"]]
    }
    return $result
}

# Pin assignment (pin -> gate input) that makes the cell give the gate
# function, tying cell pins together where needed; empty if none. Of
# several, the one nearest to pin k on input k is taken.
proc ::hedrift::synth::assignment {cell gateInputs gateTable} {
    set pins  [dict get $cell inputs]
    set table [dict get $cell table]
    set count [llength $gateInputs]
    set total [expr {$count ** [llength $pins]}]

    set best {}
    set bestScore ""
    for {set choice 0} {$choice < $total} {incr choice} {
        # last pin counts fastest
        set picks {}
        set rest $choice
        foreach pin $pins {
            set picks [linsert $picks 0 [expr {$rest % $count}]]
            set rest [expr {$rest / $count}]
        }

        set same 1
        for {set row 0} {$row < (1 << $count) && $same} {incr row} {
            set cellRow 0
            set index 0
            foreach pick $picks {
                set cellRow [expr {$cellRow | ((($row >> $pick) & 1) << $index)}]
                incr index
            }
            set same [expr {[lindex $table $cellRow] == [lindex $gateTable $row]}]
        }
        if {!$same} continue

        set score 0
        set index 0
        foreach pick $picks {
            incr score [expr {abs($pick - min($index, $count - 1))}]
            incr index
        }
        if {$bestScore eq "" || $score < $bestScore} {
            set best {}
            foreach pin $pins pick $picks {
                lappend best $pin [lindex $gateInputs $pick]
            }
            set bestScore $score
        }
    }
    return $best
}

# Gate type -> {cell NAME output PIN pins {PIN INPUT ...}}, taking the
# cell with the fewest pins, then the smallest area.
proc ::hedrift::synth::gate_map {library {source ""}} {
    variable gates
    variable two_input

    set cells   [logic_cells $library]
    set order   [lsort -index 1 -command compare_cells \
        [lmap name [dict keys $cells] {list $name [dict get $cells $name]}]]

    set result {}
    dict for {gate definition} $gates {
        lassign $definition inputs function
        set gateTable [truth_table $function $inputs "gate $gate"]
        foreach entry $order {
            lassign $entry name cell
            set pins [assignment $cell $inputs $gateTable]
            if {[llength $pins]} {
                dict set result $gate [dict create cell $name \
                    output [dict get $cell output] pins $pins]
                break
            }
        }
    }

    set tail [expr {$source ne "" ? $source : [dict get $library library]}]
    if {![dict exists $result NOT]} {
        ::hedrift::fail "yosys mapping: $tail has no cell that gives an inverter"
    }
    set complete 0
    foreach gate $two_input {
        if {[dict exists $result $gate]} {
            set complete 1
        }
    }
    if {!$complete} {
        ::hedrift::fail "yosys mapping: $tail has no cell that gives a two-input\
            AND, NAND, OR or NOR (inputs may be tied), so the design cannot be mapped"
    }
    return $result
}

proc ::hedrift::synth::compare_cells {first second} {
    set pins [expr {[llength [dict get $first inputs]] - [llength [dict get $second inputs]]}]
    if {$pins != 0} {
        return $pins
    }
    set area [dict get $first area]
    set other [dict get $second area]
    return [expr {$area < $other ? -1 : ($area > $other ? 1 : 0)}]
}

# Techmap file putting one library cell in place of each gate
proc ::hedrift::synth::cellmap_text {gateMap} {
    variable gates

    set lines {}
    dict for {gate match} $gateMap {
        set inputs [lindex [dict get $gates $gate] 0]
        set ports {}
        dict for {pin input} [dict get $match pins] {
            lappend ports ".$pin\($input\)"
        }
        lappend ports ".[dict get $match output](Y)"
        lappend lines "(* techmap_celltype = \"\$_${gate}_\" *)" \
                      "module map_[string tolower $gate] ([join $inputs {, }], Y);" \
                      "    input [join $inputs {, }];" \
                      "    output Y;" \
                      "    [dict get $match cell] _TECHMAP_REPLACE_ ([join $ports {, }]);" \
                      "endmodule" ""
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------
# tool runs
# ------------------------------------------------------------------
proc ::hedrift::synth::complaints {text} {
    return [regexp -all -inline -line -nocase \
        {^(?:ABC:\s*|\S+:[0-9]+:\s*)?(?:warning|error)\M.*$} $text]
}

# Runs a tool, keeps its output in the log file and fails on a
# non-zero exit or on any warning or error line.
proc ::hedrift::synth::run {tool log args} {
    variable tools

    set program [dict get $tools $tool]
    if {[auto_execok $program] eq ""} {
        ::hedrift::fail "$tool: program $program not found on PATH"
    }

    # ABC under Yosys hangs when TMPDIR is long
    set saved [expr {[info exists ::env(TMPDIR)] ? [list $::env(TMPDIR)] : ""}]
    set ::env(TMPDIR) /tmp
    set status [catch {exec {*}[auto_execok $program] {*}$args 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    if {$saved eq ""} {
        unset ::env(TMPDIR)
    } else {
        set ::env(TMPDIR) [lindex $saved 0]
    }
    ::hedrift::write_text $log $output\n

    set found [complaints $output]
    if {$status} {
        set code [dict get $options -errorcode]
        set exit [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "?"}]
        set line [expr {[llength $found] ? [lindex $found 0]
                        : [lindex [split [string trim $output] \n] end]}]
        ::hedrift::fail "$tool: exit $exit, $line (log $log)"
    }
    if {[llength $found]} {
        ::hedrift::fail "$tool: [lindex $found 0] (log $log)"
    }
    return $output
}

proc ::hedrift::synth::yosys_word {path} {
    if {[regexp {[\s"]} $path]} {
        ::hedrift::fail "yosys: path with a space or quote: $path"
    }
    return "\"$path\""
}

# ------------------------------------------------------------------
# mapped netlist
# ------------------------------------------------------------------
# Instance counts by cell type; logic or constants left in assign
# statements are refused, because only library cells may remain.
proc ::hedrift::synth::netlist_cells {netlist cellNames} {
    set counts {}
    set number 0
    foreach line [split [::hedrift::read_text $netlist] \n] {
        incr number
        if {[regexp {^\s*assign\s+(.*?)\s*=\s*(.*?)\s*;} $line -> target source]} {
            if {[regexp {'} $source]} {
                ::hedrift::fail "yosys: $netlist line $number: constant on $target, and the library has no tie cell"
            }
            if {[regexp {[~&|^?!+*-]} $source]} {
                ::hedrift::fail "yosys: $netlist line $number: logic outside library cells: [string trim $line]"
            }
            continue
        }
        if {[regexp {^\s*(\\?\S+)\s+\\?\S+\s*\($} $line -> type]
                && $type ni {module input output inout wire reg}} {
            if {$type ni $cellNames} {
                ::hedrift::fail "yosys: $netlist line $number: cell $type is not in the library"
            }
            dict incr counts $type
        }
    }
    if {[dict size $counts] == 0} {
        ::hedrift::fail "yosys: $netlist holds no cells"
    }
    return [lsort -stride 2 $counts]
}

proc ::hedrift::synth::top_of {netlist} {
    if {![regexp -line {^\s*module\s+\\?([A-Za-z_][A-Za-z0-9_$]*)} [::hedrift::read_text $netlist] -> top]} {
        ::hedrift::fail "synth: no module in $netlist"
    }
    return $top
}

# ------------------------------------------------------------------
# map and check
# ------------------------------------------------------------------
proc ::hedrift::synth::map {liberty {design ""}} {
    if {$design eq ""} {
        set design [::hedrift::root designs adder_parity.v]
    }
    set liberty [file normalize [::hedrift::require_file $liberty "Liberty file"]]
    set design  [file normalize [::hedrift::require_file $design "design"]]
    set top     [file rootname [file tail $design]]
    set folder  [::hedrift::build synth [file rootname [file tail $liberty]]]

    set library [::hedrift::nldm::read_liberty $liberty]
    set gateMap [gate_map $library [file tail $liberty]]
    set cellmap [::hedrift::write_text [file join $folder cells.v] [cellmap_text $gateMap]]
    set netlist [file join $folder $top.v]
    file delete $netlist

    set script [::hedrift::deck::fill [::hedrift::read_text [::hedrift::root templates map.ys]] \
        [list @LIBERTY@ [yosys_word $liberty] \
              @DESIGN@  [yosys_word $design] \
              @TOP@     $top \
              @GATES@   [join [dict keys [dict remove $gateMap NOT]] ,] \
              @CELLMAP@ [yosys_word $cellmap] \
              @NETLIST@ [yosys_word $netlist]]]
    set scriptPath [::hedrift::write_text [file join $folder map.ys] $script]
    run yosys [file join $folder yosys.log] -s $scriptPath

    set cellNames [dict keys [dict get $library cells]]
    return [dict create netlist $netlist cells [netlist_cells $netlist $cellNames]]
}

proc ::hedrift::synth::check {liberty netlist} {
    variable slew
    variable load

    set liberty [file normalize [::hedrift::require_file $liberty "Liberty file"]]
    set netlist [file normalize [::hedrift::require_file $netlist "netlist"]]
    set folder  [::hedrift::build synth [file rootname [file tail $liberty]]]

    set script [::hedrift::deck::fill [::hedrift::read_text [::hedrift::root templates checks.sta.tcl]] \
        [list @LIBERTY@ [list $liberty] \
              @NETLIST@ [list $netlist] \
              @TOP@     [top_of $netlist] \
              @SLEW@    $slew \
              @LOAD@    $load]]
    set scriptPath [::hedrift::write_text [file join $folder checks.sta.tcl] $script]
    set log [file join $folder sta.log]
    set output [run sta $log -no_init -no_splash -exit $scriptPath]
    return [longest [paths $output "log $log"]]
}

# Paths of a report_checks output, each {startpoint S endpoint E
# arrival A}
proc ::hedrift::synth::paths {output where} {
    if {[string trim $output] eq ""} {
        ::hedrift::fail "sta: no path reported in $where"
    }
    set result [lmap path [::hedrift::sta::report_paths $output "sta: $where"] {
        dict create startpoint [dict get $path start] endpoint [dict get $path end] \
            arrival [dict get $path arrival]
    }]
    if {![llength $result]} {
        ::hedrift::fail "sta: no path reported in $where"
    }
    return $result
}

# Path with the latest arrival; the first of equals
proc ::hedrift::synth::longest {paths} {
    set longest [lindex $paths 0]
    foreach path [lrange $paths 1 end] {
        if {[dict get $path arrival] > [dict get $longest arrival]} {
            set longest $path
        }
    }
    return $longest
}

proc ::hedrift::synth::check_corner {corner} {
    set liberty [::hedrift::build lib hedrift_$corner.lib]
    ::hedrift::require_file $liberty "Liberty file of corner $corner"

    set mapped [map $liberty]
    set path   [check $liberty [dict get $mapped netlist]]

    set total 0
    set counts {}
    dict for {type count} [dict get $mapped cells] {
        incr total $count
        lappend counts "$count [string map {sky130_fd_sc_hd__ {}} $type]"
    }
    return "$corner: $total cells ([join $counts {, }]), longest path\
        [dict get $path startpoint] to [dict get $path endpoint],\
        [dict get $path arrival] ns"
}
