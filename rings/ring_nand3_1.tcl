# ------------------------------------------------------------------
# ring_nand3_1.tcl  ring of eleven nand3_1 stages
# ------------------------------------------------------------------
name   ring_nand3_1
kind   ring
cells  {nand3_1 nand3_1 nand3_1 nand3_1 nand3_1 nand3_1 nand3_1 nand3_1 nand3_1 nand3_1 nand3_1}
wire   0.002

end
