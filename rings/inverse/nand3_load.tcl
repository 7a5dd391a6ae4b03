# ------------------------------------------------------------------
# nand3_load.tcl  nand3_1 ring on 10 fF wires of the inverse's base set
# ------------------------------------------------------------------
name   inverse_nand3_load
kind   ring
cells  {nand3_1 nand3_1 nand3_1 nand3_1 nand3_1}
wire   0.01

end
