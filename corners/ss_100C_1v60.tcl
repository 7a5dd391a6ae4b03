# ------------------------------------------------------------------
# ss_100C_1v60.tcl  corner of the hedrift libraries
# ------------------------------------------------------------------
name    ss_100C_1v60
process ss
vdd     1.6
temp    100
dvth_p  0
dvth_n  0
grid    ss_100C_1v60
