# ------------------------------------------------------------------
# inverse_three_nand3_1.tcl  three-stage nand3_1 ring for inverse tests
# ------------------------------------------------------------------
name   inverse_three_nand3_1
kind   ring
cells  {nand3_1 nand3_1 nand3_1}
wire   0.002

end
