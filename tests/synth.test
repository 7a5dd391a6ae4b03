# ------------------------------------------------------------------
# synth.test  Yosys mapping and OpenSTA read-back of adder_parity
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set ::env(HEDRIFT_BUILD) [file join [file dirname $testsDir] build tests synth]

set case   [source [case_path liberty_cells.tcl]]
set extra  [source [case_path synth_cells.tcl]]
set design [case_path adder_parity.v]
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
