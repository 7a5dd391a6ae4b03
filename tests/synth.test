# ------------------------------------------------------------------
# synth.test  Yosys mapping and OpenSTA read-back of adder_parity
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set ::env(HEDRIFT_BUILD) [file join [file dirname $testsDir] build tests synth]

set case   [source [case_path liberty_cells.tcl]]
set extra  [source [case_path synth_cells.tcl]]
set design [::hedrift::root designs adder_parity.v]
set three  {sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__xnor2_1}

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------
proc write_library {name cells} {
    return [::hedrift::liberty::write [::hedrift::build $name.lib] \
        [dict get $::case header] [dict get $::case corner] $cells]
}

# clkinv_8 and xnor2_1 of the Liberty cases with the nand3_1 case
proc three_cells {} {
    return [write_library three_cells [concat [dict get $::case cells] $::extra]]
}

# exit code and merged output of a tool run
proc run_tool {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code 1
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorCode 2]
        }
    }
    return [list $code $output]
}

# Miter of the RTL and the mapped netlist, with the cells built from
# their Liberty functions, and a SAT proof over every input.
proc equivalent {netlist library} {
    set script [file join [file dirname $netlist] equivalence.ys]
    ::hedrift::write_text $script [join [list \
        "read_verilog \"$::design\"" \
        "rename adder_parity gold" \
        "read_liberty \"$library\"" \
        "read_verilog \"$netlist\"" \
        "rename adder_parity gate" \
        "miter -equiv -flatten -make_assert gold gate miter" \
        "hierarchy -top miter" \
        "sat -verify -prove-asserts miter"] \n]\n
    lassign [run_tool env TMPDIR=/tmp yosys -s $script] code output
    return [expr {$code == 0
                  && [string match "*SAT proof finished - no model found: SUCCESS!*" $output]}]
}

proc with_program {tool program body} {
    set saved $::hedrift::synth::tools
    dict set ::hedrift::synth::tools $tool $program
    try {
        uplevel 1 $body
    } finally {
        set ::hedrift::synth::tools $saved
    }
}

# ------------------------------------------------------------------
# gate matches
# ------------------------------------------------------------------
test synth-1.1 {Liberty functions follow the usual operator order} -body {
    list [::hedrift::synth::truth_table {A ^ B & C} {A B C} test] \
         [::hedrift::synth::truth_table {A B + C'} {A B C} test] \
         [::hedrift::synth::truth_table {!(A | B)} {A B} test]
} -result {{0 0 0 0 0 1 1 0} {1 1 1 1 0 0 0 1} {1 0 0 0}}

test synth-1.2 {the three cells give NOT, NAND from nand3_1 with two pins tied, and XNOR} -body {
    set result {}
    dict for {gate match} [::hedrift::synth::gate_map [::hedrift::nldm::read_liberty [three_cells]]] {
        lappend result $gate [dict get $match cell] [dict get $match pins]
    }
    set result
} -result {NOT sky130_fd_sc_hd__clkinv_8 {A A} NAND sky130_fd_sc_hd__nand3_1 {A A B B C B} XNOR sky130_fd_sc_hd__xnor2_1 {A A B B}}

# Library dict of two inverters and a two-input NAND with made-up
# areas, cells in the order given
proc area_library {inverters} {
    set cells {}
    foreach {name area} $inverters {
        dict set cells $name [dict create area $area pins {
            A {direction input function ""}
            Y {direction output function "(!A)"}
        }]
    }
    dict set cells sky130_fd_sc_hd__nand2_1 {area 4.0 pins {
        A {direction input function ""}
        B {direction input function ""}
        Y {direction output function "!(A&B)"}
    }}
    return [dict create library area_test cells $cells]
}

# report_checks text of two unconstrained paths
proc two_paths {first second} {
    set lines {}
    foreach path [list $first $second] {
        lassign $path start end arrival
        lappend lines "Startpoint: $start (input port)" "Endpoint: $end (output port)" \
            "Path Group: unconstrained" "Path Type: max" "" \
            "   0.0000    0.0000 v $start (in)" \
            "   $arrival    $arrival ^ $end (out)" \
            "             $arrival   data arrival time" ""
    }
    return [join $lines \n]
}

test synth-1.3 {the cell with fewer pins, then the smaller area, sorts first in either order} -body {
    set one   {inputs {A} area 16.0}
    set two   {inputs {A B} area 4.0}
    set small {inputs {A} area 4.0}
    list [::hedrift::synth::compare_cells $one $two] [::hedrift::synth::compare_cells $two $one] \
         [::hedrift::synth::compare_cells $one $small] [::hedrift::synth::compare_cells $small $one] \
         [::hedrift::synth::compare_cells $one $one]
} -result {-1 1 1 -1 0}

test synth-1.4 {the smaller of two inverters gives NOT in either library order} -body {
    lmap inverters {
        {sky130_fd_sc_hd__clkinv_8 16.0 sky130_fd_sc_hd__inv_1 4.0}
        {sky130_fd_sc_hd__inv_1 4.0 sky130_fd_sc_hd__clkinv_8 16.0}
    } {
        dict get [::hedrift::synth::gate_map [area_library $inverters]] NOT cell
    }
} -result {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_1}

test synth-1.5 {a cell area that is not a decimal number fails the mapping} -body {
    lmap area {0x10 "" 1_6 -1.0} {
        catch {::hedrift::synth::gate_map [area_library [list sky130_fd_sc_hd__clkinv_8 16.0 sky130_fd_sc_hd__inv_1 $area]]} message
        set message
    }
} -result {{yosys mapping: cell sky130_fd_sc_hd__inv_1 area is not a decimal number: '0x10'} {yosys mapping: cell sky130_fd_sc_hd__inv_1 area is not a decimal number: ''} {yosys mapping: cell sky130_fd_sc_hd__inv_1 area is not a decimal number: '1_6'} {yosys mapping: cell sky130_fd_sc_hd__inv_1 area must be at least 0: -1.0}}

test synth-1.6 {the path with the latest arrival is taken in either order} -body {
    set early {a[0] sum[0] 0.4120}
    set late  {cin cout 1.0221}
    lmap text [list [two_paths $early $late] [two_paths $late $early]] {
        set path [::hedrift::synth::longest [::hedrift::synth::paths $text "log test"]]
        list [dict get $path startpoint] [dict get $path endpoint] [dict get $path arrival]
    }
} -result {{cin cout 1.0221} {cin cout 1.0221}}

test synth-1.7 {a garbled or missing arrival time, or no path, fails the read} -body {
    set late {cin cout 1.0221}
    set result {}
    foreach text [list \
            [string map {{1.0221   data} {1.02.21   data}} [two_paths {a b 0.4} $late]] \
            [string map {{1.0221   data} {01   data}} [two_paths {a b 0.4} $late]] \
            [string map {{data arrival time} {}} [two_paths {a b 0.4} $late]] \
            [regsub -all -line {^.*data arrival time.*$} [two_paths {a b 0.4} $late] ""] \
            "No paths found."] {
        catch {::hedrift::synth::paths $text "log test"} message
        lappend result $message
    }
    set result
} -result {{sta: log test line 17: data arrival time is not a decimal number: '1.02.21'} {sta: log test line 17: data arrival time is not a decimal number: '01'} {sta: log test line 8: cannot read '             0.4   '} {sta: log test line 1: the path has no data arrival time} {sta: no path reported in log test}}

# ------------------------------------------------------------------
# mapping and read-back
# ------------------------------------------------------------------
test synth-2.1 {the mapped netlist holds the three library cells only} -body {
    require_tool yosys
    set mapped [::hedrift::synth::map [three_cells] $design]
    list [file exists [dict get $mapped netlist]] [dict keys [dict get $mapped cells]]
} -result [list 1 $three]

test synth-2.2 {the mapped netlist gives the RTL function on every input} -body {
    require_tool yosys
    set library [three_cells]
    equivalent [dict get [::hedrift::synth::map $library $design] netlist] $library
} -result 1

test synth-2.3 {the proof fails on a netlist with one input moved} -body {
    require_tool yosys
    set library [three_cells]
    set netlist [dict get [::hedrift::synth::map $library $design] netlist]
    set text [::hedrift::read_text $netlist]
    if {[string first {.A(a[0])} $text] < 0} {
        error "no pin A on a\[0\] in $netlist"
    }
    set moved [file join [file dirname $netlist] moved.v]
    ::hedrift::write_text $moved [string map {{.A(a[0])} {.A(a[1])}} $text]
    equivalent $moved $library
} -result 0

test synth-2.4 {OpenSTA reads the netlist back and reports an input to output path} -body {
    require_tool yosys
    require_tool sta
    set library [three_cells]
    set path [::hedrift::synth::check $library \
        [dict get [::hedrift::synth::map $library $design] netlist]]
    list [regexp {^(a\[[0-3]\]|b\[[0-3]\]|cin|d\[[0-7]\])$} [dict get $path startpoint]] \
         [regexp {^(sum\[[0-3]\]|cout|parity)$} [dict get $path endpoint]] \
         [expr {[dict get $path arrival] > 0.1 && [dict get $path arrival] < 10}]
} -result {1 1 1}

# ------------------------------------------------------------------
# failures
# ------------------------------------------------------------------
test synth-3.1 {a library without a two-input AND-type function fails the mapping} -body {
    ::hedrift::synth::map [write_library two_cells [dict get $case cells]] $design
} -returnCodes error -result {yosys mapping: two_cells.lib has no cell that gives a two-input AND, NAND, OR or NOR (inputs may be tied), so the design cannot be mapped}

test synth-3.2 {a missing yosys fails the mapping} -body {
    with_program yosys nokit_yosys {
        ::hedrift::synth::map [three_cells] $design
    }
} -returnCodes error -result {yosys: program nokit_yosys not found on PATH}

test synth-3.3 {a missing sta fails the check} -body {
    require_tool yosys
    set library [three_cells]
    set netlist [dict get [::hedrift::synth::map $library $design] netlist]
    with_program sta nokit_sta {
        ::hedrift::synth::check $library $netlist
    }
} -returnCodes error -result {sta: program nokit_sta not found on PATH}

test synth-3.4 {a Yosys error fails the mapping with the tool and the line} -body {
    require_tool yosys
    set broken [::hedrift::write_text [::hedrift::build broken.v] \
        "module broken (input a, output y);\n    assign y = ;\nendmodule\n"]
    ::hedrift::synth::map [three_cells] $broken
} -returnCodes error -match glob -result {yosys: exit 1, *broken.v:2: ERROR: syntax error*}

test synth-3.5 {an OpenSTA complaint fails the check} -body {
    require_tool yosys
    require_tool sta
    set netlist [dict get [::hedrift::synth::map [three_cells] $design] netlist]
    ::hedrift::synth::check [write_library two_cells [dict get $case cells]] $netlist
} -returnCodes error -match glob -result {sta: *nand3_1*}

test synth-3.6 {a netlist cell outside the library is refused with its line} -body {
    require_tool yosys
    set netlist [dict get [::hedrift::synth::map [three_cells] $design] netlist]
    set other [file join [file dirname $netlist] other_cell.v]
    ::hedrift::write_text $other [regsub {sky130_fd_sc_hd__nand3_1} \
        [::hedrift::read_text $netlist] sky130_fd_sc_hd__nand2_1]
    ::hedrift::synth::netlist_cells $other $three
} -returnCodes error -match glob -result {yosys: *other_cell.v line *: cell sky130_fd_sc_hd__nand2_1 is not in the library}

test synth-3.7 {a constant or leftover logic in the netlist is refused} -body {
    set results {}
    foreach {name line} {
        constant {assign y = 1'h0;}
        logic    {assign y = ~a;}
    } {
        set path [::hedrift::write_text [::hedrift::build $name.v] \
            "module top (a, y);\n  input a;\n  output y;\n  $line\nendmodule\n"]
        catch {::hedrift::synth::netlist_cells $path $three} message
        lappend results [regsub {^.*line 4: } $message {}]
    }
    set results
} -result {{constant on y, and the library has no tie cell} {logic outside library cells: assign y = ~a;}}

test synth-3.8 {the check takes the latest of the reported paths and refuses a garbled arrival} -body {
    set netlist [::hedrift::write_text [::hedrift::build reported.v] \
        "module reported (a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__clkinv_8 u1 (.A(a), .Y(y));\nendmodule\n"]
    set result {}
    foreach text [list [two_paths {a sum 0.4120} {cin cout 1.0221}] \
                       [two_paths {a sum 0.4120} {cin cout 1.02.21}]] {
        # a stand-in for sta that prints the report
        set fake [::hedrift::write_text [::hedrift::build fake_sta] "#!/bin/sh\ncat <<'END'\n$text\nEND\n"]
        file attributes $fake -permissions 0755
        with_program sta $fake {
            set status [catch {::hedrift::synth::check [three_cells] $netlist} found]
        }
        if {$status} {
            lappend result [regsub {log \S+ line} $found {log line}]
        } else {
            lappend result [lmap key {startpoint endpoint arrival} {dict get $found $key}]
        }
    }
    set result
} -result {{cin cout 1.0221} {sta: log line 16: cannot read '   1.02.21    1.02.21 ^ cout (out)'}}

# ------------------------------------------------------------------
# abc -liberty
# ------------------------------------------------------------------
# The mapping the design asks for. ABC's cell mappers stop without a
# buffer and a two-input AND-type cell, which none of the six cells is,
# so this case fails today and stands in tests/misses.
test synth-abc-liberty {abc -liberty maps the design with the three cells} -body {
    set library [three_cells]
    set folder [::hedrift::build abc_liberty]
    file mkdir $folder
    set script [file join $folder map.ys]
    ::hedrift::write_text $script [join [list \
        "read_verilog \"$design\"" \
        "synth -top adder_parity -flatten" \
        "abc -liberty \"$library\"" \
        "select -assert-none t:\$_*" \
        "write_verilog -noattr \"[file join $folder adder_parity.v]\""] \n]\n
    lassign [run_tool env TMPDIR=/tmp yosys -q -s $script] code output
    list $code [regexp -nocase {error} $output]
} -result {0 0}

cleanupTests
