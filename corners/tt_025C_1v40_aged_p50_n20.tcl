# ------------------------------------------------------------------
# tt_025C_1v40_aged_p50_n20.tcl  corner of the hedrift libraries
# ------------------------------------------------------------------
name    tt_025C_1v40_aged_p50_n20
process tt
vdd     1.4
temp    25
dvth_p  0.050
dvth_n  0.020
grid    tt_025C_1v40
