# ------------------------------------------------------------------
# ff_n40C_1v95.tcl  corner of the hedrift libraries
# ------------------------------------------------------------------
name    ff_n40C_1v95
process ff
vdd     1.95
temp    -40
dvth_p  0
dvth_n  0
grid    ff_n40C_1v95
