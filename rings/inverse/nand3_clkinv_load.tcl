# ------------------------------------------------------------------
# nand3_clkinv_load.tcl  nand3_1 and clkinv_8 ring of the inverse's base set
# ------------------------------------------------------------------
name   inverse_nand3_clkinv_load
kind   ring
cells  {nand3_1 clkinv_8 nand3_1 clkinv_8 nand3_1}
wire   {0.01 0.002 0.01 0.002 0.01}

end
