# ------------------------------------------------------------------
# typical.tcl  garbled corner for corner.test
# ------------------------------------------------------------------
name    typical
process tt
vdd     1.8
temp    25
dvth_p  0
dvth_n  0
grid    tt_025C_1v80
