# ------------------------------------------------------------------
# built.tcl  corners and cells that hedrift build characterises
# ------------------------------------------------------------------
tt_025C_1v80              {clkinv_8 nand3_1}
tt_025C_1v80_aged_p50_n20 {clkinv_8 nand3_1}
