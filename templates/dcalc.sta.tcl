# ------------------------------------------------------------------
# dcalc.sta.tcl  report_dcalc of one cell at set points
# ------------------------------------------------------------------
# Words between at signs are filled in before the run.

read_liberty @LIBERTY@
read_verilog @VERILOG@
link_design  @TOP@

# Same walk over the graph as report_dcalc, so the edges are listed in
# the order its arc sets are printed. report_dcalc does not print the
# when condition of an arc set, so the list carries it.
proc hedrift_edges {from to} {
    set edges   {}
    set fromPin [get_pins $from]
    set toPin   [get_pins $to]
    foreach fromVertex [$fromPin vertices] {
        foreach toVertex [$toPin vertices] {
            set iterator [$fromVertex out_edge_iterator]
            while {[$iterator has_next]} {
                set edge [$iterator next]
                if {[$edge to] == $toVertex && [$edge role] ne "wire"} {
                    lappend edges $edge
                }
            }
            $iterator finish
        }
    }
    return $edges
}

# one report a point
foreach run @RUNS@ {
    lassign $run id related output slew load
    set_input_transition $slew [get_ports $related]
    set_load             $load [get_ports $output]

    puts "hedrift run $id"
    foreach edge [hedrift_edges u1/$related u1/$output] {
        puts [list hedrift edge [$edge role] [$edge sense] [$edge cond]]
    }
    report_dcalc -from u1/$related -to u1/$output -digits @DIGITS@
    puts "hedrift done $id"
}
