# ------------------------------------------------------------------
# study_chain_inverters.tcl  open chain of clkinv_8 and nand3_1
# ------------------------------------------------------------------
name   study_chain_inverters
kind   chain
cells  {clkinv_8 clkinv_8 nand3_1 clkinv_8 nand3_1 nand3_1}
wire   0.002

end
