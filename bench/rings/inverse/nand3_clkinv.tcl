# ------------------------------------------------------------------
# nand3_clkinv.tcl  nand3_1 stages loaded by clkinv_8 stages
# ------------------------------------------------------------------
name   inverse_nand3_clkinv
kind   ring
cells  {nand3_1 clkinv_8 nand3_1 clkinv_8 nand3_1}
wire   0.002

end
