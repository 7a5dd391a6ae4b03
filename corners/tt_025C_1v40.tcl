# ------------------------------------------------------------------
# tt_025C_1v40.tcl  corner of the hedrift libraries
# ------------------------------------------------------------------
name    tt_025C_1v40
process tt
vdd     1.4
temp    25
dvth_p  0
dvth_n  0
grid    tt_025C_1v40
