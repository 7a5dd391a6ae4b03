# ------------------------------------------------------------------
# fanout_nand3_1.tcl  nand3_1 and clkinv_8 chain, four inputs a net
# ------------------------------------------------------------------
name   fanout_nand3_1
kind   chain
cells  {nand3_1 clkinv_8 nand3_1 clkinv_8 nand3_1 clkinv_8}
wire   0.002
fanout {4 0.002}
driver {clkinv_8 0.002}
sink   {nand3_1 0.002}

end
