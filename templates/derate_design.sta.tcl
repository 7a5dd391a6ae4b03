# ------------------------------------------------------------------
# derate_design.sta.tcl  one path of a mapped design
# ------------------------------------------------------------------
# Words between at signs are filled in before the run.

foreach liberty @LIBERTIES@ {
    read_liberty $liberty
}
read_verilog @NETLIST@
link_design  @TOP@

# boundary of the mapping check
set_input_transition @SLEW@ [all_inputs]
set_load             @LOAD@ [all_outputs]

foreach sdc @SDC@ {
    read_sdc $sdc
}
puts "hedrift design read"

@REPORT@
puts "hedrift checks done"
