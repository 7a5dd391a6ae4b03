# ------------------------------------------------------------------
# derate_sta.tcl  derated path delays of one cell
# ------------------------------------------------------------------
# Words between at signs are filled in before the run.

read_liberty @LIBERTY@
read_verilog @VERILOG@
link_design  @TOP@

read_sdc @SDC@
puts "hedrift sdc read"

# Side inputs are tied by case analysis, which also turns off the arcs
# whose when condition is false. report_checks gives the arc delay
# with the derate applied; report_dcalc prints it before derating.
set tied {}
foreach arc @ARCS@ {
    lassign $arc related output ties runs
    foreach pin $tied {
        unset_case_analysis [get_ports $pin]
    }
    set tied {}
    foreach {pin value} $ties {
        set_case_analysis $value [get_ports $pin]
        lappend tied $pin
    }

    foreach run $runs {
        lassign $run id from to slew load
        set_input_transition $slew [get_ports $related]
        set_load             $load [get_ports $output]
        puts "hedrift run $id"
        report_checks -${from}_from [get_ports $related] -${to}_to [get_ports $output] \
            -unconstrained -path_delay max -digits @DIGITS@
        puts "hedrift done $id"
    }
}
puts "hedrift checks done"
