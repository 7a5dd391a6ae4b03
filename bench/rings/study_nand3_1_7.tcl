# ------------------------------------------------------------------
# study_nand3_1_7.tcl  seven nand3_1 stages on 10 fF wires
# ------------------------------------------------------------------
name   study_nand3_1_7
kind   ring
cells  {nand3_1 nand3_1 nand3_1 nand3_1 nand3_1 nand3_1 nand3_1}
wire   0.01

end
