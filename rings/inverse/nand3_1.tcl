# ------------------------------------------------------------------
# nand3_1.tcl  five-stage nand3_1 ring of the inverse's base set
# ------------------------------------------------------------------
name   inverse_nand3_1
kind   ring
cells  {nand3_1 nand3_1 nand3_1 nand3_1 nand3_1}
wire   0.002

end
