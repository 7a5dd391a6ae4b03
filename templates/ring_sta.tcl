# ------------------------------------------------------------------
# ring_sta.tcl  OpenSTA reading of a ring or chain's views
# ------------------------------------------------------------------
# Words between at signs are filled in before the run.

set libraries @LIBRARIES@
set arcs      @ARCS@
set slew      @SLEW@
set digits    @DIGITS@

foreach library $libraries {
    read_liberty $library
}
read_verilog @VERILOG@
link_design  @TOP@
read_spef    @SPEF@

puts "hedrift begin parasitics"
report_parasitic_annotation -report_unannotated
puts "hedrift end parasitics"

# path delays of a chain from its own delay calculation, before the
# SDF is read; slew holds the rising and the falling input slew
if {$slew ne ""} {
    foreach edge {rise fall} {
        set_input_transition -$edge [dict get $slew $edge] [get_ports in]
    }
    foreach edge {rise fall} {
        puts "hedrift begin path_$edge"
        report_checks -${edge}_from [get_ports in] -to [get_ports out] -unconstrained \
            -format full -digits $digits
        puts "hedrift end path_$edge"
    }
}

# annotated delays
read_sdf @SDF@

# path delays of a chain with the SDF, which the timed-path gate takes
if {$slew ne ""} {
    foreach edge {rise fall} {
        puts "hedrift begin sdf_path_$edge"
        report_checks -${edge}_from [get_ports in] -to [get_ports out] -unconstrained \
            -format full -digits $digits
        puts "hedrift end sdf_path_$edge"
    }
}

puts "hedrift begin interconnect"
report_annotated_delay -net -from_in_ports -to_out_ports -report_unannotated
puts "hedrift end interconnect"

foreach arc $arcs {
    lassign $arc instance from to
    puts "hedrift begin edges_$instance"
    report_edges -from $instance/$from -to $instance/$to -digits $digits
    puts "hedrift end edges_$instance"
}
