# ------------------------------------------------------------------
# nand3_load.tcl  five-stage nand3_1 ring on 10 fF wires
# ------------------------------------------------------------------
name   inverse_nand3_load
kind   ring
cells  {nand3_1 nand3_1 nand3_1 nand3_1 nand3_1}
wire   0.01

end
