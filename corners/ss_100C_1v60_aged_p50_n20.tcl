# ------------------------------------------------------------------
# ss_100C_1v60_aged_p50_n20.tcl  corner of the hedrift libraries
# ------------------------------------------------------------------
name    ss_100C_1v60_aged_p50_n20
process ss
vdd     1.6
temp    100
dvth_p  0.050
dvth_n  0.020
grid    ss_100C_1v60
