# ------------------------------------------------------------------
# derate_window.sta.tcl  instance arcs and endpoints of a design
# ------------------------------------------------------------------
# Words between at signs are filled in before the run.

foreach liberty @LIBERTIES@ {
    read_liberty $liberty
}
read_verilog @NETLIST@
link_design  @TOP@
foreach sdc @SDC@ {
    read_sdc $sdc
}
puts "hedrift design read"

# Same walk over the graph as report_dcalc, so the edges are listed in
# the order its arc sets are printed. report_dcalc does not print the
# when condition of an arc set, so the list carries it.
proc hedrift_edges {from to} {
    set edges {}
    foreach fromVertex [$from vertices] {
        foreach toVertex [$to vertices] {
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

# output edges an input edge drives through an arc of each sense
proc hedrift_pairs {edges} {
    set pairs {}
    foreach edge $edges {
        switch -- [$edge sense] {
            positive_unate { set found {{rise rise} {fall fall}} }
            negative_unate { set found {{rise fall} {fall rise}} }
            default        { set found {{rise rise} {rise fall} {fall rise} {fall fall}} }
        }
        foreach pair $found {
            if {$pair ni $pairs} {
                lappend pairs $pair
            }
        }
    }
    return $pairs
}

# every arc of every instance: its report_dcalc, and in a timed view
# the path through each of its edge pairs
set run 0
foreach instance [get_cells *] {
    set name    [get_full_name $instance]
    set inputs  {}
    set outputs {}
    foreach pin [get_pins -of_objects $instance] {
        switch -- [get_property $pin direction] {
            input  { lappend inputs  $pin }
            output { lappend outputs $pin }
        }
    }
    foreach from $inputs {
        foreach to $outputs {
            set edges [hedrift_edges $from $to]
            if {![llength $edges]} continue
            set fromName [get_property $from lib_pin_name]
            set toName   [get_property $to lib_pin_name]
            puts "hedrift run r[incr run]"
            puts [list hedrift arc $name [get_property $instance ref_name] $fromName $toName]
            foreach edge $edges {
                puts [list hedrift edge [$edge role] [$edge sense] [$edge cond]]
            }
            report_dcalc -from $from -to $to -max -digits @DIGITS@
            puts "hedrift done r$run"
            if {!@THROUGH@} continue

            foreach pair [hedrift_pairs $edges] {
                lassign $pair fromEdge toEdge
                puts "hedrift run r[incr run]"
                puts [list hedrift through $name $fromName $fromEdge $toName $toEdge]
                report_checks -${fromEdge}_through $from -${toEdge}_through $to \
                    -unconstrained -path_delay max -fields {input_pin} -digits @DIGITS@
                puts "hedrift done r$run"
            }
        }
    }
}

# latest arrival of each output edge, then the longest path
if {@THROUGH@} {
    foreach port [all_outputs] {
        foreach edge {rise fall} {
            puts "hedrift run r[incr run]"
            puts [list hedrift endpoint [get_full_name $port] $edge]
            report_checks -${edge}_to $port -unconstrained -path_delay max -fields {input_pin} -digits @DIGITS@
            puts "hedrift done r$run"
        }
    }
    puts "hedrift run r[incr run]"
    puts [list hedrift longest]
    report_checks -unconstrained -path_delay max -fields {input_pin} -digits @DIGITS@
    puts "hedrift done r$run"
}
puts "hedrift checks done"
