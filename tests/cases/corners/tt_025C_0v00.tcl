# ------------------------------------------------------------------
# tt_025C_0v00.tcl  garbled corner for corner.test
# ------------------------------------------------------------------
name    tt_025C_0v00
process tt
vdd     0
temp    25
dvth_p  0
dvth_n  0
grid    tt_025C_1v80
