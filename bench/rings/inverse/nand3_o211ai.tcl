# ------------------------------------------------------------------
# nand3_o211ai.tcl  nand3_1 and o211ai_1 stages alternating
# ------------------------------------------------------------------
name   inverse_nand3_o211ai
kind   ring
cells  {nand3_1 o211ai_1 nand3_1 o211ai_1 nand3_1}
wire   0.002

end
