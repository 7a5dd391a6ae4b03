# ------------------------------------------------------------------
# ringsim_chain_pair.tcl  open chain of nand3_1 and o211ai_1
# ------------------------------------------------------------------
name   ringsim_chain_pair
kind   chain
cells  {nand3_1 o211ai_1}
wire   0.002

end
