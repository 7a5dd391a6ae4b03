# ------------------------------------------------------------------
# derate_window_garbled.sdc  a window comment without its load's end
# ------------------------------------------------------------------
# design     derate_small
# netlist    tests/cases/derate_small.v sha256 b1c2b5c370f5d74bcb482937ef243120e8b0c9cbb50247fe15b581687641f72e
# sdc        tests/cases/derate_small.sdc sha256 061891460e49b4bf1c3e88197205ecf1fddc97ae903ec8e90ad9e47a1f2f64ef
# window     slew 0.0255105 to 0.293997 ns, load 0.00159863 pF (instances: slew 0.05 to 0.25 ns, load 0.002 to 0.005 pF)
set_timing_derate -cell_delay -late -rise 1.1 [get_lib_cells hedrift_sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__clkinv_8]
