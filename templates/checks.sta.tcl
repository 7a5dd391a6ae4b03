# ------------------------------------------------------------------
# checks.sta.tcl  OpenSTA longest path of a mapped netlist
# ------------------------------------------------------------------

read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design  @TOP@

# boundary
set_input_transition @SLEW@ [all_inputs]
set_load             @LOAD@ [all_outputs]

# no clock, so the longest path is an unconstrained one
report_checks -unconstrained -path_delay max -digits 4
