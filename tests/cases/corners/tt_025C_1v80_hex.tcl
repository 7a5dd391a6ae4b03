# ------------------------------------------------------------------
# tt_025C_1v80_hex.tcl  garbled corner for corner.test
# ------------------------------------------------------------------
name    tt_025C_1v80_hex
process tt
vdd     0x1
temp    25
dvth_p  0
dvth_n  0
grid    tt_025C_1v80
