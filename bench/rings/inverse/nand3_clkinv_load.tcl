# ------------------------------------------------------------------
# nand3_clkinv_load.tcl  nand3_1 stages on 10 fF wires, clkinv_8 between
# ------------------------------------------------------------------
name   inverse_nand3_clkinv_load
kind   ring
cells  {nand3_1 clkinv_8 nand3_1 clkinv_8 nand3_1}
wire   {0.01 0.002 0.01 0.002 0.01}

end
