# ------------------------------------------------------------------
# tt_025C_1v80_aged_p50_n20.tcl  garbled corner for corner.test
# ------------------------------------------------------------------
name    tt_025C_1v80_aged_p50_n20
process tt
vdd     1.8
temp    25
dvth_p  0.020
dvth_n  0.050
grid    tt_025C_1v80
