# ------------------------------------------------------------------
# held_nand3_1_5.tcl  five nand3_1 stages on 3 fF wires
# ------------------------------------------------------------------
name   held_nand3_1_5
kind   ring
cells  {nand3_1 nand3_1 nand3_1 nand3_1 nand3_1}
wire   0.003

end
